//! The lab runner: reads a lab's rubric, prepares a submitted cell (GDS, or .mag through
//! Magic), runs each check and prints the scorecard, last line `score: GOT/MAX`.
//! Each check's command is written in the rubric as `lucil` arguments; `{...}` names are filled
//! in here. A check passes only on exit 0; any other end (a failure, a crash, a missing tool)
//! loses its marks and says why.

use anyhow::{anyhow, bail, Context, Result};
use lucil_cells::{arrays, Template};
use lucil_geom::{gds, Layer, Library, RuleTable};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

#[derive(Debug, Clone)]
pub struct Check {
    pub id: String,
    pub marks: u32,
    pub what: String,
    pub run: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct Rubric {
    pub cell: String,
    pub sites: i64,
    pub ports: Vec<String>,
    pub pins: Vec<(String, Layer)>,
    pub prepare: Vec<Vec<String>>,
    pub checks: Vec<Check>,
}

impl Rubric {
    pub fn load(path: &Path) -> Result<Rubric> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        Rubric::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    /// Parse a lab's rubric: its cell (a logic cell of the registry with the `lab` gate), what
    /// `prepare` runs, and its checks with their marks. The cell's width in sites, its ports and
    /// the layer of each pin come from the registry and the row template (signal pins on
    /// li1.pin, VPWR and VGND on met1.pin, VPB on nwell.pin, VNB on pwell.pin), never from the
    /// rubric; an unknown key is an error.
    pub fn parse(text: &str) -> Result<Rubric> {
        let v: toml::Value = toml::from_str(text)?;
        let tbl = v.as_table().ok_or_else(|| anyhow!("the rubric is not a table"))?;
        for k in tbl.keys() {
            if !["cell", "prepare", "check"].contains(&k.as_str()) {
                bail!("unknown key '{k}' in the rubric (the cell's sites, ports and pins come from spec/lucil-cells.toml)");
            }
        }
        let s = |k: &str| v.get(k).and_then(|x| x.as_str()).map(String::from).ok_or_else(|| anyhow!("rubric has no {k}"));
        let strs = |x: &toml::Value| -> Result<Vec<String>> {
            x.as_array().ok_or_else(|| anyhow!("expected a list"))?.iter().map(|e| e.as_str().map(String::from).ok_or_else(|| anyhow!("expected strings"))).collect()
        };
        let cell = s("cell")?;
        let def = lucil_geom::spec::Registry::builtin().cell(&cell)?;
        if !def.has(lucil_geom::spec::Gate::Lab) {
            bail!("{cell} has no lab gate in spec/lucil-cells.toml");
        }
        let sites = def.sites as i64;
        let ports = def.ports.clone();
        let pins = ports
            .iter()
            .map(|p| {
                let l = match p.as_str() {
                    "VPWR" | "VGND" => Layer::Met1Pin,
                    "VPB" => Layer::NwellPin,
                    "VNB" => Layer::PwellPin,
                    _ => Layer::Li1Pin,
                };
                (p.clone(), l)
            })
            .collect();
        let prepare = match v.get("prepare") {
            Some(p) => p.as_array().ok_or_else(|| anyhow!("prepare is not a list"))?.iter().map(strs).collect::<Result<_>>()?,
            None => vec![],
        };
        let mut checks = Vec::new();
        for c in v.get("check").and_then(|c| c.as_array()).ok_or_else(|| anyhow!("rubric has no [[check]]"))? {
            let id = c.get("id").and_then(|x| x.as_str()).ok_or_else(|| anyhow!("a check has no id"))?.to_string();
            let marks = c.get("marks").and_then(|x| x.as_integer()).ok_or_else(|| anyhow!("check {id} has no marks"))?;
            if marks <= 0 {
                bail!("check {id}: marks must be positive");
            }
            let what = c.get("what").and_then(|x| x.as_str()).unwrap_or("").to_string();
            let run = strs(c.get("run").ok_or_else(|| anyhow!("check {id} has no run"))?)?;
            if checks.iter().any(|k: &Check| k.id == id) {
                bail!("check {id} given twice");
            }
            checks.push(Check { id, marks: marks as u32, what, run });
        }
        if checks.is_empty() {
            bail!("rubric holds no check");
        }
        Ok(Rubric { cell, sites, ports, pins, prepare, checks })
    }

    pub fn max(&self) -> u32 {
        self.checks.iter().map(|c| c.marks).sum()
    }
}

#[derive(Debug, Clone)]
pub struct Outcome {
    pub id: String,
    pub got: u32,
    pub marks: u32,
    pub note: String,
}

#[derive(Debug, Clone)]
pub struct Scorecard {
    pub submission: PathBuf,
    pub outcomes: Vec<Outcome>,
}

impl Scorecard {
    pub fn got(&self) -> u32 {
        self.outcomes.iter().map(|o| o.got).sum()
    }
    pub fn max(&self) -> u32 {
        self.outcomes.iter().map(|o| o.marks).sum()
    }
    pub fn lost(&self) -> BTreeMap<String, u32> {
        self.outcomes.iter().filter(|o| o.got < o.marks).map(|o| (o.id.clone(), o.marks - o.got)).collect()
    }
    pub fn render(&self) -> String {
        let mut s = format!("submission: {}\n", self.submission.display());
        for o in &self.outcomes {
            s.push_str(&format!("{:<18} {:>3}/{:<3} {}\n", o.id, o.got, o.marks, o.note));
        }
        s.push_str(&format!("score: {}/{}\n", self.got(), self.max()));
        s
    }
}

/// The `lucil` executable that runs the checks: `$LUCIL_EXE`, else this program when it is
/// `lucil` itself.
fn lucil_exe() -> Result<PathBuf> {
    if let Some(p) = std::env::var_os("LUCIL_EXE").filter(|v| !v.is_empty()) {
        return Ok(PathBuf::from(p));
    }
    let me = std::env::current_exe()?;
    if me.file_stem().map(|s| s == "lucil").unwrap_or(false) {
        return Ok(me);
    }
    bail!("cannot find the lucil executable: set LUCIL_EXE")
}

/// Turn a submission into a GDS file whose top cell is the lab's cell.
fn submission_gds(sub: &Path, cell: &str, dir: &Path) -> Result<PathBuf> {
    match sub.extension().and_then(|e| e.to_str()) {
        Some("gds") | Some("gds2") | Some("GDS") => Ok(sub.to_path_buf()),
        Some("mag") => lucil_signoff::extract::mag_to_gds(sub, cell, dir)
            .with_context(|| format!("Magic could not turn {} into GDS", sub.display())),
        _ => bail!("{}: a submission is a .gds or a .mag file", sub.display()),
    }
}

/// Run `lucil ARGS` under the tools' safety stop, its output in `log`; returns (exit 0?, the
/// last lines of its output).
fn run_lucil(args: &[String], log: &Path) -> Result<(bool, String)> {
    let code = lucil_signoff::tools::run_logged(Command::new(lucil_exe()?).args(args).current_dir(crate::root()?), log).context("running lucil")?;
    let text = lucil_signoff::tools::read_log(log)?;
    let tail: Vec<&str> = text.lines().filter(|l| !l.trim().is_empty()).collect();
    let tail = tail[tail.len().saturating_sub(2)..].join(" | ");
    Ok((code == 0, tail))
}

/// Grade one submission into run folder `dir`.
pub fn grade(rubric: &Rubric, sub: &Path, dir: &Path) -> Result<Scorecard> {
    std::fs::create_dir_all(dir)?;
    let mut outcomes = Vec::new();
    let fail_all = |why: String| -> Scorecard {
        Scorecard {
            submission: sub.to_path_buf(),
            outcomes: rubric.checks.iter().map(|c| Outcome { id: c.id.clone(), got: 0, marks: c.marks, note: format!("not run: {why}") }).collect(),
        }
    };
    let gds_path = match submission_gds(sub, &rubric.cell, dir) {
        Ok(p) => p,
        Err(e) => return Ok(fail_all(format!("{e:#}"))),
    };
    let (lib, cell) = match gds::read_cell(&gds_path, &rubric.cell) {
        Ok(x) => x,
        Err(e) => return Ok(fail_all(format!("{e:#}"))),
    };
    // The cell between two of Lucil's taps, for the DRC checks. The submission's own subcells
    // come along; one named like a Lucil cell would shadow it, so that is refused.
    let rules = RuleTable::builtin();
    let t = Template::builtin()?;
    if let Some(c) = lib.cells.iter().find(|c| c.name != rubric.cell && lucil_cells::names().contains(&c.name.as_str())) {
        return Ok(fail_all(format!("the submission holds a cell named {}, a name Lucil's row uses", c.name)));
    }
    let mut placed = cell.clone();
    placed.width = rubric.sites * t.site_w;
    placed.height = t.row_h;
    let mut extra = vec![placed];
    extra.extend(lib.cells.iter().filter(|c| c.name != rubric.cell).cloned());
    let tap = lucil_geom::spec::Registry::builtin().tap()?.name.as_str();
    let row: Library = arrays::rows(&format!("{}_row", rubric.cell), &[vec![tap, &rubric.cell, tap]], &[false], &rules, &t, &extra)?;
    let row_gds = dir.join(format!("{}_row.gds", rubric.cell));
    gds::write_library(&row, &row_gds)?;
    let vars: Vec<(&str, String)> = vec![
        ("{gds}", gds_path.display().to_string()),
        ("{cell}", rubric.cell.clone()),
        ("{ports}", rubric.ports.join(",")),
        ("{row_gds}", row_gds.display().to_string()),
        ("{row_top}", format!("{}_row", rubric.cell)),
        ("{dir}", dir.display().to_string()),
    ];
    let fill = |a: &str| vars.iter().fold(a.to_string(), |s, (k, v)| s.replace(k, v));
    let mut prep_fail = None;
    for (k, p) in rubric.prepare.iter().enumerate() {
        let args: Vec<String> = p.iter().map(|a| fill(a)).collect();
        let (ok, tail) = run_lucil(&args, &dir.join(format!("prepare{k}.log")))?;
        if !ok {
            prep_fail = Some(format!("`lucil {}` failed: {tail}", args.join(" ")));
        }
    }
    for c in &rubric.checks {
        let (pass, note) = if c.run.first().map(String::as_str) == Some("@template") {
            let pins: Vec<(&str, Layer)> = rubric.pins.iter().map(|(n, l)| (n.as_str(), *l)).collect();
            let misses = crate::template::check(&cell, &t, rubric.sites, &pins);
            (misses.is_empty(), if misses.is_empty() { "ok".to_string() } else { misses.join("; ") })
        } else if let (Some(pf), true) = (&prep_fail, c.run.iter().any(|a| a.contains("{netlist}"))) {
            (false, format!("not run: {pf}"))
        } else {
            let args: Vec<String> = c.run.iter().map(|a| fill(a).replace("{netlist}", &dir.join(format!("{}.spice", rubric.cell)).display().to_string())).collect();
            let (ok, tail) = run_lucil(&args, &dir.join(format!("{}.log", c.id)))?;
            (ok, if ok { "ok".into() } else { tail })
        };
        outcomes.push(Outcome { id: c.id.clone(), got: if pass { c.marks } else { 0 }, marks: c.marks, note });
    }
    Ok(Scorecard { submission: sub.to_path_buf(), outcomes })
}

/// `lucil grade LAB FILE|DIR [--keep DIR]`
pub fn cli(root: &Path, args: &[String]) -> Result<i32> {
    let (Some(lab), Some(target)) = (args.get(1), args.get(2)) else { bail!("usage: lucil grade LAB FILE|DIR") };
    let rubric = Rubric::load(&root.join("labs").join(lab).join("rubric.toml"))?;
    let target = PathBuf::from(target);
    let base = std::env::temp_dir().join(format!("lucil-grade-{}-{}", lab, std::process::id()));
    if target.is_dir() {
        let mut subs: Vec<PathBuf> = std::fs::read_dir(&target)?
            .flatten()
            .map(|e| e.path())
            .filter(|p| matches!(p.extension().and_then(|e| e.to_str()), Some("gds") | Some("mag")))
            .collect();
        subs.sort();
        if subs.is_empty() {
            bail!("{} holds no .gds or .mag submission", target.display());
        }
        let mut failing = Vec::new();
        for (k, s) in subs.iter().enumerate() {
            let card = grade(&rubric, s, &base.join(format!("{k}")))?;
            println!("{}: score {}/{}", s.display(), card.got(), card.max());
            if card.got() < card.max() {
                let lost: Vec<String> = card.lost().iter().map(|(id, m)| format!("{id} -{m}")).collect();
                failing.push(format!("{} ({})", s.display(), lost.join(", ")));
            }
        }
        println!("failing submissions: {}", failing.len());
        for f in &failing {
            println!("  {f}");
        }
        println!("graded: {} submission(s), {} failing", subs.len(), failing.len());
        Ok(if failing.is_empty() { 0 } else { 1 })
    } else {
        let card = grade(&rubric, &target, &base)?;
        print!("{}", card.render());
        Ok(if card.got() == card.max() { 0 } else { 1 })
    }
}
