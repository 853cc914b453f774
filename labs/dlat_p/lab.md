# Lab dlat_p: a positive D latch, transparent while `GATE` is high

A lab of the Lucil set, on the row you met in the inv_x1 lab (the Lucil specification, sections
3 and 7; Milestone 2). Read that lab and the buf_x2 lab first: the row, the rails, the wells and
the edges are the same here, and this cell is routed inside on li1 and met1 between the rails.

## What you draw
A D latch named `dlat_p`: `Q` follows `D` while `GATE` is high and keeps the value `D` had when `GATE` fell, for as long as `GATE` stays low. The schematic `dlat_p.spice` beside this text (written by hand, not derived from
any layout) names every device; its stages:

- I0: `GN = !GATE`, the gate's complement;
- C1, the input stage: a clocked inverter that drives the stored node `X = !D` while `GATE` is
  high (its pfet pair clocked by `GN`, its nfet pair by `GATE`) and lets go of `X` while `GATE`
  is low;
- C2, the keeper: a clocked inverter that drives `X = !Y` while `GATE` is low (pfet pair clocked
  by `GATE`, nfet pair by `GN`) and lets go while `GATE` is high;
- I1: `Y = !X`, the keeper's input; I2: `Q = !X`, the output, so that what `Q` drives is never in
  the loop that holds the state.

| item | value |
|---|---|
| cell box | 5.52 um wide (12 sites of 0.46 um) by 2.38 um high, lower-left corner at (0, 0) |
| rails | met1, 0.40 um wide, centred on y = 0 (VGND) and y = 2.38 (VPWR), across the whole width |
| wells and implants | nwell and psdm above y = 1.19, nsdm below it |
| nfet | 7 of `sky130_fd_pr__nfet_01v8`, W 0.42 um each, L 0.15 um, below y = 1.19 |
| pfet | 7 of `sky130_fd_pr__pfet_01v8`, W 0.55 um each, L 0.15 um, above y = 1.19 |
| pins | D and GATE (inputs) and Q (output) on li1, with their text on li1.pin; VPWR and VGND on the met1 rails; VPB on nwell.pin; VNB on the substrate pin (122/16) |
| markers | areaid.sc (81/4) and prBoundary (235/4) exactly on the cell box |

No taps in the cell. Keep li1 at least 0.085 um, poly 0.105 um, npc 0.135 um, met1 0.07 um and
diffusion 0.135 um from the left and right edges, so that any cell abuts yours and rows mirror
about their rails. Keep met1 of your own wiring 0.14 um from the rails.

## How it is graded
`lucil grade dlat_p YOUR_FILE` (a GDS whose top cell is `dlat_p`, or a Magic `.mag`) places your
cell between two Lucil `tap` cells and runs, with the marks of `rubric.toml`:

1. the template: cell box, rails and pin names as above;
2. Magic DRC, full style, with the kit's deck: zero errors;
3. KLayout DRC with the kit's deck `sky130A_mr.drc` (FEOL, BEOL and off-grid sections): zero
   errors;
4. netgen LVS with Lucil's set-up (the kit's, each device's W and L to 1 %) against `dlat_p.spice`,
   also with your cell placed by position in the port order D GATE Q VPWR VGND VPB VNB, so that swapped pins
   are caught. Series devices are compared in their order: keep each stack's devices where the
   schematic puts them (the data device at the rail, the clocked device at `X`);
5. ngspice on your Magic-extracted netlist (with resistance and capacitance, `lucil extract
   --rc`) at tt_027C_1v80 and at ss_125C_1v60: `Q` must follow `dlat_p.v` (the Verilog model, its
   delays and timing checks from Lucil's Liberty) for every sequence that matters to a latch:
   while `GATE` is high, `Q` follows `D` rising and falling; `GATE` falls with `D` at each level and `Q` keeps it while `D` then toggles both ways. The report states each checked level.

The last line printed is `score: GOT/MAX`. The reference cell that Lucil draws scores full marks.
Its area against the kit's counterpart `sky130_fd_sc_hd__dlxtp_1` is in `reports/vs_kit.md`.

Each lost mark says what was found (the DRC rule by the kit's name and the place of its first
error, LVS's unmatched devices, nets and property errors or two shorted ports by name, the
simulation's sequence and the level measured); a shape off the 0.005 um grid is scored and loses
the DRC marks under the kit's rule `x.1b`, as the inv_x1 lab describes; and a file that cannot
be judged is refused with its reason and scores 0, as the inv_x1 lab describes under
"Submissions that cannot be judged": here the top cell is `dlat_p` and the outline (0, 0)-(5.52, 2.38) um. What each layer may reach past an edge:

| layer (with its pin and label purposes) | past the left and right edges | past the bottom and top edges | from |
|---|---|---|---|
| nwell | 0.180 um | 0 | difftap.10 (nwell around a row-end tap's n+ tap) |
| li1 | 0 | 0.085 um | half of li.1 (li1 rail strips centred on the edges) |
| mcon | 0 | 0.085 um | half of ct.1 (the rail strips' mcons, centred on the edges) |
| met1 | 0 | 0.200 um | half the rail width (met1 rails centred on the edges) |
| any other layer | 0 | 0 | |

A shape exactly at its allowance is taken; one grid step (0.005 um) past it is refused.

## Hints
- One poly-contact band lies between the diffusions (licon.14 above the nfet diffusion, licon.9
  below the psdm edge at y = 1.19): every gate takes its contact there. A clocked inverter's pair
  takes one clock phase on its nfet and the other on its pfet, so one poly column cannot carry
  both: stop the pfet half poly.2 above the nfet half's pad and carry it sideways on a poly jog
  between the band and the pfet diffusion (poly.4 below that diffusion: this is why the pfets are
  0.55 um) to a contact of its own. Two halves of the same phase may share one pad.
- li1 alone cannot cross the stored node's column: use met1 between the rails for the nets that
  have no pin (the complement of the clock, `X`, `Y`), and keep each pin's li1 where met1
  above it is free, so that a router can reach it.
- Draw the schematic's series stacks as one diffusion each with no contact between the two
  devices of a stack: a contact there would add a node LVS does not find in the schematic.
