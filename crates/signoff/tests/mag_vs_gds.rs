//! The .mag that lucil_geom writes loads in Magic with the same shapes as the GDS: Magic reads
//! each and writes GDS from it, and a KLayout XOR of the two is empty on every layer. A .mag
//! with a planted change gives a non-empty XOR on the changed layer, so the comparison can fail.

mod common;
use common::*;
use lucil_signoff::mag_vs_gds;

#[test]
fn mag_and_gds_give_the_same_shapes_in_magic() {
    let _g = lock();
    let d = run_dir("magvsgds");
    let cells = cells(&d);
    for c in lucil_cells::names() {
        let layers = mag_vs_gds(&cells.join(format!("{c}.mag")), &cells.join(format!("{c}.gds")), c, &d.join(c)).unwrap();
        assert!(layers.len() >= 5, "{c}: {layers:?}");
        for l in &layers {
            assert_eq!(l.xor, 0.0, "{c} layer {}: {l:?}", l.layer);
        }
        // The metal rails are there on both sides.
        let m1 = layers.iter().find(|l| l.layer == "68/20").unwrap();
        assert!(m1.area_a > 0.0 && m1.area_a == m1.area_b);
    }
    // A changed .mag differs on li1 (67/20) only.
    let mag = patched(&cells.join("inv_x1.mag"), "signoff-li1-gap-cut.patch", &d.join("case"));
    let layers = mag_vs_gds(&mag, &cells.join("inv_x1.gds"), "inv_x1", &d.join("case/cmp")).unwrap();
    let differ: Vec<&str> = layers.iter().filter(|l| l.xor != 0.0).map(|l| l.layer.as_str()).collect();
    assert_eq!(differ, ["67/20"], "{layers:?}");
}
