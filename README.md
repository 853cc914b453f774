# Lucil

SKY130 standard cells on a dense 2.38 um row, and a graded layout lab set, in Rust. Each lab
ships a reference cell drawn by Lucil's own geometry core, a hand-written schematic, a Verilog
model, a rubric and a grader that scores a trainee's cell. What to build and every number is
in `spec/` (the Lucil specification, copied unchanged); the project's own choices are in
`spec/lucil-project.toml`.

## Two commands
On a machine with the `chip` tools (Magic, netgen, KLayout, ngspice, OpenROAD, Rust 1.95) and
`PDK_ROOT` holding sky130A, `PYTHON_EXE` naming the Python that has the klayout module:

    make all     # main job: builds the spine's cells and grades the inv_x1 reference (scorecard)
    make test    # the tests: Rust tests (the tool-running gates among them), the make gates,
                 # and last the list of unmet figures

`.ci/run` installs what is missing (Debian packages), checks the tools, then runs `make test`,
printing the wall time of each stage.

## What is here
| path | what |
|---|---|
| `crates/geom` | SKY130 layers with the kit's names and GDS numbers, the text rule table, rectangles and polygons, GDS (gds21), Magic `.mag` (written here) and LEF (lef21) |
| `crates/cells` | the row template and one generator per cell family (`tap`, `inv_x1`, `fill1`), test arrays, the LEF view and its pin check |
| `crates/signoff` | Magic and KLayout DRC, Magic extraction, netgen LVS |
| `crates/char` | ngspice benches on extracted netlists, Liberty, Verilog models, the comparison with the kit |
| `crates/block` | checks on the OpenROAD block (timing, tap spacing, SDC against the specification) |
| `crates/grade` | the grader, the list of unmet figures, the XOR against the kit's cells |
| `crates/lucil` | the one command-line tool, `lucil`, with a subcommand per task |
| `rules/sky130_rules.txt` | every rule the generators draw from, with the kit's rule name |
| `labs/<cell>/` | lab text, hand-written schematic, Verilog model, rubric |
| `flow/` | Makefile fragments, Magic Tcl, KLayout Python, netgen and OpenROAD scripts |
| `views/` | committed LEF and Liberty |
| `patches/` | planted bugs that tests apply to copies; each says so in its first lines |
| `tests/cases/` | test inputs written here; `tests/fixtures/` files taken from elsewhere |

## Crates used
- `gds21` and `lef21` 3.0.0-pre.2. lef21's writer puts a `;` after `MACRO name`, after a
  top-level `SITE name` and after its `END name`, and leaves out the blank before the `;` of
  `CLASS CORE;`; OpenROAD's LEF reader rejects all three (LEFPARS-1). `lucil_geom::lef` removes
  those `;` and adds that blank after writing (`fix_lef21_text`), and a test reads every
  written LEF back with lef21 and with OpenROAD's `read_lef`.

## The list of unmet figures
`lucil unmet` prints every inventory id of the specification that is not yet built and met,
with its reason (`spec/inventory-status.toml`), and every failing case kept in
`tests/known-misses.toml`, then `unmet: N`. A test checks that each id is either met, naming the
checks that prove it, or on the list.
