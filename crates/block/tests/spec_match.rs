//! The flow's SDC, derates, limits and corner-RC pairs against spec/lucil-spec.toml.
//! The files are the ones flow/block/sta.tcl reads (its `read_sdc` and `source` lines) and the
//! corner listing the flow is given (written by `lucil block corners`, as `make block` writes
//! it), parsed as they are; the failing cases change one value in a copy of those files.
//! The clock is real: the specification's name and period on the block's clock port, the port
//! of flow/block/lucil_block.v that drives the latches' gates (`block_clock_port`).

use lucil_block::constraints::{block_clock_port, compare, read_flow};
use lucil_testsupport::{repo_root as root, run_dir};

/// The corner listing as `make block` writes it: `lucil block corners` on the specification.
fn listing() -> String {
    let out = std::process::Command::new(lucil_testsupport::lucil_exe())
        .args(["block", "corners", "--spec"])
        .arg(root().join("spec/lucil-spec.toml"))
        .output()
        .unwrap();
    assert!(out.status.success(), "{out:?}");
    String::from_utf8(out.stdout).unwrap()
}


fn spec() -> String {
    std::fs::read_to_string(root().join("spec/lucil-spec.toml")).unwrap()
}

/// The block's Verilog.
fn verilog() -> String {
    std::fs::read_to_string(root().join("flow/block/lucil_block.v")).unwrap()
}

/// The block's clock port, read from its Verilog.
fn port() -> String {
    block_clock_port(&verilog()).unwrap()
}

/// Copy flow/block's sta.tcl, SDC and corner file into a fresh folder, apply `edit` to the file
/// named `file` (the replaced text must occur once), and compare.
fn diffs_after(tag: &str, file: &str, from: &str, to: &str) -> anyhow::Result<Vec<String>> {
    let dir = run_dir(&format!("block-spec-{tag}"));
    for f in ["sta.tcl", "lucil_block.sdc", "corners.tcl"] {
        std::fs::copy(root().join("flow/block").join(f), dir.join(f)).unwrap();
    }
    std::fs::write(dir.join("corners.txt"), listing()).unwrap();
    if !file.is_empty() {
        let p = dir.join(file);
        let t = std::fs::read_to_string(&p).unwrap();
        assert_eq!(
            t.matches(from).count(),
            1,
            "'{from}' must occur once in {file}"
        );
        std::fs::write(&p, t.replace(from, to)).unwrap();
    }
    let r = read_flow(&dir.join("sta.tcl"), &dir.join("corners.txt")).and_then(|f| compare(&f, &spec(), &port()));
    let _ = std::fs::remove_dir_all(&dir);
    r
}

fn must_differ(tag: &str, file: &str, from: &str, to: &str, needle: &str) {
    let d = diffs_after(tag, file, from, to).unwrap();
    assert!(d.len() == 1 && d[0].contains(needle), "{tag}: {d:?}");
}

#[test]
fn the_flow_agrees_with_the_specification() {
    let dir = run_dir("block-spec-agree");
    std::fs::write(dir.join("corners.txt"), listing()).unwrap();
    let f = read_flow(&root().join("flow/block/sta.tcl"), &dir.join("corners.txt")).unwrap();
    let d = compare(&f, &spec(), &port()).unwrap();
    assert!(d.is_empty(), "{d:?}");
    assert_eq!(port(), "clk");
    // Each corner with its RC corner and its checks: the ff corner's Liberty goes with the min
    // RC corner's SPEF, for hold alone (the Lucil specification, section 5).
    let pairs: Vec<(&str, &str, String)> =
        f.corners.iter().map(|c| (c.name.as_str(), c.rc.as_str(), c.checks.names().join(","))).collect();
    assert_eq!(
        pairs,
        vec![
            ("tt_027C_1v80", "nom", "setup,hold".to_string()),
            ("ss_125C_1v60", "max", "setup,hold".to_string()),
            ("ff_n40C_1v95", "min", "hold".to_string())
        ]
    );
    assert_eq!((f.corners[2].liberty(), f.corners[2].spef()), ("lucil_ff_n40C_1v95.lib".to_string(), "lucil_block_min.spef".to_string()));
    assert_eq!(f.clock_period, Some(10.0));
    assert_eq!(f.clock_name.as_deref(), Some("vclk"));
    assert!(!f.clock_is_virtual && f.clock_propagated);
    assert_eq!(f.clock_sources, ["[get_ports clk]"]);
    assert_eq!(
        diffs_after("copy", "", "", "").unwrap(),
        Vec::<String>::new()
    );
}

#[test]
fn each_sdc_value_moved_just_past_the_specification_fails() {
    let sdc = "lucil_block.sdc";
    must_differ(
        "period-up",
        sdc,
        "-period 10.0",
        "-period 10.001",
        "clock period",
    );
    must_differ(
        "period-down",
        sdc,
        "-period 10.0",
        "-period 9.999",
        "clock period",
    );
    must_differ(
        "in-delay",
        sdc,
        "set_input_delay 2.0",
        "set_input_delay 2.001",
        "input delay",
    );
    must_differ(
        "out-delay",
        sdc,
        "set_output_delay 2.0",
        "set_output_delay 1.999",
        "output delay",
    );
    must_differ(
        "in-tran",
        sdc,
        "set_input_transition 0.1",
        "set_input_transition 0.1001",
        "input transition",
    );
    must_differ(
        "load",
        sdc,
        "set_load 0.005",
        "set_load 0.00501",
        "output load",
    );
    must_differ("clock-name", sdc, "-name vclk", "-name vclk2", "clock name");
    must_differ(
        "delay-clock",
        sdc,
        "set_input_delay 2.0 -clock vclk",
        "set_input_delay 2.0 -clock vclk2",
        "relative to clock",
    );
    must_differ(
        "output-delay-clock",
        sdc,
        "set_output_delay 2.0 -clock vclk",
        "set_output_delay 2.0 -clock vclk2",
        "relative to clock",
    );
}

/// The real clock, one step off at a time: made virtual, moved to another port of the block (an
/// input, an output), given a second source, not propagated; each alone fails, naming the clock.
/// The clock's name and period one step off are in `each_sdc_value_moved_just_past_the_specification_fails`.
#[test]
fn the_clock_off_the_block_clock_port_or_not_propagated_fails() {
    let sdc = "lucil_block.sdc";
    let clk = "-period 10.0 [get_ports clk]";
    must_differ("virtual", sdc, clk, "-period 10.0", "the clock is virtual");
    must_differ("on-d", sdc, clk, "-period 10.0 [get_ports d]", "the block's clock port is [get_ports clk]");
    must_differ("on-q", sdc, clk, "-period 10.0 [get_ports q]", "the block's clock port is [get_ports clk]");
    must_differ("two", sdc, clk, "-period 10.0 [get_ports clk] [get_ports d]", "the clock's sources");
    must_differ("not-propagated", sdc, "set_propagated_clock [all_clocks]\n", "", "not propagated");
    // The input delay on every input, the clock port among them, is not the flow's command.
    assert!(diffs_after("delay-on-clock", sdc, "[all_inputs -no_clocks]", "[all_inputs]").is_err());
    assert!(diffs_after("propagated-one", sdc, "set_propagated_clock [all_clocks]", "set_propagated_clock [get_clocks vclk]").is_err());
    // The block's clock port is read from the Verilog: a block whose latches sit on another
    // port than the SDC's clock fails; a block with no latch has no clock port.
    let f = {
        let dir = run_dir("block-spec-port");
        std::fs::write(dir.join("corners.txt"), listing()).unwrap();
        read_flow(&root().join("flow/block/sta.tcl"), &dir.join("corners.txt")).unwrap()
    };
    let v = verilog();
    let moved = v.replace(".GATE_N(clk)", ".GATE_N(d)").replace(".GATE(clk)", ".GATE(d)");
    assert_ne!(moved, v);
    let d = compare(&f, &spec(), &block_clock_port(&moved).unwrap()).unwrap();
    assert!(d.len() == 1 && d[0].contains("[get_ports d]"), "{d:?}");
    let none = "module t (a, y);\n  input a;\n  output y;\n  inv_x1 u0 (.A(a), .Y(y));\nendmodule\n";
    assert!(block_clock_port(none).is_err());
}

#[test]
fn each_derate_and_limit_moved_just_past_the_specification_fails() {
    let sdc = "lucil_block.sdc";
    must_differ("early", sdc, "-early 0.95", "-early 0.951", "early derate");
    must_differ("late", sdc, "-late 1.05", "-late 1.049", "late derate");
    must_differ(
        "slew",
        sdc,
        "set_max_transition 1.5",
        "set_max_transition 1.501",
        "max transition",
    );
    must_differ(
        "fanout",
        sdc,
        "set_max_fanout 10",
        "set_max_fanout 11",
        "max fanout",
    );
}

// Proves (spec/inventory-status.toml): block.hold_ff.
#[test]
fn a_single_corner_rc_mismatch_fails() {
    let l = "corners.txt";
    must_differ("tt-only", l, "tt_027C_1v80 nom ", "tt_027C_1v80 max ", "tt_027C_1v80: flow RC corner max, spec nom");
    must_differ("ss-only", l, "ss_125C_1v60 max ", "ss_125C_1v60 nom ", "ss_125C_1v60: flow RC corner nom, spec max");
    // the ff corner's pair: its Liberty with the min RC corner, on each side of it
    must_differ("ff-nom", l, "ff_n40C_1v95 min ", "ff_n40C_1v95 nom ", "ff_n40C_1v95: flow RC corner nom, spec min");
    must_differ("ff-max", l, "ff_n40C_1v95 min ", "ff_n40C_1v95 max ", "ff_n40C_1v95: flow RC corner max, spec min");
    must_differ("ss-missing", l, "ss_125C_1v60 max setup,hold\n", "", "ss_125C_1v60: not in the flow");
    must_differ("ff-missing", l, "ff_n40C_1v95 min hold\n", "", "ff_n40C_1v95: not in the flow");
    must_differ(
        "nokit-corner",
        l,
        "ff_n40C_1v95 min hold\n",
        "ff_n40C_1v95 min hold\nnokit_corner max hold\n",
        "not a corner",
    );
    must_differ(
        "rules",
        "corners.tcl",
        "sky130A.$rc.calibre",
        "sky130A.$rc.spef_extractor",
        "RC rules",
    );
}

/// The checks of each corner: setup and hold at tt and ss, hold alone at ff; one corner's
/// checks changed while the others stay fails, naming that corner.
#[test]
fn a_single_corner_checks_mismatch_fails() {
    let l = "corners.txt";
    must_differ("ff-setup", l, "ff_n40C_1v95 min hold", "ff_n40C_1v95 min setup,hold", "ff_n40C_1v95: flow checks setup,hold, spec hold");
    must_differ("ff-setup-only", l, "ff_n40C_1v95 min hold", "ff_n40C_1v95 min setup", "ff_n40C_1v95: flow checks setup, spec hold");
    must_differ("tt-hold-only", l, "tt_027C_1v80 nom setup,hold", "tt_027C_1v80 nom hold", "tt_027C_1v80: flow checks hold, spec setup,hold");
    must_differ("ss-setup-only", l, "ss_125C_1v60 max setup,hold", "ss_125C_1v60 max setup", "ss_125C_1v60: flow checks setup, spec setup,hold");
}

/// The corner file types no corner: it reads the listing, and a list typed into it is refused;
/// a garbled or missing listing fails.
#[test]
fn a_typed_corner_list_or_a_garbled_listing_fails() {
    assert!(diffs_after(
        "typed",
        "corners.tcl",
        "set block_corners [block_corner_listing]",
        "set block_corners {{tt_027C_1v80 nom {setup hold}}}"
    )
    .is_err());
    assert!(diffs_after("no-env", "corners.tcl", "$::env(BLOCK_CORNERS)", "\"corners.txt\"").is_err());
    assert!(diffs_after("garbled-listing", "corners.txt", "ff_n40C_1v95 min hold", "ff_n40C_1v95 min").is_err());
    assert!(diffs_after("garbled-checks", "corners.txt", "ff_n40C_1v95 min hold", "ff_n40C_1v95 min hold,setup").is_err());
    let dir = run_dir("block-spec-no-listing");
    assert!(read_flow(&root().join("flow/block/sta.tcl"), &dir.join("corners.txt")).is_err());
}

#[test]
fn a_missing_or_garbled_sdc_fails() {
    let sdc = "lucil_block.sdc";
    // a command dropped: the value is reported as not set
    must_differ(
        "no-load",
        sdc,
        "set_load 0.005 [all_outputs]\n",
        "",
        "output load: not set",
    );
    must_differ(
        "no-derate",
        sdc,
        "set_timing_derate -late 1.05\n",
        "",
        "late derate: not set",
    );
    // garbled text: the reader refuses it
    assert!(diffs_after(
        "garbled",
        sdc,
        "set_input_transition 0.1",
        "set_input_transition 0.1x"
    )
    .is_err());
    assert!(diffs_after("unknown", sdc, "set_load 0.005", "set_lode 0.005").is_err());
    assert!(diffs_after(
        "twice",
        sdc,
        "set_max_fanout 10 [current_design]",
        "set_max_fanout 10 [current_design]\nset_max_fanout 10 [current_design]"
    )
    .is_err());
    assert!(diffs_after("no-read", "sta.tcl", "read_sdc $here/lucil_block.sdc", "").is_err());
    assert!(diffs_after(
        "other-file",
        "sta.tcl",
        "read_sdc $here/lucil_block.sdc",
        "read_sdc $here/missing.sdc"
    )
    .is_err());
    assert!(diffs_after(
        "corners-garbled",
        "corners.tcl",
        "set block_corners [block_corner_listing]",
        "set block_corners [block_corner_listing"
    )
    .is_err());
    let dir = run_dir("block-spec-no-sta");
    std::fs::write(dir.join("corners.txt"), listing()).unwrap();
    assert!(read_flow(&root().join("flow/block/no-such-sta.tcl"), &dir.join("corners.txt")).is_err());
}
