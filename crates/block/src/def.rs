//! The part of a DEF file that the block's checks read: units, rows and placed components.
//! Anything the reader needs and cannot parse is an error, never a default.

use anyhow::{anyhow, bail, Context, Result};

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub site: String,
    pub x: i64,
    pub y: i64,
    pub num: i64,
    pub step: i64,
}

impl Row {
    /// Right end of the row in DBU.
    pub fn x_end(&self) -> i64 {
        self.x + self.num * self.step
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Component {
    pub name: String,
    pub master: String,
    pub x: i64,
    pub y: i64,
    pub orient: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Def {
    pub design: String,
    /// DBU per micron.
    pub dbu: i64,
    pub rows: Vec<Row>,
    pub components: Vec<Component>,
}

fn int(tok: Option<&&str>, what: &str) -> Result<i64> {
    let t = tok.ok_or_else(|| anyhow!("DEF ends inside {what}"))?;
    t.parse::<i64>()
        .with_context(|| format!("DEF: {what}: '{t}' is not an integer"))
}

/// Parse the DEF text. Comments (`#` to end of line) are dropped.
pub fn parse(text: &str) -> Result<Def> {
    let clean: String = text
        .lines()
        .map(|l| match l.find('#') {
            Some(i) => &l[..i],
            None => l,
        })
        .collect::<Vec<_>>()
        .join("\n");
    let toks: Vec<&str> = clean.split_whitespace().collect();
    let mut design = None;
    let mut dbu = None;
    let mut rows = Vec::new();
    let mut components = Vec::new();
    let mut declared = None;
    let mut ended = false;
    let mut i = 0;
    while i < toks.len() {
        match toks[i] {
            "DESIGN" if design.is_none() => {
                design = Some(
                    toks.get(i + 1)
                        .ok_or_else(|| anyhow!("DEF: DESIGN without a name"))?
                        .to_string(),
                );
                i += 2;
            }
            "UNITS" => {
                if toks.get(i + 1) != Some(&"DISTANCE") || toks.get(i + 2) != Some(&"MICRONS") {
                    bail!("DEF: UNITS line not 'UNITS DISTANCE MICRONS n'");
                }
                dbu = Some(int(toks.get(i + 3), "UNITS")?);
                i += 4;
            }
            "ROW" => {
                // ROW name site x y orient DO num BY 1 STEP sx sy ;
                let name = toks
                    .get(i + 1)
                    .ok_or_else(|| anyhow!("DEF: ROW without a name"))?
                    .to_string();
                let site = toks
                    .get(i + 2)
                    .ok_or_else(|| anyhow!("DEF: ROW {name} without a site"))?
                    .to_string();
                let x = int(toks.get(i + 3), "ROW x")?;
                let y = int(toks.get(i + 4), "ROW y")?;
                if toks.get(i + 6) != Some(&"DO")
                    || toks.get(i + 8) != Some(&"BY")
                    || toks.get(i + 10) != Some(&"STEP")
                {
                    bail!("DEF: ROW {name} not of the form 'ROW name site x y orient DO n BY 1 STEP sx sy'");
                }
                let num = int(toks.get(i + 7), "ROW DO")?;
                let by = int(toks.get(i + 9), "ROW BY")?;
                let step = int(toks.get(i + 11), "ROW STEP")?;
                if by != 1 || num <= 0 || step <= 0 {
                    bail!(
                        "DEF: ROW {name}: DO {num} BY {by} STEP {step} is not one horizontal row"
                    );
                }
                rows.push(Row {
                    name,
                    site,
                    x,
                    y,
                    num,
                    step,
                });
                i += 13;
            }
            "COMPONENTS" if declared.is_none() => {
                declared = Some(int(toks.get(i + 1), "COMPONENTS count")?);
                i += 3;
                loop {
                    match toks.get(i) {
                        None => bail!("DEF: COMPONENTS section not closed"),
                        Some(&"END") => {
                            if toks.get(i + 1) != Some(&"COMPONENTS") {
                                bail!("DEF: END inside COMPONENTS is not END COMPONENTS");
                            }
                            i += 2;
                            ended = true;
                            break;
                        }
                        Some(&"-") => {
                            let name = toks
                                .get(i + 1)
                                .ok_or_else(|| anyhow!("DEF: component without a name"))?
                                .to_string();
                            let master = toks
                                .get(i + 2)
                                .ok_or_else(|| anyhow!("DEF: component {name} without a master"))?
                                .to_string();
                            let mut j = i + 3;
                            let mut place = None;
                            while toks.get(j) != Some(&";") {
                                let t = toks.get(j).ok_or_else(|| {
                                    anyhow!("DEF: component {name} not closed by ';'")
                                })?;
                                if (*t == "PLACED" || *t == "FIXED")
                                    && toks.get(j + 1) == Some(&"(")
                                {
                                    let x = int(toks.get(j + 2), "component x")?;
                                    let y = int(toks.get(j + 3), "component y")?;
                                    if toks.get(j + 4) != Some(&")") {
                                        bail!("DEF: component {name}: location not closed by ')'");
                                    }
                                    let o = toks.get(j + 5).ok_or_else(|| {
                                        anyhow!("DEF: component {name} without orientation")
                                    })?;
                                    place = Some((x, y, o.to_string()));
                                    j += 6;
                                } else {
                                    j += 1;
                                }
                            }
                            let (x, y, orient) = place.ok_or_else(|| {
                                anyhow!("DEF: component {name} ({master}) is not placed")
                            })?;
                            components.push(Component {
                                name,
                                master,
                                x,
                                y,
                                orient,
                            });
                            i = j + 1;
                        }
                        Some(t) => bail!("DEF: unexpected '{t}' in COMPONENTS"),
                    }
                }
            }
            _ => i += 1,
        }
    }
    let design = design.ok_or_else(|| anyhow!("DEF: no DESIGN statement"))?;
    let dbu = dbu.ok_or_else(|| anyhow!("DEF: no UNITS DISTANCE MICRONS statement"))?;
    let declared = declared.ok_or_else(|| anyhow!("DEF: no COMPONENTS section"))?;
    if !ended {
        bail!("DEF: COMPONENTS section not closed");
    }
    if declared != components.len() as i64 {
        bail!(
            "DEF: COMPONENTS declares {declared} but lists {}",
            components.len()
        );
    }
    if rows.is_empty() {
        bail!("DEF: no ROW statements");
    }
    if !toks.ends_with(&["END", "DESIGN"]) {
        bail!("DEF: file does not end with END DESIGN (cut short?)");
    }
    Ok(Def {
        design,
        dbu,
        rows,
        components,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = "VERSION 5.8 ;\nDESIGN t ;\nUNITS DISTANCE MICRONS 1000 ;\n\
        ROW ROW_0 lucil7t 0 0 N DO 4 BY 1 STEP 460 0 ;\n\
        COMPONENTS 2 ;\n - a tap + SOURCE DIST + FIXED ( 0 0 ) N ;\n - b fill1\n  + PLACED ( 460 0 ) N ;\nEND COMPONENTS\nEND DESIGN\n";

    #[test]
    fn reads_rows_and_components() {
        let d = parse(SMALL).unwrap();
        assert_eq!(d.dbu, 1000);
        assert_eq!(d.rows[0].x_end(), 1840);
        assert_eq!(d.components.len(), 2);
        assert_eq!(d.components[1].master, "fill1");
        assert_eq!(d.components[1].x, 460);
    }

    #[test]
    fn count_mismatch_cut_file_and_unplaced_fail() {
        assert!(parse(&SMALL.replace("COMPONENTS 2", "COMPONENTS 3")).is_err());
        assert!(parse(&SMALL.replace("END DESIGN\n", "")).is_err());
        assert!(parse(&SMALL.replace("+ PLACED ( 460 0 ) N", "")).is_err());
        assert!(parse("").is_err());
        assert!(parse(&SMALL.replace("UNITS DISTANCE MICRONS 1000 ;", "")).is_err());
    }
}
