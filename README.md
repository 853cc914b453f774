# Lucil

SKY130 standard cells on a dense 2.38 um row, and a graded layout lab set, in Rust. Each lab
ships a reference cell drawn by Lucil's own geometry core, a hand-written schematic, a Verilog
model, a rubric and a grader that scores a trainee's cell. What to build and every number is
in `spec/` (the Lucil specification, copied unchanged); the project's own choices are in
`spec/lucil-project.toml`.

## Two commands
On a machine with the `chip` tools (Magic, netgen, KLayout, ngspice, OpenROAD, Rust 1.95) and
`PDK_ROOT` holding sky130A, `PYTHON_EXE` naming the Python that has the klayout module:

    make all     # main job: builds every cell of the registry and grades each lab's reference
                 # (its scorecard)
    make test    # the tests: Rust tests (the tool-running gates among them), the make gates,
                 # and last the list of unmet figures

`.ci/run` installs what is missing (Debian packages), checks the tools, then runs `make test`,
printing the wall time of each stage.

## What is here
| path | what |
|---|---|
| `crates/geom` | SKY130 layers with the kit's names and GDS numbers, the text rule table, rectangles and polygons, GDS (gds21), Magic `.mag` (written here) and LEF (lef21); the one reader of `spec/` (`spec`), of SPICE netlists (`spice`) and of LEF (`lef`) |
| `crates/cells` | the row template, the parts the logic cells are drawn from (`parts.rs`: the row's bands, device rows of contact columns and gates, contact stacks, rail straps, poly contacts and npc, pin tracks), the generators (`tap`, `fill`, `inv`, `buf`, `tie`, `csinv`, `header`, `latch`) that the cell registry names, test arrays, the LEF view and its pin check |
| `crates/signoff` | Magic and KLayout DRC, Magic extraction, netgen LVS |
| `crates/char` | ngspice benches on extracted netlists, Liberty, Verilog models, the comparison with the kit |
| `crates/block` | checks on the OpenROAD blocks (timing, every line of OpenSTA's report read; tap spacing; SDC against the specification; the merged GDS's cells as drawn) |
| `crates/grade` | the grader, the list of unmet figures, the XOR against the kit's cells |
| `crates/lucil` | the one command-line tool, `lucil`, with a subcommand per task; the tests that every list agrees with the cell registry |
| `crates/testsupport` | helpers the tests of every crate share (a dev-dependency only) |
| `spec/` | the specification (copied by `cp`), the project's choices (`lucil-project.toml`), the cell registry (`lucil-cells.toml`) and where each inventory id stands (`inventory-status.toml`) |
| `rules/sky130_rules.txt` | every rule the generators draw from, with the kit's rule name |
| `labs/<cell>/` | lab text, hand-written schematic, Verilog model, rubric |
| `flow/` | Makefile fragments, Magic Tcl, KLayout Python, netgen and OpenROAD scripts |
| `views/` | committed LEF (`views/lef`) and Liberty (`views/lib`); `make char-update` would write the Verilog model of a Liberty cell with a function that is not a lab into `views/verilog/`, which no such cell needs today (every one is a lab, its model in its folder), so the folder is not in the tree |
| `patches/` | planted bugs that tests apply to copies; each says so in its first lines |
| `tests/cases/` | test inputs written here; `tests/fixtures/` files taken from elsewhere |

## The row and the cells
The row template of the Lucil specification, section 3: site `lucil7t` 0.46 x 2.38 um, met1
rails 0.40 um on both edges, nwell and implant edges at y = 1.19 um, li1 signal pins. Every
dimension of a cell comes from `rules/sky130_rules.txt` (kit rule names), the template's values
in `spec/lucil-spec.toml`, or the cell's device sizes in `spec/lucil-project.toml`.

The cells are listed once, in the cell registry `spec/lucil-cells.toml`: for each, the generator
that draws it, its width in sites, LEF class, port order, inputs and outputs, Liberty function
and footprint, kit counterpart, and the gates it goes through. Every other list derives from
it: `lucil build`'s default set and the committed LEF, the abutment array (every ordered pair of
neighbours), characterisation and the Liberty views, the kit comparison and XOR, tap spacing,
the block's Tcl (through the listing `cells.txt` that `lucil build` writes: name, sites, class,
kit counterpart, gates, inputs, outputs and function, from which it takes the tap, the fillers
and the tie cells) and the Makefile
fragments (through `lucil cells --make`). Adding a cell means its generator, its registry row
and, for a lab, its folder `labs/<cell>/`; `crates/lucil/tests/registry.rs` fails where a list
disagrees.

| cell | sites | what |
|---|---|---|
| `tap` | 1 | p+ tap to VGND, n+ tap in the nwell to VPWR; its implants stop short of the well edge so that they never meet a neighbour's at a corner (nsdm.1, psdm.1) |
| `inv_x1`, `inv_x2`, `inv_x4` | 3, 3, 5 | one generator with a finger count (1, 2, 4) of nfet W 0.48 / pfet W 0.72, L 0.15: S Y S Y S over shared diffusions, sources strapped to both rails, the gates joined by poly between the diffusions, the poly contact over the first source column (inside the band that licon.14 and licon.9 leave) with A's li1 around it, drains joined by a li1 bar between the diffusions |
| `buf_x2` | 5 | one device row D1 gA S g X g S: a one-finger first stage driving a two-finger second stage through a poly contact beside its first gate; A's contact left of D1, reached by a poly arm under D1's li1 |
| `tiehi`, `tielo` | 3 | a pfet (left) and an nfet (right) whose gates are each other's drains; the output is a drain, never a rail (HI the pfet's, LO the nfet's) |
| `fill1`, `fill2`, `fill4` | 1, 2, 4 | rails, nwell and the logic cells' implants, so that all three run on unbroken |
| `header` | 13 | the first document's digitally controlled header (Section III-A, Fig. 10): seven pfet fingers W 0.42 / L 0.45 from VPWR to the output VSTARVE, in branches of 1, 2 and 4 fingers whose gates are the code pins C0_B, C1_B, C2_B (active low: `[header]` of `spec/lucil-project.toml`); the columns between gates are poly.7 + poly.4 wide so that any finger's W can move alone; no nfet |
| `csinv_p1`, `csinv_p7` | 3, 3 | the current-starved stages (Section III-A, Fig. 9; Section II-D): one nfet as inv_x1's, the pfets' sources on the starved supply VSTARVE (the header's output), their body VPB; csinv_p1 one pfet W 0.48 / L 0.35, csinv_p7 two fingers W 0.72 / L 0.15 (W/L seven times), the second gate over the p diffusion only; VPWR reaches no device of the stage |
| `dlat_p`, `dlat_n` | 12, 12 | the D latches (transparent while GATE is high; while GATE_N is low): the clock's inverter, a clocked-inverter input stage and keeper sharing the stored node X, and two inverters on X (the keeper's input Y, the output Q), nfet W 0.42 / pfet W 0.55; the clocked pairs' gates are split, each pfet half carried sideways on a poly jog above the band to a contact of its own; nets without a pin on met1 between the rails (LEF OBS), every pin on li1 with met1 free above it somewhere |
| `dlat_r` | 14 | dlat_p with an active-low reset: one nfet tail (MNR) under both clocked inverters' nfet stacks and a pfet (MPR) from VPWR to X, both gated by RESET_B |

The nfet W of 0.48 um is the most the row takes beside a poly contact (licon.14 above the n
diffusion, licon.9 below the psdm edge, in a 2.38 um row); drive grows by fingers. Every npc
keeps half of npc.2 from the side edges, so that neighbours' npc keep npc.2.

Every cell draws its nwell 0.18 um (difftap.10) past its side edges, so that a tap at a row's
end keeps its enclosure; neighbours' wells overlap. Taps sit at most 27.60 um apart in a row
(`spec/lucil-project.toml`, where the number's source is stated).

## Gates
Each gate exits non-zero on a miss; a gate that cannot decide (a missing tool or file, an
unparsed line, a crash) fails too.

| gate | command | make |
|---|---|---|
| DRC, both kit decks | `lucil drc magic\|klayout\|both GDS TOP --out DIR` | `make drc` (each cell between taps, abutment array) |
| extraction, with the operating point judged at each port's logic level | `lucil extract GDS\|MAG TOP --out DIR --ports ... [--rc] [--sim-check --expect P=0\|1,...]` | `make extract` |
| LVS, by name and by port position | `lucil lvs LAYOUT SCHEMATIC CELL --ports ... --out DIR` | `make lvs` |
| DC tests of the tap and the fillers | `lucil signoff dc GDS --top CELL --out DIR` | `make dc` |
| extracted netlist against the Verilog model (a tie cell: its level sourcing and sinking a stated current; a current-starved stage fed by the header's netlist at `[header] stage_code`) | `lucil char sim CELL NETLIST [--header HNET]` | `make sim` |
| a current-starved stage's stated swing (`[stage]` of `spec/lucil-project.toml`) with the header at `[header] stage_code` | `lucil char swing CELL NETLIST --corner C --header HNET` | `make swing` |
| Liberty of every corner regenerated against `views/lib` (the stages' arcs with the header of `DIR` at `[header] stage_code`; the header's pins, `dont_use`), Verilog delays (the header, with no function: its hand-written model's ports) | `lucil liberty --netlists DIR`, `lucil libcheck` | `make liberty` |
| one arc a cell re-simulated by fixed decks | `lucil resim --netlists DIR` | `make resim` |
| the header's DC test: the current out of VSTARVE for every code, rising with the code, code 0 (every branch off) at or below its corner's `[header_dc] code0_limit_pa`, each single-bit branch within `[header_dc] branch_tolerance` of its weight times the unit branch; the reports against the committed ones | `lucil char header-dc NETLIST --corner C`, `lucil char header-dc --compare COMMITTED REGENERATED` | `make header-dc` |
| every cell beside its kit counterpart, one bench, one run; the targets of section 10 judged, the list of unmet figures checked against them (the latches by their own bench, `reports/vs_kit_latch.md`: delays, transitions, energy, input capacitance, leakage, setup, hold, recovery and removal beside the kit's and its Liberty's) | `lucil vs-kit --all ...`, `lucil vs-kit-latch ...`, `lucil vs-kit --check-status REPORT --status FILE` | `make vs-kit` |
| LEF committed = regenerated, pins on their shapes | `lucil lef --check`, `lucil lefcheck` | `make lef-check` |
| no cell equal to a kit cell (XOR of diffusion, poly, met1) | `lucil kitxor` | `make kitxor` |
| the block (every cell with the `block` gate: the logic of `flow/block/lucil_block.v`, the latches on its clock port `clk` among it, tie cells on its constant inputs by `insert_tiecells`, taps, fillers by `filler_placement`): place and route, taps, STA (the worst path to every endpoint, setup and hold at tt and ss, hold at ff, each latch's setup and hold, and dlat_r's recovery and removal, required by pin; every line of the report read, an `Error` or `Warning` line failing), SDC (a real clock on the block's clock port), the merge with the cells as drawn (`lucil block merged`: each cell equal to its own GDS, nothing off the routing stack in the top cell), DRC, LVS | `lucil block ...` | `make block-check` |
| the dense block `lucil_stress` (`flow/block/lucil_stress.v`: 20 mirrored rows, 87 % of the sites in logic and taps, taps at different x in neighbouring rows): place and route, taps, the merge as drawn, DRC (both decks), LVS; and a merge planted back to `gds readonly false` (a patch on a copy of merge.tcl) that the merged check and the KLayout deck must each fail | `lucil block ...`, `lucil drc`, `lucil lvs` | `make block-stress-check` |
| a lab | `lucil grade LAB FILE\|DIR` | `make all` |
| CI's wall time within the specification's limit | `lucil ci-time SECONDS` | the last stage of `.ci/run` |

`lucil grade` says what each lost mark found: for DRC each rule by the kit's name with the place
of its first error (x, y in um in the submitted cell's own frame) and how many more; for LVS
netgen's unmatched devices, nets and pins and its property errors, or, where Magic's extraction
joins two ports into one net (its warning `Ports "Y" and "VGND" are electrically shorted`), both
ports named; for simulation the input vector with the output level measured, or the edge with
its delay, or, where the RC extraction finds a floating gate net (an input whose only contact is
removed), that net named with its gates and the input that reaches no device; for the header's DC test and a stage's swing each row of the verdict that missed (the
code with its current and ratio and why, or the input level with the output level against its
limit), never the log's last lines. A file that the tools can read is scored whatever it holds.
A shape off the 5 nm grid reaches both decks as submitted (the row's copy is written without the
geometry core's grid check, `lucil_geom::gds::write_library_as_submitted`): KLayout's deck names
it (`li_OFFGRID (x.1b) at ...`); where a deck names none (Magic snaps a GDS's off-grid shapes onto
its grid as it reads them, `gridlimit 5`, and reports nothing; KLayout's OFFGRID checks read each
layer merged over the row, where a shape on the grid can cover the vertex) the grader fails that
DRC row itself under the kit's rule x.1b (the name the kit's KLayout deck gives every off-grid
check) with the first off-grid vertex and how many more. The other rows judge what the tools
make of the file. A submission that cannot be judged is refused with its reason and scores 0,
before any tool runs: unreadable (not a GDS stream; garbled: a record header that the stream
format does not allow, whatever the file's length; truncated: well-formed records that stop
before ENDLIB; a boundary of fewer than 4 points), no single top cell of the lab's name, a
hierarchy the tools cannot read, a name or text that is not a plain name (nothing from a
submission is run as code), or a shape past the cell's outline by more than the row template
allows its layer (nwell 0.18 um past the side edges, difftap.10; met1 half the rail width, li1
half of li.1 and mcon half of ct.1 past the bottom and top edges; nothing else). Each lab text
states these; `crates/grade/tests/refusals.rs` plants one case of each
(`tests/cases/grade/refusals.toml`). A check whose tool crashes (its `lucil` run ended by a
signal) or reaches the safety stop loses its marks and its note says so; an error or a crash of
the grader itself on one file is that file's scorecard (`grader failed: ...`, 0 marks). Grading a
folder grades every file whatever one of them does and ends with the list of those that fail
(`crates/grade/tests/grade.rs`: a file that crashes the tool behind each check, through a test
double of `lucil`, and files on which the grading function panics or fails). The tools read a
copy of each submission in the run folder; grading a folder never writes beside it.

The characterisation gates (`make sim`, `swing`, `liberty`, `resim`, `vs-kit`, `header-dc`) run
on RC extractions: `lucil extract --rc` runs Magic's extresist on the capacitance extraction (`extract all`,
`ext2sim labels on`, `ext2sim`, `extresist threshold 0` so that no resistor is left out for
being small, `extresist tolerance 1` (Magic's default), `extresist all`, then `ext2spice
extresist on`, `cthresh 0`, `rthresh 0`; a flat top only). Each net is split at its device
terminals and contacts, the port keeping its label's name; the kit's counterparts are extracted
the same way. Magic 8.3.629's one-step `extract do resistance` is not used: it left buf_x2's
unlabelled inner net without resistance. Two ports that the layout joins into one net (Magic
warns `Ports "Y" and "VGND" are electrically shorted`; the `.ext` lists the second name in an
`equiv` line) are named by `lucil extract`; in the RC extraction `extresist ignore` skips the
second name (Magic 8.3.629's extresist ended by a segmentation fault on such a net, run here on
2026-12-17 with inv_x1's output joined to VGND) and `ext2spice short resistor` keeps both ports,
joined by Magic's 0 ohm resistor, the one 0 ohm resistor the RC check takes (between two ports),
so that a bench sees the short; the LVS extraction keeps Magic's default (one of the two ports),
and LVS fails naming both. Every char command refuses a netlist that is not an RC
extraction: one without a resistor, with a device terminal on a port node itself, or with a node
that is the terminal of two devices (`lucil_geom::spice::Subckt::check_rc`); the netlist that
`extract do resistance` wrote for buf_x2 is refused on its inner net. The same check refuses a
floating gate net: the nodes that the extraction's resistors join make the nets, and a net that
holds gates only and no port is reached from no port and driven by no device; the error names
its nodes, the gates on it and the ports that reach no device (inv_x1 with both gates moved to
a node `g` that no resistor reaches, 1 fF from A to `g`: `tests/cases/char/rc/`). Every gate of
a real cell is reached from its input through resistors (inv_x1: A to A.t0 and A.t1) or sits on
an inner net that a drain drives (buf_x2). `lucil extract --rc` applies the check too, so a lab
submission whose input contact is removed loses its simulation marks with that finding, the
floating net named (`lucil grade`).

What the RC extraction adds (`make rc-effect`, `reports/rc_effect.md`, 2026-12-17, both lab
corners): on inv_x1 at the block SDC's point (0.1 ns, 5 fF), 5.0 to 11.7 % more delay and
transition than the capacitance-only netlist, of which 3.4 to 8.9 % is the resistance (the RC
netlist against itself with its resistors shorted) and 1.6 to 2.8 % Magic's changes to the
capacitance; at the corners of the Liberty grid 2.5 to 34.0 % (the resistance 1.5 to 11.3 %; the
capacitance 0.2 to 0.5 % at 40 fF and up to 21.9 % at 0.5 fF, where a delay of tens of ps grows by
a few). At the SDC point inv_x2 gains 5.8 to 10.4 %, inv_x4 9.3 to 16.0 %, buf_x2 1.7 to 16.8 %.
Magic's extresist copies each coupling capacitor of a net it splits to ground: a port's net keeps
the coupling capacitor too, so it counts twice (inv_x1: +0.20 fF on A, which is the rise of its
Liberty pin capacitance at tt from 1.974 to 2.171 fF, and +0.20 fF on Y); an unlabelled inner net,
renamed whole, loses its coupling capacitors and its own capacitance to the substrate (buf_x2's
inner net: 0.78 fF in the capacitance extraction, 0.58 fF all to ground in the RC one). The
Liberty is written from Magic's RC netlists as they are; these figures say how far that moves it.
The RC benches run about twice as long: the tt deck of `make liberty` for the four logic cells
took 7.0 min on the RC netlists and 3.5 min on the capacitance-only ones (one ngspice thread each,
run here on 2026-12-17 on a shared machine).

LVS runs netgen with Lucil's set-up, `flow/netgen/lucil_setup.tcl`, which `lucil lvs` writes
into its run folder: it sources the kit's `sky130A_setup.tcl` unchanged and then differs from it
in one thing. The kit's set-up merges parallel MOS devices of one side (the same four nets, the
same L) into one whose W is the sum before it compares; one finger past the tolerance then
passed while its parallel fingers made up the sum (netgen with the kit's set-up, run here on
2026-12-18: the generated header against a copy of its schematic with one finger of branch 2 at
W 0.435 um against 0.42, 3.5 %, matched). The Lucil specification, section 9, item 3, asks LVS to
compare every device's W and L with each finger a device, so Lucil's set-up turns parallel
merging off for every MOS class of the kit (`property ... parallel disable`) and prints a line
for each with the state read back and the W and L tolerances in force; the judge requires such a
line on both sides, merging off and both tolerances at the kit's 1 % (a kit set-up garbled,
emptied or with another tolerance fails: `crates/signoff/tests/lvs.rs`). netgen then pairs the interchangeable fingers
of one gate as symmetries (by W and L first, then by pin and net name; "Netlists match with N
symmetries.", a clean match, with the final result still a unique match) and compares each
pair. The tolerance is the kit's, unchanged: W and L to 1 % of the mean of the two values, per
finger. Schematics therefore write each finger as a device line of its own, as Magic's
extraction writes each gate. On the 5 nm grid that means: a finger of W 0.48 um (every nfet)
fails at one grid step (1.04 % wider, 1.05 % narrower); of W 0.72 um (every logic pfet) passes at
one step (0.69 %, 0.70 %) and fails at two (1.38 %, 1.40 %); of W 0.42 um (the header's) fails at
one step (1.18 %, 1.20 %), so no W of a header finger but the exact one lies inside; an L of
0.15 um fails at one step (3.28 %, 3.39 %). A layout finger of inv_x2, inv_x4 or buf_x2 cannot
differ in W from its neighbours and keep DRC (their 0.28 um columns between gates are narrower
than poly.7 and poly.4 together, 0.325 um), so their one-finger cases are schematic copies; the
header's 0.33 um columns take a one-finger layout change (`crates/signoff/tests/lvs.rs`,
`crates/grade/tests/header_w.rs`). The block's LVS runs through `lucil lvs` and so uses the same
set-up; its cells are matched one by one, finger by finger.

## Figures and where they come from
Each report names the command and date of the run that made its figures.
- `reports/CELL_sim.md`, one for each cell with the `sim` gate: levels and delays of the
  extracted cell at tt_027C_1v80 and ss_125C_1v60; for a tie cell (no inputs), its output's
  level while it sources and while it sinks the DC current of `spec/lucil-project.toml`
  (`[tie] output_current_ua`, where the choice is explained), and the current at which the
  level reaches its `[levels]` limit (`make sim`; written to reports/ by `make char-update`).
- `reports/CELL_swing_CORNER.md`, for each current-starved stage at tt_027C_1v80 and
  ss_125C_1v60: its output's settled high and low levels and VSTARVE's, with the RC-extracted
  header at `[header] stage_code`, against the stated swing (`make swing`; written to reports/ by
  `make char-update`). The stages' reports of `make sim` name the header netlist that fed them.
- `reports/vs_kit.md`: every cell with the `vs_kit` gate beside its kit counterpart (area,
  delay, transition, energy, input capacitance, leakage, FO4 delay; tie cells' output levels),
  one ngspice deck a corner holding all RC-extracted netlists, at tt_027C_1v80 and
  ss_125C_1v60, with the verdicts on the area, FO4 and energy targets that
  `spec/inventory-status.toml` must agree with (`make vs-kit`). The current-starved stages have
  no kit counterpart: they stand beside inv_x1 in the same decks (their own header instance at
  `[header] stage_code` in the bench), outside the verdicts.
- `reports/rc_effect.md`: each Liberty cell's capacitance-only and RC netlists (and the RC one
  with its resistors shorted) in one bench at both corners, at the block SDC's point and the
  four corners of the Liberty grid: what the resistance adds to delay and transition (`make
  rc-effect`).
- `reports/header_dc_<corner>.md`, at tt_027C_1v80 and ss_125C_1v60: the header's output
  current for every code with VSTARVE held at `[header_dc] output_fraction` of the supply, its
  ratio to the unit branch and the verdict, code 0's current against its stated limit (`make
  header-dc`; written to reports/ by `make char-update`; `spec/lucil-project.toml` explains the
  held voltage, the tolerance and the code-0 limits: ten times the reference's code-0 current
  at each corner).
- `reports/block.md`: the OpenROAD blocks (`make block-check`, `make block-stress-check`).
- `views/lib/*.lib`: Liberty from `make char-update` (the figures `make liberty` checks), one
  file a corner of the specification: tt_027C_1v80 and ss_125C_1v60, and ff_n40C_1v95 for hold
  (the Lucil specification, section 5). At ff a slow input into a light load gives a negative
  cell_fall (the output crosses 50 % before the input does), as in the kit's own ff Liberty.
  A tie cell's entry is its output pin with the constant function, no input pin, no timing arc,
  and its leakage (OpenROAD's `insert_tiecells` takes it: crates/char/tests/tie.rs). Leakage is
  measured by `op` on each state's own supply, to a stated resolution (`[leakage]
  current_resolution_a` of `spec/lucil-project.toml`, 1e-14 A, where its basis is given): a state
  whose supply current lies below it, zero and negative among them, is written as that current
  times the supply, a bound and not a figure. In the views of `make char-update` of 2026-12-18
  that is every state of the tie cells (whose current is the solver's rounding, either sign) and,
  at ff_n40C_1v95, the input-low state of the inverters and the starved stages. The Liberty
  writer and `lucil libcheck` fail a leakage that is zero or negative. A current-starved stage's
  arc is measured with its own instance of the RC-extracted header at
  `[header] stage_code` on its VSTARVE, which is an input pin with no timing (its capacitance
  measured with a ramp on it, the stage's input at the supply); the header is a cell with its
  code pins (capacitance measured with one pin ramped, the others at the code, VSTARVE held at
  the supply), its output VSTARVE with no function and no arc, and `dont_use : true`.
  The latches (kind `latch`) carry a `latch` group (`enable`, `data_in`, and `clear` for
  dlat_r), D -> Q (combinational) and the gate's opening edge -> Q arcs, dlat_r's RESET_B -> Q
  `clear` arc, and D's setup and hold against the gate's closing edge (`setup_falling` and
  `hold_falling` against GATE, `setup_rising` and `hold_rising` against GATE_N) and RESET_B's
  recovery and removal, over the transition grid of both pins. They are found, not measured, by
  the criterion and bisection of `[latch_search]` (`spec/lucil-project.toml`: a 10 % push-out of
  the delay for setup, a glitch of 0.1 of the supply for hold, a fixed count of halvings to
  0.5 ps, one ngspice process a worker in pipe mode); an independent bench
  (`crates/char/tests/latch_independent.rs`) runs each check 4 ps on each side of its value.
- `labs/*/*.v`: Verilog models written from that Liberty (the header's, which has no function, is
  hand-written); a latch's model holds its state in an `always` block, its path delays and its
  `$setuphold` and `$recrem` from the tables at 0.05 ns on both pins. A Liberty cell with a function that is not a lab would get its model in
  `views/verilog/`; there is none today.

## Corners
The corners of the Liberty views and of the block's timing come from the specification's
`[[corner]]` list through `lucil_geom::spec`; no Makefile, Tcl script or product code types a
list of them. The Liberty views, their checks and the resim decks cover every corner
(`CORNERS_LIBERTY` of `lucil cells --make`); the block's STA runs at every corner with its RC
corner, setup at the lab corners (`[lab_corners] grade`) and hold at all three, and the block's
Tcl reads them from the listing that `lucil block corners` writes. `make sim` and `make vs-kit`
run at the lab corners.

## Stages and run folders
`make test` runs its stages one after another, each timed: `rust-tests` (`cargo test --workspace`),
then `gates`, in which the stages `views`, `signoff`, `char` and `block` run at once (`make
-j$(nproc)`, and the targets inside each also), then `main-job` and `unmet`. The cells are made
once before, into `build/cells`, and the stages only read them. Each make target writes under a
run folder of its own (`build/signoff/<target>/<cell>`, `build/char/<target>`,
`build/block/<step>`, `build/block/stress/<step>`); each test takes a fresh folder of its own (`lucil_testsupport::run_dir`).
Every tool run (Magic, KLayout, netgen, ngspice, the Python XOR from `lucil`; OpenROAD, OpenSTA
and Magic from `flow/block.mk` through `timeout`) stops at a safety limit of 900 s, and hitting
it is a failure; ngspice runs one thread each, at most as
many at once as the machine has cores.

## Crates used
- `gds21` and `lef21` 3.0.0-pre.2. lef21's writer puts a `;` after `MACRO name`, after a
  top-level `SITE name` and after its `END name`, and leaves out the blank before the `;` of
  `CLASS CORE;`; OpenROAD's LEF reader rejects all three (LEFPARS-1). `lucil_geom::lef` removes
  those `;` and adds that blank after writing (`fix_lef21_text`), and a test reads every
  written LEF back with lef21 and with OpenROAD's `read_lef`.

Also `serde_json` (reading cargo's build plan in `lucil unmet`).

## The list of unmet figures
`lucil unmet` prints every inventory id of the specification that is not yet built and met,
with its reason (`spec/inventory-status.toml`), and every failing case kept in
`tests/known-misses.toml`, then `unmet: N`. A met id names the checks that prove it, each
resolved against what CI runs: `test:CRATE/tests/FILE.rs::FN` a test that `cargo test
--workspace` runs (as the test binaries list themselves), `make:TARGET` a target that `make
test` runs (`make print-test-targets`), `ci:STAGE` a stage of `.ci/run` (`.ci/run
--list-stages`); any other name fails CI. A check that runs proves an id only when its own
text names that id, and `lucil unmet` reads it there: a test's function (the comment lines
directly above it, such as `// Proves (spec/inventory-status.toml): fault.spacing_cut.`, or its
body); a make target's comment lines directly above its rule, or, for an id `cell.X`, the cell
registry, whose rows of X (X itself, or X_*) are in a list of `lucil cells --make` that the target
runs (`GATE_TARGETS` in `crates/grade/src/unmet.rs`, checked against the make fragments by a
test); a stage's comment lines directly above its arm in `.ci/run`. A proof that runs but does
not name its id is refused, and so fails CI. A test checks that each id is either met, naming the
checks that prove it, or on the list.
