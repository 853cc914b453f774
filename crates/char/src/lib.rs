//! lucil-char: ngspice benches on Magic-extracted netlists, and the views made from them. Every
//! gate (sim, liberty, resim, vs-kit) reads RC extractions (`lucil extract --rc`) and refuses a
//! capacitance-only netlist (`lucil_geom::spice::Subckt::check_rc`).
//!
//! Subcommands (`args[0]` is the subcommand):
//! - `lucil char sim CELL NETLIST [--verilog FILE] [--report FILE] [--run-dir DIR]`: the functional
//!   check of a cell at tt_027C_1v80 and ss_125C_1v60 against its Verilog model (a cell with no
//!   inputs: its output's level while it sources and sinks the stated DC current).
//! - `lucil char header-dc NETLIST --corner C [--report FILE] [--run-dir DIR]`: the header's DC
//!   test, its output current at every code (`headerdc`); `--compare COMMITTED REGENERATED`
//!   compares two of its reports.
//! - `lucil char swing CELL NETLIST --corner C --header HNET [--report FILE] [--run-dir DIR]`: a
//!   current-starved stage's stated swing (`[stage]` of spec/lucil-project.toml) with the header
//!   of HNET at `[header] stage_code` feeding its VSTARVE; `lucil char sim` of a starved stage
//!   takes `--header HNET` too.
//! - `lucil char bins NETLIST`: every device size of a netlist against the kit's model bins at tt,
//!   ss and ff.
//! - `lucil char rc-effect --rc DIR --c DIR --report FILE [--run-dir DIR]`: each Liberty cell's
//!   capacitance-only and RC netlists (and the RC one with its resistors shorted) in one bench:
//!   what the resistance adds to delay and transition.
//! - `lucil liberty --netlists DIR --out DIR [--run-dir DIR]`: Liberty of every corner of the
//!   specification (section 5: tt and ss, and ff for hold) for every cell of the registry (the
//!   logic cells from `DIR/CELL.spice`).
//! - `lucil libcheck COMMITTED REGENERATED`: each figure within the specification's tolerance;
//!   `lucil libcheck --dirs COMMITTED_DIR REGENERATED_DIR` each Liberty corner's file.
//! - `lucil libcheck --verilog MODEL --cell CELL LIB...`: the model's delays equal the Liberty's.
//! - `lucil verilog --cell CELL --out FILE LIB...`: write the model from the Liberty files.
//! - `lucil resim --netlist FILE --lib-dir DIR --decks DIR [--run-dir DIR]`: one arc re-simulated
//!   by fixed decks (kept as text, not generated), against the Liberty tables.
//! - `lucil vs-kit --all --netlists DIR --kit-netlists DIR --report FILE [--run-dir DIR]`: every
//!   cell with the `vs_kit` gate beside its kit counterpart, one bench, one run, with the verdicts
//!   on the targets of section 10; `lucil vs-kit --check-status REPORT --status FILE
//!   [--regenerated FILE]`: those verdicts against the list of unmet figures.

pub mod bench;
pub mod characterise;
pub mod headerdc;
pub mod latchsim;
pub mod liberty;
pub mod logic;
pub mod models;
pub mod ngspice;
pub mod pipe;
pub mod rceffect;
pub mod resim;
pub mod seq;
pub mod sim;
pub mod spec;
pub mod swing;
pub mod verilog;
pub mod vskit;
pub mod vskit_latch;

use anyhow::{anyhow, bail, Context, Result};
use std::path::{Path, PathBuf};

/// Options `--name value` and positional words of a command line.
pub struct Args {
    pub pos: Vec<String>,
    pub opts: Vec<(String, String)>,
}

impl Args {
    pub fn parse(args: &[String], known: &[&str]) -> Result<Args> {
        let mut pos = Vec::new();
        let mut opts = Vec::new();
        let mut it = args.iter();
        while let Some(a) = it.next() {
            if let Some(name) = a.strip_prefix("--") {
                if !known.contains(&name) {
                    bail!("unknown option --{name} (known: {})", known.iter().map(|k| format!("--{k}")).collect::<Vec<_>>().join(" "));
                }
                let v = it.next().ok_or_else(|| anyhow!("--{name} needs a value"))?;
                opts.push((name.to_string(), v.clone()));
            } else {
                pos.push(a.clone());
            }
        }
        Ok(Args { pos, opts })
    }
    pub fn opt(&self, n: &str) -> Option<&str> {
        self.opts.iter().rev().find(|(k, _)| k == n).map(|(_, v)| v.as_str())
    }
    pub fn path(&self, n: &str) -> Result<PathBuf> {
        self.opt(n).map(PathBuf::from).ok_or_else(|| anyhow!("--{n} is required"))
    }
}

/// A path as a report may show it: relative to the current folder, `$PDK_ROOT/...`, or its
/// file name (no machine paths in committed files).
pub fn shown(p: &Path) -> String {
    if let Ok(cwd) = std::env::current_dir() {
        if let Ok(r) = p.strip_prefix(&cwd) {
            return r.display().to_string();
        }
    }
    let kit = lucil_signoff::tools::shown(p);
    if kit.starts_with("$PDK_ROOT/") {
        return kit;
    }
    if p.is_absolute() {
        return p.file_name().map(|f| f.to_string_lossy().to_string()).unwrap_or_default();
    }
    p.display().to_string()
}

/// Today's date (UTC), YYYY-MM-DD.
pub fn today() -> String {
    let secs = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).map(|d| d.as_secs()).unwrap_or(0) as i64;
    let days = secs.div_euclid(86400);
    // civil date from days since 1970-01-01 (Howard Hinnant's algorithm)
    let z = days + 719468;
    let era = z.div_euclid(146097);
    let doe = z - era * 146097;
    let yoe = (doe - doe / 1460 + doe / 36524 - doe / 146096) / 365;
    let y = yoe + era * 400;
    let doy = doe - (365 * yoe + yoe / 4 - yoe / 100);
    let mp = (5 * doy + 2) / 153;
    let d = doy - (153 * mp + 2) / 5 + 1;
    let m = if mp < 10 { mp + 3 } else { mp - 9 };
    format!("{:04}-{:02}-{:02}", if m <= 2 { y + 1 } else { y }, m, d)
}

/// The ngspice version line, for reports (`ngspice --version`, under the tools' safety stop,
/// its output in `dir/ngspice-version.log`).
pub fn ngspice_version(dir: &Path) -> String {
    let log = dir.join("ngspice-version.log");
    let ok = std::fs::create_dir_all(dir).is_ok()
        && matches!(lucil_signoff::tools::run_logged(std::process::Command::new("ngspice").arg("--version"), &log), Ok(0));
    ok.then(|| lucil_signoff::tools::read_log(&log).ok())
        .flatten()
        .and_then(|t| t.split_whitespace().find(|w| w.starts_with("ngspice-")).map(str::to_string))
        .unwrap_or_else(|| "ngspice (version not read)".into())
}

/// Entry point for the `lucil` subcommands that this crate serves; `args[0]` is the subcommand.
pub fn cli(args: &[String]) -> Result<i32> {
    let sub = args.first().map(String::as_str).unwrap_or("");
    let rest = &args[1.min(args.len())..];
    match sub {
        "char" => match rest.first().map(String::as_str) {
            Some("sim") => sim::cli(&rest[1..]),
            Some("bins") => cli_bins(&rest[1..]),
            Some("rc-effect") => rceffect::cli(&rest[1..]),
            Some("header-dc") => headerdc::cli(&rest[1..]),
            Some("swing") => swing::cli(&rest[1..]),
            other => bail!("usage: lucil char (sim CELL NETLIST | swing CELL NETLIST | bins NETLIST | rc-effect --rc DIR --c DIR --report FILE | header-dc NETLIST --corner C) ... (got {:?})", other),
        },
        "liberty" => cli_liberty(rest),
        "libcheck" => cli_libcheck(rest),
        "verilog" => cli_verilog(rest),
        "resim" => resim::cli(rest),
        "vs-kit" => vskit::cli(rest),
        "vs-kit-latch" => vskit_latch::cli(rest),
        other => bail!("lucil-char does not serve '{other}'"),
    }
}

fn cli_bins(args: &[String]) -> Result<i32> {
    let a = Args::parse(args, &[])?;
    let p = a.pos.first().ok_or_else(|| anyhow!("usage: lucil char bins NETLIST"))?;
    let sub = lucil_geom::spice::read_mos_subckt(Path::new(p), None)?;
    match models::check_netlist_bins(&sub) {
        Ok(lines) => {
            for l in lines {
                println!("bins: {l}");
            }
            println!("bins: pass ({} devices at tt, ss, ff)", sub.devices.len());
            Ok(0)
        }
        Err(e) => {
            println!("bins: FAIL: {e:#}");
            Ok(1)
        }
    }
}

fn cli_liberty(args: &[String]) -> Result<i32> {
    let a = Args::parse(args, &["netlists", "out", "run-dir"])?;
    let spec = spec::Spec::builtin()?;
    let netlist = a.path("netlists")?;
    let out = a.path("out")?;
    let base = bench::run_base(a.opt("run-dir").map(PathBuf::from).as_ref(), "liberty")?;
    let corners = spec.liberty();
    let libs = characterise::characterise(&spec, &corners, &netlist, &base)?;
    for f in characterise::write_libraries(&libs, &out)? {
        println!("liberty: wrote {}", f.display());
    }
    Ok(0)
}

/// Compare two Liberty files (each on the specification's grid, each leakage a positive
/// figure: `liberty::check_leakage`); prints the verdict. Used by `lucil libcheck`.
pub fn libcheck_files(committed: &Path, regenerated: &Path) -> Result<liberty::Verdict> {
    let spec = spec::Spec::builtin()?;
    let a = liberty::read(committed)?;
    let b = liberty::read(regenerated)?;
    liberty::check_grid(&a, &spec.liberty).with_context(|| format!("in {}", committed.display()))?;
    liberty::check_grid(&b, &spec.liberty).with_context(|| format!("in {}", regenerated.display()))?;
    // every leakage a positive figure, in both files
    liberty::check_leakage(&a).with_context(|| format!("in {}", committed.display()))?;
    liberty::check_leakage(&b).with_context(|| format!("in {}", regenerated.display()))?;
    // every latch of the registry with its latch group, arcs and timing checks, in both files
    let latches = characterise::latch_cells();
    liberty::check_latches(&a, &latches).with_context(|| format!("in {}", committed.display()))?;
    liberty::check_latches(&b, &latches).with_context(|| format!("in {}", regenerated.display()))?;
    liberty::compare(&a, &b, &spec.liberty)
}

/// Compare the committed and regenerated Liberty of the given corners, each `lucil_<corner>.lib`
/// in the two folders; one verdict a corner (a file that is missing or does not parse is a
/// failed verdict of its corner).
pub fn libcheck_dirs(committed: &Path, regenerated: &Path, corners: &[String]) -> Vec<(String, Result<liberty::Verdict>)> {
    corners
        .iter()
        .map(|c| {
            let f = characterise::library_file(c);
            (c.clone(), libcheck_files(&committed.join(&f), &regenerated.join(&f)))
        })
        .collect()
}

/// True when every corner's verdict passes (and there is at least one corner).
pub fn all_pass(v: &[(String, Result<liberty::Verdict>)]) -> bool {
    !v.is_empty() && v.iter().all(|(_, r)| r.as_ref().map_or(false, |x| x.pass()))
}

fn corner_of(lib: &liberty::Group) -> Result<String> {
    lib.attr("default_operating_conditions").map(str::to_string).ok_or_else(|| anyhow!("the Liberty names no default_operating_conditions"))
}

fn cli_libcheck(args: &[String]) -> Result<i32> {
    let a = Args::parse(args, &["verilog", "cell", "dirs"])?;
    if let Some(committed) = a.opt("dirs") {
        let spec = spec::Spec::builtin()?;
        let regen = a.pos.first().ok_or_else(|| anyhow!("usage: lucil libcheck --dirs COMMITTED_DIR REGENERATED_DIR"))?;
        let v = libcheck_dirs(Path::new(committed), Path::new(regen), &spec.liberty_corners);
        for (c, r) in &v {
            match r {
                Ok(x) => {
                    for m in &x.misses {
                        println!("libcheck {c}: MISS {m}");
                    }
                    println!("libcheck {c}: {} figures compared, {} outside tolerance: {}", x.compared, x.misses.len(), if x.pass() { "pass" } else { "FAIL" });
                }
                Err(e) => println!("libcheck {c}: FAIL: {e:#}"),
            }
        }
        let ok = all_pass(&v);
        println!("libcheck: {}", if ok { "pass at every corner" } else { "FAIL" });
        return Ok(if ok { 0 } else { 1 });
    }
    if let Some(v) = a.opt("verilog") {
        let cell = a.opt("cell").ok_or_else(|| anyhow!("--cell is required with --verilog"))?;
        if a.pos.is_empty() {
            bail!("usage: lucil libcheck --verilog MODEL --cell CELL LIB...");
        }
        let mut libs = Vec::new();
        let mut named = Vec::new();
        for p in &a.pos {
            let g = liberty::read(Path::new(p))?;
            let c = corner_of(&g)?;
            named.push((c.clone(), Path::new(p).file_name().unwrap().to_string_lossy().to_string(), g.clone()));
            libs.push((c, g));
        }
        // A cell with no function (the header): `lucil verilog` writes no model of it; its model
        // is hand-written in its lab. Its ports alone are checked; a missing model fails.
        let nofn = libs.iter().map(|(c, g)| verilog::has_no_function(g, cell).with_context(|| format!("corner {c}"))).collect::<Result<Vec<_>>>()?;
        if nofn.iter().any(|x| *x) {
            if !nofn.iter().all(|x| *x) {
                println!("libcheck verilog: FAIL: {cell}'s output has a function at some corners and none at others");
                return Ok(1);
            }
            if !Path::new(v).is_file() {
                println!("libcheck verilog: FAIL {cell}: its output has no function in the Liberty files, so its model is hand-written, and {v} is missing: its ports cannot be checked");
                return Ok(1);
            }
            let text = std::fs::read_to_string(v).with_context(|| format!("reading {v}"))?;
            return match verilog::check_ports_only(&text, cell) {
                Ok(lines) => {
                    for l in lines {
                        println!("libcheck verilog: {l}");
                    }
                    println!("libcheck verilog: pass ({v}: ports only; {cell} has no function in the Liberty files)");
                    Ok(0)
                }
                Err(e) => {
                    println!("libcheck verilog: FAIL: {e:#}");
                    Ok(1)
                }
            };
        }
        let text = std::fs::read_to_string(v).with_context(|| format!("reading {v}"))?;
        let latch = libs.iter().map(|(c, g)| verilog::is_latch(g, cell).with_context(|| format!("corner {c}"))).collect::<Result<Vec<_>>>()?;
        if latch.iter().any(|x| *x) && !latch.iter().all(|x| *x) {
            println!("libcheck verilog: FAIL: {cell} is a latch at some corners and not at others");
            return Ok(1);
        }
        let checked = if latch.iter().all(|x| *x) { verilog::check_latch_model(&text, cell, &libs) } else { verilog::check_model(&text, cell, &libs) };
        match checked {
            Ok(lines) => {
                for l in lines {
                    println!("libcheck verilog: {l}");
                }
            }
            Err(e) => {
                println!("libcheck verilog: FAIL: {e:#}");
                return Ok(1);
            }
        }
        let want = verilog::model_text(cell, &named)?;
        if want != text {
            let at = want.lines().zip(text.lines()).position(|(x, y)| x != y).map(|i| i + 1).unwrap_or(want.lines().count().min(text.lines().count()) + 1);
            println!("libcheck verilog: FAIL: {v} differs from the model `lucil verilog` writes from these Liberty files (first at line {at})");
            return Ok(1);
        }
        println!("libcheck verilog: pass ({v} equals the model written from the Liberty files)");
        return Ok(0);
    }
    let (c, r) = match a.pos.as_slice() {
        [c, r] => (Path::new(c), Path::new(r)),
        _ => bail!("usage: lucil libcheck COMMITTED REGENERATED | lucil libcheck --verilog MODEL --cell CELL LIB..."),
    };
    match libcheck_files(c, r) {
        Ok(v) => {
            for m in &v.misses {
                println!("libcheck: MISS {m}");
            }
            println!(
                "libcheck: {} figures compared, {} outside tolerance ({} % or {} ns for times): {}",
                v.compared,
                v.misses.len(),
                spec::Spec::builtin()?.liberty.figure_tolerance_rel * 100.0,
                spec::Spec::builtin()?.liberty.figure_tolerance_abs_ns,
                if v.pass() { "pass" } else { "FAIL" }
            );
            Ok(if v.pass() { 0 } else { 1 })
        }
        Err(e) => {
            println!("libcheck: FAIL: {e:#}");
            Ok(1)
        }
    }
}

fn cli_verilog(args: &[String]) -> Result<i32> {
    let a = Args::parse(args, &["cell", "out"])?;
    let cell = a.opt("cell").ok_or_else(|| anyhow!("--cell is required"))?;
    let out = a.path("out")?;
    if a.pos.is_empty() {
        bail!("usage: lucil verilog --cell CELL --out FILE LIB...");
    }
    let mut named = Vec::new();
    for p in &a.pos {
        let g = liberty::read(Path::new(p))?;
        named.push((corner_of(&g)?, Path::new(p).file_name().unwrap().to_string_lossy().to_string(), g));
    }
    if named.iter().all(|(_, _, g)| verilog::has_no_function(g, cell).unwrap_or(false)) {
        // the header: no function, no delay; its model is hand-written in its lab
        println!("verilog: SKIP {cell}: its output has no function in the Liberty files, so no model is written (its model is hand-written in its lab); {} left as it is", out.display());
        return Ok(0);
    }
    std::fs::write(&out, verilog::model_text(cell, &named)?)?;
    println!("verilog: wrote {}", out.display());
    Ok(0)
}
