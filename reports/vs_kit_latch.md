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
| figure.fo4_target | 1.05 | 3 | dlat_r 0.8653 | met |  |
| figure.energy_target | 1 | 3 | dlat_p 0.7785 | met |  |

## dlat_p beside sky130_fd_sc_hd__dlxtp_1 at tt_027C_1v80

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (the kit's typical corner at 1.80 V (25 C; the kit has no 27 C file)). MOS devices of the extractions: dlat_p 14 (0 high-Vt), dlxtp_1 18 (9 high-Vt).

| figure | dlat_p | dlxtp_1 | dlxtp_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 210.3850 | 377.1530 | 352.1249 | +7.1 % |  |
| delay, D -> Q, Q falling (ps) | 291.5740 | 277.7660 | 257.0813 | +8.0 % |  |
| transition, D -> Q, Q rising (ps) | 113.3820 | 78.3655 | 61.6268 | +27.2 % | this bench runs the kit cell's own Magic RC extraction (extresist); the kit's Liberty is its own characterisation, whose netlist and windows are not in the kit; the cause was not measured apart here |
| transition, D -> Q, Q falling (ps) | 84.6226 | 42.7208 | 36.3728 | +17.5 % |  |
| delay, GATE -> Q, Q rising (ps) | 201.4240 | 357.0960 | 336.9525 | +6.0 % |  |
| delay, GATE -> Q, Q falling (ps) | 296.7930 | 311.4000 | 295.3040 | +5.5 % |  |
| transition, GATE -> Q, Q rising (ps) | 113.2460 | 78.9295 | 61.7412 | +27.8 % | this bench runs the kit cell's own Magic RC extraction (extresist); the kit's Liberty is its own characterisation, whose netlist and windows are not in the kit; the cause was not measured apart here |
| transition, GATE -> Q, Q falling (ps) | 84.7190 | 43.4690 | 36.6041 | +18.8 % |  |
| FO4 load, four times D's capacitance (fF) | 7.7030 | 7.6731 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 279.4610 | 344.1360 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 29.3992 | 37.3703 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 21.4358 | 27.9245 | - | - |  |
| internal energy, D rising, Q rising (fJ; kit's Liberty: Q's internal and D's input power) | 21.2992 | 29.2703 | 30.1771 | -3.0 % |  |
| internal energy, D falling, Q falling (fJ; kit's Liberty: Q's internal and D's input power) | 13.3358 | 19.8245 | 19.9846 | -0.8 % |  |
| input capacitance, D rising (fF) | 1.9448 | 1.9249 | 1.8500 | +4.0 % |  |
| input capacitance, D falling (fF) | 1.9067 | 1.9117 | 1.6980 | +12.6 % |  |
| input capacitance, GATE rising (fF) | 4.5249 | 1.9065 | 1.8220 | +4.6 % |  |
| input capacitance, GATE falling (fF) | 4.1650 | 1.9009 | 1.6800 | +13.1 % |  |
| leakage, worst state (nW) | 0.3676 | 0.0119 | 0.0086 | +38.5 % | both figures are below 0.012 nW; the kit's Liberty is at 25 C, this bench at 27 C; the cause was not measured apart here |
| leakage, mean of the states (nW) | 0.2227 | 0.0089 | 0.0079 | +11.7 % |  |
| setup, D rising (ps) | 174.5605 | 196.9401 | 194.1573 | +1.4 % |  |
| setup, D falling (ps) | 177.6937 | 45.2067 | 34.7099 | +30.2 % | at the kit table's grid point (0.01 ns on both pins) the two lie +21.1 % apart (45.3 and 37.4 ps): the rest comes with reading the kit's 3 x 3 grid (0.01, 0.5, 1.5 ns) linearly at 0.1 ns; 10.5 ps apart on a figure of 34.7 ps |
| hold, D rising (ps) | -143.2292 | -185.7503 | -181.2636 | -2.5 % |  |
| hold, D falling (ps) | -144.5719 | -34.9121 | -23.6099 | -47.9 % | the difference stands at the kit table's grid point too (0.01 ns on both pins: -35.2 and -26.1 ps, 9.1 ps apart), so it is not the table's reading; its cause was not found here; 11.3 ps apart on a figure of -23.6 ps |
| setup, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | 122.0378 | 202.8971 | 194.8711 | +4.1 % |  |
| setup, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | 185.6771 | 45.2962 | 37.4004 | +21.1 % |  |
| hold, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | -89.4694 | -192.4154 | -183.5469 | -4.8 % |  |
| hold, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | -146.3704 | -35.1888 | -26.0762 | -34.9 % | 9.1 ps apart on a figure of -26.1 ps; the kit's Liberty states a 10 % delay push-out for its checks, as Lucil's setup criterion; its hold criterion is not stated |

## dlat_n beside sky130_fd_sc_hd__dlxtn_1 at tt_027C_1v80

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (the kit's typical corner at 1.80 V (25 C; the kit has no 27 C file)). MOS devices of the extractions: dlat_n 14 (0 high-Vt), dlxtn_1 18 (9 high-Vt).

| figure | dlat_n | dlxtn_1 | dlxtn_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 213.2190 | 378.8230 | 354.4529 | +6.9 % |  |
| delay, D -> Q, Q falling (ps) | 291.3210 | 278.9580 | 259.6038 | +7.5 % |  |
| transition, D -> Q, Q rising (ps) | 113.7650 | 78.4752 | 60.8829 | +28.9 % | this bench runs the kit cell's own Magic RC extraction (extresist); the kit's Liberty is its own characterisation, whose netlist and windows are not in the kit; the cause was not measured apart here |
| transition, D -> Q, Q falling (ps) | 84.7100 | 42.8263 | 36.6700 | +16.8 % |  |
| delay, GATE_N -> Q, Q rising (ps) | 271.9750 | 456.6830 | 427.0755 | +6.9 % |  |
| delay, GATE_N -> Q, Q falling (ps) | 265.5700 | 306.4960 | 284.7597 | +7.6 % |  |
| transition, GATE_N -> Q, Q rising (ps) | 113.6860 | 78.7990 | 60.9745 | +29.2 % | this bench runs the kit cell's own Magic RC extraction (extresist); the kit's Liberty is its own characterisation, whose netlist and windows are not in the kit; the cause was not measured apart here |
| transition, GATE_N -> Q, Q falling (ps) | 84.7661 | 43.6263 | 37.0504 | +17.7 % |  |
| FO4 load, four times D's capacitance (fF) | 7.5282 | 7.7168 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 279.0085 | 345.8355 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 30.7811 | 37.3482 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 20.2734 | 28.2888 | - | - |  |
| internal energy, D rising, Q rising (fJ; kit's Liberty: Q's internal and D's input power) | 22.6811 | 29.2482 | 30.0426 | -2.6 % |  |
| internal energy, D falling, Q falling (fJ; kit's Liberty: Q's internal and D's input power) | 12.1734 | 20.1888 | 20.7869 | -2.9 % |  |
| input capacitance, D rising (fF) | 1.9011 | 1.9357 | 1.8890 | +2.5 % |  |
| input capacitance, D falling (fF) | 1.8630 | 1.9227 | 1.7050 | +12.8 % |  |
| input capacitance, GATE_N rising (fF) | 3.8895 | 1.9070 | 1.8240 | +4.6 % |  |
| input capacitance, GATE_N falling (fF) | 4.2718 | 1.9025 | 1.6650 | +14.3 % |  |
| leakage, worst state (nW) | 0.3677 | 0.0119 | 0.0090 | +32.3 % | both figures are below 0.012 nW; the kit's Liberty is at 25 C, this bench at 27 C; the cause was not measured apart here |
| leakage, mean of the states (nW) | 0.2635 | 0.0088 | 0.0081 | +8.5 % |  |
| setup, D rising (ps) | 102.0508 | 170.0846 | 153.6412 | +10.7 % |  |
| setup, D falling (ps) | 272.1354 | 142.7816 | 132.4332 | +7.8 % |  |
| hold, D rising (ps) | -75.6429 | -159.7900 | -143.7619 | -11.1 % |  |
| hold, D falling (ps) | -231.4046 | -133.8298 | -118.3600 | -13.1 % |  |
| setup, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | 105.9408 | 177.0671 | 159.4707 | +11.0 % |  |
| setup, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | 216.3737 | 123.9095 | 109.4219 | +13.2 % |  |
| hold, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | -70.3776 | -165.8366 | -149.3672 | -11.0 % |  |
| hold, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | -179.3132 | -113.4277 | -96.8770 | -17.1 % |  |

## dlat_r beside sky130_fd_sc_hd__dlrtp_1 at tt_027C_1v80

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib` (the kit's typical corner at 1.80 V (25 C; the kit has no 27 C file)). MOS devices of the extractions: dlat_r 16 (0 high-Vt), dlrtp_1 20 (10 high-Vt).

| figure | dlat_r | dlrtp_1 | dlrtp_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 268.8460 | 414.6040 | 393.5810 | +5.3 % |  |
| delay, D -> Q, Q falling (ps) | 303.6560 | 288.7110 | 268.9222 | +7.4 % |  |
| transition, D -> Q, Q rising (ps) | 126.5300 | 82.5873 | 65.9737 | +25.2 % | this bench runs the kit cell's own Magic RC extraction (extresist); the kit's Liberty is its own characterisation, whose netlist and windows are not in the kit; the cause was not measured apart here |
| transition, D -> Q, Q falling (ps) | 87.2832 | 44.3599 | 37.4721 | +18.4 % |  |
| delay, GATE -> Q, Q rising (ps) | 247.5810 | 393.5400 | 355.3823 | +10.7 % |  |
| delay, GATE -> Q, Q falling (ps) | 309.9850 | 324.0280 | 307.7185 | +5.3 % |  |
| transition, GATE -> Q, Q rising (ps) | 127.6750 | 82.7504 | 65.8999 | +25.6 % | this bench runs the kit cell's own Magic RC extraction (extresist); the kit's Liberty is its own characterisation, whose netlist and windows are not in the kit; the cause was not measured apart here |
| transition, GATE -> Q, Q falling (ps) | 87.3089 | 43.7102 | 37.8140 | +15.6 % |  |
| delay, RESET_B -> Q, Q falling (ps) | 233.7840 | 158.7520 | 152.5289 | +4.1 % |  |
| transition, RESET_B -> Q, Q falling (ps) | 75.1947 | 46.5946 | 39.9636 | +16.6 % |  |
| FO4 load, four times D's capacitance (fF) | 7.9703 | 7.7697 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 319.5310 | 369.2750 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 30.2517 | 38.0572 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 22.2910 | 29.6968 | - | - |  |
| internal energy, D rising, Q rising (fJ; kit's Liberty: Q's internal and D's input power) | 22.1517 | 29.9572 | 30.6613 | -2.3 % |  |
| internal energy, D falling, Q falling (fJ; kit's Liberty: Q's internal and D's input power) | 14.1910 | 21.5968 | 21.5946 | +0.0 % |  |
| input capacitance, D rising (fF) | 2.0090 | 1.9487 | 1.8680 | +4.3 % |  |
| input capacitance, D falling (fF) | 1.9761 | 1.9362 | 1.7140 | +13.0 % |  |
| input capacitance, GATE rising (fF) | 4.7588 | 1.9085 | 1.8310 | +4.2 % |  |
| input capacitance, GATE falling (fF) | 4.4002 | 1.9037 | 1.6730 | +13.8 % |  |
| input capacitance, RESET_B rising (fF) | 1.6913 | 2.4849 | 2.5890 | -4.0 % |  |
| input capacitance, RESET_B falling (fF) | 1.7280 | 2.5418 | 2.2800 | +11.5 % |  |
| leakage, worst state (nW) | 0.3677 | 0.0110 | 0.0078 | +41.5 % | both figures are below 0.011 nW; the kit's Liberty is at 25 C, this bench at 27 C; the cause was not measured apart here |
| leakage, mean of the states (nW) | 0.2929 | 0.0077 | 0.0067 | +14.6 % |  |
| setup, D rising (ps) | 224.6908 | 215.7389 | 219.7087 | -1.8 % |  |
| setup, D falling (ps) | 188.4359 | 49.2350 | 36.3378 | +35.5 % | the difference stands at the kit table's grid point too (0.01 ns on both pins: 50.2 and 38.6 ps, 11.5 ps apart), so it is not the table's reading; its cause was not found here; 12.9 ps apart on a figure of 36.3 ps |
| hold, D rising (ps) | -183.9600 | -204.5492 | -205.8185 | +0.6 % |  |
| hold, D falling (ps) | -152.1810 | -38.0452 | -24.0583 | -58.1 % | the difference stands at the kit table's grid point too (0.01 ns on both pins: -37.8 and -26.1 ps, 11.7 ps apart), so it is not the table's reading; its cause was not found here; 14.0 ps apart on a figure of -24.1 ps |
| recovery, RESET_B rising (ps) | 242.1468 | -58.6344 | -59.0341 | +0.7 % |  |
| removal, RESET_B rising (ps) | -201.8636 | 76.5381 | 73.8384 | +3.7 % |  |
| setup, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | 173.3236 | 222.3633 | 221.7266 | +0.3 % |  |
| setup, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | 193.9128 | 50.1628 | 38.6211 | +29.9 % | 11.5 ps apart on a figure of 38.6 ps; the kit's Liberty states a 10 % delay push-out for its checks, as Lucil's setup criterion; its hold criterion is not stated |
| hold, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | -132.1452 | -210.7585 | -209.1816 | -0.8 % |  |
| hold, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | -151.6113 | -37.8092 | -26.0762 | -45.0 % | 11.7 ps apart on a figure of -26.1 ps; the kit's Liberty states a 10 % delay push-out for its checks, as Lucil's setup criterion; its hold criterion is not stated |
| recovery, RESET_B rising, both transitions 0.01 ns, the kit table's grid point (ps) | 188.6719 | -41.9271 | -38.2832 | -9.5 % |  |
| removal, RESET_B rising, both transitions 0.01 ns, the kit table's grid point (ps) | -148.9909 | 59.1471 | 52.0488 | +13.6 % |  |

## dlat_p beside sky130_fd_sc_hd__dlxtp_1 at ss_125C_1v60

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` (the kit's slow corner at 1.60 V and its hottest (100 C; the kit has no 125 C file)). MOS devices of the extractions: dlat_p 14 (0 high-Vt), dlxtp_1 18 (9 high-Vt).

| figure | dlat_p | dlxtp_1 | dlxtp_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 319.8720 | 574.7450 | 703.5868 | -18.3 % |  |
| delay, D -> Q, Q falling (ps) | 410.4900 | 429.3800 | 475.5093 | -9.7 % |  |
| transition, D -> Q, Q rising (ps) | 151.1500 | 104.7430 | 101.4990 | +3.2 % |  |
| transition, D -> Q, Q falling (ps) | 129.1650 | 63.7303 | 67.0917 | -5.0 % |  |
| delay, GATE -> Q, Q rising (ps) | 296.3730 | 551.6430 | 674.5535 | -18.2 % |  |
| delay, GATE -> Q, Q falling (ps) | 435.8750 | 499.9180 | 563.9992 | -11.4 % |  |
| transition, GATE -> Q, Q rising (ps) | 150.6610 | 105.2790 | 101.6684 | +3.6 % |  |
| transition, GATE -> Q, Q falling (ps) | 128.6610 | 64.2460 | 67.4441 | -4.7 % |  |
| FO4 load, four times D's capacitance (fF) | 7.5913 | 7.5490 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 403.4585 | 523.8975 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 23.7458 | 29.9021 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 17.2976 | 22.2461 | - | - |  |
| internal energy, D rising, Q rising (fJ; kit's Liberty: Q's internal and D's input power) | 17.3458 | 23.5021 | 24.5659 | -4.3 % |  |
| internal energy, D falling, Q falling (fJ; kit's Liberty: Q's internal and D's input power) | 10.8976 | 15.8461 | 16.4567 | -3.7 % |  |
| input capacitance, D rising (fF) | 1.9094 | 1.8915 | 1.7160 | +10.2 % |  |
| input capacitance, D falling (fF) | 1.8862 | 1.8830 | 1.5990 | +17.8 % |  |
| input capacitance, GATE rising (fF) | 4.4748 | 1.8715 | 1.6900 | +10.7 % |  |
| input capacitance, GATE falling (fF) | 4.1510 | 1.8723 | 1.5810 | +18.4 % |  |
| leakage, worst state (nW) | 8.2968 | 0.1255 | 16.0029 | -99.2 % | the kit's ss_100C_1v60 Liberty gives leakage a hundredfold and more above what the kit's ss models give the kit's extracted cell here at 125 C (the same gap stands for inv_1: reports/vs_kit.md's bench figure against that Liberty file); its cause was not found here |
| leakage, mean of the states (nW) | 5.3885 | 0.1199 | 12.6630 | -99.1 % | the kit's ss_100C_1v60 Liberty gives leakage a hundredfold and more above what the kit's ss models give the kit's extracted cell here at 125 C (the same gap stands for inv_1: reports/vs_kit.md's bench figure against that Liberty file); its cause was not found here |
| setup, D rising (ps) | 268.1071 | 325.3988 | 437.0271 | -25.5 % | at the kit table's grid point (0.01 ns on both pins) the two lie -23.3 % apart (327.2 and 426.8 ps): the rest comes with reading the kit's 3 x 3 grid (0.01, 0.5, 1.5 ns) linearly at 0.1 ns; 111.6 ps apart on a figure of 437.0 ps; the kit's Liberty is at 100 C, this bench at 125 C |
| setup, D falling (ps) | 256.9173 | 104.7363 | 79.1303 | +32.4 % | the difference stands at the kit table's grid point too (0.01 ns on both pins: 105.6 and 80.7 ps, 24.8 ps apart), so it is not the table's reading; its cause was not found here; 25.6 ps apart on a figure of 79.1 ps; the kit's Liberty is at 100 C, this bench at 125 C |
| hold, D rising (ps) | -213.9486 | -302.5716 | -404.2562 | +25.2 % | at the kit table's grid point (0.01 ns on both pins) the two lie +23.7 % apart (-302.8 and -397.2 ps): the rest comes with reading the kit's 3 x 3 grid (0.01, 0.5, 1.5 ns) linearly at 0.1 ns; 101.7 ps apart on a figure of -404.3 ps; the kit's Liberty is at 100 C, this bench at 125 C |
| hold, D falling (ps) | -203.2064 | -82.8044 | -55.0596 | -50.4 % | the difference stands at the kit table's grid point too (0.01 ns on both pins: -82.0 and -56.6 ps, 25.4 ps apart), so it is not the table's reading; its cause was not found here; 27.7 ps apart on a figure of -55.1 ps; the kit's Liberty is at 100 C, this bench at 125 C |
| setup, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | 210.3841 | 327.1810 | 426.8047 | -23.3 % |  |
| setup, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | 268.0339 | 105.5664 | 80.7354 | +30.8 % | 24.8 ps apart on a figure of 80.7 ps; the kit's Liberty states a 10 % delay push-out for its checks, as Lucil's setup criterion; its hold criterion is not stated; the kit's Liberty is at 100 C, this bench at 125 C |
| hold, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | -155.3548 | -302.8483 | -397.1699 | +23.7 % |  |
| hold, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | -209.6354 | -81.9824 | -56.5938 | -44.9 % | 25.4 ps apart on a figure of -56.6 ps; the kit's Liberty states a 10 % delay push-out for its checks, as Lucil's setup criterion; its hold criterion is not stated; the kit's Liberty is at 100 C, this bench at 125 C |

## dlat_n beside sky130_fd_sc_hd__dlxtn_1 at ss_125C_1v60

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` (the kit's slow corner at 1.60 V and its hottest (100 C; the kit has no 125 C file)). MOS devices of the extractions: dlat_n 14 (0 high-Vt), dlxtn_1 18 (9 high-Vt).

| figure | dlat_n | dlxtn_1 | dlxtn_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 324.6200 | 577.1890 | 708.4382 | -18.5 % |  |
| delay, D -> Q, Q falling (ps) | 409.9760 | 431.6210 | 480.7889 | -10.2 % |  |
| transition, D -> Q, Q rising (ps) | 151.3660 | 104.8210 | 100.5198 | +4.3 % |  |
| transition, D -> Q, Q falling (ps) | 129.2360 | 63.7246 | 67.7421 | -5.9 % |  |
| delay, GATE_N -> Q, Q rising (ps) | 388.3280 | 680.8020 | 834.5995 | -18.4 % |  |
| delay, GATE_N -> Q, Q falling (ps) | 375.6990 | 476.2160 | 532.6974 | -10.6 % |  |
| transition, GATE_N -> Q, Q rising (ps) | 151.3780 | 104.9480 | 100.5474 | +4.4 % |  |
| transition, GATE_N -> Q, Q falling (ps) | 128.8050 | 64.3439 | 67.9642 | -5.3 % |  |
| FO4 load, four times D's capacitance (fF) | 7.4160 | 7.5927 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 403.1890 | 526.6665 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 24.7504 | 29.8744 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 16.4472 | 22.5749 | - | - |  |
| internal energy, D rising, Q rising (fJ; kit's Liberty: Q's internal and D's input power) | 18.3504 | 23.4744 | 24.4442 | -4.0 % |  |
| internal energy, D falling, Q falling (fJ; kit's Liberty: Q's internal and D's input power) | 10.0472 | 16.1749 | 17.1130 | -5.5 % |  |
| input capacitance, D rising (fF) | 1.8655 | 1.9024 | 1.7240 | +10.3 % |  |
| input capacitance, D falling (fF) | 1.8426 | 1.8939 | 1.6070 | +17.9 % |  |
| input capacitance, GATE_N rising (fF) | 3.8703 | 1.8738 | 1.6910 | +10.8 % |  |
| input capacitance, GATE_N falling (fF) | 4.2314 | 1.8748 | 1.5770 | +18.9 % |  |
| leakage, worst state (nW) | 8.3070 | 0.1234 | 16.3164 | -99.2 % | the kit's ss_100C_1v60 Liberty gives leakage a hundredfold and more above what the kit's ss models give the kit's extracted cell here at 125 C (the same gap stands for inv_1: reports/vs_kit.md's bench figure against that Liberty file); its cause was not found here |
| leakage, mean of the states (nW) | 6.3033 | 0.1190 | 12.8098 | -99.1 % | the kit's ss_100C_1v60 Liberty gives leakage a hundredfold and more above what the kit's ss models give the kit's extracted cell here at 125 C (the same gap stands for inv_1: reports/vs_kit.md's bench figure against that Liberty file); its cause was not found here |
| setup, D rising (ps) | 170.0846 | 271.6878 | 355.8592 | -23.7 % |  |
| setup, D falling (ps) | 355.8350 | 227.3763 | 248.6616 | -8.6 % |  |
| hold, D rising (ps) | -120.4020 | -250.2035 | -326.5554 | +23.4 % |  |
| hold, D falling (ps) | -297.6481 | -209.0251 | -218.5112 | +4.3 % |  |
| setup, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | 181.9336 | 275.8952 | 360.8867 | -23.6 % |  |
| setup, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | 306.2174 | 223.1120 | 234.5439 | -4.9 % |  |
| hold, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | -121.6634 | -252.6855 | -331.2520 | +23.7 % |  |
| hold, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | -253.8086 | -201.3997 | -206.7402 | +2.6 % |  |

## dlat_r beside sky130_fd_sc_hd__dlrtp_1 at ss_125C_1v60

The kit's Liberty: `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib` (the kit's slow corner at 1.60 V and its hottest (100 C; the kit has no 125 C file)). MOS devices of the extractions: dlat_r 16 (0 high-Vt), dlrtp_1 20 (10 high-Vt).

| figure | dlat_r | dlrtp_1 | dlrtp_1 (kit's Liberty) | kit: bench / Liberty - 1 | what differs, where more than 25 % apart |
|---|---|---|---|---|---|
| delay, D -> Q, Q rising (ps) | 426.1990 | 693.9670 | 812.3366 | -14.6 % |  |
| delay, D -> Q, Q falling (ps) | 428.9890 | 429.4450 | 491.4449 | -12.6 % |  |
| transition, D -> Q, Q rising (ps) | 175.4330 | 112.8270 | 112.5586 | +0.2 % |  |
| transition, D -> Q, Q falling (ps) | 133.3390 | 64.6926 | 68.8712 | -6.1 % |  |
| delay, GATE -> Q, Q rising (ps) | 381.7020 | 663.5380 | 729.5905 | -9.1 % |  |
| delay, GATE -> Q, Q falling (ps) | 455.3440 | 496.5100 | 577.6616 | -14.0 % |  |
| transition, GATE -> Q, Q rising (ps) | 177.7930 | 113.1400 | 112.4518 | +0.6 % |  |
| transition, GATE -> Q, Q falling (ps) | 133.0920 | 65.1050 | 69.2165 | -5.9 % |  |
| delay, RESET_B -> Q, Q falling (ps) | 320.6830 | 209.3210 | 245.8489 | -14.9 % |  |
| transition, RESET_B -> Q, Q falling (ps) | 115.0690 | 67.7219 | 72.1865 | -6.2 % |  |
| FO4 load, four times D's capacitance (fF) | 7.8704 | 7.6452 | - | - |  |
| FO4 delay, D -> Q, mean of both edges (ps) | 473.6775 | 585.2505 | - | - |  |
| switching energy, D rising, Q rising (fJ) | 24.5437 | 30.4880 | - | - |  |
| switching energy, D falling, Q falling (fJ) | 17.9806 | 23.6318 | - | - |  |
| internal energy, D rising, Q rising (fJ; kit's Liberty: Q's internal and D's input power) | 18.1437 | 24.0880 | 24.9840 | -3.6 % |  |
| internal energy, D falling, Q falling (fJ; kit's Liberty: Q's internal and D's input power) | 11.5806 | 17.2318 | 17.7299 | -2.8 % |  |
| input capacitance, D rising (fF) | 1.9795 | 1.9156 | 1.7300 | +10.7 % |  |
| input capacitance, D falling (fF) | 1.9557 | 1.9070 | 1.6320 | +16.9 % |  |
| input capacitance, GATE rising (fF) | 4.7104 | 1.8749 | 1.7020 | +10.2 % |  |
| input capacitance, GATE falling (fF) | 4.3864 | 1.8756 | 1.6650 | +12.7 % |  |
| input capacitance, RESET_B rising (fF) | 1.6720 | 2.4526 | 2.4190 | +1.4 % |  |
| input capacitance, RESET_B falling (fF) | 1.7065 | 2.5233 | 2.2980 | +9.8 % |  |
| leakage, worst state (nW) | 8.3205 | 0.1309 | 14.2659 | -99.1 % | the kit's ss_100C_1v60 Liberty gives leakage a hundredfold and more above what the kit's ss models give the kit's extracted cell here at 125 C (the same gap stands for inv_1: reports/vs_kit.md's bench figure against that Liberty file); its cause was not found here |
| leakage, mean of the states (nW) | 6.8334 | 0.1183 | 11.7582 | -99.0 % | the kit's ss_100C_1v60 Liberty gives leakage a hundredfold and more above what the kit's ss models give the kit's extracted cell here at 125 C (the same gap stands for inv_1: reports/vs_kit.md's bench figure against that Liberty file); its cause was not found here |
| setup, D rising (ps) | 363.8916 | 410.8887 | 509.2200 | -19.3 % |  |
| setup, D falling (ps) | 272.1354 | 93.0990 | 77.3677 | +20.3 % |  |
| hold, D rising (ps) | -289.5915 | -389.4043 | -473.4345 | +17.7 % |  |
| hold, D falling (ps) | -214.8438 | -71.1670 | -51.4636 | -38.3 % | the difference stands at the kit table's grid point too (0.01 ns on both pins: -70.8 and -52.9 ps, 17.8 ps apart), so it is not the table's reading; its cause was not found here; 19.7 ps apart on a figure of -51.5 ps; the kit's Liberty is at 100 C, this bench at 125 C |
| recovery, RESET_B rising (ps) | 394.3278 | -65.3483 | -67.6505 | +3.4 % |  |
| removal, RESET_B rising (ps) | -321.3704 | 97.1273 | 100.6832 | -3.5 % |  |
| setup, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | 304.7201 | 413.6556 | 500.0469 | -17.3 % |  |
| setup, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | 280.3874 | 93.5872 | 78.9043 | +18.6 % |  |
| hold, D rising, both transitions 0.01 ns, the kit table's grid point (ps) | -235.8398 | -391.1947 | -466.7500 | +16.2 % |  |
| hold, D falling, both transitions 0.01 ns, the kit table's grid point (ps) | -218.2454 | -70.7520 | -52.9316 | -33.7 % | 17.8 ps apart on a figure of -52.9 ps; the kit's Liberty states a 10 % delay push-out for its checks, as Lucil's setup criterion; its hold criterion is not stated; the kit's Liberty is at 100 C, this bench at 125 C |
| recovery, RESET_B rising, both transitions 0.01 ns, the kit table's grid point (ps) | 330.1758 | -54.2806 | -58.4248 | +7.1 % |  |
| removal, RESET_B rising, both transitions 0.01 ns, the kit table's grid point (ps) | -262.7930 | 86.4746 | 89.8906 | -3.8 % |  |

