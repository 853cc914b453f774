//! Magic extraction to SPICE (with parasitic capacitance, or resistance and capacitance, for
//! simulation; or devices only for LVS), with the `.subckt` port order set from the interface by
//! name; the Magic steps that turn a `.mag` into GDS; and a check that an extracted netlist loads
//! with the kit's models.

use crate::layout::{check_gds, check_magic_bbox};
use lucil_geom::spice::{Netlist, Subckt};
use crate::tools::{self, absolute, out_dir, run_logged};
use anyhow::{anyhow, bail, Context, Result};
use std::path::{Path, PathBuf};
use std::process::Command;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Mode {
    /// Devices and parasitic capacitance to every node (ext2spice cthresh 0), each net one node.
    Sim,
    /// Devices, capacitance and resistance: Magic's extresist on the capacitance extraction of
    /// `Sim` (settings in flow/magic/extract.tcl), flat; the netlist must pass
    /// [`lucil_geom::spice::Subckt::check_rc`].
    Rc,
    /// Devices only (ext2spice lvs), flat: the top `.subckt` holds every device.
    Lvs,
    /// Devices only (ext2spice lvs), by cell: each subcell that holds devices is a `.subckt` of
    /// its own and the top instantiates it (ext2spice hierarchy on). Subcells without devices
    /// (tap, fill1) get no `.subckt`; Magic keeps their connections in the parent's nets.
    LvsCells,
}

impl Mode {
    fn magic_name(self) -> &'static str {
        match self {
            Mode::Sim => "sim",
            Mode::Rc => "rc",
            Mode::Lvs => "lvs",
            Mode::LvsCells => "lvs_cells",
        }
    }
}

#[derive(Debug, Clone)]
pub struct Extracted {
    pub netlist_path: PathBuf,
    pub netlist: Netlist,
    pub top: String,
    /// Pairs of ports that the layout joins into one net, as Magic's extraction warned of them
    /// ([`shorted_ports`]). In the rc mode both stay ports of the `.subckt`, joined by Magic's
    /// 0 ohm resistor (flow/magic/extract.tcl).
    pub shorted: Vec<(String, String)>,
}

/// The pairs of ports that Magic's extraction log says are one net: its own warning
/// `Ports "Y" and "VGND" are electrically shorted.`, each pair once, in the order given.
pub fn shorted_ports(log: &str) -> Vec<(String, String)> {
    let mut v: Vec<(String, String)> = Vec::new();
    for l in log.lines() {
        let Some(i) = l.find("Ports \"") else { continue };
        let rest = &l[i + 7..];
        let Some((a, rest)) = rest.split_once("\" and \"") else { continue };
        let Some((b, rest)) = rest.split_once('"') else { continue };
        if !rest.trim_start().starts_with("are electrically shorted") {
            continue;
        }
        let p = (a.to_string(), b.to_string());
        if !v.contains(&p) {
            v.push(p);
        }
    }
    v
}

/// "ports Y and VGND are electrically shorted in the layout" for each pair, joined.
pub fn shorted_text(pairs: &[(String, String)]) -> String {
    let v: Vec<String> = pairs.iter().map(|(a, b)| format!("ports {a} and {b}")).collect();
    format!("{} {} electrically shorted in the layout (Magic's extraction)", v.join(", "), if v.len() == 1 { "are" } else { "are each" })
}

impl Extracted {
    pub fn subckt(&self) -> &Subckt {
        self.netlist.subckt(&self.top).expect("checked at extraction")
    }
}

/// A netlist as the sign-off checks read it: `lucil_geom::spice::parse`, and X devices only
/// (an M line is an error: the kit's devices are subcircuits, which Magic writes as X lines).
pub fn parse_netlist(text: &str) -> Result<Netlist> {
    let n = lucil_geom::spice::parse(text)?;
    n.check_x_only()?;
    Ok(n)
}

/// Split "A,Y,VPWR" into names; empty names are an error.
pub fn parse_ports(s: &str) -> Result<Vec<String>> {
    let v: Vec<String> = s.split(',').map(|p| p.trim().to_string()).collect();
    if v.iter().any(|p| p.is_empty()) {
        bail!("--ports has an empty name: {s}");
    }
    let mut seen = std::collections::BTreeSet::new();
    for p in &v {
        if !seen.insert(p) {
            bail!("--ports names {p} twice");
        }
    }
    Ok(v)
}

/// Extract `top` of `gds` into `out/TOP.spice`. With `ports`, the `.subckt` line must list
/// exactly those ports in that order. Every device must be one of the kit's (sky130_fd_pr__).
pub fn extract(gds: &Path, top: &str, out: &Path, ports: Option<&[String]>, mode: Mode) -> Result<Extracted> {
    let out = out_dir(out)?;
    let info = check_gds(gds, top)?;
    let gds = absolute(gds)?;
    let netlist_path = out.join(format!("{top}.spice"));
    let _ = std::fs::remove_file(&netlist_path);
    let r = tools::run_magic(
        &out,
        "extract.tcl",
        &[
            ("LUCIL_GDS", gds.to_string_lossy().to_string()),
            ("LUCIL_TOP", top.to_string()),
            ("LUCIL_DIR", out.to_string_lossy().to_string()),
            ("LUCIL_MODE", mode.magic_name().to_string()),
            ("LUCIL_PORTS", ports.map(|p| p.join(" ")).unwrap_or_default()),
        ],
        &format!("{top}.extract"),
    )?;
    r.check_no_kit_cells()?;
    check_magic_bbox(&info, &r.bbox_nm()?)?;
    if let Some(l) = r.log.lines().find(|l| l.to_ascii_lowercase().contains("error")) {
        bail!("Magic reported an error during extraction: {l}");
    }
    if mode == Mode::Rc {
        check_extresist_settings(r.get("EXTRESIST"))?;
    }
    // Magic's warning names the shorted ports. In the rc mode (a flat top, so that every warning
    // is the top's) the script's SHORTED lines (from the top's .ext) must name the same pairs, or
    // its handling of them (extresist ignore, ext2spice short resistor) did not run as written.
    // In the other modes a subcell's ports may be warned of too; the pairs only name a short.
    let shorted = shorted_ports(&r.log);
    let listed: Vec<(String, String)> = r.all("SHORTED").iter().filter_map(|v| v.split_once(' ')).map(|(a, b)| (a.to_string(), b.to_string())).collect();
    let same = |x: &[(String, String)], y: &[(String, String)]| x.iter().all(|(a, b)| y.iter().any(|(c, d)| (a == c && b == d) || (a == d && b == c)));
    if mode == Mode::Rc && (!same(&shorted, &listed) || !same(&listed, &shorted)) {
        bail!("Magic warned of shorted ports [{}] but the .ext lists [{}]", shorted.iter().map(|(a, b)| format!("{a}={b}")).collect::<Vec<_>>().join(" "), listed.iter().map(|(a, b)| format!("{a}={b}")).collect::<Vec<_>>().join(" "));
    }
    let text = std::fs::read_to_string(&netlist_path).with_context(|| format!("Magic wrote no netlist {}", netlist_path.display()))?;
    let netlist = parse_netlist(&text).with_context(|| format!("the extracted netlist {} does not parse", netlist_path.display()))?;
    let s = netlist.subckt(top).ok_or_else(|| anyhow!("the extracted netlist has no .subckt {top}"))?;
    if let Some(p) = ports {
        if s.ports != p && !shorted.is_empty() {
            bail!(
                "{}: the extracted .subckt {top} lists ports [{}], not the interface's [{}]",
                shorted_text(&shorted),
                s.ports.join(" "),
                p.join(" ")
            );
        }
        if s.ports != p {
            bail!(
                "the extracted .subckt {top} lists ports [{}], not the interface's [{}] (a port missing from the layout's labels, or an extra one)",
                s.ports.join(" "),
                p.join(" ")
            );
        }
    }
    check_devices(&netlist, top, mode)?;
    Ok(Extracted { netlist_path, netlist, top: top.to_string(), shorted })
}

/// The extresist settings of the rc mode (flow/magic/extract.tcl) as Magic reports them back:
/// threshold 0 ohm, tolerance 1. A missing or different report is an error (a Magic that
/// ignored or changed a setting).
pub fn check_extresist_settings(line: Option<&str>) -> Result<()> {
    let line = line.ok_or_else(|| anyhow!("Magic reported no extresist settings for the rc extraction"))?;
    let t: Vec<&str> = line.split_whitespace().collect();
    let num = |k: &str| -> Option<f64> { t.iter().position(|w| *w == k).and_then(|i| t.get(i + 1)).and_then(|v| v.parse().ok()) };
    match (t.len(), num("threshold"), num("tolerance")) {
        (4, Some(th), Some(tol)) if th == 0.0 && tol == 1.0 => Ok(()),
        _ => bail!("Magic's extresist settings are '{line}', not threshold 0 tolerance 1"),
    }
}

/// What an extracted netlist may hold. Flat modes: the top's devices are all the kit's
/// (sky130_fd_pr__). By cell: in every `.subckt`, each device is the kit's or an instance of
/// another `.subckt` of the same netlist (a cell of the layout). The LVS modes hold no capacitor
/// in any `.subckt` checked; only the rc mode holds resistors, and its top is an RC extraction
/// ([`lucil_geom::spice::Subckt::check_rc`]).
pub fn check_devices(netlist: &Netlist, top: &str, mode: Mode) -> Result<()> {
    let s = netlist.subckt(top).ok_or_else(|| anyhow!("the extracted netlist has no .subckt {top}"))?;
    let kit = |m: &str| m.starts_with("sky130_fd_pr__");
    let checked: Vec<&Subckt> = if mode == Mode::LvsCells { netlist.subckts.iter().collect() } else { vec![s] };
    for c in checked {
        for d in &c.devices {
            let cell = mode == Mode::LvsCells && !d.model.eq_ignore_ascii_case(&c.name) && netlist.subckt(&d.model).is_some();
            if !kit(&d.model) && !cell {
                let what = if mode == Mode::LvsCells {
                    "neither one of the kit's sky130_fd_pr__ devices nor a cell of the netlist"
                } else {
                    "not one of the kit's sky130_fd_pr__ devices"
                };
                bail!("device {} of .subckt {} of the extracted netlist is {}, {what}", d.name, c.name, d.model);
            }
        }
        if matches!(mode, Mode::Lvs | Mode::LvsCells) && !c.caps.is_empty() {
            bail!("the LVS extraction holds capacitors (in .subckt {})", c.name);
        }
        if matches!(mode, Mode::Lvs | Mode::LvsCells | Mode::Sim) && !c.res.is_empty() {
            bail!("the {} extraction holds resistors (in .subckt {}); only the rc extraction has them", mode.magic_name(), c.name);
        }
    }
    if mode == Mode::Rc {
        s.check_rc().context("the rc extraction")?;
    }
    Ok(())
}

/// Turn `mag` (top cell `top`; subcells' .mag files beside it) into `out/TOP.gds` through Magic,
/// and check that the GDS holds `top` with shapes.
pub fn mag_to_gds(mag: &Path, top: &str, out: &Path) -> Result<PathBuf> {
    let out = out_dir(out)?;
    if !mag.is_file() {
        bail!("the .mag file {} does not exist", mag.display());
    }
    let text = std::fs::read_to_string(mag).with_context(|| format!("reading {}", mag.display()))?;
    if !text.starts_with("magic") || !text.contains("<< end >>") {
        bail!("{} is not a whole Magic .mag file", mag.display());
    }
    let stem = mag.file_stem().and_then(|s| s.to_str()).unwrap_or("");
    if stem != top {
        bail!("{} names cell {stem}, not {top}", mag.display());
    }
    let gds = out.join(format!("{top}.gds"));
    let _ = std::fs::remove_file(&gds);
    let r = tools::run_magic(
        &out,
        "mag2gds.tcl",
        &[
            ("LUCIL_MAG", absolute(mag)?.to_string_lossy().to_string()),
            ("LUCIL_TOP", top.to_string()),
            ("LUCIL_GDS_OUT", gds.to_string_lossy().to_string()),
        ],
        &format!("{top}.mag2gds"),
    )?;
    r.check_no_kit_cells()?;
    let info = check_gds(&gds, top).context("the GDS that Magic wrote from the .mag")?;
    check_magic_bbox(&info, &r.bbox_nm()?)?;
    Ok(gds)
}

/// A layout given as GDS, or as .mag (turned into GDS in `out` first).
pub fn layout_gds(path: &Path, top: &str, out: &Path) -> Result<PathBuf> {
    match path.extension().and_then(|e| e.to_str()) {
        Some("mag") => mag_to_gds(path, top, &out.join("mag2gds")),
        _ => Ok(path.to_path_buf()),
    }
}

/// Read `gds` into Magic and write `top` out again as GDS into `out_gds`.
pub fn gds_through_magic(gds: &Path, top: &str, out: &Path, out_gds: &Path) -> Result<()> {
    let out = out_dir(out)?;
    check_gds(gds, top)?;
    let r = tools::run_magic(
        &out,
        "gds2gds.tcl",
        &[
            ("LUCIL_GDS", absolute(gds)?.to_string_lossy().to_string()),
            ("LUCIL_TOP", top.to_string()),
            ("LUCIL_GDS_OUT", absolute(out_gds)?.to_string_lossy().to_string()),
        ],
        &format!("{top}.gds2gds"),
    )?;
    r.check_no_kit_cells()?;
    check_gds(out_gds, top)?;
    Ok(())
}

/// One layer's areas in a KLayout XOR of two GDS files.
#[derive(Debug, Clone, PartialEq)]
pub struct LayerXor {
    pub layer: String,
    pub area_a: f64,
    pub area_b: f64,
    pub xor: f64,
}

/// KLayout XOR, layer by layer, of `top` in two GDS files (flow/klayout/xor_layers.py).
pub fn xor_layers(a: &Path, b: &Path, top: &str, out: &Path) -> Result<Vec<LayerXor>> {
    let out = out_dir(out)?;
    let script = out.join("xor_layers.py");
    std::fs::write(&script, tools::XOR_SCRIPT)?;
    let log = out.join(format!("{top}.xor.log"));
    let mut cmd = Command::new(tools::python()?);
    cmd.current_dir(&out).arg(&script).arg(absolute(a)?).arg(top).arg(absolute(b)?).arg(top);
    let code = run_logged(&mut cmd, &log)?;
    let text = tools::read_log(&log)?;
    if code != 0 {
        bail!("the XOR script exited with {code} (log {})", log.display());
    }
    let mut layers = Vec::new();
    let mut n_layers = None;
    let mut total = None;
    for l in text.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        match t.first().copied() {
            Some("LAYER") if t.len() == 5 => layers.push(LayerXor {
                layer: t[1].to_string(),
                area_a: t[2].parse()?,
                area_b: t[3].parse()?,
                xor: t[4].parse()?,
            }),
            Some("LAYERS") if t.len() == 2 => n_layers = Some(t[1].parse::<usize>()?),
            Some("XOR-TOTAL") if t.len() == 2 => total = Some(t[1].parse::<f64>()?),
            _ => bail!("unparsed line of the XOR script: {l}"),
        }
    }
    if n_layers != Some(layers.len()) || total.is_none() {
        bail!("the XOR script's output is incomplete (log {})", log.display());
    }
    Ok(layers)
}

/// Supply of a port by its name: VPWR/VPB take the corner's supply, VGND/VNB ground, and a port
/// of `held` (a starved stage's VSTARVE, `held_at_supply`) the supply too; others are signals.
fn port_level(p: &str, vdd: f64, held: &[String]) -> Option<f64> {
    match p {
        "VPWR" | "VPB" => Some(vdd),
        "VGND" | "VNB" => Some(0.0),
        _ if held.iter().any(|h| h == p) => Some(vdd),
        _ => None,
    }
}

/// The ports that the operating-point check holds at the supply beside VPWR and VPB: a
/// current-starved stage's starved-supply port (VSTARVE), which has no supply by its name. In a
/// block the header's output feeds it; alone, this check has no header, so it holds VSTARVE at
/// the supply (the level the header at `[header] stage_code` holds it at, within 1 uV at
/// tt_027C_1v80 and ss_125C_1v60: `lucil char swing`) and judges it as a supply port. Empty
/// for any other cell, or a cell the registry does not hold. A latch whose enable is its gate
/// pin high (dlat_p, dlat_r) has that pin held at the supply too, so that the latch is
/// transparent and its output a level, not a stored state (with every input low, dlat_p holds
/// whatever it holds, and a DC solution may even find the loop's balance point).
pub fn held_at_supply(top: &str) -> Vec<String> {
    let Some(c) = lucil_geom::spec::Registry::builtin().cells.iter().find(|c| c.name == top) else {
        return Vec::new();
    };
    if c.kind == lucil_geom::spec::CellKind::Latch {
        return if c.enable.starts_with('!') { Vec::new() } else { vec![c.enable.clone()] };
    }
    c.starved_pin().map(|p| vec![p.to_string()]).unwrap_or_default()
}

/// One grading corner's solved port voltages: (corner, [(port, volts)]).
pub type CornerOp = (String, Vec<(String, f64)>);

/// Load the extracted netlist in ngspice with the kit's models at each grading corner and solve
/// one operating point (rails at the corner's supply, signal ports through 1 Mohm to ground).
/// Returns, per corner, the solved port voltages. ngspice runs with one thread.
pub fn sim_check(x: &Extracted, out: &Path) -> Result<Vec<CornerOp>> {
    sim_check_held(x, out, &held_at_supply(&x.top))
}

/// `sim_check` with the ports of `held` held at the supply as VPWR is.
pub fn sim_check_held(x: &Extracted, out: &Path, held: &[String]) -> Result<Vec<CornerOp>> {
    let out = out_dir(out)?;
    let lib = tools::spice_lib()?;
    let s = x.subckt();
    let mut results = Vec::new();
    for c in lucil_geom::spec::Spec::builtin().grade_corners() {
        let (corner, process, temp, vdd) = (c.name.clone(), &c.process, c.temperature, c.supply);
        let mut b = String::new();
        b.push_str(&format!("* lucil extract --sim-check: {} with the kit's models at {corner}\n", x.top));
        b.push_str(&format!(".lib {} {process}\n", lib.display()));
        b.push_str(&format!(".include {}\n", x.netlist_path.display()));
        b.push_str(&format!(".temp {temp}\n"));
        let mut conns = Vec::new();
        for (k, p) in s.ports.iter().enumerate() {
            let node = format!("p_{}", p.to_ascii_lowercase());
            match port_level(p, vdd, held) {
                Some(v) => b.push_str(&format!("V{k} {node} 0 {v}\n")),
                None => b.push_str(&format!("R{k} {node} 0 1meg\n")),
            }
            conns.push(node);
        }
        b.push_str(&format!("Xdut {} {}\n", conns.join(" "), x.top));
        b.push_str(".control\nset num_threads=1\nop\n");
        for n in &conns {
            b.push_str(&format!("print v({n})\n"));
        }
        b.push_str("quit\n.endc\n.end\n");
        let bench = out.join(format!("{}.simcheck_{corner}.spice", x.top));
        std::fs::write(&bench, b)?;
        let log = out.join(format!("{}.simcheck_{corner}.log", x.top));
        let code = run_logged(&mut crate::tools::ngspice_batch(&out, &bench.to_string_lossy())?, &log)?;
        let text = tools::read_log(&log)?;
        if code != 0 {
            bail!("ngspice exited with {code} at {corner} (log {})", log.display());
        }
        for bad in ["could not find a valid modelname", "Error", "error:", "Simulation interrupted", "singular matrix", "no convergence"] {
            if let Some(l) = text.lines().find(|l| l.contains(bad)) {
                bail!("ngspice at {corner}: {l} (log {})", log.display());
            }
        }
        let mut vals = Vec::new();
        for (p, n) in s.ports.iter().zip(&conns) {
            let key = format!("v({n}) = ");
            let v = text
                .lines()
                .find_map(|l| l.trim().strip_prefix(&key))
                .and_then(|v| v.trim().parse::<f64>().ok())
                .ok_or_else(|| anyhow!("ngspice at {corner} gave no operating point for port {p} (log {})", log.display()))?;
            vals.push((p.clone(), v));
        }
        results.push((corner, vals));
    }
    Ok(results)
}

/// Parse `--expect A=0,Y=1`: each port with the logic level it must solve to.
pub fn parse_expect(s: &str) -> Result<Vec<(String, bool)>> {
    let mut out: Vec<(String, bool)> = Vec::new();
    for item in s.split(',') {
        let (p, v) = item.split_once('=').ok_or_else(|| anyhow!("--expect item '{item}' is not PORT=0 or PORT=1"))?;
        let p = p.trim();
        let v = match v.trim() {
            "0" => false,
            "1" => true,
            other => bail!("--expect {p}={other}: the level is 0 or 1"),
        };
        if p.is_empty() || out.iter().any(|(q, _)| q == p) {
            bail!("--expect names an empty or repeated port in '{s}'");
        }
        out.push((p.to_string(), v));
    }
    Ok(out)
}

/// Judge one corner's operating point: a supply port (VPWR, VPB at the supply; VGND, VNB at 0)
/// within the low fraction of its level; each port of `expect` at its level; every other signal
/// port at a decided level (`[levels]` of spec/lucil-project.toml). The list of faults.
pub fn judge_op(corner: &str, vdd: f64, vals: &[(String, f64)], expect: &[(String, bool)], levels: &lucil_geom::spec::Levels) -> Vec<String> {
    judge_op_held(corner, vdd, vals, expect, levels, &[])
}

/// `judge_op` with the ports of `held` judged as supply ports at the supply.
pub fn judge_op_held(corner: &str, vdd: f64, vals: &[(String, f64)], expect: &[(String, bool)], levels: &lucil_geom::spec::Levels, held: &[String]) -> Vec<String> {
    let mut f = Vec::new();
    for (p, _) in expect {
        if !vals.iter().any(|(q, _)| q == p) {
            f.push(format!("{corner}: --expect names {p}, which is not a port of the netlist"));
        }
    }
    for (p, v) in vals {
        let got = levels.decide(*v, vdd);
        let want = match port_level(p, vdd, held) {
            Some(rail) => Some(rail > 0.0),
            None => expect.iter().find(|(q, _)| q == p).map(|(_, w)| *w),
        };
        match (want, got) {
            (_, None) => f.push(format!("{corner}: {p} = {v:.4} V is no logic level (1 from {:.4} V, 0 up to {:.4} V)", levels.high_min_fraction * vdd, levels.low_max_fraction * vdd)),
            (Some(w), Some(g)) if w != g => f.push(format!("{corner}: {p} = {v:.4} V reads {}, expected {}", g as u8, w as u8)),
            _ => {}
        }
    }
    f
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELLS: &str = ".subckt inv_x1 VGND VPWR A Y VPB VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.48 l=0.15\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.72 l=0.15\n.ends\n.subckt blk a y VPWR VGND\nXu0 VGND VPWR a n1 VPWR VGND inv_x1\nXu1 VGND VPWR n1 y VPWR VGND inv_x1\n.ends\n";

    const L: lucil_geom::spec::Levels = lucil_geom::spec::Levels { high_min_fraction: 0.9, low_max_fraction: 0.1 };

    fn op(a: f64, y: f64) -> Vec<(String, f64)> {
        [("A", a), ("Y", y), ("VPWR", 1.8), ("VGND", 0.0), ("VPB", 1.8), ("VNB", 0.0)].iter().map(|(p, v)| (p.to_string(), *v)).collect()
    }

    /// A latch's operating point: a plain enable (dlat_p, dlat_r: GATE) is held at the supply so
    /// that the latch is transparent; an inverted one (dlat_n: GATE_N) stays low, which is its
    /// transparent level; a cell of no kind that holds anything holds nothing.
    #[test]
    fn a_latch_is_held_transparent_for_the_operating_point() {
        assert_eq!(held_at_supply("dlat_p"), vec!["GATE".to_string()]);
        assert_eq!(held_at_supply("dlat_r"), vec!["GATE".to_string()]);
        assert!(held_at_supply("dlat_n").is_empty());
        assert!(held_at_supply("inv_x1").is_empty());
        assert!(held_at_supply("nokit_cell").is_empty());
    }

    /// The operating-point check judges in the product: each expected level at its limit passes
    /// and just past it fails, on each side; an undecided port fails whether expected or not.
    #[test]
    fn operating_point_levels_just_past_each_limit_fail() {
        let e = parse_expect("A=0,Y=1").unwrap();
        let (hi, lo) = (0.9 * 1.8, 0.1 * 1.8);
        assert!(judge_op("tt", 1.8, &op(0.0, 1.8), &e, &L).is_empty());
        assert!(judge_op("tt", 1.8, &op(lo, hi), &e, &L).is_empty(), "both at their limits");
        let f = judge_op("tt", 1.8, &op(0.0, hi - 1e-4), &e, &L);
        assert!(f.len() == 1 && f[0].contains("Y"), "{f:?}");
        let f = judge_op("tt", 1.8, &op(lo + 1e-4, 1.8), &e, &L);
        assert!(f.len() == 1 && f[0].contains("A"), "{f:?}");
        // The wrong level, decided: Y low where 1 is expected.
        let f = judge_op("tt", 1.8, &op(0.0, 0.0), &e, &L);
        assert!(f.len() == 1 && f[0].contains("expected 1"), "{f:?}");
        // Without --expect every signal port must still be decided.
        assert!(judge_op("tt", 1.8, &op(0.0, 1.8), &[], &L).is_empty());
        assert_eq!(judge_op("tt", 1.8, &op(0.0, 0.9), &[], &L).len(), 1);
        // A rail off its level, a port the netlist lacks, a value that is not a number.
        let mut v = op(0.0, 1.8);
        v[2].1 = 1.5;
        assert_eq!(judge_op("tt", 1.8, &v, &e, &L).len(), 1);
        assert_eq!(judge_op("tt", 1.8, &op(0.0, 1.8), &parse_expect("Z=1").unwrap(), &L).len(), 1);
        assert_eq!(judge_op("tt", 1.8, &op(0.0, f64::NAN), &e, &L).len(), 1);
        assert!(parse_expect("A=2").is_err() && parse_expect("A").is_err() && parse_expect("A=0,A=1").is_err());
    }

    /// A starved stage's VSTARVE has no supply by its name: the check holds it at the supply and
    /// judges it as a supply port (just past the high limit fails); the registry names it for the
    /// starved stages only (a latch's held enable is the test below); without the holding it would be a signal, and a VSTARVE left low fails.
    #[test]
    fn a_starved_stages_vstarve_is_held_at_the_supply_and_judged_so() {
        for c in lucil_geom::spec::Registry::builtin().cells.iter().filter(|c| c.kind != lucil_geom::spec::CellKind::Latch) {
            let want: Vec<String> = c.starved_pin().map(|p| vec![p.to_string()]).unwrap_or_default();
            assert_eq!(held_at_supply(&c.name), want, "{}", c.name);
        }
        assert_eq!(held_at_supply("csinv_p1"), ["VSTARVE"]);
        assert!(held_at_supply("inv_x1").is_empty() && held_at_supply("nokit_cell").is_empty());
        let held = vec!["VSTARVE".to_string()];
        let e = parse_expect("A=0,Y=1").unwrap();
        let op_vs = |vs: f64| {
            let mut v = op(0.0, 1.8);
            v.push(("VSTARVE".into(), vs));
            v
        };
        assert!(judge_op_held("tt", 1.8, &op_vs(1.8), &e, &L, &held).is_empty());
        assert!(judge_op_held("tt", 1.8, &op_vs(0.9 * 1.8), &e, &L, &held).is_empty(), "at the high limit");
        let f = judge_op_held("tt", 1.8, &op_vs(0.9 * 1.8 - 1e-4), &e, &L, &held);
        assert!(f.len() == 1 && f[0].contains("VSTARVE"), "{f:?}");
        let f = judge_op_held("tt", 1.8, &op_vs(0.0), &e, &L, &held);
        assert!(f.len() == 1 && f[0].contains("VSTARVE = 0.0000 V reads 0, expected 1"), "{f:?}");
        // not held: VSTARVE at 0 V is a decided signal, so the plain judge lets it pass
        assert!(judge_op("tt", 1.8, &op_vs(0.0), &e, &L).is_empty());
        assert_eq!(port_level("VSTARVE", 1.6, &held), Some(1.6));
        assert_eq!(port_level("VSTARVE", 1.6, &[]), None);
    }

    #[test]
    fn a_netlist_by_cell_holds_kit_devices_and_its_own_cells_only() {
        let n = parse_netlist(CELLS).unwrap();
        assert!(check_devices(&n, "blk", Mode::LvsCells).is_ok());
        // The same netlist is no flat extraction: its top holds cells.
        assert!(check_devices(&n, "blk", Mode::Lvs).is_err());
        // A cell the netlist does not define, a device that is not the kit's, a capacitor.
        let n = parse_netlist(&CELLS.replace("n1 y VPWR VGND inv_x1", "n1 y VPWR VGND inv_x2")).unwrap();
        assert!(check_devices(&n, "blk", Mode::LvsCells).is_err());
        let n = parse_netlist(&CELLS.replace("sky130_fd_pr__pfet_01v8", "pfet")).unwrap();
        assert!(check_devices(&n, "blk", Mode::LvsCells).is_err());
        let n = parse_netlist(&CELLS.replace("Xu1 ", "C0 n1 VGND 1f\nXu1 ")).unwrap();
        assert!(check_devices(&n, "blk", Mode::LvsCells).is_err());
        assert!(check_devices(&n, "blk", Mode::Sim).is_err(), "cells in a flat extraction");
        let n = parse_netlist(CELLS).unwrap();
        assert!(check_devices(&n, "nosuch", Mode::LvsCells).is_err());
    }

    /// The sign-off reader refuses M lines (signoff's old reader refused them as unparsed).
    #[test]
    fn an_m_line_is_refused_by_the_signoff_reader() {
        assert!(parse_netlist(".subckt a x y\nM0 x y x x nfet\n.ends\n").is_err());
        assert!(parse_netlist(&CELLS.replace("X0 Y A VGND VNB", "M0 Y A VGND VNB")).is_err());
        assert!(parse_netlist(CELLS).is_ok());
    }
}
