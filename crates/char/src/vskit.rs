//! `lucil vs-kit`: inv_x1 beside the kit's sky130_fd_sc_hd__inv_1, both measured by the same
//! ngspice bench in the same run (one deck a corner holding both Magic-extracted netlists), at
//! tt_027C_1v80 and ss_125C_1v60: delay, transition, switching energy, input capacitance and
//! leakage; area from Lucil's layout and from the kit's LEF. inv_x1's worst-state leakage at
//! ss_125C_1v60 is judged against the project's budget (`spec/lucil-project.toml`, `[leakage]`).

use crate::bench::{Bench, CellPins, Dut, Figures, Leakage, Point};
use crate::liberty::greatest;
use crate::spec::{Corner, Spec};
use crate::{shown, today, Args};
use anyhow::{bail, Context, Result};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

pub const LUCIL_CELL: &str = "inv_x1";
pub const KIT_CELL: &str = "sky130_fd_sc_hd__inv_1";

/// The kit's LEF of sky130_fd_sc_hd.
pub fn kit_lef() -> Result<PathBuf> {
    Ok(crate::models::pdk_root()?.join("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"))
}

/// A macro's SIZE (um) from a LEF file, read by Lucil's LEF reader (`lucil_geom::lef::read`,
/// through lef21). A LEF that does not parse, a missing macro or one without SIZE is an error.
pub fn lef_size(lef: &Path, mac: &str) -> Result<(f64, f64)> {
    let lib = lucil_geom::lef::read(lef)?;
    lucil_geom::lef::macro_size_of(&lib, mac).with_context(|| format!("in {}", lef.display()))
}

/// Figures of both cells at one corner.
#[derive(Clone, Debug)]
pub struct Side {
    pub fig: Figures,
    pub leak: Leakage,
}

impl Side {
    /// The greater of the two states' leakage, nW.
    pub fn worst_leakage(&self) -> Result<f64> {
        greatest(&[self.leak.input_low, self.leak.input_high])
    }
}

/// The leakage verdict: worst-state leakage at most the budget.
pub fn leakage_within_budget(worst_nw: f64, budget_nw: f64) -> bool {
    worst_nw.is_finite() && worst_nw <= budget_nw
}

pub fn run(spec: &Spec, corners: &[&Corner], lucil: &Path, kit: &Path, base: &Path) -> Result<Vec<(String, Side, Side, PathBuf)>> {
    let duts = vec![Dut::load(lucil, LUCIL_CELL, CellPins::inverter())?, Dut::load(kit, KIT_CELL, CellPins::inverter())?];
    let points = vec![
        Point { dut: 0, slew_ns: spec.sdc_input_transition, load_pf: spec.sdc_output_load },
        Point { dut: 1, slew_ns: spec.sdc_input_transition, load_pf: spec.sdc_output_load },
    ];
    let runs = Bench::run_corners(corners, &duts, &points, spec, base, "vs-kit", "lucil vs-kit bench, inv_x1 and sky130_fd_sc_hd__inv_1")?;
    let mut res = Vec::new();
    for (b, j, o) in runs {
        let o = o.with_context(|| format!("corner {}", b.corner.name))?;
        let figs = b.figures(&o)?;
        let leak = b.leakage(&o)?;
        res.push((
            b.corner.name.clone(),
            Side { fig: figs[0].clone(), leak: leak[0].clone() },
            Side { fig: figs[1].clone(), leak: leak[1].clone() },
            j.dir.join(&j.file),
        ));
    }
    Ok(res)
}

fn ratio(a: f64, b: f64) -> String {
    if b != 0.0 {
        format!("{:.2}", a / b)
    } else {
        "-".into()
    }
}

pub fn report(spec: &Spec, lucil: &Path, kit: &Path, rows: &[(String, Side, Side, PathBuf)], command: &str, ngspice: &str) -> Result<(String, bool)> {
    let date = today();
    let la = crate::characterise::area_um2(LUCIL_CELL)?;
    let lef = kit_lef()?;
    let (kw, kh) = lef_size(&lef, KIT_CELL)?;
    let lc = lucil_cells::build(LUCIL_CELL)?;
    let ls = lucil_geom::spice::read_mos_subckt(lucil, Some(LUCIL_CELL))?;
    let ks = lucil_geom::spice::read_mos_subckt(kit, Some(KIT_CELL))?;
    let dev = |s: &lucil_geom::spice::Subckt| -> Result<String> {
        Ok(s.devices.iter().map(|d| d.mos().map(|m| format!("{} W={} L={}", d.model, m.w, m.l))).collect::<Result<Vec<_>>>()?.join(", "))
    };
    let mut o = String::new();
    writeln!(o, "# inv_x1 beside sky130_fd_sc_hd__inv_1\n")?;
    writeln!(o, "Made by `{command}` on {date} with {ngspice}. Both cells were measured by the same")?;
    writeln!(o, "ngspice bench in the same run (one deck a corner holding both cells), on their Magic-extracted")?;
    writeln!(o, "netlists with parasitic capacitance: `{}` and `{}` (the kit's cell extracted from", shown(lucil), shown(kit))?;
    writeln!(o, "the kit's GDS in a scratch folder; it is only measured, never placed or copied). Models: the")?;
    writeln!(o, "kit's combined `sky130.lib.spice`, the corner's section.\n")?;
    writeln!(o, "Devices (from the netlists): inv_x1 {}; inv_1 {}.\n", dev(&ls)?, dev(&ks)?)?;
    writeln!(
        o,
        "Bench: input ramp of {} ns (20-80 %, the block SDC's input transition; full swing {:.4} ns), load {} pF (the block\nSDC's output load). Delay: input 50 % to output 50 %; transition: output 20-80 %. Switching energy: the energy\ndrawn from VPWR over an output edge's window, the state's leakage taken off (slightly negative for a\nfalling output: charge coupled back into VPWR), and their sum over one cycle; internal energy: that less\nC_load x VDD^2 / 2 (the split the kit's Liberty uses). Input capacitance: the charge through the input source\nover an input edge, divided by VDD. Leakage: `op` with A held low and high.\n",
        spec.sdc_input_transition,
        spec.full_ramp(spec.sdc_input_transition),
        spec.sdc_output_load
    )?;
    writeln!(o, "## Area (run: the layout generator of `lucil build`, and the kit's LEF)\n")?;
    writeln!(o, "| figure | inv_x1 | sky130_fd_sc_hd__inv_1 | inv_x1 / inv_1 |")?;
    writeln!(o, "|---|---|---|---|")?;
    writeln!(o, "| width x height (um) | {} x {} | {kw} x {kh} | |", lucil_geom::um(lc.width), lucil_geom::um(lc.height))?;
    writeln!(o, "| area (um^2) | {la:.4} | {:.4} | {} |\n", kw * kh, ratio(la, kw * kh))?;
    let mut ok = true;
    for (corner, a, b, deck) in rows {
        writeln!(o, "## {corner} (run: `{command}`, deck `{}`, {date})\n", deck.file_name().unwrap().to_string_lossy())?;
        writeln!(o, "| figure | inv_x1 | sky130_fd_sc_hd__inv_1 | inv_x1 / inv_1 |")?;
        writeln!(o, "|---|---|---|---|")?;
        let rowsv: Vec<(&str, f64, f64, f64)> = vec![
            ("delay, Y rising (ps)", a.fig.cell_rise, b.fig.cell_rise, 1e3),
            ("delay, Y falling (ps)", a.fig.cell_fall, b.fig.cell_fall, 1e3),
            ("transition, Y rising (ps)", a.fig.rise_transition, b.fig.rise_transition, 1e3),
            ("transition, Y falling (ps)", a.fig.fall_transition, b.fig.fall_transition, 1e3),
            ("switching energy, Y rising (fJ)", a.fig.supply_energy_rise, b.fig.supply_energy_rise, 1e3),
            ("switching energy, Y falling (fJ)", a.fig.supply_energy_fall, b.fig.supply_energy_fall, 1e3),
            ("switching energy, one cycle (fJ)", a.fig.supply_energy_rise + a.fig.supply_energy_fall, b.fig.supply_energy_rise + b.fig.supply_energy_fall, 1e3),
            ("internal energy, Y rising (fJ)", a.fig.internal_rise, b.fig.internal_rise, 1e3),
            ("internal energy, Y falling (fJ)", a.fig.internal_fall, b.fig.internal_fall, 1e3),
            ("input capacitance, A rising (fF)", a.fig.cap_rise, b.fig.cap_rise, 1e3),
            ("input capacitance, A falling (fF)", a.fig.cap_fall, b.fig.cap_fall, 1e3),
            ("leakage, A = 0 (nW)", a.leak.input_low, b.leak.input_low, 1.0),
            ("leakage, A = 1 (nW)", a.leak.input_high, b.leak.input_high, 1.0),
            ("leakage, worst state (nW)", a.worst_leakage()?, b.worst_leakage()?, 1.0),
        ];
        for (n, x, y, s) in rowsv {
            let fmt = |v: f64| if s == 1.0 { format!("{:.6}", v * s) } else { format!("{:.3}", v * s) };
            writeln!(o, "| {n} | {} | {} | {} |", fmt(x), fmt(y), ratio(x, y))?;
        }
        writeln!(o)?;
        if corner == "ss_125C_1v60" {
            let w = a.worst_leakage()?;
            let pass = leakage_within_budget(w, spec.leakage_budget_nw);
            ok &= pass;
            writeln!(
                o,
                "Leakage budget: inv_x1's worst-state leakage at ss_125C_1v60 is {w:.4} nW beside the project's budget of\n{} nW for an x1 cell (`spec/lucil-project.toml`, `[leakage] budget_125c_nw_x1`): {}.\n",
                spec.leakage_budget_nw,
                if pass { "within the budget, so the standard-Vt pfet stays (no sky130_fd_pr__pfet_01v8_hvt)" } else { "OVER the budget" }
            )?;
        }
    }
    if !rows.iter().any(|r| r.0 == "ss_125C_1v60") {
        bail!("no ss_125C_1v60 run: the leakage budget could not be judged");
    }
    Ok((o, ok))
}

/// `lucil vs-kit --lucil FILE --kit FILE --report FILE [--run-dir DIR]`
pub fn cli(args: &[String]) -> Result<i32> {
    let a = Args::parse(args, &["lucil", "kit", "report", "run-dir"])?;
    let spec = Spec::builtin()?;
    let lucil = a.path("lucil")?;
    let kit = a.path("kit")?;
    let base = crate::bench::run_base(a.opt("run-dir").map(PathBuf::from).as_ref(), "vs-kit")?;
    let corners = spec.grade();
    let rows = run(&spec, &corners, &lucil, &kit, &base)?;
    let command = format!("lucil vs-kit --lucil {} --kit {}", shown(&lucil), shown(&kit));
    let (text, ok) = report(&spec, &lucil, &kit, &rows, &command, &crate::ngspice_version(&base))?;
    if let Some(p) = a.opt("report") {
        std::fs::write(p, &text)?;
        println!("vs-kit: wrote {p}");
    }
    print!("{text}");
    println!("vs-kit: {}", if ok { "pass" } else { "FAIL (leakage over budget)" });
    Ok(if ok { 0 } else { 1 })
}
