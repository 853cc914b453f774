//! The block's starved supply and the header's code, judged on the block's Verilog
//! (flow/block/lucil_block.v) by `lucil_block::netlist::starved_supply_faults` against the
//! registry's kinds and the stated code ([header] of spec/lucil-project.toml), as `lucil block
//! netlist` runs it before it writes the LVS reference. The Verilog passes; copies carrying one
//! fault each must fail: the header's code one step below and one step above the stated code,
//! a code pin on a signal net, a stage's starved supply on another net, another pin on the
//! starved supply, the starved supply as a port, and no header.

use lucil_block::netlist::{parse_verilog, starved_supply_faults};
use lucil_geom::spec::{CellKind, Project, Registry};
use lucil_testsupport::repo_root as root;

fn verilog() -> String {
    std::fs::read_to_string(root().join("flow/block/lucil_block.v")).unwrap()
}

fn faults(v: &str) -> Vec<String> {
    starved_supply_faults(&parse_verilog(v).unwrap(), Registry::builtin(), &Project::builtin().header)
}

/// The header instance's connection text for `code`, as the block's Verilog writes it.
fn header_pins(code: u32) -> String {
    let reg = Registry::builtin();
    let h = reg.cells.iter().find(|c| c.kind == CellKind::Header).unwrap();
    let levels = Project::builtin().header.bit_levels(code);
    let mut pins: Vec<String> = h.inputs.iter().zip(levels).map(|(p, l)| format!(".{p}({})", if l { "1'b1" } else { "1'b0" })).collect();
    pins.push(format!(".{}(vstarve)", h.outputs[0]));
    format!("{} h0 ({});", h.name, pins.join(", "))
}

// Proves (spec/inventory-status.toml): block.m1.
#[test]
fn the_block_ties_the_stated_code_and_keeps_the_starved_supply_apart() {
    let v = verilog();
    let code = Project::builtin().header.stage_code;
    assert_eq!(v.matches(&header_pins(code)).count(), 1, "the block's header line is not written as the stated code's:\n{}", header_pins(code));
    let f = faults(&v);
    assert!(f.is_empty(), "{f:?}");
    // every starved cell of the block's Verilog is fed, and there is one of each starved cell
    // of the registry with the block gate
    let m = parse_verilog(&v).unwrap();
    for c in Registry::builtin().with(lucil_geom::spec::Gate::Block) {
        if c.kind != CellKind::Plain {
            assert!(m.instances.iter().any(|i| i.cell == c.name), "the block places no {}", c.name);
        }
    }
}

// Proves (spec/inventory-status.toml): block.m1.
#[test]
fn a_code_one_step_off_fails() {
    let v = verilog();
    let hc = Project::builtin().header;
    let code = hc.stage_code;
    for other in [code.checked_sub(1), Some(code + 1)].into_iter().flatten().filter(|c| *c < 1 << hc.bits) {
        let bad = v.replace(&header_pins(code), &header_pins(other));
        assert_ne!(bad, v);
        let f = faults(&bad);
        assert!(!f.is_empty() && f.iter().all(|e| e.contains("the stated code")), "code {other}: {f:?}");
    }
    // a code pin on a signal net instead of a constant
    let h = Registry::builtin().cells.iter().find(|c| c.kind == CellKind::Header).unwrap();
    let first = format!(".{}(", h.inputs[0]);
    let i = v.find(&first).unwrap() + first.len();
    let j = i + v[i..].find(')').unwrap();
    let bad = format!("{}sa{}", &v[..i], &v[j..]);
    let f = faults(&bad);
    assert!(f.iter().any(|e| e.contains(&format!("{} is on sa", h.inputs[0]))), "{f:?}");
}

// Proves (spec/inventory-status.toml): block.m1.
#[test]
fn a_starved_supply_that_is_not_its_own_net_fails() {
    let v = verilog();
    let cases = [
        // one stage fed from another net
        ("stage-off", v.replacen("(.A(m1), .Y(m2), .VSTARVE(vstarve))", "(.A(m1), .Y(m2), .VSTARVE(sa))", 1), "no header's output"),
        // a plain pin on the starved supply
        ("plain-pin", v.replacen("inv_x1 r0 (.A(m4)", "inv_x1 r0 (.A(vstarve)", 1), "only the header's output"),
        // the starved supply a port of the block
        ("port", v.replacen("module lucil_block (", "module lucil_block (vstarve, ", 1)
            .replacen("\n  output ", "\n  output vstarve, ", 1)
            .replace(", m4, vstarve;", ", m4;"), "not a net of its own"),
        // no header: the stages' supply is driven by nothing
        ("no-header", v.lines().filter(|l| !l.trim_start().starts_with("header ")).collect::<Vec<_>>().join("\n"), "no header's output"),
    ];
    for (tag, bad, want) in cases {
        assert_ne!(bad, v, "{tag}");
        let f = faults(&bad);
        assert!(f.iter().any(|e| e.contains(want)), "{tag}: {f:?}");
    }
}

/// `lucil block netlist` runs the judgement: a Verilog with the header's code one step off exits
/// 1 and writes no reference.
#[test]
fn the_netlist_command_refuses_a_wrong_code() {
    let d = lucil_testsupport::run_dir("block-starved-cli");
    let v = verilog();
    let code = Project::builtin().header.stage_code;
    let bad = v.replace(&header_pins(code), &header_pins(code + 1));
    let vp = d.join("bad.v");
    std::fs::write(&vp, bad).unwrap();
    let out = d.join("ref.spice");
    let s = |p: &std::path::Path| p.display().to_string();
    let cells: Vec<String> = lucil_block::taps::block_cells().iter().map(|c| root().join("labs").join(c).join(format!("{c}.spice"))).filter(|p| p.exists()).flat_map(|p| ["--cell-spice".to_string(), s(&p)]).collect();
    let mut args = vec!["block".to_string(), "netlist".to_string(), s(&vp)];
    args.extend(cells.clone());
    args.extend(["--out".to_string(), s(&out)]);
    assert_eq!(lucil_block::cli(&args).unwrap(), 1);
    assert!(!out.exists());
    // the block's own Verilog writes it
    args[2] = s(&root().join("flow/block/lucil_block.v"));
    assert_eq!(lucil_block::cli(&args).unwrap(), 0);
    assert!(std::fs::read_to_string(&out).unwrap().contains("vstarve"));
    let _ = std::fs::remove_dir_all(&d);
}
