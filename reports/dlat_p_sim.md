# dlat_p: functional check on the extracted netlist

Made by `lucil char sim dlat_p dlat_p.spice` on 2026-12-18 with ngspice-45, on `dlat_p.spice` (14 devices, 120 capacitors, 115 resistors),
against the latch model `labs/dlat_p/dlat_p.v` (its always block: Q follows D while the enable holds).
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
| 0: start: transparent, D at 0 (start; D=0 GATE=1) | 0 | 0.0000 | pass |
| 1: transparent: D rises (D rises; D=1 GATE=1) | 1 | 1.8000 | pass |
| 2: transparent: D falls (D falls; D=0 GATE=1) | 0 | 0.0000 | pass |
| 3: transparent: D rises (D rises; D=1 GATE=1) | 1 | 1.8000 | pass |
| 4: closing with D at 1 (GATE falls; D=1 GATE=0) | 1 | 1.8000 | pass |
| 5: holding 1: D falls (D falls; D=0 GATE=0) | 1 | 1.8000 | pass |
| 6: holding 1: D rises (D rises; D=1 GATE=0) | 1 | 1.8000 | pass |
| 7: holding 1: D falls (D falls; D=0 GATE=0) | 1 | 1.8000 | pass |
| 8: opening with D at 0 (GATE rises; D=0 GATE=1) | 0 | 0.0000 | pass |
| 9: closing with D at 0 (GATE falls; D=0 GATE=0) | 0 | 0.0000 | pass |
| 10: holding 0: D rises (D rises; D=1 GATE=0) | 0 | 0.0000 | pass |
| 11: holding 0: D falls (D falls; D=0 GATE=0) | 0 | 0.0000 | pass |
| 12: holding 0: D rises (D rises; D=1 GATE=0) | 0 | 0.0000 | pass |
| 13: opening with D at 1 (GATE rises; D=1 GATE=1) | 1 | 1.8000 | pass |

| input edge | output edge | delay (ps) | verdict |
|---|---|---|---|
| 1: D rises | Q rises | 210.23 | pass |
| 2: D falls | Q falls | 291.95 | pass |
| 3: D rises | Q rises | 208.98 | pass |
| 8: GATE rises | Q falls | 296.86 | pass |
| 13: GATE rises | Q rises | 201.23 | pass |

## ss_125C_1v60 (pass)

Process ss, 125 C, supply 1.6 V.

| step (edge; inputs after it) | model Q | measured Q (V) | verdict |
|---|---|---|---|
| 0: start: transparent, D at 0 (start; D=0 GATE=1) | 0 | 0.0000 | pass |
| 1: transparent: D rises (D rises; D=1 GATE=1) | 1 | 1.6000 | pass |
| 2: transparent: D falls (D falls; D=0 GATE=1) | 0 | 0.0000 | pass |
| 3: transparent: D rises (D rises; D=1 GATE=1) | 1 | 1.6000 | pass |
| 4: closing with D at 1 (GATE falls; D=1 GATE=0) | 1 | 1.6000 | pass |
| 5: holding 1: D falls (D falls; D=0 GATE=0) | 1 | 1.6000 | pass |
| 6: holding 1: D rises (D rises; D=1 GATE=0) | 1 | 1.6000 | pass |
| 7: holding 1: D falls (D falls; D=0 GATE=0) | 1 | 1.6000 | pass |
| 8: opening with D at 0 (GATE rises; D=0 GATE=1) | 0 | 0.0000 | pass |
| 9: closing with D at 0 (GATE falls; D=0 GATE=0) | 0 | 0.0000 | pass |
| 10: holding 0: D rises (D rises; D=1 GATE=0) | 0 | 0.0000 | pass |
| 11: holding 0: D falls (D falls; D=0 GATE=0) | 0 | 0.0000 | pass |
| 12: holding 0: D rises (D rises; D=1 GATE=0) | 0 | 0.0000 | pass |
| 13: opening with D at 1 (GATE rises; D=1 GATE=1) | 1 | 1.6000 | pass |

| input edge | output edge | delay (ps) | verdict |
|---|---|---|---|
| 1: D rises | Q rises | 319.78 | pass |
| 2: D falls | Q falls | 411.06 | pass |
| 3: D rises | Q rises | 317.85 | pass |
| 8: GATE rises | Q falls | 436.08 | pass |
| 13: GATE rises | Q rises | 295.57 | pass |

Verdict: pass at every corner
