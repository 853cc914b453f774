//! `lucil`: the one command-line tool of the project. Each subcommand is served by one crate.

const USAGE: &str = "usage: lucil <subcommand> [args]
  build [CELL...] --out DIR        write CELL.gds, CELL.mag, CELL.lef for each cell (lucil-cells)
  cells [--gate G | --make]        the cell registry (spec/lucil-cells.toml): a listing, the
                                   cells through gate G, or the make fragment flow/*.mk read
  drc | lvs | extract | sim ...    cell sign-off gates (lucil-signoff)
  char | liberty | verilog | resim | vs-kit ...   characterisation and views (lucil-char)
  block ...                        the OpenROAD block's checks (lucil-block)
  grade LAB FILE|DIR               grade a submitted cell (lucil-grade)
  unmet [--status FILE]            print the list of unmet figures (lucil-grade)
  ci-time SECONDS                  judge a CI run's wall time against the specification's limit";

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let sub = args.first().map(String::as_str).unwrap_or("");
    let result = match sub {
        "build" => lucil_cells::cli(&args),
        "cells" => cli_cells(&args),
        "ci-time" => cli_ci_time(&args),
        "array" => lucil_cells::cli_array(&args),
        "lefcheck" => lucil_cells::lefcheck::cli(&args),
        "lef" => lucil_cells::cli_lef(&args),
        "drc" | "lvs" | "extract" | "sim" | "signoff" => lucil_signoff::cli(&args),
        "char" | "liberty" | "verilog" | "resim" | "vs-kit" | "vs-kit-latch" | "libcheck" => lucil_char::cli(&args),
        "block" => lucil_block::cli(&args),
        "grade" | "unmet" | "kitxor" => lucil_grade::cli(&args),
        "" | "-h" | "--help" | "help" => {
            println!("{USAGE}");
            Ok(if sub.is_empty() { 2 } else { 0 })
        }
        other => {
            eprintln!("lucil: unknown subcommand '{other}'\n{USAGE}");
            Ok(2)
        }
    };
    match result {
        Ok(code) => std::process::exit(code),
        Err(e) => {
            eprintln!("lucil {sub}: error: {e:#}");
            std::process::exit(1)
        }
    }
}

/// `lucil cells`: the registry as a listing (`NAME SITES CLASS KIT GATES INPUTS OUTPUTS
/// {FUNCTION}`, see `lucil_cells::listing`), `--gate G` the names of the cells through gate G on
/// one line, `--make` the make fragment that flow/*.mk read: CELLS_ALL, CELLS_<GATE> for each gate, and for each cell PORTS_<cell> (the interface's
/// order), KIT_<cell> and, for a logic cell, EXPECT_<cell> (its ports' levels with every input
/// at 0, for `lucil extract --sim-check --expect`); CELLS_STARVED (the current-starved stages)
/// and CELL_HEADER (the header that feeds them); and the specification's corners:
/// CORNERS_LAB (`[lab_corners] grade`) and CORNERS_LIBERTY (every corner of section 5).
fn cli_cells(args: &[String]) -> anyhow::Result<i32> {
    use lucil_geom::spec::{Gate, Registry};
    let reg = Registry::builtin();
    match (args.get(1).map(String::as_str), args.get(2)) {
        (None, _) => print!("{}", lucil_cells::listing(&reg.cells)?),
        (Some("--gate"), Some(g)) => {
            let gate = Gate::from_name(g).ok_or_else(|| anyhow::anyhow!("no gate '{g}' (gates: {})", Gate::ALL.map(Gate::name).join(" ")))?;
            println!("{}", reg.with(gate).iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(" "));
        }
        (Some("--make"), None) => {
            println!("# Made by `lucil cells --make` from spec/lucil-cells.toml and spec/lucil-spec.toml; not edited by hand.");
            let lists = reg.make_lists();
            let (all, per) = lists.split_first().expect("CELLS_ALL comes first");
            println!("{} := {}", all.0, all.1.join(" "));
            let spec = lucil_geom::spec::Spec::builtin();
            let names = |v: Vec<&lucil_geom::spec::Corner>| v.iter().map(|c| c.name.as_str()).collect::<Vec<_>>().join(" ");
            println!("CORNERS_LAB := {}", names(spec.grade_corners()));
            println!("CORNERS_LIBERTY := {}", names(spec.liberty_corners()));
            // Each gate's cells, then the current-starved stages and the header that feeds their
            // VSTARVE in the char gates.
            for (var, cells) in per {
                println!("{var} := {}", cells.join(" "));
            }
            for c in &reg.cells {
                println!("PORTS_{} := {}", c.name, c.ports.join(","));
                println!("KIT_{} := {}", c.name, c.kit);
                // A latch: its enable held at its transparent level (the operating-point check
                // holds a plain enable pin at the supply, `held_at_supply`), every other input
                // low, so Q is D's level (low), or low by the reset where there is one.
                if c.kind == lucil_geom::spec::CellKind::Latch {
                    let mut e: Vec<String> = c.inputs.iter().map(|i| format!("{i}={}", (*i == c.enable) as u8)).collect();
                    e.push(format!("{}=0", c.outputs[0]));
                    println!("EXPECT_{} := {}", c.name, e.join(","));
                } else if !c.function.is_empty() {
                    let f = lucil_char::logic::parse(&c.function)?;
                    let zeros: std::collections::BTreeMap<String, bool> = c.inputs.iter().map(|i| (i.clone(), false)).collect();
                    let y = f.eval(&zeros)?;
                    let mut e: Vec<String> = c.inputs.iter().map(|i| format!("{i}=0")).collect();
                    e.push(format!("{}={}", c.outputs[0], y as u8));
                    println!("EXPECT_{} := {}", c.name, e.join(","));
                }
            }
        }
        _ => anyhow::bail!("usage: lucil cells [--gate G | --make]"),
    }
    Ok(0)
}

/// `lucil ci-time SECONDS`: a CI run's wall time against the specification's `[ci]
/// time_limit_minutes` (section 9). Exit 0 at or within the limit, 1 past it; a time that is
/// not a whole number of seconds is an error.
fn cli_ci_time(args: &[String]) -> anyhow::Result<i32> {
    let s = match args {
        [_, s] => s,
        _ => anyhow::bail!("usage: lucil ci-time SECONDS"),
    };
    let secs: u64 = s.trim().parse().map_err(|_| anyhow::anyhow!("ci-time: '{s}' is not a whole number of seconds"))?;
    let limit = lucil_geom::spec::Spec::builtin().ci.time_limit_minutes as u64;
    println!("::: ci wall time: {secs} s (the specification's limit: {limit} min)");
    if secs > limit * 60 {
        println!("::: ci took longer than the specification's {limit} minutes");
        return Ok(1);
    }
    Ok(0)
}
