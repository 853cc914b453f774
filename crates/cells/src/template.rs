//! The row template: values read from the specification's `lucil-spec.toml` and the project's
//! `lucil-project.toml`, both compiled in.

use anyhow::{anyhow, Context, Result};
use lucil_geom::nm;

#[derive(Clone, Debug)]
pub struct Template {
    pub site_name: String,
    pub site_w: i64,
    pub row_h: i64,
    pub track_pitch: i64,
    pub tracks_per_row: i64,
    pub rail_w: i64,
    pub well_y: i64,
    pub vtrack_pitch: i64,
    /// Device sizes of cells: (cell, key) -> nm.
    sizes: Vec<(String, String, i64)>,
}

fn get(v: &toml::Value, path: &[&str]) -> Result<f64> {
    let mut cur = v;
    for p in path {
        cur = cur.get(p).ok_or_else(|| anyhow!("missing {}", path.join(".")))?;
    }
    cur.as_float().or_else(|| cur.as_integer().map(|i| i as f64)).ok_or_else(|| anyhow!("{} is not a number", path.join(".")))
}

pub const SPEC_TOML: &str = include_str!("../../../spec/lucil-spec.toml");
pub const PROJECT_TOML: &str = include_str!("../../../spec/lucil-project.toml");

impl Template {
    pub fn from_texts(spec: &str, project: &str) -> Result<Template> {
        let s: toml::Value = toml::from_str(spec).context("parsing lucil-spec.toml")?;
        let p: toml::Value = toml::from_str(project).context("parsing lucil-project.toml")?;
        let site_name = s
            .get("template")
            .and_then(|t| t.get("site_name"))
            .and_then(|v| v.as_str())
            .ok_or_else(|| anyhow!("missing template.site_name"))?
            .to_string();
        let mut sizes = Vec::new();
        if let Some(cells) = p.get("cells").and_then(|c| c.as_table()) {
            for (cell, tbl) in cells {
                for (k, v) in tbl.as_table().ok_or_else(|| anyhow!("cells.{cell} is not a table"))? {
                    let f = v.as_float().ok_or_else(|| anyhow!("cells.{cell}.{k} is not a number"))?;
                    sizes.push((cell.clone(), k.clone(), nm(f)));
                }
            }
        }
        let t = Template {
            site_name,
            site_w: nm(get(&s, &["template", "site_width"])?),
            row_h: nm(get(&s, &["template", "row_height"])?),
            track_pitch: nm(get(&s, &["template", "track_pitch"])?),
            tracks_per_row: get(&s, &["template", "tracks_per_row"])? as i64,
            rail_w: nm(get(&s, &["template", "rail_width"])?),
            well_y: nm(get(&s, &["template", "well_edge_y"])?),
            vtrack_pitch: nm(get(&s, &["template", "vertical_track_pitch"])?),
            sizes,
        };
        if t.track_pitch * t.tracks_per_row != t.row_h {
            anyhow::bail!("template: {} tracks of {} nm do not make a {} nm row", t.tracks_per_row, t.track_pitch, t.row_h);
        }
        Ok(t)
    }

    pub fn builtin() -> Result<Template> {
        Template::from_texts(SPEC_TOML, PROJECT_TOML)
    }

    /// A device size of a cell, nm.
    pub fn size(&self, cell: &str, key: &str) -> Result<i64> {
        self.sizes
            .iter()
            .find(|(c, k, _)| c == cell && k == key)
            .map(|(_, _, v)| *v)
            .ok_or_else(|| anyhow!("spec/lucil-project.toml has no cells.{cell}.{key}"))
    }
}
