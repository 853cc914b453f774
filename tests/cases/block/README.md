# Test inputs of the block's gates (crates/block/tests)

- `sta_report.rpt`: the report written by `flow/block/sta.tcl` (OpenSTA 3.1.0) on the routed
  block of the earlier run on ca60c94 that `reports/block.md` names (its paths are a chain of
  twelve inv_x1; setup and hold at tt and ss, hold alone at ff with the min RC corner).
  `sta_gate.rs` passes it whole, then changes one slack, limit, pair or line at a time and
  checks that the gate fails.
- `sta_report_block.rpt`: the report written by `flow/block/sta.tcl` (OpenSTA 3.1.0) in a run
  of `make JOBS=2 block-check` on branch h-block at 2d86709 (2026-12-17), on the block of
  `flow/block/lucil_block.v` with the committed Liberty. `sta_gate.rs` plants the issue's two
  lines in it and in `sta_report.rpt` (an `Error` line in tt's setup section, `slew garbage` in a
  limit line), replaces each of its lines and each of its numbers once, and checks that each
  copy fails.
- `sta_report_violators.rpt`: `flow/block/sta.tcl` run once on the same routed block (the same
  run folder) with three lines added after its `read_sdc` (`set_max_transition 0.3`,
  `set_max_fanout 2`, `set_max_capacitance 0.005` on the design), so that OpenSTA writes its
  violators tables; `sta_gate.rs` counts their rows at each corner (14, 16 and 11).
- `sta_report_latches.rpt`: the report written by `flow/block/sta.tcl` (OpenSTA 3.1.0, the worst
  path to every endpoint in each setup and hold section) in the run that `reports/block.md`
  names (`taskset -c 0,1 make JOBS=2 BLOCK_LIB_DIR=$PWD/build/provlib2 block-check` on branch
  h-block at 027ffdf, 2026-12-18), on the block of
  `flow/block/lucil_block.v` with its three latches on the real clock. PROVISIONAL Liberty: the
  committed `views/lib` with the latches' cells (and their constraint template) appended from
  branch h-latchlib's case Liberty `tests/cases/char/latch_schematics` at a940a9c (characterised
  on the labs' hand-written schematics, not on the extracted layouts); its latch slacks are no
  figure of the block. `sta_latches.rs` uses its lines and layout (latch endpoints, recovery and
  removal, time borrowing blocks): it passes whole, then one latch check at a time is moved just
  past its limit, cut out, or given another sense or clock, and must fail alone.
- `lvs_chain_layout.spice`, `lvs_chain_ref.spice`: a two-inverter chain, written for
  `lvs_netgen.rs`, in the shapes of the block's extraction by `lucil lvs` (Magic, by cell, the
  top's ports in the interface's order) and of `lucil block netlist`'s output; the cells' LVS
  gate (`lucil_signoff::lvs::lvs`) compares them, and copies of the reference with one fault
  each.
