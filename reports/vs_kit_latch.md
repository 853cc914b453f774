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

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (the kit's typical corner at 1.80 V (25 C; the kit has no 27 C file)). MOS devices of the extractions: dlat_p 14 (0 high-Vt), dlxtp_1 18 (9 high-Vt).

| figure | dlat_p | dlxtp_1 | dlxtp_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 210.2310 | 377.0780 | 352.1249 | +7.1 % |  |
| delay, D -> Q, Q falling (ps) | 291.6960 | 277.4140 | 257.0813 | +7.9 % |  |
| transition, D -> Q, Q rising (ps) | 113.1600 | 78.3533 | 61.6268 | +27.1 % | this bench runs the kit cell's own Magic RC extraction (extresist); the kit's Liberty is its own characterisation, whose netlist and windows are not in the kit; the cause was not measured apart here |
| transition, D -> Q, Q falling (ps) | 84.2910 | 42.0143 | 36.3728 | +15.5 % |  |
| delay, GATE -> Q, Q rising (ps) | 201.2780 | 357.1180 | 336.9525 | +6.0 % |  |
| delay, GATE -> Q, Q falling (ps) | 296.8650 | 311.4510 | 295.3040 | +5.5 % |  |
| transition, GATE -> Q, Q rising (ps) | 113.0300 | 78.4827 | 61.7412 | +27.1 % | this bench runs the kit cell's own Magic RC extraction (extresist); the kit's Liberty is its own characterisation, whose netlist and windows are not in the kit; the cause was not measured apart here |
| transition, GATE -> Q, Q falling (ps) | 84.0361 | 42.5898 | 36.6041 | +16.4 % |  |
| FO4 load, four times D's capacitance (fF) | 7.7039 | 7.7007 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 279.3730 | 344.0465 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 29.3596 | 37.3624 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 21.4259 | 27.9430 | - | - |  |
| internal energy, D rising, Q rising (fJ; kit's Liberty: Q's internal and D's input power) | 21.2596 | 29.2624 | 30.1771 | -3.0 % |  |
| internal energy, D falling, Q falling (fJ; kit's Liberty: Q's internal and D's input power) | 13.3259 | 19.8430 | 19.9846 | -0.7 % |  |
| input capacitance, D rising (fF) | 1.9407 | 1.9322 | 1.8500 | +4.4 % |  |
| input capacitance, D falling (fF) | 1.9113 | 1.9182 | 1.6980 | +13.0 % |  |
| input capacitance, GATE rising (fF) | 4.5284 | 1.9019 | 1.8220 | +4.4 % |  |
| input capacitance, GATE falling (fF) | 4.1651 | 1.9014 | 1.6800 | +13.2 % |  |
| leakage, worst state (nW) | 0.3676 | 0.0119 | 0.0086 | +38.5 % | both figures are below 0.012 nW; the kit's Liberty is at 25 C, this bench at 27 C; the cause was not measured apart here |
| leakage, mean of the states (nW) | 0.2227 | 0.0089 | 0.0079 | +11.7 % |  |
| setup, D rising (ps) | 174.4792 | 196.6146 | 194.1573 | +1.3 % |  |
| setup, D falling (ps) | 177.4089 | 44.5964 | 34.7099 | +28.5 % | at the kit table's grid point (0.01 ns on both pins) the two lie +20.7 % apart (45.2 and 37.4 ps): the rest comes with reading the kit's 3 x 3 grid (0.01, 0.5, 1.5 ns) linearly at 0.1 ns; 9.9 ps apart on a figure of 34.7 ps |
| hold, D rising (ps) | -142.9036 | -185.8724 | -181.2636 | -2.5 % |  |
| hold, D falling (ps) | -143.8802 | -34.8307 | -23.6099 | -47.5 % | the difference stands at the kit table's grid point too (0.01 ns on both pins: -34.1 and -26.1 ps, 8.0 ps apart), so it is not the table's reading; its cause was not found here; 11.2 ps apart on a figure of -23.6 ps |
| setup, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | 122.1029 | 202.8320 | 194.8711 | +4.1 % |  |
| setup, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | 185.6771 | 45.1579 | 37.4004 | +20.7 % |  |
| hold, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | -89.5589 | -191.7318 | -183.5469 | -4.5 % |  |
| hold, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | -146.0693 | -34.0576 | -26.0762 | -30.6 % | 8.0 ps apart on a figure of -26.1 ps; the kit's Liberty states a 10 % delay push-out for its checks, as Lucil's setup criterion; its hold criterion is not stated |

## dlat_n beside sky130_fd_sc_hd__dlxtn_1 at tt_027C_1v80

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (the kit's typical corner at 1.80 V (25 C; the kit has no 27 C file)). MOS devices of the extractions: dlat_n 14 (0 high-Vt), dlxtn_1 18 (9 high-Vt).

| figure | dlat_n | dlxtn_1 | dlxtn_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 213.0290 | 378.6300 | 354.4529 | +6.8 % |  |
| delay, D -> Q, Q falling (ps) | 291.4450 | 278.6520 | 259.6038 | +7.3 % |  |
| transition, D -> Q, Q rising (ps) | 113.4190 | 78.3809 | 60.8829 | +28.7 % | this bench runs the kit cell's own Magic RC extraction (extresist); the kit's Liberty is its own characterisation, whose netlist and windows are not in the kit; the cause was not measured apart here |
| transition, D -> Q, Q falling (ps) | 84.3623 | 42.3345 | 36.6700 | +15.4 % |  |
| delay, GATE_N -> Q, Q rising (ps) | 271.9230 | 456.2900 | 427.0755 | +6.8 % |  |
| delay, GATE_N -> Q, Q falling (ps) | 265.7390 | 306.2790 | 284.7597 | +7.6 % |  |
| transition, GATE_N -> Q, Q rising (ps) | 113.3640 | 78.4041 | 60.9745 | +28.6 % | this bench runs the kit cell's own Magic RC extraction (extresist); the kit's Liberty is its own characterisation, whose netlist and windows are not in the kit; the cause was not measured apart here |
| transition, GATE_N -> Q, Q falling (ps) | 84.1264 | 42.7998 | 37.0504 | +15.5 % |  |
| FO4 load, four times D's capacitance (fF) | 7.5275 | 7.7446 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 278.9140 | 345.7495 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 30.7382 | 37.3579 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 20.2669 | 28.3039 | - | - |  |
| internal energy, D rising, Q rising (fJ; kit's Liberty: Q's internal and D's input power) | 22.6382 | 29.2579 | 30.0426 | -2.6 % |  |
| internal energy, D falling, Q falling (fJ; kit's Liberty: Q's internal and D's input power) | 12.1669 | 20.2039 | 20.7869 | -2.8 % |  |
| input capacitance, D rising (fF) | 1.8961 | 1.9431 | 1.8890 | +2.9 % |  |
| input capacitance, D falling (fF) | 1.8677 | 1.9292 | 1.7050 | +13.1 % |  |
| input capacitance, GATE_N rising (fF) | 3.8960 | 1.9022 | 1.8240 | +4.3 % |  |
| input capacitance, GATE_N falling (fF) | 4.2712 | 1.9032 | 1.6650 | +14.3 % |  |
| leakage, worst state (nW) | 0.3677 | 0.0119 | 0.0090 | +32.3 % | both figures are below 0.012 nW; the kit's Liberty is at 25 C, this bench at 27 C; the cause was not measured apart here |
| leakage, mean of the states (nW) | 0.2635 | 0.0088 | 0.0081 | +8.5 % |  |
| setup, D rising (ps) | 101.8880 | 169.9219 | 153.6412 | +10.6 % |  |
| setup, D falling (ps) | 272.1354 | 142.2526 | 132.4332 | +7.4 % |  |
| hold, D rising (ps) | -75.5208 | -159.5052 | -143.7619 | -11.0 % |  |
| hold, D falling (ps) | -231.1198 | -133.4635 | -118.3600 | -12.8 % |  |
| setup, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | 106.4616 | 175.5859 | 159.4707 | +10.1 % |  |
| setup, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | 215.1937 | 123.6165 | 109.4219 | +13.0 % |  |
| hold, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | -70.8903 | -164.2334 | -149.3672 | -10.0 % |  |
| hold, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | -178.8656 | -113.0208 | -96.8770 | -16.7 % |  |

## dlat_r beside sky130_fd_sc_hd__dlrtp_1 at tt_027C_1v80

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (the kit's typical corner at 1.80 V (25 C; the kit has no 27 C file)). MOS devices of the extractions: dlat_r 16 (0 high-Vt), dlrtp_1 20 (10 high-Vt).

| figure | dlat_r | dlrtp_1 | dlrtp_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 268.7970 | 414.5080 | 393.5810 | +5.3 % |  |
| delay, D -> Q, Q falling (ps) | 303.7120 | 288.2700 | 268.9222 | +7.2 % |  |
| transition, D -> Q, Q rising (ps) | 126.1990 | 82.0178 | 65.9737 | +24.3 % |  |
| transition, D -> Q, Q falling (ps) | 87.0919 | 42.9921 | 37.4721 | +14.7 % |  |
| delay, GATE -> Q, Q rising (ps) | 247.5460 | 393.5890 | 355.3823 | +10.8 % |  |
| delay, GATE -> Q, Q falling (ps) | 310.0710 | 324.0350 | 307.7185 | +5.3 % |  |
| transition, GATE -> Q, Q rising (ps) | 127.5110 | 82.1404 | 65.8999 | +24.6 % |  |
| transition, GATE -> Q, Q falling (ps) | 86.6129 | 43.5638 | 37.8140 | +15.2 % |  |
| delay, RESET_B -> Q, Q falling (ps) | 234.1020 | 158.7780 | 152.5289 | +4.1 % |  |
| transition, RESET_B -> Q, Q falling (ps) | 74.5380 | 46.4298 | 39.9636 | +16.2 % |  |
| FO4 load, four times D's capacitance (fF) | 7.9737 | 7.7979 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 319.5120 | 369.2055 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 30.2580 | 37.9913 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 22.3060 | 29.6860 | - | - |  |
| internal energy, D rising, Q rising (fJ; kit's Liberty: Q's internal and D's input power) | 22.1580 | 29.8913 | 30.6613 | -2.5 % |  |
| internal energy, D falling, Q falling (fJ; kit's Liberty: Q's internal and D's input power) | 14.2060 | 21.5860 | 21.5946 | -0.0 % |  |
| input capacitance, D rising (fF) | 2.0061 | 1.9563 | 1.8680 | +4.7 % |  |
| input capacitance, D falling (fF) | 1.9807 | 1.9427 | 1.7140 | +13.3 % |  |
| input capacitance, GATE rising (fF) | 4.7643 | 1.9040 | 1.8310 | +4.0 % |  |
| input capacitance, GATE falling (fF) | 4.4004 | 1.9044 | 1.6730 | +13.8 % |  |
| input capacitance, RESET_B rising (fF) | 1.6933 | 2.4767 | 2.5890 | -4.3 % |  |
| input capacitance, RESET_B falling (fF) | 1.7285 | 2.5454 | 2.2800 | +11.6 % |  |
| leakage, worst state (nW) | 0.3677 | 0.0110 | 0.0078 | +41.5 % | both figures are below 0.011 nW; the kit's Liberty is at 25 C, this bench at 27 C; the cause was not measured apart here |
| leakage, mean of the states (nW) | 0.2929 | 0.0077 | 0.0067 | +14.6 % |  |
| setup, D rising (ps) | 224.9349 | 215.4948 | 219.7087 | -1.9 % |  |
| setup, D falling (ps) | 188.1510 | 49.1536 | 36.3378 | +35.3 % | the difference stands at the kit table's grid point too (0.01 ns on both pins: 49.4 and 38.6 ps, 10.8 ps apart), so it is not the table's reading; its cause was not found here; 12.8 ps apart on a figure of 36.3 ps |
| hold, D rising (ps) | -183.9193 | -204.4271 | -205.8185 | +0.7 % |  |
| hold, D falling (ps) | -151.3672 | -37.7604 | -24.0583 | -57.0 % | the difference stands at the kit table's grid point too (0.01 ns on both pins: -37.1 and -26.1 ps, 11.0 ps apart), so it is not the table's reading; its cause was not found here; 13.7 ps apart on a figure of -24.1 ps |
| recovery, RESET_B rising (ps) | 242.1875 | -58.5938 | -59.0341 | +0.7 % |  |
| removal, RESET_B rising (ps) | -201.8229 | 76.1719 | 73.8384 | +3.2 % |  |
| setup, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | 173.0632 | 221.7529 | 221.7266 | +0.0 % |  |
| setup, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | 194.2546 | 49.4466 | 38.6211 | +28.0 % | 10.8 ps apart on a figure of 38.6 ps; the kit's Liberty states a 10 % delay push-out for its checks, as Lucil's setup criterion; its hold criterion is not stated |
| hold, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | -132.4463 | -210.6527 | -209.1816 | -0.7 % |  |
| hold, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | -151.6195 | -37.0850 | -26.0762 | -42.2 % | 11.0 ps apart on a figure of -26.1 ps; the kit's Liberty states a 10 % delay push-out for its checks, as Lucil's setup criterion; its hold criterion is not stated |
| recovery, RESET_B rising, both transitions 0.01 ns, the kit table's grid point (ps) | 188.7044 | -40.8691 | -38.2832 | -6.8 % |  |
| removal, RESET_B rising, both transitions 0.01 ns, the kit table's grid point (ps) | -149.0967 | 58.0241 | 52.0488 | +11.5 % |  |

## dlat_p beside sky130_fd_sc_hd__dlxtp_1 at ss_125C_1v60

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` (the kit's slow corner at 1.60 V and its hottest (100 C; the kit has no 125 C file)). MOS devices of the extractions: dlat_p 14 (0 high-Vt), dlxtp_1 18 (9 high-Vt).

| figure | dlat_p | dlxtp_1 | dlxtp_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 319.7750 | 574.3210 | 703.5868 | -18.4 % |  |
| delay, D -> Q, Q falling (ps) | 410.5670 | 429.1830 | 475.5093 | -9.7 % |  |
| transition, D -> Q, Q rising (ps) | 150.8730 | 104.5940 | 101.4990 | +3.0 % |  |
| transition, D -> Q, Q falling (ps) | 128.7010 | 62.8004 | 67.0917 | -6.4 % |  |
| delay, GATE -> Q, Q rising (ps) | 296.3290 | 551.3560 | 674.5535 | -18.3 % |  |
| delay, GATE -> Q, Q falling (ps) | 436.0930 | 499.6890 | 563.9992 | -11.4 % |  |
| transition, GATE -> Q, Q rising (ps) | 150.3540 | 104.7740 | 101.6684 | +3.1 % |  |
| transition, GATE -> Q, Q falling (ps) | 128.4440 | 63.3135 | 67.4441 | -6.1 % |  |
| FO4 load, four times D's capacitance (fF) | 7.6068 | 7.5566 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 403.6750 | 523.6715 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 23.7334 | 29.9157 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 17.2997 | 22.2643 | - | - |  |
| internal energy, D rising, Q rising (fJ; kit's Liberty: Q's internal and D's input power) | 17.3334 | 23.5157 | 24.5659 | -4.3 % |  |
| internal energy, D falling, Q falling (fJ; kit's Liberty: Q's internal and D's input power) | 10.8997 | 15.8643 | 16.4567 | -3.6 % |  |
| input capacitance, D rising (fF) | 1.9128 | 1.8906 | 1.7160 | +10.2 % |  |
| input capacitance, D falling (fF) | 1.8906 | 1.8878 | 1.5990 | +18.1 % |  |
| input capacitance, GATE rising (fF) | 4.4772 | 1.8725 | 1.6900 | +10.8 % |  |
| input capacitance, GATE falling (fF) | 4.1507 | 1.8723 | 1.5810 | +18.4 % |  |
| leakage, worst state (nW) | 8.2968 | 0.1255 | 16.0029 | -99.2 % | the kit's ss_100C_1v60 Liberty gives leakage a hundredfold and more above what the kit's ss models give the kit's extracted cell here at 125 C (the same gap stands for inv_1: reports/vs_kit.md's bench figure against that Liberty file); its cause was not found here |
| leakage, mean of the states (nW) | 5.3885 | 0.1199 | 12.6630 | -99.1 % | the kit's ss_100C_1v60 Liberty gives leakage a hundredfold and more above what the kit's ss models give the kit's extracted cell here at 125 C (the same gap stands for inv_1: reports/vs_kit.md's bench figure against that Liberty file); its cause was not found here |
| setup, D rising (ps) | 268.2292 | 324.8698 | 437.0271 | -25.7 % | at the kit table's grid point (0.01 ns on both pins) the two lie -23.2 % apart (327.7 and 426.8 ps): the rest comes with reading the kit's 3 x 3 grid (0.01, 0.5, 1.5 ns) linearly at 0.1 ns; 112.2 ps apart on a figure of 437.0 ps; the kit's Liberty is at 100 C, this bench at 125 C |
| setup, D falling (ps) | 256.1849 | 104.1667 | 79.1303 | +31.6 % | the difference stands at the kit table's grid point too (0.01 ns on both pins: 105.5 and 80.7 ps, 24.7 ps apart), so it is not the table's reading; its cause was not found here; 25.0 ps apart on a figure of 79.1 ps; the kit's Liberty is at 100 C, this bench at 125 C |
| hold, D rising (ps) | -213.8672 | -301.7578 | -404.2562 | +25.4 % | at the kit table's grid point (0.01 ns on both pins) the two lie +23.6 % apart (-303.5 and -397.2 ps): the rest comes with reading the kit's 3 x 3 grid (0.01, 0.5, 1.5 ns) linearly at 0.1 ns; 102.5 ps apart on a figure of -404.3 ps; the kit's Liberty is at 100 C, this bench at 125 C |
| hold, D falling (ps) | -203.1250 | -82.3568 | -55.0596 | -49.6 % | the difference stands at the kit table's grid point too (0.01 ns on both pins: -81.7 and -56.6 ps, 25.1 ps apart), so it is not the table's reading; its cause was not found here; 27.3 ps apart on a figure of -55.1 ps; the kit's Liberty is at 100 C, this bench at 125 C |
| setup, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | 209.8958 | 327.7100 | 426.8047 | -23.2 % |  |
| setup, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | 268.1722 | 105.4525 | 80.7354 | +30.6 % | 24.7 ps apart on a figure of 80.7 ps; the kit's Liberty states a 10 % delay push-out for its checks, as Lucil's setup criterion; its hold criterion is not stated; the kit's Liberty is at 100 C, this bench at 125 C |
| hold, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | -155.1514 | -303.4912 | -397.1699 | +23.6 % |  |
| hold, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | -209.6436 | -81.7383 | -56.5938 | -44.4 % | 25.1 ps apart on a figure of -56.6 ps; the kit's Liberty states a 10 % delay push-out for its checks, as Lucil's setup criterion; its hold criterion is not stated; the kit's Liberty is at 100 C, this bench at 125 C |

## dlat_n beside sky130_fd_sc_hd__dlxtn_1 at ss_125C_1v60

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` (the kit's slow corner at 1.60 V and its hottest (100 C; the kit has no 125 C file)). MOS devices of the extractions: dlat_n 14 (0 high-Vt), dlxtn_1 18 (9 high-Vt).

| figure | dlat_n | dlxtn_1 | dlxtn_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 324.5200 | 576.7440 | 708.4382 | -18.6 % |  |
| delay, D -> Q, Q falling (ps) | 410.0500 | 431.4340 | 480.7889 | -10.3 % |  |
| transition, D -> Q, Q rising (ps) | 151.3180 | 104.4750 | 100.5198 | +3.9 % |  |
| transition, D -> Q, Q falling (ps) | 128.7500 | 63.1750 | 67.7421 | -6.7 % |  |
| delay, GATE_N -> Q, Q rising (ps) | 388.2000 | 680.6330 | 834.5995 | -18.4 % |  |
| delay, GATE_N -> Q, Q falling (ps) | 375.7500 | 476.2280 | 532.6974 | -10.6 % |  |
| transition, GATE_N -> Q, Q rising (ps) | 151.0460 | 104.5880 | 100.5474 | +4.0 % |  |
| transition, GATE_N -> Q, Q falling (ps) | 128.6040 | 63.5072 | 67.9642 | -6.6 % |  |
| FO4 load, four times D's capacitance (fF) | 7.4321 | 7.6004 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 403.3980 | 526.4360 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 24.7438 | 29.8917 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 16.4512 | 22.5934 | - | - |  |
| internal energy, D rising, Q rising (fJ; kit's Liberty: Q's internal and D's input power) | 18.3438 | 23.4917 | 24.4442 | -3.9 % |  |
| internal energy, D falling, Q falling (fJ; kit's Liberty: Q's internal and D's input power) | 10.0512 | 16.1934 | 17.1130 | -5.4 % |  |
| input capacitance, D rising (fF) | 1.8691 | 1.9015 | 1.7240 | +10.3 % |  |
| input capacitance, D falling (fF) | 1.8469 | 1.8986 | 1.6070 | +18.1 % |  |
| input capacitance, GATE_N rising (fF) | 3.8716 | 1.8745 | 1.6910 | +10.9 % |  |
| input capacitance, GATE_N falling (fF) | 4.2311 | 1.8743 | 1.5770 | +18.9 % |  |
| leakage, worst state (nW) | 8.3070 | 0.1234 | 16.3164 | -99.2 % | the kit's ss_100C_1v60 Liberty gives leakage a hundredfold and more above what the kit's ss models give the kit's extracted cell here at 125 C (the same gap stands for inv_1: reports/vs_kit.md's bench figure against that Liberty file); its cause was not found here |
| leakage, mean of the states (nW) | 6.3033 | 0.1190 | 12.8098 | -99.1 % | the kit's ss_100C_1v60 Liberty gives leakage a hundredfold and more above what the kit's ss models give the kit's extracted cell here at 125 C (the same gap stands for inv_1: reports/vs_kit.md's bench figure against that Liberty file); its cause was not found here |
| setup, D rising (ps) | 169.5964 | 271.1589 | 355.8592 | -23.8 % |  |
| setup, D falling (ps) | 355.7943 | 227.2135 | 248.6616 | -8.6 % |  |
| hold, D rising (ps) | -120.1172 | -250.0000 | -326.5554 | +23.4 % |  |
| hold, D falling (ps) | -297.5260 | -208.6589 | -218.5112 | +4.5 % |  |
| setup, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | 182.6497 | 275.7406 | 360.8867 | -23.6 % |  |
| setup, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | 305.5094 | 223.2666 | 234.5439 | -4.8 % |  |
| hold, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | -122.3551 | -252.2786 | -331.2520 | +23.8 % |  |
| hold, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | -253.7923 | -201.3184 | -206.7402 | +2.6 % |  |

## dlat_r beside sky130_fd_sc_hd__dlrtp_1 at ss_125C_1v60

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` (the kit's slow corner at 1.60 V and its hottest (100 C; the kit has no 125 C file)). MOS devices of the extractions: dlat_r 16 (0 high-Vt), dlrtp_1 20 (10 high-Vt).

| figure | dlat_r | dlrtp_1 | dlrtp_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 426.1940 | 693.5580 | 812.3366 | -14.6 % |  |
| delay, D -> Q, Q falling (ps) | 429.0830 | 429.2710 | 491.4449 | -12.7 % |  |
| transition, D -> Q, Q rising (ps) | 175.0620 | 112.4890 | 112.5586 | -0.1 % |  |
| transition, D -> Q, Q falling (ps) | 132.9060 | 63.8844 | 68.8712 | -7.2 % |  |
| delay, GATE -> Q, Q rising (ps) | 381.7340 | 663.3180 | 729.5905 | -9.1 % |  |
| delay, GATE -> Q, Q falling (ps) | 455.6010 | 496.2590 | 577.6616 | -14.1 % |  |
| transition, GATE -> Q, Q rising (ps) | 177.4510 | 112.7970 | 112.4518 | +0.3 % |  |
| transition, GATE -> Q, Q falling (ps) | 132.5380 | 64.2937 | 69.2165 | -7.1 % |  |
| delay, RESET_B -> Q, Q falling (ps) | 320.8770 | 209.4330 | 245.8489 | -14.8 % |  |
| transition, RESET_B -> Q, Q falling (ps) | 114.7160 | 67.1701 | 72.1865 | -6.9 % |  |
| FO4 load, four times D's capacitance (fF) | 7.8838 | 7.6531 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 473.8905 | 585.0205 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 24.5470 | 30.5062 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 17.9746 | 23.6480 | - | - |  |
| internal energy, D rising, Q rising (fJ; kit's Liberty: Q's internal and D's input power) | 18.1470 | 24.1062 | 24.9840 | -3.5 % |  |
| internal energy, D falling, Q falling (fJ; kit's Liberty: Q's internal and D's input power) | 11.5746 | 17.2480 | 17.7299 | -2.7 % |  |
| input capacitance, D rising (fF) | 1.9820 | 1.9147 | 1.7300 | +10.7 % |  |
| input capacitance, D falling (fF) | 1.9600 | 1.9119 | 1.6320 | +17.1 % |  |
| input capacitance, GATE rising (fF) | 4.7134 | 1.8757 | 1.7020 | +10.2 % |  |
| input capacitance, GATE falling (fF) | 4.3859 | 1.8755 | 1.6650 | +12.6 % |  |
| input capacitance, RESET_B rising (fF) | 1.6696 | 2.4628 | 2.4190 | +1.8 % |  |
| input capacitance, RESET_B falling (fF) | 1.7066 | 2.5229 | 2.2980 | +9.8 % |  |
| leakage, worst state (nW) | 8.3205 | 0.1309 | 14.2659 | -99.1 % | the kit's ss_100C_1v60 Liberty gives leakage a hundredfold and more above what the kit's ss models give the kit's extracted cell here at 125 C (the same gap stands for inv_1: reports/vs_kit.md's bench figure against that Liberty file); its cause was not found here |
| leakage, mean of the states (nW) | 6.8334 | 0.1183 | 11.7582 | -99.0 % | the kit's ss_100C_1v60 Liberty gives leakage a hundredfold and more above what the kit's ss models give the kit's extracted cell here at 125 C (the same gap stands for inv_1: reports/vs_kit.md's bench figure against that Liberty file); its cause was not found here |
| setup, D rising (ps) | 363.9323 | 410.4818 | 509.2200 | -19.4 % |  |
| setup, D falling (ps) | 271.4844 | 92.7734 | 77.3677 | +19.9 % |  |
| hold, D rising (ps) | -289.7135 | -388.9974 | -473.4345 | +17.8 % |  |
| hold, D falling (ps) | -214.1927 | -70.6380 | -51.4636 | -37.3 % | the difference stands at the kit table's grid point too (0.01 ns on both pins: -70.6 and -52.9 ps, 17.7 ps apart), so it is not the table's reading; its cause was not found here; 19.2 ps apart on a figure of -51.5 ps; the kit's Liberty is at 100 C, this bench at 125 C |
| recovery, RESET_B rising (ps) | 394.2057 | -65.7552 | -67.6505 | +2.8 % |  |
| removal, RESET_B rising (ps) | -321.2891 | 97.3307 | 100.6832 | -3.3 % |  |
| setup, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | 304.7526 | 414.2415 | 500.0469 | -17.2 % |  |
| setup, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | 280.5339 | 93.8477 | 78.9043 | +18.9 % |  |
| hold, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | -235.8805 | -391.5365 | -466.7500 | +16.1 % |  |
| hold, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | -218.4733 | -70.6380 | -52.9316 | -33.5 % | 17.7 ps apart on a figure of -52.9 ps; the kit's Liberty states a 10 % delay push-out for its checks, as Lucil's setup criterion; its hold criterion is not stated; the kit's Liberty is at 100 C, this bench at 125 C |
| recovery, RESET_B rising, both transitions 0.01 ns, the kit table's grid point (ps) | 329.9805 | -53.9876 | -58.4248 | +7.6 % |  |
| removal, RESET_B rising, both transitions 0.01 ns, the kit table's grid point (ps) | -263.1266 | 85.7747 | 89.8906 | -4.6 % |  |

