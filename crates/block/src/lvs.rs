//! The LVS gate: the netgen comparison file of the block's Magic extraction against the block's
//! netlist. netgen exits 0 when it cannot read a netlist, and prints "Circuits match uniquely."
//! before "Property errors were found", so the whole verdict is read: the top cell's own
//! comparison must say "Netlists match uniquely." with equal, non-zero device counts, its pin
//! lists must be equivalent, the last "Final result:" must be "Circuits match uniquely.", and
//! no line may report property errors or a mismatch. A match with symmetries ("Circuits match
//! correctly.") is not taken either: the block's chain has none, so it would mean a changed
//! netlist.

use anyhow::{anyhow, bail, Result};

pub const BAD: [&str; 5] = [
    "Property errors were found",
    "Netlists do not match",
    "Top level cell failed pin matching",
    "Cells failed matching",
    "Circuits match correctly",
];

/// The top cell's device count when LVS matches; Err with the reason otherwise.
pub fn judge(out: &str, top: &str) -> Result<usize> {
    let lines: Vec<&str> = out.lines().collect();
    for l in &lines {
        let t = l.trim();
        for b in BAD {
            if t.contains(b) {
                bail!("netgen: '{t}'");
            }
        }
        // "Netlists match uniquely with property errors." and "The following cells had
        // property errors:" both come before or after a final "Circuits match uniquely."
        if t.to_ascii_lowercase().contains("property error") {
            bail!("netgen: '{t}'");
        }
        if t.starts_with("Netlists ") && t != "Netlists match uniquely." {
            bail!("netgen: '{t}'");
        }
    }
    let fin = lines
        .iter()
        .rposition(|l| l.trim_start().starts_with("Final result:"))
        .ok_or_else(|| anyhow!("netgen: no 'Final result:' line (a netlist not read?)"))?;
    let verdict = lines[fin]
        .trim_start()
        .trim_start_matches("Final result:")
        .trim();
    let verdict = if verdict.is_empty() {
        lines.get(fin + 1).map(|l| l.trim()).unwrap_or("")
    } else {
        verdict
    };
    if verdict != "Circuits match uniquely." {
        bail!("netgen: final result '{verdict}'");
    }
    // The top cell's summary: "Circuit 1: TOP  |Circuit 2: TOP", then device counts, then
    // "Netlists match uniquely."
    let head = format!("Circuit 1: {top}");
    let starts: Vec<usize> = lines
        .iter()
        .enumerate()
        .filter(|(_, l)| {
            l.trim_start().starts_with(&head) && l.contains(&format!("Circuit 2: {top}"))
        })
        .map(|(i, _)| i)
        .collect();
    if starts.is_empty() {
        bail!("netgen: no comparison of cell {top}");
    }
    let mut devices = None;
    let mut matched = false;
    let mut pins = false;
    for &s in &starts {
        for l in lines[s + 1..].iter().take(400) {
            let t = l.trim();
            if t.starts_with("Circuit 1:") {
                break;
            }
            if t.starts_with("Number of devices:") {
                let v: Vec<i64> = t
                    .split('|')
                    .filter_map(|p| {
                        p.trim()
                            .strip_prefix("Number of devices:")
                            .and_then(|x| x.trim().parse().ok())
                    })
                    .collect();
                if v.len() != 2 || v[0] != v[1] || v[0] <= 0 {
                    bail!("netgen: {top} device counts '{t}'");
                }
                devices = Some(v[0] as usize);
            }
            if t == "Netlists match uniquely." {
                matched = true;
            }
            if t == "Cell pin lists are equivalent." {
                pins = true;
            }
        }
    }
    let devices = devices.ok_or_else(|| anyhow!("netgen: no device counts for {top}"))?;
    if !matched {
        bail!("netgen: {top} not reported as 'Netlists match uniquely.'");
    }
    if !pins {
        bail!("netgen: {top} pin lists not reported equivalent");
    }
    Ok(devices)
}

#[cfg(test)]
mod tests {
    use super::*;

    const OK: &str = "Subcircuit summary:\nCircuit 1: lucil_block                     |Circuit 2: lucil_block\n\
-------------------------------------------|-------\ninv_x1 (12)                                |inv_x1 (12)\n\
Number of devices: 12                      |Number of devices: 12\nNumber of nets: 15  |Number of nets: 15\n\
---------\nNetlists match uniquely.\n\nSubcircuit pins:\nCircuit 1: lucil_block  |Circuit 2: lucil_block\n\
a  |a\n-----\nCell pin lists are equivalent.\nDevice classes lucil_block and lucil_block are equivalent.\n\n\
Final result: Circuits match uniquely.\n.\n";

    #[test]
    fn a_match_passes() {
        assert_eq!(judge(OK, "lucil_block").unwrap(), 12);
    }

    #[test]
    fn property_errors_after_a_match_fail() {
        let t = OK.replace(
            "Final result: Circuits match uniquely.",
            "Final result: Circuits match uniquely.\nProperty errors were found.",
        );
        assert!(judge(&t, "lucil_block").is_err());
    }

    #[test]
    fn a_cell_with_property_errors_fails_though_the_final_result_matches() {
        // the shape of netgen 1.5's comparison file for a W 2 % off in one cell
        let t = OK.replace(
            "Subcircuit summary:",
            "Circuit 1: inv_x1 |Circuit 2: inv_x1\nNumber of devices: 2 |Number of devices: 2\n\
             Netlists match uniquely with property errors.\n w circuit1: 0.48   circuit2: 0.49   (delta=2.06%, cutoff=1%)\n\
             Subcircuit summary:",
        );
        assert!(judge(&t, "lucil_block").is_err());
        let t = format!("{OK}\nThe following cells had property errors:\n inv_x1\n");
        assert!(judge(&t, "lucil_block").is_err());
    }

    #[test]
    fn mismatch_missing_and_garbled_fail() {
        assert!(judge("", "lucil_block").is_err());
        assert!(judge(
            &OK.replace(
                "Number of devices: 12                      |Number of devices: 12",
                "Number of devices: 12 |Number of devices: 11"
            ),
            "lucil_block"
        )
        .is_err());
        assert!(judge(
            &OK.replace(
                "Final result: Circuits match uniquely.",
                "Final result: Netlists do not match."
            ),
            "lucil_block"
        )
        .is_err());
        assert!(judge(
            &OK.replace("Cell pin lists are equivalent.", ""),
            "lucil_block"
        )
        .is_err());
        assert!(judge(OK, "other_top").is_err());
        assert!(judge(
            &OK.replace(
                "Netlists match uniquely.",
                "Netlists match with symmetries."
            ),
            "lucil_block"
        )
        .is_err());
    }
}
