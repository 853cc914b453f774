//! The row template in nm: the values of the specification's `[template]` and the project's
//! device sizes, both read by the one reader of `spec/` (`lucil_geom::spec`).

use anyhow::{bail, Result};
use lucil_geom::nm;
use lucil_geom::spec::{Project, Spec};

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
    project: Project,
}

impl Template {
    pub fn from_spec(s: &Spec, p: &Project) -> Result<Template> {
        let t = &s.template;
        let out = Template {
            site_name: t.site_name.clone(),
            site_w: nm(t.site_width),
            row_h: nm(t.row_height),
            track_pitch: nm(t.track_pitch),
            tracks_per_row: t.tracks_per_row as i64,
            rail_w: nm(t.rail_width),
            well_y: nm(t.well_edge_y),
            vtrack_pitch: nm(t.vertical_track_pitch),
            project: p.clone(),
        };
        if out.track_pitch * out.tracks_per_row != out.row_h {
            bail!("template: {} tracks of {} nm do not make a {} nm row", out.tracks_per_row, out.track_pitch, out.row_h);
        }
        Ok(out)
    }

    /// The template of the texts of `lucil-spec.toml` and `lucil-project.toml`.
    pub fn from_texts(spec: &str, project: &str) -> Result<Template> {
        Template::from_spec(&Spec::parse(spec)?, &Project::parse(project)?)
    }

    pub fn builtin() -> Result<Template> {
        Template::from_spec(Spec::builtin(), Project::builtin())
    }

    /// A whole count of a cell (fingers), from `spec/lucil-project.toml`.
    pub fn count(&self, cell: &str, key: &str) -> Result<usize> {
        let v = self.project.size(cell, key)?;
        if v < 0.0 || v.fract() != 0.0 {
            bail!("spec/lucil-project.toml: cells.{cell}.{key} = {v} is not a whole count");
        }
        Ok(v as usize)
    }

    /// The project's choices the template was made with.
    pub fn project(&self) -> &Project {
        &self.project
    }

    /// A device size of a cell, nm.
    pub fn size(&self, cell: &str, key: &str) -> Result<i64> {
        Ok(nm(self.project.size(cell, key)?))
    }
}
