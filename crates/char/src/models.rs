//! The kit's ngspice models: where they are, and the size bins of each MOS device per corner.
//!
//! A corner's section of the kit's combined `sky130.lib.spice` is followed through its
//! `.include` lines; a device's `.subckt` names the model it instantiates, and each
//! `.model NAME.N` of that model holds one bin, `lmin`..`lmax` by `wmin`..`wmax` (metres; the kit
//! sets `.option scale=1.0u`, so a netlist's W and L are micrometres). ngspice-45, run here on
//! sky130A, accepts a size on a bin's edge (W = 0.42 um for `sky130_fd_pr__special_nfet_01v8`,
//! L = 20.2 um for `sky130_fd_pr__nfet_01v8`) and stops with "could not find a valid modelname"
//! just past it (L = 20.25 um; W = 0.355 um): the bins are taken as closed intervals.
//! Every file is read in logical lines and numbers by Lucil's SPICE reader (`lucil_geom::spice`).

use anyhow::{anyhow, bail, Context, Result};
use lucil_geom::spice::{logical_lines, Line, Subckt};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// `$PDK_ROOT`, which must be set and hold sky130A.
pub fn pdk_root() -> Result<PathBuf> {
    let r = std::env::var_os("PDK_ROOT").ok_or_else(|| anyhow!("PDK_ROOT is not set: it names the folder that holds the sky130A kit"))?;
    let p = PathBuf::from(r);
    if !p.join("sky130A").is_dir() {
        bail!("PDK_ROOT ({}) holds no sky130A", p.display());
    }
    Ok(p)
}

/// The kit's combined model library (Lucil specification, section 5).
pub fn combined_lib() -> Result<PathBuf> {
    let p = pdk_root()?.join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !p.is_file() {
        bail!("the kit's model library {} is missing", p.display());
    }
    Ok(p)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Bin {
    pub model: String,
    pub lmin: f64,
    pub lmax: f64,
    pub wmin: f64,
    pub wmax: f64,
}

impl Bin {
    /// W and L in um, the bin in metres; closed intervals with a tolerance of 1e-6 of the edge.
    pub fn holds(&self, w_um: f64, l_um: f64) -> bool {
        let (w, l) = (w_um * 1e-6, l_um * 1e-6);
        let tol = |x: f64| x.abs() * 1e-6;
        l >= self.lmin - tol(self.lmin) && l <= self.lmax + tol(self.lmax) && w >= self.wmin - tol(self.wmin) && w <= self.wmax + tol(self.wmax)
    }
}

/// The MOS bins of one corner: device name -> bins.
#[derive(Clone, Debug, Default)]
pub struct CornerBins {
    pub corner: String,
    pub devices: BTreeMap<String, Vec<Bin>>,
}

fn unquote(s: &str) -> &str {
    s.trim().trim_matches('"').trim_matches('\'')
}

/// Value of `key = number` in a model line.
fn model_param(line: &str, key: &str) -> Option<f64> {
    let spaced = line.replace('=', " = ");
    let toks: Vec<&str> = spaced.split_whitespace().collect();
    for i in 0..toks.len().saturating_sub(2) {
        if toks[i].eq_ignore_ascii_case(key) && toks[i + 1] == "=" {
            return lucil_geom::spice::parse_number(toks[i + 2].trim_matches(|c| c == '{' || c == '}'));
        }
    }
    None
}

/// The files a corner's section of the combined library includes, in order, recursively.
pub fn section_files(lib: &Path, section: &str) -> Result<Vec<PathBuf>> {
    let text = std::fs::read_to_string(lib).with_context(|| format!("reading {}", lib.display()))?;
    let dir = lib.parent().unwrap_or(Path::new("."));
    let mut inside = false;
    let mut found = false;
    let mut files = Vec::new();
    for Line { text: t, .. } in logical_lines(&text).with_context(|| format!("in {}", lib.display()))? {
        let t = t.as_str();
        let low = t.to_ascii_lowercase();
        let toks: Vec<&str> = t.split_whitespace().collect();
        if low.starts_with(".lib") && toks.len() == 2 && toks[1].eq_ignore_ascii_case(section) {
            inside = true;
            found = true;
            continue;
        }
        if low.starts_with(".endl") {
            inside = false;
            continue;
        }
        if inside && (low.starts_with(".include") || low.starts_with(".inc ")) && toks.len() >= 2 {
            collect_includes(&dir.join(unquote(toks[1])), &mut files, 0)?;
        }
    }
    if !found {
        bail!("{} has no section '{section}'", lib.display());
    }
    Ok(files)
}

fn collect_includes(p: &Path, files: &mut Vec<PathBuf>, depth: usize) -> Result<()> {
    if depth > 16 {
        bail!("includes nest deeper than 16 at {}", p.display());
    }
    let text = std::fs::read_to_string(p).with_context(|| format!("reading included model file {}", p.display()))?;
    files.push(p.to_path_buf());
    let dir = p.parent().unwrap_or(Path::new("."));
    for Line { text: t, .. } in logical_lines(&text).with_context(|| format!("in included model file {}", p.display()))? {
        let t = t.as_str();
        let low = t.to_ascii_lowercase();
        if low.starts_with(".include") || low.starts_with(".inc ") {
            let toks: Vec<&str> = t.split_whitespace().collect();
            if toks.len() >= 2 {
                collect_includes(&dir.join(unquote(toks[1])), files, depth + 1)?;
            }
        }
    }
    Ok(())
}

/// Bins of the named devices at one corner section (tt, ss, ff) of the combined library.
pub fn corner_bins(lib: &Path, section: &str, devices: &[&str]) -> Result<CornerBins> {
    let files = section_files(lib, section)?;
    // device -> model base name, from the device's .subckt body
    let mut base: BTreeMap<String, String> = BTreeMap::new();
    let mut models: BTreeMap<String, Vec<Bin>> = BTreeMap::new();
    for f in &files {
        let text = std::fs::read_to_string(f).with_context(|| format!("reading model file {}", f.display()))?;
        let lines = logical_lines(&text).with_context(|| format!("in model file {}", f.display()))?;
        let mut in_dev: Option<String> = None;
        for Line { text: l, .. } in &lines {
            let l = l.as_str();
            let toks: Vec<&str> = l.split_whitespace().collect();
            let head = toks[0].to_ascii_lowercase();
            if head == ".subckt" && toks.len() > 1 && devices.contains(&toks[1]) {
                in_dev = Some(toks[1].to_string());
            } else if head == ".ends" {
                in_dev = None;
            } else if let (Some(d), true) = (&in_dev, head.starts_with('m')) {
                // M<name> d g s b MODEL params
                let pos: Vec<&str> = toks[1..].iter().copied().filter(|t| !t.contains('=')).collect();
                if pos.len() >= 5 {
                    base.insert(d.clone(), pos[4].to_string());
                }
            } else if head == ".model" && toks.len() > 1 {
                let name = toks[1];
                let (stem, _) = name.rsplit_once('.').unwrap_or((name, ""));
                if let (Some(lmin), Some(lmax), Some(wmin), Some(wmax)) =
                    (model_param(l, "lmin"), model_param(l, "lmax"), model_param(l, "wmin"), model_param(l, "wmax"))
                {
                    models.entry(stem.to_string()).or_default().push(Bin { model: name.to_string(), lmin, lmax, wmin, wmax });
                }
            }
        }
    }
    let mut out = CornerBins { corner: section.to_string(), devices: BTreeMap::new() };
    for d in devices {
        let b = base.get(*d).ok_or_else(|| anyhow!("section '{section}' of the kit's models defines no subcircuit {d}"))?;
        let bins = models.get(b).ok_or_else(|| anyhow!("section '{section}': model {b} of {d} has no binned .model"))?;
        out.devices.insert(d.to_string(), bins.clone());
    }
    Ok(out)
}

impl CornerBins {
    /// The bin that holds a W x L (um) of a device, or an error naming the corner and size.
    pub fn check(&self, device: &str, w: f64, l: f64) -> Result<&Bin> {
        let bins = self.devices.get(device).ok_or_else(|| anyhow!("no bins read for {device}"))?;
        bins.iter().find(|b| b.holds(w, l)).ok_or_else(|| {
            anyhow!("{device} W={w} um L={l} um lies in no model bin of corner {}", self.corner)
        })
    }
}

/// The MOS devices whose bins Lucil checks.
pub const DEVICES: [&str; 3] = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__special_nfet_01v8"];
/// The model corners whose bins Lucil checks (the processes of the specification's corners).
pub const PROCESSES: [&str; 3] = ["tt", "ss", "ff"];

/// Check sizes `(device, W um, L um)` at each model corner of `lib`; one verdict a corner, with
/// one line a size. A corner whose section is missing or unreadable fails.
pub fn check_sizes(lib: &Path, processes: &[&str], sizes: &[(&str, f64, f64)]) -> Vec<(String, Result<Vec<String>>)> {
    let mut devs: Vec<&str> = sizes.iter().map(|s| s.0).collect();
    devs.sort();
    devs.dedup();
    processes
        .iter()
        .map(|p| {
            let r = corner_bins(lib, p, &devs).and_then(|bins| {
                let mut lines = Vec::new();
                let mut errs = Vec::new();
                for (d, w, l) in sizes {
                    match bins.check(d, *w, *l) {
                        Ok(b) => lines.push(format!("{p}: {d} W={w} L={l} in bin {}", b.model)),
                        Err(e) => errs.push(format!("{e}")),
                    }
                }
                if errs.is_empty() {
                    Ok(lines)
                } else {
                    bail!("{}", errs.join("; "))
                }
            });
            (p.to_string(), r)
        })
        .collect()
}

/// Check every device of a netlist at tt, ss and ff; one line per device and corner.
pub fn check_netlist_bins(sub: &Subckt) -> Result<Vec<String>> {
    let lib = combined_lib()?;
    let mut lines = Vec::new();
    let mut errors = Vec::new();
    for p in PROCESSES {
        let bins = corner_bins(&lib, p, &DEVICES)?;
        for d in &sub.devices {
            if !DEVICES.contains(&d.model.as_str()) {
                errors.push(format!("{}: model {} is not one Lucil checks ({})", d.name, d.model, DEVICES.join(", ")));
                continue;
            }
            let m = match d.mos() {
                Ok(m) => m,
                Err(e) => {
                    errors.push(format!("{e:#}"));
                    continue;
                }
            };
            // The kit's models bin on the width of one finger.
            match bins.check(&d.model, m.w / m.nf, m.l) {
                Ok(b) => lines.push(format!("{p}: {} {} W={} L={} in bin {}", d.name, d.model, m.w, m.l, b.model)),
                Err(e) => errors.push(format!("{}: {e}", d.name)),
            }
        }
    }
    if !errors.is_empty() {
        bail!("model bins: {}", errors.join("; "));
    }
    Ok(lines)
}
