# dlat_r: functional check on the extracted netlist

Made by `lucil char sim dlat_r dlat_r.spice` on 2026-12-18 with ngspice-45, on `dlat_r.spice` (16 devices, 142 capacitors, 135 resistors),
against the latch model `labs/dlat_r/dlat_r.v` (its always block: Q follows D while the enable holds, 0 while the clear holds).
Models: the kit's combined `sky130.lib.spice`, the corner's section. Every figure below comes
from that run, at the corner named in its row.

Bench: a fixed sequence of single-input edges, each step held 5 ns: transparent (Q follows D both
ways), closing with D at 1 and at 0, D toggling both ways while closed (Q holds each value), reopening; the reset while transparent and while holding, and its release in each.
Input ramps 0.1 ns (20-80 %, the block SDC's input transition); output load 0.005 pF (the block SDC's). A
level is read 0.1 ns before the next edge: 1 at or above 90 % of the supply, 0 at or below 10 %, else
undecided (a failure). Delays: the edge's 50 % to Q's 50 %, for each edge after which the model's Q changes.

## tt_027C_1v80 (pass)

Process tt, 27 C, supply 1.8 V.

| step (edge; inputs after it) | model Q | measured Q (V) | verdict |
|---|---|---|---|
| 0: start: transparent, D at 0 (start; D=0 GATE=1 RESET_B=1) | 0 | 0.0000 | pass |
| 1: transparent: D rises (D rises; D=1 GATE=1 RESET_B=1) | 1 | 1.8000 | pass |
| 2: transparent: D falls (D falls; D=0 GATE=1 RESET_B=1) | 0 | 0.0000 | pass |
| 3: transparent: D rises (D rises; D=1 GATE=1 RESET_B=1) | 1 | 1.8000 | pass |
| 4: closing with D at 1 (GATE falls; D=1 GATE=0 RESET_B=1) | 1 | 1.8000 | pass |
| 5: holding 1: D falls (D falls; D=0 GATE=0 RESET_B=1) | 1 | 1.8000 | pass |
| 6: holding 1: D rises (D rises; D=1 GATE=0 RESET_B=1) | 1 | 1.8000 | pass |
| 7: holding 1: D falls (D falls; D=0 GATE=0 RESET_B=1) | 1 | 1.8000 | pass |
| 8: opening with D at 0 (GATE rises; D=0 GATE=1 RESET_B=1) | 0 | 0.0000 | pass |
| 9: closing with D at 0 (GATE falls; D=0 GATE=0 RESET_B=1) | 0 | 0.0000 | pass |
| 10: holding 0: D rises (D rises; D=1 GATE=0 RESET_B=1) | 0 | 0.0000 | pass |
| 11: holding 0: D falls (D falls; D=0 GATE=0 RESET_B=1) | 0 | 0.0000 | pass |
| 12: holding 0: D rises (D rises; D=1 GATE=0 RESET_B=1) | 0 | 0.0000 | pass |
| 13: opening with D at 1 (GATE rises; D=1 GATE=1 RESET_B=1) | 1 | 1.8000 | pass |
| 14: reset while transparent (D at 1) (RESET_B falls; D=1 GATE=1 RESET_B=0) | 0 | 0.0000 | pass |
| 15: reset, transparent: D falls (D falls; D=0 GATE=1 RESET_B=0) | 0 | 0.0000 | pass |
| 16: reset, transparent: D rises (D rises; D=1 GATE=1 RESET_B=0) | 0 | 0.0000 | pass |
| 17: release while transparent (D at 1) (RESET_B rises; D=1 GATE=1 RESET_B=1) | 1 | 1.8000 | pass |
| 18: closing with D at 1 (GATE falls; D=1 GATE=0 RESET_B=1) | 1 | 1.8000 | pass |
| 19: reset while holding 1 (RESET_B falls; D=1 GATE=0 RESET_B=0) | 0 | 0.0000 | pass |
| 20: release while holding (RESET_B rises; D=1 GATE=0 RESET_B=1) | 0 | 0.0000 | pass |
| 21: holding after the reset: D falls (D falls; D=0 GATE=0 RESET_B=1) | 0 | 0.0000 | pass |
| 22: holding after the reset: D rises (D rises; D=1 GATE=0 RESET_B=1) | 0 | 0.0000 | pass |
| 23: opening with D at 1 (GATE rises; D=1 GATE=1 RESET_B=1) | 1 | 1.8000 | pass |

| input edge | output edge | delay (ps) | verdict |
|---|---|---|---|
| 1: D rises | Q rises | 268.80 | pass |
| 2: D falls | Q falls | 303.95 | pass |
| 3: D rises | Q rises | 266.57 | pass |
| 8: GATE rises | Q falls | 310.08 | pass |
| 13: GATE rises | Q rises | 247.51 | pass |
| 14: RESET_B falls | Q falls | 235.19 | pass |
| 17: RESET_B rises | Q rises | 281.07 | pass |
| 19: RESET_B falls | Q falls | 234.67 | pass |
| 23: GATE rises | Q rises | 247.57 | pass |

## ss_125C_1v60 (pass)

Process ss, 125 C, supply 1.6 V.

| step (edge; inputs after it) | model Q | measured Q (V) | verdict |
|---|---|---|---|
| 0: start: transparent, D at 0 (start; D=0 GATE=1 RESET_B=1) | 0 | 0.0000 | pass |
| 1: transparent: D rises (D rises; D=1 GATE=1 RESET_B=1) | 1 | 1.6000 | pass |
| 2: transparent: D falls (D falls; D=0 GATE=1 RESET_B=1) | 0 | 0.0000 | pass |
| 3: transparent: D rises (D rises; D=1 GATE=1 RESET_B=1) | 1 | 1.6000 | pass |
| 4: closing with D at 1 (GATE falls; D=1 GATE=0 RESET_B=1) | 1 | 1.6000 | pass |
| 5: holding 1: D falls (D falls; D=0 GATE=0 RESET_B=1) | 1 | 1.6000 | pass |
| 6: holding 1: D rises (D rises; D=1 GATE=0 RESET_B=1) | 1 | 1.6000 | pass |
| 7: holding 1: D falls (D falls; D=0 GATE=0 RESET_B=1) | 1 | 1.6000 | pass |
| 8: opening with D at 0 (GATE rises; D=0 GATE=1 RESET_B=1) | 0 | 0.0000 | pass |
| 9: closing with D at 0 (GATE falls; D=0 GATE=0 RESET_B=1) | 0 | 0.0000 | pass |
| 10: holding 0: D rises (D rises; D=1 GATE=0 RESET_B=1) | 0 | 0.0000 | pass |
| 11: holding 0: D falls (D falls; D=0 GATE=0 RESET_B=1) | 0 | 0.0000 | pass |
| 12: holding 0: D rises (D rises; D=1 GATE=0 RESET_B=1) | 0 | 0.0000 | pass |
| 13: opening with D at 1 (GATE rises; D=1 GATE=1 RESET_B=1) | 1 | 1.6000 | pass |
| 14: reset while transparent (D at 1) (RESET_B falls; D=1 GATE=1 RESET_B=0) | 0 | 0.0000 | pass |
| 15: reset, transparent: D falls (D falls; D=0 GATE=1 RESET_B=0) | 0 | 0.0000 | pass |
| 16: reset, transparent: D rises (D rises; D=1 GATE=1 RESET_B=0) | 0 | 0.0000 | pass |
| 17: release while transparent (D at 1) (RESET_B rises; D=1 GATE=1 RESET_B=1) | 1 | 1.6000 | pass |
| 18: closing with D at 1 (GATE falls; D=1 GATE=0 RESET_B=1) | 1 | 1.6000 | pass |
| 19: reset while holding 1 (RESET_B falls; D=1 GATE=0 RESET_B=0) | 0 | 0.0000 | pass |
| 20: release while holding (RESET_B rises; D=1 GATE=0 RESET_B=1) | 0 | 0.0000 | pass |
| 21: holding after the reset: D falls (D falls; D=0 GATE=0 RESET_B=1) | 0 | 0.0000 | pass |
| 22: holding after the reset: D rises (D rises; D=1 GATE=0 RESET_B=1) | 0 | 0.0000 | pass |
| 23: opening with D at 1 (GATE rises; D=1 GATE=1 RESET_B=1) | 1 | 1.6000 | pass |

| input edge | output edge | delay (ps) | verdict |
|---|---|---|---|
| 1: D rises | Q rises | 426.19 | pass |
| 2: D falls | Q falls | 429.56 | pass |
| 3: D rises | Q rises | 422.70 | pass |
| 8: GATE rises | Q falls | 455.61 | pass |
| 13: GATE rises | Q rises | 380.62 | pass |
| 14: RESET_B falls | Q falls | 321.05 | pass |
| 17: RESET_B rises | Q rises | 451.79 | pass |
| 19: RESET_B falls | Q falls | 322.27 | pass |
| 23: GATE rises | Q rises | 380.67 | pass |

Verdict: pass at every corner
