//! The values that characterisation takes from the Lucil specification (`spec/lucil-spec.toml`,
//! sections 5 and 6) and from the project's own choices (`spec/lucil-project.toml`), both
//! compiled in through `lucil-cells`.

use anyhow::{anyhow, bail, Context, Result};

/// One corner of the Lucil specification, section 5.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    /// Section of the kit's combined `sky130.lib.spice` (tt, ss, ff).
    pub process: String,
    pub temperature: f64,
    pub supply: f64,
}

/// The `[liberty]` table of the specification.
#[derive(Clone, Debug, PartialEq)]
pub struct LibertySpec {
    pub delay_threshold_pct: f64,
    pub slew_lower_pct: f64,
    pub slew_upper_pct: f64,
    /// Input transition grid, ns (measured between the slew thresholds).
    pub input_transition: Vec<f64>,
    /// Output load grid, pF.
    pub output_load: Vec<f64>,
    pub figure_tolerance_rel: f64,
    pub figure_tolerance_abs_ns: f64,
    pub resim_tolerance_rel: f64,
    pub resim_tolerance_abs_ns: f64,
}

/// What characterisation reads from the specification and the project file.
#[derive(Clone, Debug)]
pub struct Spec {
    pub corners: Vec<Corner>,
    /// The corners every lab and the Liberty views use (`[lab_corners] grade`).
    pub grade_corners: Vec<String>,
    pub liberty: LibertySpec,
    /// Block SDC input transition (ns) and output load (pF): the bench point of the functional
    /// check and of the comparison with the kit.
    pub sdc_input_transition: f64,
    pub sdc_output_load: f64,
    /// `[block_limits] max_transition`, ns.
    pub max_transition: f64,
    /// `[leakage] budget_125c_nw_x1` of the project file, nW.
    pub leakage_budget_nw: f64,
}

fn num(v: &toml::Value, path: &[&str]) -> Result<f64> {
    let mut cur = v;
    for p in path {
        cur = cur.get(p).ok_or_else(|| anyhow!("missing {}", path.join(".")))?;
    }
    cur.as_float()
        .or_else(|| cur.as_integer().map(|i| i as f64))
        .ok_or_else(|| anyhow!("{} is not a number", path.join(".")))
}

fn list(v: &toml::Value, path: &[&str]) -> Result<Vec<f64>> {
    let mut cur = v;
    for p in path {
        cur = cur.get(p).ok_or_else(|| anyhow!("missing {}", path.join(".")))?;
    }
    let a = cur.as_array().ok_or_else(|| anyhow!("{} is not a list", path.join(".")))?;
    a.iter()
        .map(|x| {
            x.as_float()
                .or_else(|| x.as_integer().map(|i| i as f64))
                .ok_or_else(|| anyhow!("{} holds a non-number", path.join(".")))
        })
        .collect()
}

impl Spec {
    /// Parse the two files' texts.
    pub fn from_texts(spec: &str, project: &str) -> Result<Spec> {
        let s: toml::Value = toml::from_str(spec).context("parsing lucil-spec.toml")?;
        let p: toml::Value = toml::from_str(project).context("parsing lucil-project.toml")?;
        let mut corners = Vec::new();
        for c in s.get("corner").and_then(|c| c.as_array()).ok_or_else(|| anyhow!("missing [[corner]]"))? {
            let name = c.get("name").and_then(|v| v.as_str()).ok_or_else(|| anyhow!("corner without name"))?;
            let process = c.get("process").and_then(|v| v.as_str()).ok_or_else(|| anyhow!("corner {name} without process"))?;
            corners.push(Corner {
                name: name.to_string(),
                process: process.to_string(),
                temperature: num(c, &["temperature"])?,
                supply: num(c, &["supply"])?,
            });
        }
        let grade_corners = s
            .get("lab_corners")
            .and_then(|l| l.get("grade"))
            .and_then(|g| g.as_array())
            .ok_or_else(|| anyhow!("missing lab_corners.grade"))?
            .iter()
            .map(|v| v.as_str().map(str::to_string).ok_or_else(|| anyhow!("lab_corners.grade holds a non-string")))
            .collect::<Result<Vec<_>>>()?;
        let l = &["liberty"];
        let g = |k: &str| num(&s, &[l[0], k]);
        let liberty = LibertySpec {
            delay_threshold_pct: g("delay_threshold_pct")?,
            slew_lower_pct: g("slew_lower_pct")?,
            slew_upper_pct: g("slew_upper_pct")?,
            input_transition: list(&s, &["liberty", "input_transition"])?,
            output_load: list(&s, &["liberty", "output_load"])?,
            figure_tolerance_rel: g("figure_tolerance_rel")?,
            figure_tolerance_abs_ns: g("figure_tolerance_abs_ns")?,
            resim_tolerance_rel: g("resim_tolerance_rel")?,
            resim_tolerance_abs_ns: g("resim_tolerance_abs_ns")?,
        };
        for (n, v) in [("input_transition", &liberty.input_transition), ("output_load", &liberty.output_load)] {
            if v.len() < 2 || v.windows(2).any(|w| w[1] <= w[0]) || v[0] <= 0.0 {
                bail!("liberty.{n} must be at least two positive values in rising order");
            }
        }
        if !(liberty.slew_lower_pct < liberty.slew_upper_pct) {
            bail!("liberty: slew_lower_pct must be below slew_upper_pct");
        }
        let spec = Spec {
            corners,
            grade_corners,
            liberty,
            sdc_input_transition: num(&s, &["block_sdc", "input_transition"])?,
            sdc_output_load: num(&s, &["block_sdc", "output_load"])?,
            max_transition: num(&s, &["block_limits", "max_transition"])?,
            leakage_budget_nw: num(&p, &["leakage", "budget_125c_nw_x1"])?,
        };
        for c in &spec.grade_corners {
            spec.corner(c)?;
        }
        Ok(spec)
    }

    /// The compiled-in specification and project file.
    pub fn builtin() -> Result<Spec> {
        Spec::from_texts(lucil_cells::template::SPEC_TOML, lucil_cells::template::PROJECT_TOML)
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corners
            .iter()
            .find(|c| c.name == name)
            .ok_or_else(|| anyhow!("corner '{name}' is not in the Lucil specification, section 5"))
    }

    /// The corners of the Liberty views and lab checks, in the specification's order.
    pub fn grade(&self) -> Vec<&Corner> {
        self.grade_corners.iter().filter_map(|n| self.corner(n).ok()).collect()
    }

    /// Full-swing (0 to 100 %) ramp time for a transition measured between the slew thresholds:
    /// a linear ramp crosses 20 % to 80 % in 60 % of its full time.
    pub fn full_ramp(&self, slew: f64) -> f64 {
        slew / ((self.liberty.slew_upper_pct - self.liberty.slew_lower_pct) / 100.0)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn builtin_has_the_spec_values() {
        let s = Spec::builtin().unwrap();
        assert_eq!(s.liberty.input_transition, vec![0.01, 0.05, 0.2, 0.6, 1.5]);
        assert_eq!(s.liberty.output_load, vec![0.0005, 0.002, 0.005, 0.015, 0.04]);
        assert_eq!(s.liberty.delay_threshold_pct, 50.0);
        assert_eq!((s.liberty.slew_lower_pct, s.liberty.slew_upper_pct), (20.0, 80.0));
        let tt = s.corner("tt_027C_1v80").unwrap();
        assert_eq!((tt.process.as_str(), tt.temperature, tt.supply), ("tt", 27.0, 1.8));
        let ss = s.corner("ss_125C_1v60").unwrap();
        assert_eq!((ss.process.as_str(), ss.temperature, ss.supply), ("ss", 125.0, 1.6));
        assert_eq!(s.grade().iter().map(|c| c.name.as_str()).collect::<Vec<_>>(), ["tt_027C_1v80", "ss_125C_1v60"]);
        assert!(s.corner("nokit_027C_1v80").is_err());
    }

    #[test]
    fn ramp_conversion_is_stated() {
        let s = Spec::builtin().unwrap();
        assert!((s.full_ramp(0.06) - 0.1).abs() < 1e-12);
        assert!((s.full_ramp(1.5) - 2.5).abs() < 1e-12);
    }

    #[test]
    fn garbled_grid_fails() {
        let bad = lucil_cells::template::SPEC_TOML.replace("input_transition = [0.01, 0.05,", "input_transition = [0.05, 0.01,");
        assert!(Spec::from_texts(&bad, lucil_cells::template::PROJECT_TOML).is_err());
        let bad = lucil_cells::template::SPEC_TOML.replace("[liberty]", "[libertyx]");
        assert!(Spec::from_texts(&bad, lucil_cells::template::PROJECT_TOML).is_err());
    }
}
