//! The block flow end to end on the cells built from this tree: OpenROAD place and route, the
//! tap check on its DEF, the Magic merge and Magic DRC. Then a damaged copy: one inverter of
//! the routed DEF moved 0.05 um to the right, merged and checked again: the DRC gate must fail.
//! The tools are required: one that cannot be started fails the test.

use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn magicrc() -> String {
    format!(
        "{}/sky130A/libs.tech/magic/sky130A.magicrc",
        std::env::var("PDK_ROOT").expect("PDK_ROOT")
    )
}

fn tool(cmd: &mut Command) -> String {
    let o = cmd
        .stdin(std::process::Stdio::null())
        .output()
        .unwrap_or_else(|e| panic!("cannot start {cmd:?}: {e}"));
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&o.stdout),
        String::from_utf8_lossy(&o.stderr)
    );
    assert!(o.status.success(), "{cmd:?} failed:\n{text}");
    text
}

fn magic(script: &str, cells: &Path, run: &Path) -> String {
    tool(
        Command::new("magic")
            .args(["-dnull", "-noconsole", "-rcfile", &magicrc()])
            .arg(root().join("flow/block").join(script))
            .env("BLOCK_CELLS", cells)
            .env("BLOCK_RUN", run),
    )
}

fn magic_drc_errors(cells: &Path, run: &Path) -> anyhow::Result<usize> {
    let _ = std::fs::remove_file(run.join("lucil_block.gds"));
    let _ = std::fs::remove_file(run.join("magic_drc.rpt"));
    assert!(magic("merge.tcl", cells, run).contains("merge.tcl: wrote"));
    magic("drc_magic.tcl", cells, run);
    lucil_block::drc::magic_errors(&std::fs::read_to_string(run.join("magic_drc.rpt"))?)
}

#[test]
fn the_block_routes_with_taps_in_reach_and_a_moved_cell_fails_drc() {
    let base = std::env::temp_dir().join(format!("lucil-block-flow-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&base);
    let cells = base.join("cells");
    let run = base.join("run");
    std::fs::create_dir_all(&cells).unwrap();
    let s = |x: &Path| x.display().to_string();
    let site = cells.join("lucil7t_site.lef");
    let a: Vec<String> = ["build", "--out", &s(&cells), "--site-lef", &s(&site)]
        .iter()
        .map(|x| x.to_string())
        .collect();
    assert_eq!(lucil_cells::cli(&a).unwrap(), 0);

    let log = tool(
        Command::new("openroad")
            .args(["-exit", "-no_init", "-threads", "2"])
            .arg(root().join("flow/block/pnr.tcl"))
            .env("BLOCK_CELLS", &cells)
            .env("BLOCK_RUN", &run),
    );
    assert!(log.contains("pnr.tcl: done"), "{log}");
    assert!(log.contains("Number of violations = 0"), "{log}");

    let def_path = run.join("lucil_block.def");
    let def_text = std::fs::read_to_string(&def_path).unwrap();
    let def = lucil_block::def::parse(&def_text).unwrap();
    let widths = lucil_block::lef_widths(&cells).unwrap();
    let project = std::fs::read_to_string(root().join("spec/lucil-project.toml")).unwrap();
    let lim = lucil_block::taps::Limits::from_project_toml(&project).unwrap();
    let rep = lucil_block::taps::check(&def, &widths, &lim).unwrap();
    assert!(rep.faults.is_empty(), "{}", rep.text(&lim));
    assert!(def.rows.len() >= 2 && def.rows[0].num as f64 * 0.46 > 30.0);

    assert_eq!(magic_drc_errors(&cells, &run).unwrap(), 0);

    // Damaged copy: u3 moved 50 DBU (0.05 um) to the right.
    let u3 = def.components.iter().find(|c| c.name == "u3").unwrap();
    let from = format!("- u3 inv_x1 + PLACED ( {} {} )", u3.x, u3.y);
    let to = format!("- u3 inv_x1 + PLACED ( {} {} )", u3.x + 50, u3.y);
    assert_eq!(def_text.matches(&from).count(), 1, "{from}");
    std::fs::write(&def_path, def_text.replace(&from, &to)).unwrap();
    let moved = magic_drc_errors(&cells, &run).unwrap();
    assert!(moved > 0, "a moved cell gave no Magic DRC error");
    let _ = std::fs::remove_dir_all(&base);
}
