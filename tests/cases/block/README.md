# Test inputs of the block's gates (crates/block/tests)

- `sta_report.rpt`: a report written by `flow/block/sta.tcl` (OpenSTA 3.1.0) on the routed
  block on 2026-12-17, with a development Liberty written for the flow's own testing (not
  Lucil's characterised files). The tests use it only for its form: `sta_gate.rs` changes one
  slack, limit or line at a time and checks that the gate fails.
- `lvs_chain_layout.spice`, `lvs_chain_ref.spice`: a two-inverter chain, written for
  `lvs_netgen.rs`, in the shapes of Magic's ext2spice output and of `lucil block netlist`'s
  output; netgen compares them, and copies with one fault each.
