# The library block (issue 6, item 7; issue 7, item 7; issue 8, item 7)

The block places every row cell of the registry with the `block` gate (`spec/lucil-cells.toml`):
the logic of `flow/block/lucil_block.v` (a chain from input `a` to output `y` of inv_x1, inv_x2,
inv_x4, buf_x2, inv_x4, inv_x2, buf_x2, inv_x1; two inv_x1 whose inputs are the constants 0 and 1,
driving the outputs `hi` and `lo`; the header `h0` with its code pins tied to the stated code; an
open chain from input `sa` to output `sy` of csinv_p1, csinv_p7, csinv_p1, csinv_p7 and an inv_x1
that restores the full swing, every stage's `VSTARVE` on the header's output, the net `vstarve`;
and the three latches on the block's clock port `clk`, from input `d` through `l1` (dlat_n) and
`l2` (dlat_p) to output `q`, and from `l1` through `l3` (dlat_r, its reset on input `rn`) to
output `qr`); the tie cells, which OpenROAD's `insert_tiecells` puts on those constants (the
registry's cells with no input and the function "1" or "0", taken from the listing `cells.txt`);
`tap` by `tapcell`; and `fill4`, `fill2`, `fill1` by OpenROAD's `filler_placement`, widest first.
Placed and routed by OpenROAD 26Q2 on `lucil7t` rows (`flow/block/pnr.tcl`). Gates in
`flow/block.mk`: tap spacing, the use of every block cell, the starved supply and the header's
code in the Verilog, and timing, judged by `lucil block ...` (`crates/block`); DRC and LVS of the
merged GDS by the cells' sign-off gates `lucil drc both` and `lucil lvs` (`crates/signoff`).

Every figure below comes from one run on branch h-block at 027ffdf on 2026-12-18 (started
04:14:52 UTC), from an empty `build/block`, the cells built into `build/cells` by `make cells`
of the same tree, on 2 cores (`taskset -c 0,1`):

    taskset -c 0,1 make JOBS=2 BLOCK_LIB_DIR=$PWD/build/provlib2 block-check
    taskset -c 0,1 make JOBS=2 BLOCK_LIB_DIR=$PWD/build/provlib2 block-stress-check

Both passed. `BLOCK_LIB_DIR` points at a provisional Liberty, not the committed `views/lib`: the
latches' characterised views were not in `views/lib` on this branch when the run was made (see
"Timing"); OpenROAD reads it only for the tie cells' functions, so place and route, taps, the
merge, DRC and LVS below do not depend on it. The latches' characterised views have since landed
in `views/lib`; the block's timing on them is in the last section, "The latches on a real clock",
from a later run of `make block-check` (on 8b5f620's tree).

Earlier runs (issue 7, at f600c42 and 8c0d102) placed the block without the latches; their
figures are replaced by this run's.

## Floorplan and cells
| item | value |
|---|---|
| die | 78.20 x 19.04 um = 1488.9 um2 (0,0 to 170 sites x 8 rows) |
| core | 69.00 x 9.52 um = 656.9 um2, corners (4.60, 4.76) and (73.60, 14.28) |
| rows | 4 rows of 150 `lucil7t` sites, alternate rows FS |
| ports | `a` on the left edge; `y`, and `hi` and `lo` four met3 tracks above and below it, on the right edge; `sa` on the left and `sy` on the right edge, eight tracks below `a` and `y`; the latches' `d` and `rn` four and eight tracks above `a`, the clock `clk` four tracks below it, on the left edge; `q` eight tracks above `y` and `qr` twelve below it, on the right edge (met3) |
| tracks | li1 x 0.23/0.46, y 0.17/0.34; met1 0.17/0.34; met2 0.23/0.46; met3 0.34/0.68 |
| power | met1 rails 0.40 um on every row edge (`-followpins`), met2 straps 0.48 um at 13.80 um pitch joining them, block pins on the straps; `add_global_connection` joins the pins VPWR and VPB to VPWR, VGND and VNB to VGND, by name, and no other |
| starved supply | `vstarve`, a signal net (`USE SIGNAL` in the DEF's NETS) from `h0/VSTARVE` to the four stages' `VSTARVE`, routed as the other signals |
| routing | signals on met1 to met3 (`set_routing_layers -signal met1-met3`); `detailed_route`: 0 violations; `check_power_grid`: VPWR and VGND connected (PSM-0040) |
| OpenROAD threads | `JOBS` (2 in this run). An earlier run on 9facb3d found the placement the same with 1, 2 and 8 threads (identical DEF components); that was not rerun here. |

Cells per master, from `lucil block taps` on the routed DEF (`make block-taps`):

| master | sites | count | placed by |
|---|---|---|---|
| `inv_x1` | 3 | 5 | the Verilog (u0, u7, c0, c1, r0) |
| `inv_x2` | 3 | 2 | the Verilog |
| `inv_x4` | 5 | 2 | the Verilog |
| `buf_x2` | 5 | 2 | the Verilog |
| `header` | 13 | 1 | the Verilog (h0) |
| `csinv_p1` | 3 | 2 | the Verilog (s1, s3) |
| `csinv_p7` | 3 | 2 | the Verilog (s2, s4) |
| `dlat_n` | 12 | 1 | the Verilog (l1) |
| `dlat_p` | 12 | 1 | the Verilog (l2) |
| `dlat_r` | 14 | 1 | the Verilog (l3) |
| `tiehi` | 3 | 1 | `insert_tiecells` (IFP-0030: 1, for the constant 1: c1's A, h0's C1_B and C2_B) |
| `tielo` | 3 | 1 | `insert_tiecells` (IFP-0030: 1, for the constant 0: c0's A, h0's C0_B) |
| `tap` | 1 | 30 | `tapcell` (TAP-0005) |
| `fill4` | 4 | 101 | `filler_placement` |
| `fill2` | 2 | 15 | `filler_placement` |
| `fill1` | 1 | 26 | `filler_placement` |

Logic, latches, header and tie cells: 110 sites, 50.60 x 2.38 = 120.43 um2 (18.3 % of the core);
with the taps and fillers the four rows' 600 sites are covered. OpenROAD's `insert_tiecells` puts
one tie cell on each constant net, however many inputs it feeds; `lucil block netlist` builds the
LVS reference the same way (one tie instance a constant used), so a tool that placed them
otherwise would fail LVS. Every block cell must appear on the routed DEF: `lucil block taps`
reports "the block uses no X" for one that does not, and `crates/lucil/tests/registry.rs` checks
before any tool runs that the Verilog places every block cell with inputs and ties an input to
each tie cell's constant.

The header's code and the starved supply are judged on the Verilog by `lucil block netlist`
(`make block-lvs`) before it writes the LVS reference, from the registry's kinds and
`[header]` of spec/lucil-project.toml: each header's code inputs, least significant first, on
the constants of the stated code (stage_code = 1, active low: C0_B on 1'b0, C1_B and C2_B on
1'b1); its output on a wire of its own, no port; every starved cell's starved-supply pin on a
header's output; nothing else on that net. `crates/block/tests/starved_supply.rs` plants, on
copies of the Verilog, the code one step below and one step above the stated code, a code pin
on a signal net, one stage fed from another net, a plain pin on the starved supply, the starved
supply as a port, and no header: each fails.

## The latches' pin access
The latches' pins are on li1 and their internal met1 (tracks A, B, L and H between the rails) is
LEF OBS. OpenROAD's pin access (DRT-0165 to DRT-0166) left no pin without an access point in
either block (`#stdCellPinNoAp = 0`; the library block: 25 unique instance patterns, 50 pins
counted in them, 196 valid via access points; lucil_stress: 34 patterns, 674 pins, 326 valid via
access points), and `detailed_route` ended at 0 violations in both (the library block after two
iterations of the router, 15, 0; lucil_stress after three, 9, 11, 0). Each latch stands in both
row orientations across the two blocks: in the library block `l1` (dlat_n) and `l2` (dlat_p) N,
`l3` (dlat_r) FS; in lucil_stress `l1` and `l2` FS, `l3` N (the routed DEFs). No routing problem
with the latches' pins was met; nothing in the latch layouts was changed for the block.

## Tap spacing
What the check means (spec/lucil-project.toml, [tap]): in each row on its own, neighbouring
tap centres are at most 27.60 um apart, and each row end is at most 13.80 um from its nearest
tap centre; taps of other rows do not count. `tapcell -distance 6.44` (14 sites) was run: as
found on the routed DEF, it places the bottom and top rows' taps 6.44 um apart and the inner
rows' taps 12.88 um apart, the inner rows starting 6.44 or 12.88 um in. A larger distance would
put an inner row's first tap centre more than 13.80 um from the row's left end.

| row | taps | largest gap (um) | left end (um) | right end (um) | closed by fill |
|---|---|---|---|---|---|
| ROW_0 | 10 | 6.440 | 6.670 | 4.370 | yes |
| ROW_1 | 5 | 12.880 | 13.110 | 4.370 | yes |
| ROW_2 | 5 | 12.880 | 6.670 | 10.810 | yes |
| ROW_3 | 10 | 6.440 | 6.670 | 4.370 | yes |

Largest gap 12.880 um, largest end distance 13.110 um (both ROW_1): `make block-taps`, PASS.

## Timing
OpenSTA 3.1.0 (`flow/block/sta.tcl`), SDC `flow/block/lucil_block.sdc`: a real clock, named and
timed as `[block_sdc]` of the specification (vclk, 10 ns, rising at 0 and falling at 5 ns) on the
block's clock port `clk` and propagated through the routed clock net with its SPEF; input delay
2.0 ns on every input but the clock, output delay 2.0 ns, input transition 0.1 ns, load
0.005 pF, derates 0.95 / 1.05, max transition 1.5 ns, max fanout 10. The corners, their RC
corners and the checks at each come from the specification's `[[corner]]` list (section 5)
through the listing that `lucil block corners` writes: setup and hold at tt_027C_1v80 and
ss_125C_1v60, hold alone at ff_n40C_1v95. RC per corner from the kit's OpenRCX rule files
`$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{nom,max,min}.calibre` (tt with
nom, ss with max, ff with min), one SPEF each from `extract_parasitics` on the routed block;
each corner's Liberty is read with its RC corner's SPEF. `lucil block constraints` compared
these with spec/lucil-spec.toml, and the clock's source with the block's clock port (the input
port of `lucil_block.v` on the latches' gates, read from the Verilog and the registry): equal.
`crates/block/tests/spec_match.rs` moves each item one step off in a copy (period 10.001 and
9.999, the clock's name, the clock made virtual, put on `d` or on `q`, given a second source,
not propagated, each delay, transition, load, derate and limit, each corner's RC corner and
checks): each fails alone.

Why these latch paths (the header comment of `flow/block/lucil_block.v`): each latch's data pin
ends a timed path of its own kind. `l1` (negative) takes `d` under the input delay; `l2` and
`l3` (positive) take `l1`'s output, latch to latch: `l1` opens on the falling edge on which `l2`
and `l3` close, so their hold check at that edge is the pair's race (`l1`'s GATE_N to Q delay
and the wire against their hold time), the tight hold check of the block; `l3`'s `RESET_B` on
`rn` is checked for recovery and removal against `l3`'s closing edge; `q` and `qr` end at
ports under the output delay.

Liberty: PROVISIONAL. The committed `views/lib/lucil_CORNER.lib` with the three latches' cells
(and their constraint template `vio_5_5`) appended from branch h-latchlib's case Liberty
`tests/cases/char/latch_schematics/lucil_CORNER.lib` at a940a9c, which that branch
characterised on the labs' hand-written schematics (not on the extracted layouts; its commit
says 12349 ngspice runs). The appending was done by a short script in `build/` (not committed).
The latches' slacks below are therefore not the block's figures on the latches' own Liberty:
they show that the checks are made and judged, and they are to be rerun when the characterised
latch views land in `views/lib`.

The report holds, in each setup and hold section, the worst path to every endpoint
(`report_checks -group_path_count 1000 -endpoint_path_count 1 -sort_by_slack`). Least slack a
corner, and the latches' own checks (`lucil block sta`, PASS):

| corner | RC | least setup slack (ns) | least hold slack (ns) | limit violators |
|---|---|---|---|---|
| tt_027C_1v80 | nom | 2.8272 | 0.2560 | 0 |
| ss_125C_1v60 | max | 2.7264 | 0.3730 | 0 |
| ff_n40C_1v95 | min | not judged (hold corner) | 0.1857 | 0 |

| corner | check | pin | endpoint (OpenSTA) | slack (ns) | time borrowed (ns) |
|---|---|---|---|---|---|
| tt_027C_1v80 | setup | `l3/RESET_B` | l3 (recovery check against falling-edge clock vclk) | 2.8272 | - |
| tt_027C_1v80 | setup | `l1/D` | l1 (negative level-sensitive latch clocked by vclk) | 3.0000 | 0.0000 of at most 4.9209 |
| tt_027C_1v80 | setup | `l2/D` | l2 (positive level-sensitive latch clocked by vclk) | 4.8179 | 0.0000 of at most 4.8631 |
| tt_027C_1v80 | setup | `l3/D` | l3 (positive level-sensitive latch clocked by vclk) | 4.8179 | 0.0000 of at most 4.8349 |
| tt_027C_1v80 | hold | `l2/D` | l2 (positive level-sensitive latch clocked by vclk) | 0.2560 | - |
| tt_027C_1v80 | hold | `l3/D` | l3 (positive level-sensitive latch clocked by vclk) | 0.2597 | - |
| tt_027C_1v80 | hold | `l1/D` | l1 (negative level-sensitive latch clocked by vclk) | 2.0647 | - |
| tt_027C_1v80 | hold | `l3/RESET_B` | l3 (removal check against falling-edge clock vclk) | 7.1416 | - |
| ss_125C_1v60 | setup | `l3/RESET_B` | l3 (recovery check against falling-edge clock vclk) | 2.7264 | - |
| ss_125C_1v60 | setup | `l1/D` | l1 (negative level-sensitive latch clocked by vclk) | 2.9999 | 0.0000 of at most 4.8741 |
| ss_125C_1v60 | setup | `l2/D` | l2 (positive level-sensitive latch clocked by vclk) | 4.7337 | 0.0000 of at most 4.7880 |
| ss_125C_1v60 | setup | `l3/D` | l3 (positive level-sensitive latch clocked by vclk) | 4.7337 | 0.0000 of at most 4.7317 |
| ss_125C_1v60 | hold | `l2/D` | l2 (positive level-sensitive latch clocked by vclk) | 0.3730 | - |
| ss_125C_1v60 | hold | `l3/D` | l3 (positive level-sensitive latch clocked by vclk) | 0.3778 | - |
| ss_125C_1v60 | hold | `l1/D` | l1 (negative level-sensitive latch clocked by vclk) | 2.0999 | - |
| ss_125C_1v60 | hold | `l3/RESET_B` | l3 (removal check against falling-edge clock vclk) | 7.2263 | - |
| ff_n40C_1v95 | hold | `l2/D` | l2 (positive level-sensitive latch clocked by vclk) | 0.1857 | - |
| ff_n40C_1v95 | hold | `l3/D` | l3 (positive level-sensitive latch clocked by vclk) | 0.1876 | - |
| ff_n40C_1v95 | hold | `l1/D` | l1 (negative level-sensitive latch clocked by vclk) | 2.0492 | - |
| ff_n40C_1v95 | hold | `l3/RESET_B` | l3 (removal check against falling-edge clock vclk) | 7.0978 | - |

Least setup slack at ss_125C_1v60, on `l3`'s reset (recovery, `rn` to `RESET_B` against the
falling edge at 5 ns); least hold slack at ff_n40C_1v95, on `l2`'s D from `l1` (the pair's race
at the falling edge), 0.1857 ns, then `l3`'s D. A latch's setup slack is OpenSTA's: against
the opening edge while it borrows nothing, and below zero only when the time it would borrow
passes its max time borrow (listed). The other endpoints (`y`, `sy`, `q`, `qr`) pass at every
corner too, each listed in `build/block/sta/sta_summary.rpt`. The worst transition is still
`s3/Y` (a csinv_p1 output; max slew slack 0.9597 ns at tt, 0.7660 at ss, 1.0854 at ff); no
limit violator at any corner.

OpenSTA reads every corner's Liberty and links every instance to a Liberty cell: `sta.tcl`
links with `-no_black_boxes` and stops when the link fails (a cell that no Liberty holds;
OpenSTA's error 1112 stops it when one corner's Liberty alone lacks a cell).
`crates/block/tests/flow_inputs.rs::sta_stops_on_a_cell_without_liberty` plants a cell in no
Liberty and one missing from the last corner's Liberty alone; both stop before any SPEF is read.

OpenSTA reads the routed netlist that pnr.tcl writes (`write_verilog` without the taps and
fillers), so that the tie cells and their nets are those of the SPEF; the outputs `hi` and `lo`
are constants and carry no timed path. The starved supply carries no timed path either: the
header's `VSTARVE` has no arc from its code inputs, and the stages' `VSTARVE` has no arc to `Y`
(`report_checks -unconstrained` through `vstarve` was run once outside the gates on an earlier
netlist with a provisional tt Liberty, and not rerun).

## The latches' checks in the timing gate
`lucil block sta REPORT --verilog flow/block/lucil_block.v` reads the block's latches from the
Verilog and the registry (rows of kind `latch`: the gate and its sense from `enable`, the reset
from `clear`, the data pin the one other input) and requires, at each corner with that check, a
path to each latch's data pin whose endpoint OpenSTA names `INST (positive|negative
level-sensitive latch clocked by vclk)` in the setup and in the hold section, and for `l3`'s
reset a `recovery check against falling-edge clock vclk` (setup sections) and a `removal check`
(hold sections). A latch whose gate is not on an input port, or latches on two ports, stop the
gate. Every path of every section is judged (slack below zero, not a number, or marked
VIOLATED; a latch's actual time borrow above its max). `crates/block/tests/sta_latches.rs`, on
`tests/cases/block/sta_report_latches.rpt` (a report of this flow on a provisional Liberty; see
its README): each latch's setup at tt and at ss, and hold at ff, tt and ss, moved to
-0.0001 ns fails alone, naming the corner and the latch, while 0.0000 passes; so do the reset's
recovery and removal; one latch check cut out of one section, `l1` reported as a positive latch,
`l2` on another clock, a borrow 0.0001 ns past the max, each fail alone.

## The timing gate reads every line
`lucil block sta` (crates/block/src/sta.rs) accounts for every line of the report: each is blank,
a corner's header or end, a section's name, or a line of a kind its section holds (a path's
heading lines, table header, dashes, and rows whose numbers are finite and whose description is
one a path report holds; a limit check's name, pin, limit, value, dashes and slack, in that order;
a violators table's header and rows), else the gate fails naming the line. A line that begins with
`Error` or `Warning` fails it quoted, wherever it stands. A report that cannot be read whole
prints `sta: FAIL (not judged: ...)` and exits 1. `crates/block/tests/sta_gate.rs` plants the
issue's two lines, `Error: something failed here` in tt's setup section and `slew garbage` in tt's
max slew check, each alone in a copy of `tests/cases/block/sta_report.rpt` and of
`sta_report_block.rpt` (the block's report before the latches, from a run at 2d86709): each fails,
also through the command (exit 1), while the copy without it passes (exit 0); every line of those
two reports and of `sta_report_latches.rpt` replaced by an unknown line, and every number of every
line replaced by a word, each fail. A section now holds one path an endpoint, each read the same
way, and below a latch's setup path OpenSTA's time borrowing block, line by line. Before this
change the planted lines gave `sta: PASS`.

## DRC and LVS
Merged GDS: Magic 8.3.629 reads the kit's tech LEF, the cells' GDS and the routed DEF
(`flow/block/merge.tcl`). The cells are merged as drawn: read with `gds readonly true` (Magic
writes each cell's GDS records back as its file holds them) and the top cell written with Magic's
hierarchical processing off (`cif *hier write disable`, `cif *array write disable`). `lucil block
merged` (`make block-gds`) checks the result: every structure below the top equal, element by
element, to the same cell in its own GDS, and nothing in the top cell off the routing stack (li1
to met5, their contacts and vias, prBoundary). On the library block (the run named above): 16
cells as drawn (the three latches among them), the top holding routing only. Before the merge took
the cells as drawn (`gds readonly false`, hierarchical processing on), Magic wrote each cell again
from its own database and painted nsdm (13 shapes) and psdm (6) into the top cell of the block as
it was then, without the latches; both DRC decks still passed on this four-row block (measured on
8c0d102 with `patches/block-merge-readonly-false.patch` applied to a copy of merge.tcl), which is
why the dense block below was added.

| check | result | command |
|---|---|---|
| Magic `drc(full)` | 0 errors | `make block-drc` (`lucil drc both`) |
| KLayout 0.30.8, `sky130A_mr.drc`, feol beol offgrid | 0 items (FEOL, BEOL, OFFGRID sections ran) | `make block-drc` (`lucil drc both`) |
| netgen 1.5.321, kit set-up, Magic extraction by cell vs. netlist | Circuits match uniquely: inv_x1, inv_x2, inv_x4, tiehi, tielo, csinv_p1 (2 devices each as netgen counts them, parallel fingers combined), csinv_p7 (2, its two pfet fingers merged), buf_x2 (4), header (3 as netgen counts them: its 7 pfet fingers merged to one a branch), dlat_n and dlat_p (14 each), dlat_r (16), then lucil_block (21 instances, 28 nets), by name and through the positional wrapper (ports a, y, hi, lo, sa, sy, clk, d, rn, q, qr, VPWR, VGND) | `make block-lvs` (`lucil lvs`) |

The LVS reference is the block's Verilog through `lucil block netlist` with the labs'
schematics of the block's cells (each constant input on the registry's tie cell;
the supply and bulk pins on VPWR and VGND, VPB with VPWR and VNB with VGND; the starved supply
on the Verilog's net `vstarve`, a net of its own). A cell whose VPWR or VGND reaches no device
(the stages' VPWR, the header's VGND and VNB) keeps that pin on both sides: netgen notes it as a
"disconnected node" of that cell on both sides and matches the cell with the pin, and the block
joins it to the rail as every other cell's. In the extracted block the starved supply is one
net (`s4/VSTARVE` in Magic's naming) on the header's output and the four stages' `VSTARVE`, apart
from VPWR.
Magic extracts each layout cell that holds devices as a `.subckt` of its own (tap and the
fillers hold none and get none), and netgen matches each cell and then the block. In the test
`the_block_routes_with_taps_in_reach_and_a_moved_cell_fails_drc` (crates/block/tests/block_flow.rs)
the same flow runs and four damaged cases must fail: a reference with the constants 0 and 1
exchanged (LVS), a reference with the starved supply on VPWR (LVS: what a global connection of
the starved pins would make of the layout), the routed DEF with the first tap of the row whose
left end is farthest from a tap removed (`lucil block taps`: that row's left end and closure),
and one logic cell moved by 0.05 um (Magic DRC). That test places and routes with the committed
`views/lib`, which OpenROAD reads only for the tie cells' functions: a cell without Liberty (the
latches, until their characterised views are in `views/lib`) links from its LEF there.

## The dense block lucil_stress (issue 13, item 10; issue 8, item 7)
`flow/block/lucil_stress.v`, a netlist of this project: sixteen chains `a0..a15` to `y0..y15` of
20 cells each (inv_x1, inv_x2, inv_x4, buf_x2, inv_x4, inv_x2, buf_x2, inv_x1 in turn), and,
as in the library block, two inverters on the constants, the header at the stated code, the
four current-starved stages with their restoring inverter, and the three latches on `clk` (`d`
to `q` through dlat_n and dlat_p, dlat_r to `qr` with its reset on `rn`), so that every block
cell is placed. Floorplan `flow/block/lucil_stress.floorplan.tcl`: 20 rows of 81 `lucil7t` sites
(core 37.26 x 47.60 um, die 46.46 x 57.12 um; 79 sites before the latches: with the latches'
38 sites in 79-site rows no gap was left for a fill4, and the tap gate requires every block
cell, so the rows were widened by two sites), alternate rows FS as `initialize_floorplan` makes
them, global placement at target density 0.95; the rest of `flow/block/pnr.tcl` is the library
block's (`BLOCK_DESIGN=lucil_stress`). Figures from the run named at the top:

| item | value |
|---|---|
| cells | 521 placed: inv_x1 83, inv_x2 80, inv_x4 80, buf_x2 80, header 1, csinv_p1 2, csinv_p7 2, dlat_n 1, dlat_p 1, dlat_r 1, tiehi 1, tielo 1, tap 55, fill4 6, fill2 56, fill1 71 (`lucil block taps`) |
| sites | logic, latches and tie cells 1358, taps 55: 1413 of the 1620 sites (87.2 %); OpenROAD's IFP-0104 effective utilization before the taps 0.835 |
| taps | `tapcell -distance 6.44`: the bottom and top rows 5 taps 6.44 um apart from 6.67 um in; the inner rows in turn 3 taps from 6.67 um and 2 taps from 13.11 um, 12.88 um apart, so that neighbouring rows' taps stand at different x; largest gap 12.880 um, largest end distance 13.110 um: `make block-stress-taps`, PASS |
| routing | `detailed_route`: 0 violations; VPWR and VGND connected (PSM-0040) |
| merged GDS | `lucil block merged`: 16 cells as drawn, the top cell routing only (`make block-stress-gds`) |
| Magic `drc(full)` | 0 errors (`make block-stress-drc`) |
| KLayout `sky130A_mr.drc`, feol beol offgrid | 0 items (`make block-stress-drc`) |
| netgen, kit set-up | Circuits match uniquely, 333 devices and 355 nets in the top as netgen counts them, by name and through the positional wrapper (the ports of the reference's `.subckt` line) (`make block-stress-lvs`) |

The planted merge (`make block-stress-planted`): `patches/block-merge-readonly-false.patch`
applied to a copy of merge.tcl puts back `gds readonly false` with the hierarchical processing on,
and the copy merges lucil_stress. Both checks must fail on its GDS, and did in the run named at
the top: `lucil block merged` found 16 cells not as drawn and 337 nsdm and 351 psdm shapes in the
top cell; the kit's KLayout deck found 12 items, nsdm.1 (4), nsdm.2 (5), psdm.2 (3). Magic's
`drc(full)` found none on such a merge (run once outside the gates before 4490762, on the same
netlist and floorplan as they were then). Each half of the change was also measured alone on the
routed block of 8c0d102 (before the latches; run once, not a gate): `gds readonly true` with the
hierarchical processing on leaves the nsdm and psdm shapes in the top cell and KLayout finds 4
items (nsdm.1 1, psdm.1 3); `gds readonly false` with it off regenerates the cells (the fillers
lose their implants) and KLayout finds 817 items (nsdm.1 395, psdm.1 422). Only both together give
0. The issue's own stress block (961 cells, 20 rows, 41 items) is not this one; its netlist is not
in the tree.

Not run on lucil_stress: static timing (its gate is the merged GDS's DRC and LVS, and the tap
check).

## Wall time of the block stage
On this machine (8 cores, shared with other jobs), each command from an empty
`build/block` with `JOBS=2` on 2 cores (`taskset`, as CI's 2-core budget), the same provisional
Liberty, all passing:

| run (2026-12-18, UTC) | cores | load average | `make block-check` | `make block-stress-check` | of which lucil_stress's place and route, merge, both decks, LVS, planted merge | block stage |
|---|---|---|---|---|---|---|
| 05:00, 5c0dbf5 | `taskset -c 6,7` | about 5 | 8.7 s | 36.2 s | 4.4, 0.4, 6.7, 18.5, 6.0 s | 44.9 s |
| 04:14, 027ffdf (the run named at the top) | `taskset -c 0,1` | 10 to 16 | 26.6 s | 63.5 s | 30.6, 0.4, 7.6, 18.7, 5.9 s | 90.1 s |
| 04:58, 5c0dbf5 | `taskset -c 0,1` | about 4 | 15.7 s | 80.1 s | 38.7, 0.4, 10.0, 22.2, 8.5 s | 95.8 s |

During the 04:58 run, `ps` showed another run of the project's flow (a clean clone's `openroad`
and `ngspice`) on cores 0 and 1; during the 04:14 run the load average was 10 to 16. The run on
cores 6 and 7 is the lowest of the three: 44.9 s for the block stage, against 35 s for both blocks
before the latches (8c0d102, 2026-12-18 00:08 UTC, `make JOBS=2 block-check block-stress-check`,
not pinned). An earlier run of this branch's blocks (02:39 UTC, `taskset -c 0,1`, load about 6, a
provisional Liberty with made-up latch numbers) took 11.7 s and 43.3 s.

## Not run
- The figures of "Timing" are on the provisional Liberty named there; the run on the
  latches' characterised Liberty is the last section's (its latch slacks only are quoted there).
- A measure of the block stage on an idle machine (see "Wall time of the block stage": every
  run shared the machine).
- `report_checks -unconstrained` through `vstarve` was not rerun on the characterised Liberty.
- The placement's independence of the thread count (1, 2 and 8 threads) was last checked on
  9facb3d, not on this block.

## The latches on a real clock (issue 8, item 7)

Run on 2026-12-18 (04:27 UTC) on the tree of 8b5f620 (the commit that holds the latches' Liberty
that `lucil liberty` wrote that day from their RC extractions, with the search of
`[latch_search]` at step bound 15 ps, and this text):

    make JOBS=8 block-check

(cells built by an earlier make of the same tree; `make block-stress-check` ran on the previous
Liberty at 04:00 UTC and passed: taps, the merge, both DRC decks at 0, LVS). The library block
now has the clock port `clk`, on which `lucil_block.sdc` puts the specification's clock (`vclk`,
10 ns, `[block_sdc]`), and three latches: `d -> l1` (dlat_n, transparent while clk is low)
`-> l2` (dlat_p) `-> q`, and `l1 -> l3` (dlat_r, RESET_B from the port `rn`) `-> qr`
(`flow/block/lucil_block.v` says why these paths). Every check passed: taps, the SDC against the
specification (the clock on the Verilog's clock port), STA at the three corners, the merge as
drawn, both DRC decks (0) and LVS (unique match).

The latches' checks in OpenSTA's report (slack, ns; OpenSTA's time borrowing took none):

| corner (RC) | l1/D setup | l2/D setup | l3/D setup | l3/RESET_B recovery | l1/D hold | l2/D hold | l3/D hold | l3/RESET_B removal |
|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80 (nom) | 3.0000 | 4.6943 | 4.6943 | 2.7551 | 2.0782 | 0.4114 | 0.4196 | 7.2013 |
| ss_125C_1v60 (max) | 3.0000 | 4.5616 | 4.5616 | 2.6058 | 2.1249 | 0.6015 | 0.6118 | 7.3212 |
| ff_n40C_1v95 (min) | - | - | - | - | 2.0566 | 0.2918 | 0.2979 | 7.1412 |

The block's worst setup slack is 2.6058 ns (l3's recovery at ss_125C_1v60), its worst hold slack
0.2918 ns (l2/D at ff_n40C_1v95: the master-slave pair's race, l1 opening on the falling edge on
which l2 closes, through l1's own GATE_N -> Q arc and the routed wire).
