# Lucil's latches beside the kit's

Made by `lucil vs-kit-latch --netlists build/char/extract --kit-netlists build/char/vs-kit/kit --report reports/vs_kit_latch.md --run-dir build/char/vs-kit-latch` on 2026-12-18 with ngspice-45.
Every latch of the registry with a kit counterpart beside it (the Lucil specification, section 10), all measured by
one bench (the characteriser's latch bench, crates/char/src/seq.rs: its arcs, its setup, hold, recovery and removal
search with the criterion of `[latch_search]`, its leakage states) in one run, each cell at each corner in an
ngspice process of its own, on its Magic-extracted netlist with parasitics: Lucil's from `extract`, the kit's from `kit`
(extracted from the kit's GDS by the same `lucil extract --rc`; only measured, never placed or copied). Every input
ramp is the block SDC's transition (0.1 ns, 20-80 %) and Q's load the block SDC's (0.005 pF); a check's two ramps both
are. Beside the kit cell's figures stand the kit's own Liberty's at the same point (bilinear between its grid
points); where this bench and the kit's Liberty differ by more than 25 %, the last column says what is known to
differ between the two (not a measurement of how much each cause gives).

## Area

| cell | kit cell | cell w x h (um) | kit w x h (um) | cell area (um^2) | kit area (um^2) | ratio | within 0.8 |
|---|---|---|---|---|---|---|---|
| dlat_p | sky130_fd_sc_hd__dlxtp_1 | 5.52 x 2.38 | 5.52 x 2.72 | 13.1376 | 15.0144 | 0.8750 | NO |
| dlat_n | sky130_fd_sc_hd__dlxtn_1 | 5.52 x 2.38 | 5.52 x 2.72 | 13.1376 | 15.0144 | 0.8750 | NO |
| dlat_r | sky130_fd_sc_hd__dlrtp_1 | 6.44 x 2.38 | 5.98 x 2.72 | 15.3272 | 16.2656 | 0.9423 | NO |

## Verdicts

The targets of the Lucil specification, section 10 (`lucil-spec.toml`, `[targets]`), over the latches: area at
most 0.8 x the counterpart's (`area_ratio_max_sequential`; judged exactly on whole nm^2), FO4 delay (D -> Q with the
latch transparent, the mean of both edges, at the block SDC's input transition into four times D's own
capacitance, each cell's own) at most 1.05 x at tt_027C_1v80, switching energy per cycle (the supply's over a D rise and a D
fall with the latch transparent, at the block SDC's output load, 0.005 pF) at most 1 x at tt_027C_1v80. Ratios are Lucil /
kit, four decimals; a miss gives its ratio. `spec/inventory-status.toml` must agree with this table as with
reports/vs_kit.md (`lucil vs-kit --check-status`, run by `make vs-kit` and by a test).

| target | limit | cells judged | worst | verdict | misses |
|---|---|---|---|---|---|
| figure.area_target | 0.875, 0.8 sequential | 3 | dlat_r 0.9423 | unmet | dlat_p 0.8750; dlat_n 0.8750; dlat_r 0.9423 |
| figure.fo4_target | 1.05 | 3 | dlat_r 0.8654 | met |  |
| figure.energy_target | 1 | 3 | dlat_p 0.7777 | met |  |

## dlat_p beside sky130_fd_sc_hd__dlxtp_1 at tt_027C_1v80

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (the kit's typical corner at 1.80 V (25 C; the kit has no 27 C file)).

| figure | dlat_p | dlxtp_1 | dlxtp_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 210.2310 | 377.0780 | 352.1249 | +7.1 % |  |
| delay, D -> Q, Q falling (ps) | 291.6960 | 277.4140 | 257.0813 | +7.9 % |  |
| transition, D -> Q, Q rising (ps) | 113.1600 | 78.3534 | 61.6268 | +27.1 % | this bench runs the kit cell's own RC extraction by Magic (extresist), the kit's Liberty its characteriser's netlist |
| transition, D -> Q, Q falling (ps) | 84.2910 | 42.0143 | 36.3728 | +15.5 % |  |
| delay, GATE -> Q, Q rising (ps) | 201.2530 | 357.2070 | 336.9525 | +6.0 % |  |
| delay, GATE -> Q, Q falling (ps) | 296.8610 | 311.4770 | 295.3040 | +5.5 % |  |
| transition, GATE -> Q, Q rising (ps) | 113.0240 | 78.4974 | 61.7412 | +27.1 % | this bench runs the kit cell's own RC extraction by Magic (extresist), the kit's Liberty its characteriser's netlist |
| transition, GATE -> Q, Q falling (ps) | 84.0225 | 42.6014 | 36.6041 | +16.4 % |  |
| FO4 load, four times D's capacitance (fF) | 7.7039 | 7.7007 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 279.3730 | 344.0465 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 29.3596 | 37.3624 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 21.4259 | 27.9430 | - | - |  |
| internal energy, Q rising from D (fJ) | 21.2596 | 29.2624 | 27.9901 | +4.5 % |  |
| internal energy, Q falling from D (fJ) | 13.3259 | 19.8430 | 12.2280 | +62.3 % | the kit's internal_power is internal energy by its own convention (Q's load charge taken off, its input pins' power apart); this bench's is the supply's charge less half C V^2 of the load |
| input capacitance, D rising (fF) | 1.9407 | 1.9322 | 1.8500 | +4.4 % |  |
| input capacitance, D falling (fF) | 1.9113 | 1.9182 | 1.6980 | +13.0 % |  |
| input capacitance, GATE rising (fF) | 4.5137 | 1.9019 | 1.8220 | +4.4 % |  |
| input capacitance, GATE falling (fF) | 4.1651 | 1.9015 | 1.6800 | +13.2 % |  |
| leakage, worst state (nW) | 0.3676 | 0.0119 | 0.0086 | +38.5 % | leakage is exponential in temperature and in the extraction's diffusion areas; the kit's Liberty gives its own netlist's states |
| leakage, mean of the states (nW) | 0.2227 | 0.0089 | 0.0079 | +11.7 % |  |
| setup, D rising (ps) | 174.4792 | 196.6146 | 194.1573 | +1.3 % |  |
| setup, D falling (ps) | 177.4089 | 44.9219 | 34.7099 | +29.4 % | the kit's check tables have a 3 x 3 grid (0.01, 0.5, 1.5 ns), read here linearly at 0.1 ns between 0.01 and 0.5 ns; the kit's Liberty states its setup criterion (10 % delay push-out, as Lucil's) but not its hold criterion; Lucil's hold allows Q a glitch of 0.1 of the supply; the kit's figure is 34.7 ps, so a few ps are over 25 % of it |
| hold, D rising (ps) | -142.9036 | -185.8724 | -181.2636 | -2.5 % |  |
| hold, D falling (ps) | -143.8802 | -34.8307 | -23.6099 | -47.5 % | the kit's check tables have a 3 x 3 grid (0.01, 0.5, 1.5 ns), read here linearly at 0.1 ns between 0.01 and 0.5 ns; the kit's Liberty states its setup criterion (10 % delay push-out, as Lucil's) but not its hold criterion; Lucil's hold allows Q a glitch of 0.1 of the supply; the kit's figure is -23.6 ps, so a few ps are over 25 % of it |

## dlat_n beside sky130_fd_sc_hd__dlxtn_1 at tt_027C_1v80

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (the kit's typical corner at 1.80 V (25 C; the kit has no 27 C file)).

| figure | dlat_n | dlxtn_1 | dlxtn_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 213.0290 | 378.6300 | 354.4529 | +6.8 % |  |
| delay, D -> Q, Q falling (ps) | 291.4450 | 278.6520 | 259.6038 | +7.3 % |  |
| transition, D -> Q, Q rising (ps) | 113.4190 | 78.3809 | 60.8829 | +28.7 % | this bench runs the kit cell's own RC extraction by Magic (extresist), the kit's Liberty its characteriser's netlist |
| transition, D -> Q, Q falling (ps) | 84.3623 | 42.3345 | 36.6700 | +15.4 % |  |
| delay, GATE_N -> Q, Q rising (ps) | 271.9000 | 456.2390 | 427.0755 | +6.8 % |  |
| delay, GATE_N -> Q, Q falling (ps) | 265.8160 | 306.3290 | 284.7597 | +7.6 % |  |
| transition, GATE_N -> Q, Q rising (ps) | 113.3600 | 78.4110 | 60.9745 | +28.6 % | this bench runs the kit cell's own RC extraction by Magic (extresist), the kit's Liberty its characteriser's netlist |
| transition, GATE_N -> Q, Q falling (ps) | 84.1133 | 42.8075 | 37.0504 | +15.5 % |  |
| FO4 load, four times D's capacitance (fF) | 7.5275 | 7.7446 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 278.9140 | 345.7495 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 30.7382 | 37.3579 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 20.2669 | 28.3039 | - | - |  |
| internal energy, Q rising from D (fJ) | 22.6382 | 29.2579 | 27.6424 | +5.8 % |  |
| internal energy, Q falling from D (fJ) | 12.1669 | 20.2039 | 13.2398 | +52.6 % | the kit's internal_power is internal energy by its own convention (Q's load charge taken off, its input pins' power apart); this bench's is the supply's charge less half C V^2 of the load |
| input capacitance, D rising (fF) | 1.8961 | 1.9431 | 1.8890 | +2.9 % |  |
| input capacitance, D falling (fF) | 1.8677 | 1.9292 | 1.7050 | +13.1 % |  |
| input capacitance, GATE_N rising (fF) | 3.8922 | 1.9028 | 1.8240 | +4.3 % |  |
| input capacitance, GATE_N falling (fF) | 4.2712 | 1.9027 | 1.6650 | +14.3 % |  |
| leakage, worst state (nW) | 0.3677 | 0.0119 | 0.0090 | +32.3 % | leakage is exponential in temperature and in the extraction's diffusion areas; the kit's Liberty gives its own netlist's states |
| leakage, mean of the states (nW) | 0.2635 | 0.0088 | 0.0081 | +8.5 % |  |
| setup, D rising (ps) | 101.8880 | 169.9219 | 153.6412 | +10.6 % |  |
| setup, D falling (ps) | 272.1354 | 142.2526 | 132.4332 | +7.4 % |  |
| hold, D rising (ps) | -75.5208 | -159.5052 | -143.7619 | -11.0 % |  |
| hold, D falling (ps) | -231.1198 | -133.4635 | -118.3600 | -12.8 % |  |

## dlat_r beside sky130_fd_sc_hd__dlrtp_1 at tt_027C_1v80

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (the kit's typical corner at 1.80 V (25 C; the kit has no 27 C file)).

| figure | dlat_r | dlrtp_1 | dlrtp_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 268.7970 | 414.5080 | 393.5810 | +5.3 % |  |
| delay, D -> Q, Q falling (ps) | 303.7120 | 288.2700 | 268.9222 | +7.2 % |  |
| transition, D -> Q, Q rising (ps) | 126.1990 | 82.0178 | 65.9737 | +24.3 % |  |
| transition, D -> Q, Q falling (ps) | 87.0919 | 42.9921 | 37.4721 | +14.7 % |  |
| delay, GATE -> Q, Q rising (ps) | 247.5280 | 393.6960 | 355.3823 | +10.8 % |  |
| delay, GATE -> Q, Q falling (ps) | 310.0730 | 324.0610 | 307.7185 | +5.3 % |  |
| transition, GATE -> Q, Q rising (ps) | 127.5610 | 82.1634 | 65.8999 | +24.7 % |  |
| transition, GATE -> Q, Q falling (ps) | 86.5932 | 43.5783 | 37.8140 | +15.2 % |  |
| delay, RESET_B -> Q, Q falling (ps) | 234.5080 | 158.8240 | 152.5289 | +4.1 % |  |
| transition, RESET_B -> Q, Q falling (ps) | 74.7179 | 46.4455 | 39.9636 | +16.2 % |  |
| FO4 load, four times D's capacitance (fF) | 7.9737 | 7.7979 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 319.5120 | 369.2055 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 30.2580 | 37.9913 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 22.3060 | 29.6860 | - | - |  |
| internal energy, Q rising from D (fJ) | 22.1580 | 29.8913 | 28.5023 | +4.9 % |  |
| internal energy, Q falling from D (fJ) | 14.2060 | 21.5860 | 13.4762 | +60.2 % | the kit's internal_power is internal energy by its own convention (Q's load charge taken off, its input pins' power apart); this bench's is the supply's charge less half C V^2 of the load |
| input capacitance, D rising (fF) | 2.0061 | 1.9563 | 1.8680 | +4.7 % |  |
| input capacitance, D falling (fF) | 1.9807 | 1.9427 | 1.7140 | +13.3 % |  |
| input capacitance, GATE rising (fF) | 4.7484 | 1.9039 | 1.8310 | +4.0 % |  |
| input capacitance, GATE falling (fF) | 4.4004 | 1.9046 | 1.6730 | +13.8 % |  |
| input capacitance, RESET_B rising (fF) | 1.6880 | 2.4706 | 2.5890 | -4.6 % |  |
| input capacitance, RESET_B falling (fF) | 1.7233 | 2.5393 | 2.2800 | +11.4 % |  |
| leakage, worst state (nW) | 0.3677 | 0.0110 | 0.0078 | +41.5 % | leakage is exponential in temperature and in the extraction's diffusion areas; the kit's Liberty gives its own netlist's states |
| leakage, mean of the states (nW) | 0.2929 | 0.0077 | 0.0067 | +14.6 % |  |
| setup, D rising (ps) | 224.9349 | 215.4948 | 219.7087 | -1.9 % |  |
| setup, D falling (ps) | 188.1510 | 49.1536 | 36.3378 | +35.3 % | the kit's check tables have a 3 x 3 grid (0.01, 0.5, 1.5 ns), read here linearly at 0.1 ns between 0.01 and 0.5 ns; the kit's Liberty states its setup criterion (10 % delay push-out, as Lucil's) but not its hold criterion; Lucil's hold allows Q a glitch of 0.1 of the supply; the kit's figure is 36.3 ps, so a few ps are over 25 % of it |
| hold, D rising (ps) | -183.9193 | -204.4271 | -205.8185 | +0.7 % |  |
| hold, D falling (ps) | -151.3672 | -37.7604 | -24.0583 | -57.0 % | the kit's check tables have a 3 x 3 grid (0.01, 0.5, 1.5 ns), read here linearly at 0.1 ns between 0.01 and 0.5 ns; the kit's Liberty states its setup criterion (10 % delay push-out, as Lucil's) but not its hold criterion; Lucil's hold allows Q a glitch of 0.1 of the supply; the kit's figure is -24.1 ps, so a few ps are over 25 % of it |
| recovery, RESET_B rising (ps) | 242.1875 | -58.5938 | -59.0341 | +0.7 % |  |
| removal, RESET_B rising (ps) | -201.8229 | 76.1719 | 73.8384 | +3.2 % |  |

## dlat_p beside sky130_fd_sc_hd__dlxtp_1 at ss_125C_1v60

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` (the kit's slow corner at 1.60 V and its hottest (100 C; the kit has no 125 C file)).

| figure | dlat_p | dlxtp_1 | dlxtp_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 319.7750 | 574.3210 | 703.5868 | -18.4 % |  |
| delay, D -> Q, Q falling (ps) | 410.5670 | 429.1830 | 475.5093 | -9.7 % |  |
| transition, D -> Q, Q rising (ps) | 150.8730 | 104.5940 | 101.4990 | +3.0 % |  |
| transition, D -> Q, Q falling (ps) | 128.7010 | 62.8004 | 67.0917 | -6.4 % |  |
| delay, GATE -> Q, Q rising (ps) | 295.8460 | 551.4880 | 674.5535 | -18.2 % |  |
| delay, GATE -> Q, Q falling (ps) | 436.0870 | 499.6210 | 563.9992 | -11.4 % |  |
| transition, GATE -> Q, Q rising (ps) | 150.3670 | 104.8040 | 101.6684 | +3.1 % |  |
| transition, GATE -> Q, Q falling (ps) | 128.4240 | 63.3545 | 67.4441 | -6.1 % |  |
| FO4 load, four times D's capacitance (fF) | 7.6068 | 7.5566 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 403.6750 | 523.6715 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 23.7334 | 29.9157 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 17.2997 | 22.2643 | - | - |  |
| internal energy, Q rising from D (fJ) | 17.3334 | 23.5157 | 22.7238 | +3.5 % |  |
| internal energy, Q falling from D (fJ) | 10.8997 | 15.8643 | 10.3897 | +52.7 % | the kit's Liberty is at 100 C, this bench at 125 C; the kit's internal_power is internal energy by its own convention (Q's load charge taken off, its input pins' power apart); this bench's is the supply's charge less half C V^2 of the load |
| input capacitance, D rising (fF) | 1.9128 | 1.8906 | 1.7160 | +10.2 % |  |
| input capacitance, D falling (fF) | 1.8906 | 1.8878 | 1.5990 | +18.1 % |  |
| input capacitance, GATE rising (fF) | 4.4624 | 1.8725 | 1.6900 | +10.8 % |  |
| input capacitance, GATE falling (fF) | 4.1509 | 1.8723 | 1.5810 | +18.4 % |  |
| leakage, worst state (nW) | 8.2968 | 0.1255 | 16.0029 | -99.2 % | the kit's Liberty is at 100 C, this bench at 125 C; leakage is exponential in temperature and in the extraction's diffusion areas; the kit's Liberty gives its own netlist's states |
| leakage, mean of the states (nW) | 5.3885 | 0.1199 | 12.6630 | -99.1 % | the kit's Liberty is at 100 C, this bench at 125 C; leakage is exponential in temperature and in the extraction's diffusion areas; the kit's Liberty gives its own netlist's states |
| setup, D rising (ps) | 268.2292 | 324.8698 | 437.0271 | -25.7 % | the kit's Liberty is at 100 C, this bench at 125 C; the kit's check tables have a 3 x 3 grid (0.01, 0.5, 1.5 ns), read here linearly at 0.1 ns between 0.01 and 0.5 ns; the kit's Liberty states its setup criterion (10 % delay push-out, as Lucil's) but not its hold criterion; Lucil's hold allows Q a glitch of 0.1 of the supply |
| setup, D falling (ps) | 256.1849 | 104.1667 | 79.1303 | +31.6 % | the kit's Liberty is at 100 C, this bench at 125 C; the kit's check tables have a 3 x 3 grid (0.01, 0.5, 1.5 ns), read here linearly at 0.1 ns between 0.01 and 0.5 ns; the kit's Liberty states its setup criterion (10 % delay push-out, as Lucil's) but not its hold criterion; Lucil's hold allows Q a glitch of 0.1 of the supply |
| hold, D rising (ps) | -213.8672 | -301.7578 | -404.2562 | +25.4 % | the kit's Liberty is at 100 C, this bench at 125 C; the kit's check tables have a 3 x 3 grid (0.01, 0.5, 1.5 ns), read here linearly at 0.1 ns between 0.01 and 0.5 ns; the kit's Liberty states its setup criterion (10 % delay push-out, as Lucil's) but not its hold criterion; Lucil's hold allows Q a glitch of 0.1 of the supply |
| hold, D falling (ps) | -203.1250 | -82.3568 | -55.0596 | -49.6 % | the kit's Liberty is at 100 C, this bench at 125 C; the kit's check tables have a 3 x 3 grid (0.01, 0.5, 1.5 ns), read here linearly at 0.1 ns between 0.01 and 0.5 ns; the kit's Liberty states its setup criterion (10 % delay push-out, as Lucil's) but not its hold criterion; Lucil's hold allows Q a glitch of 0.1 of the supply |

## dlat_n beside sky130_fd_sc_hd__dlxtn_1 at ss_125C_1v60

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` (the kit's slow corner at 1.60 V and its hottest (100 C; the kit has no 125 C file)).

| figure | dlat_n | dlxtn_1 | dlxtn_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 324.5200 | 576.7440 | 708.4382 | -18.6 % |  |
| delay, D -> Q, Q falling (ps) | 410.0500 | 431.4340 | 480.7889 | -10.3 % |  |
| transition, D -> Q, Q rising (ps) | 151.3180 | 104.4750 | 100.5198 | +3.9 % |  |
| transition, D -> Q, Q falling (ps) | 128.7500 | 63.1750 | 67.7421 | -6.7 % |  |
| delay, GATE_N -> Q, Q rising (ps) | 387.8950 | 680.5210 | 834.5995 | -18.5 % |  |
| delay, GATE_N -> Q, Q falling (ps) | 375.8840 | 476.1810 | 532.6974 | -10.6 % |  |
| transition, GATE_N -> Q, Q rising (ps) | 151.0150 | 104.6030 | 100.5474 | +4.0 % |  |
| transition, GATE_N -> Q, Q falling (ps) | 128.5740 | 63.5494 | 67.9642 | -6.5 % |  |
| FO4 load, four times D's capacitance (fF) | 7.4321 | 7.6004 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 403.3980 | 526.4360 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 24.7438 | 29.8917 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 16.4512 | 22.5934 | - | - |  |
| internal energy, Q rising from D (fJ) | 18.3438 | 23.4917 | 22.4362 | +4.7 % |  |
| internal energy, Q falling from D (fJ) | 10.0512 | 16.1934 | 11.2275 | +44.2 % | the kit's Liberty is at 100 C, this bench at 125 C; the kit's internal_power is internal energy by its own convention (Q's load charge taken off, its input pins' power apart); this bench's is the supply's charge less half C V^2 of the load |
| input capacitance, D rising (fF) | 1.8691 | 1.9015 | 1.7240 | +10.3 % |  |
| input capacitance, D falling (fF) | 1.8469 | 1.8986 | 1.6070 | +18.1 % |  |
| input capacitance, GATE_N rising (fF) | 3.8664 | 1.8745 | 1.6910 | +10.9 % |  |
| input capacitance, GATE_N falling (fF) | 4.2311 | 1.8742 | 1.5770 | +18.8 % |  |
| leakage, worst state (nW) | 8.3070 | 0.1234 | 16.3164 | -99.2 % | the kit's Liberty is at 100 C, this bench at 125 C; leakage is exponential in temperature and in the extraction's diffusion areas; the kit's Liberty gives its own netlist's states |
| leakage, mean of the states (nW) | 6.3033 | 0.1190 | 12.8098 | -99.1 % | the kit's Liberty is at 100 C, this bench at 125 C; leakage is exponential in temperature and in the extraction's diffusion areas; the kit's Liberty gives its own netlist's states |
| setup, D rising (ps) | 169.5964 | 271.1589 | 355.8592 | -23.8 % |  |
| setup, D falling (ps) | 355.7943 | 227.2135 | 248.6616 | -8.6 % |  |
| hold, D rising (ps) | -120.1172 | -250.0000 | -326.5554 | +23.4 % |  |
| hold, D falling (ps) | -297.5260 | -208.6589 | -218.5112 | +4.5 % |  |

## dlat_r beside sky130_fd_sc_hd__dlrtp_1 at ss_125C_1v60

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` (the kit's slow corner at 1.60 V and its hottest (100 C; the kit has no 125 C file)).

| figure | dlat_r | dlrtp_1 | dlrtp_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 426.1940 | 693.5580 | 812.3366 | -14.6 % |  |
| delay, D -> Q, Q falling (ps) | 429.0830 | 429.2710 | 491.4449 | -12.7 % |  |
| transition, D -> Q, Q rising (ps) | 175.0620 | 112.4890 | 112.5586 | -0.1 % |  |
| transition, D -> Q, Q falling (ps) | 132.9060 | 63.8844 | 68.8712 | -7.2 % |  |
| delay, GATE -> Q, Q rising (ps) | 381.0130 | 663.5190 | 729.5905 | -9.1 % |  |
| delay, GATE -> Q, Q falling (ps) | 455.6100 | 496.1870 | 577.6616 | -14.1 % |  |
| transition, GATE -> Q, Q rising (ps) | 177.5730 | 112.8310 | 112.4518 | +0.3 % |  |
| transition, GATE -> Q, Q falling (ps) | 132.5090 | 64.3359 | 69.2165 | -7.1 % |  |
| delay, RESET_B -> Q, Q falling (ps) | 321.8830 | 209.5340 | 245.8489 | -14.8 % |  |
| transition, RESET_B -> Q, Q falling (ps) | 115.0590 | 67.1992 | 72.1865 | -6.9 % |  |
| FO4 load, four times D's capacitance (fF) | 7.8838 | 7.6531 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 473.8905 | 585.0205 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 24.5470 | 30.5062 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 17.9746 | 23.6480 | - | - |  |
| internal energy, Q rising from D (fJ) | 18.1470 | 24.1062 | 23.1611 | +4.1 % |  |
| internal energy, Q falling from D (fJ) | 11.5746 | 17.2480 | 11.4377 | +50.8 % | the kit's Liberty is at 100 C, this bench at 125 C; the kit's internal_power is internal energy by its own convention (Q's load charge taken off, its input pins' power apart); this bench's is the supply's charge less half C V^2 of the load |
| input capacitance, D rising (fF) | 1.9820 | 1.9147 | 1.7300 | +10.7 % |  |
| input capacitance, D falling (fF) | 1.9600 | 1.9119 | 1.6320 | +17.1 % |  |
| input capacitance, GATE rising (fF) | 4.6976 | 1.8755 | 1.7020 | +10.2 % |  |
| input capacitance, GATE falling (fF) | 4.3861 | 1.8755 | 1.6650 | +12.6 % |  |
| input capacitance, RESET_B rising (fF) | 1.6642 | 2.4568 | 2.4190 | +1.6 % |  |
| input capacitance, RESET_B falling (fF) | 1.7013 | 2.5170 | 2.2980 | +9.5 % |  |
| leakage, worst state (nW) | 8.3205 | 0.1309 | 14.2659 | -99.1 % | the kit's Liberty is at 100 C, this bench at 125 C; leakage is exponential in temperature and in the extraction's diffusion areas; the kit's Liberty gives its own netlist's states |
| leakage, mean of the states (nW) | 6.8334 | 0.1183 | 11.7582 | -99.0 % | the kit's Liberty is at 100 C, this bench at 125 C; leakage is exponential in temperature and in the extraction's diffusion areas; the kit's Liberty gives its own netlist's states |
| setup, D rising (ps) | 363.9323 | 410.4818 | 509.2200 | -19.4 % |  |
| setup, D falling (ps) | 271.4844 | 92.7734 | 77.3677 | +19.9 % |  |
| hold, D rising (ps) | -289.7135 | -388.9974 | -473.4345 | +17.8 % |  |
| hold, D falling (ps) | -214.1927 | -70.6380 | -51.4636 | -37.3 % | the kit's Liberty is at 100 C, this bench at 125 C; the kit's check tables have a 3 x 3 grid (0.01, 0.5, 1.5 ns), read here linearly at 0.1 ns between 0.01 and 0.5 ns; the kit's Liberty states its setup criterion (10 % delay push-out, as Lucil's) but not its hold criterion; Lucil's hold allows Q a glitch of 0.1 of the supply |
| recovery, RESET_B rising (ps) | 394.2057 | -65.7552 | -67.6505 | +2.8 % |  |
| removal, RESET_B rising (ps) | -321.2891 | 97.3307 | 100.6832 | -3.3 % |  |

