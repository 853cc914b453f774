//! `lucil`: the one command-line tool of the project. Each subcommand is served by one crate.

const USAGE: &str = "usage: lucil <subcommand> [args]
  build [CELL...] --out DIR        write CELL.gds, CELL.mag, CELL.lef for each cell (lucil-cells)
  drc | lvs | extract | sim ...    cell sign-off gates (lucil-signoff)
  char | liberty | verilog | resim | vs-kit ...   characterisation and views (lucil-char)
  block ...                        the OpenROAD block's checks (lucil-block)
  grade LAB FILE|DIR               grade a submitted cell (lucil-grade)
  unmet                            print the list of unmet figures (lucil-grade)";

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let sub = args.first().map(String::as_str).unwrap_or("");
    let result = match sub {
        "build" | "cells" => lucil_cells::cli(&args),
        "array" => lucil_cells::cli_array(&args),
        "lefcheck" => lucil_cells::lefcheck::cli(&args),
        "lef" => lucil_cells::cli_lef(&args),
        "drc" | "lvs" | "extract" | "sim" | "signoff" => lucil_signoff::cli(&args),
        "char" | "liberty" | "verilog" | "resim" | "vs-kit" | "libcheck" => lucil_char::cli(&args),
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
