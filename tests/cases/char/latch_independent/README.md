# A frozen pair for the latches' independent bench

crates/char/tests/latch_independent.rs runs its bench on these netlists against this Liberty, and
on copies of the Liberty damaged by the patches patches/latch-*.patch (each must be caught).

- `dlat_p.spice`, `dlat_n.spice`, `dlat_r.spice`: the labs' hand-written schematics as they stood
  at commit 44d765f (every pfet W 0.64 um, every nfet W 0.42 um, L 0.15 um), copied by
  `git show 44d765f:labs/CELL/CELL.spice`. No resistance or capacitance.
- `lucil_tt_027C_1v80.lib`, `lucil_ff_n40C_1v95.lib`: copies of tests/cases/char/latch_schematics
  as of commit 101fb7e (branch h-latchlib), the latch tables that Lucil's characteriser
  (crates/char/src/seq.rs) wrote from those schematics with its `latch_schematics` example. Their
  header comment, written by the Liberty writer, speaks of extracted netlists; these tables were
  not made from extracted netlists but from the schematics above.

The two are kept here, unchanged, so that the labs' schematics and the characteriser's case files
can move on without this pair losing its match: the bench's power (the planted slips caught) is
proved on a Liberty and the very netlists it was written from. The committed views
(views/lib) are proved by the same bench on the RC extractions of `make char-netlists`.
