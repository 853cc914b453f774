# dlat_n: functional check on the extracted netlist

Made by `lucil char sim dlat_n dlat_n.spice` on 2026-12-18 with ngspice-45, on `dlat_n.spice` (14 devices, 120 capacitors, 115 resistors),
against the latch model `labs/dlat_n/dlat_n.v` (its always block: Q follows D while the enable holds).
Models: the kit's combined `sky130.lib.spice`, the corner's section. Every figure below comes
from that run, at the corner named in its row.

Bench: a fixed sequence of single-input edges, each step held 5 ns: transparent (Q follows D both
ways), closing with D at 1 and at 0, D toggling both ways while closed (Q holds each value), reopening.
Input ramps 0.1 ns (20-80 %, the block SDC's input transition); output load 0.005 pF (the block SDC's). A
level is read 0.1 ns before the next edge: 1 at or above 90 % of the supply, 0 at or below 10 %, else
undecided (a failure). Delays: the edge's 50 % to Q's 50 %, for each edge after which the model's Q changes.

## tt_027C_1v80 (pass)

Process tt, 27 C, supply 1.8 V.

| step (edge; inputs after it) | model Q | measured Q (V) | verdict |
|---|---|---|---|
| 0: start: transparent, D at 0 (start; D=0 GATE_N=0) | 0 | 0.0000 | pass |
| 1: transparent: D rises (D rises; D=1 GATE_N=0) | 1 | 1.8000 | pass |
| 2: transparent: D falls (D falls; D=0 GATE_N=0) | 0 | 0.0000 | pass |
| 3: transparent: D rises (D rises; D=1 GATE_N=0) | 1 | 1.8000 | pass |
| 4: closing with D at 1 (GATE_N rises; D=1 GATE_N=1) | 1 | 1.8000 | pass |
| 5: holding 1: D falls (D falls; D=0 GATE_N=1) | 1 | 1.8000 | pass |
| 6: holding 1: D rises (D rises; D=1 GATE_N=1) | 1 | 1.8000 | pass |
| 7: holding 1: D falls (D falls; D=0 GATE_N=1) | 1 | 1.8000 | pass |
| 8: opening with D at 0 (GATE_N falls; D=0 GATE_N=0) | 0 | 0.0000 | pass |
| 9: closing with D at 0 (GATE_N rises; D=0 GATE_N=1) | 0 | 0.0000 | pass |
| 10: holding 0: D rises (D rises; D=1 GATE_N=1) | 0 | 0.0000 | pass |
| 11: holding 0: D falls (D falls; D=0 GATE_N=1) | 0 | 0.0000 | pass |
| 12: holding 0: D rises (D rises; D=1 GATE_N=1) | 0 | 0.0000 | pass |
| 13: opening with D at 1 (GATE_N falls; D=1 GATE_N=0) | 1 | 1.8000 | pass |

| input edge | output edge | delay (ps) | verdict |
|---|---|---|---|
| 1: D rises | Q rises | 213.03 | pass |
| 2: D falls | Q falls | 291.69 | pass |
| 3: D rises | Q rises | 211.67 | pass |
| 8: GATE_N falls | Q falls | 265.87 | pass |
| 13: GATE_N falls | Q rises | 271.88 | pass |

## ss_125C_1v60 (pass)

Process ss, 125 C, supply 1.6 V.

| step (edge; inputs after it) | model Q | measured Q (V) | verdict |
|---|---|---|---|
| 0: start: transparent, D at 0 (start; D=0 GATE_N=0) | 0 | 0.0000 | pass |
| 1: transparent: D rises (D rises; D=1 GATE_N=0) | 1 | 1.6000 | pass |
| 2: transparent: D falls (D falls; D=0 GATE_N=0) | 0 | 0.0000 | pass |
| 3: transparent: D rises (D rises; D=1 GATE_N=0) | 1 | 1.6000 | pass |
| 4: closing with D at 1 (GATE_N rises; D=1 GATE_N=1) | 1 | 1.6000 | pass |
| 5: holding 1: D falls (D falls; D=0 GATE_N=1) | 1 | 1.6000 | pass |
| 6: holding 1: D rises (D rises; D=1 GATE_N=1) | 1 | 1.6000 | pass |
| 7: holding 1: D falls (D falls; D=0 GATE_N=1) | 1 | 1.6000 | pass |
| 8: opening with D at 0 (GATE_N falls; D=0 GATE_N=0) | 0 | 0.0000 | pass |
| 9: closing with D at 0 (GATE_N rises; D=0 GATE_N=1) | 0 | 0.0000 | pass |
| 10: holding 0: D rises (D rises; D=1 GATE_N=1) | 0 | 0.0000 | pass |
| 11: holding 0: D falls (D falls; D=0 GATE_N=1) | 0 | 0.0000 | pass |
| 12: holding 0: D rises (D rises; D=1 GATE_N=1) | 0 | 0.0000 | pass |
| 13: opening with D at 1 (GATE_N falls; D=1 GATE_N=0) | 1 | 1.6000 | pass |

| input edge | output edge | delay (ps) | verdict |
|---|---|---|---|
| 1: D rises | Q rises | 324.52 | pass |
| 2: D falls | Q falls | 410.54 | pass |
| 3: D rises | Q rises | 322.38 | pass |
| 8: GATE_N falls | Q falls | 375.95 | pass |
| 13: GATE_N falls | Q rises | 387.72 | pass |

Verdict: pass at every corner
