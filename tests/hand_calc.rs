use std::path::Path;

use dactyl_lattice::description;

/// The input pair of the gallery (cell 0): 8 x (6/2) per device, two rows of eight inside
/// a ring of dummies, so 4 rows by 10 columns of segments.
///
/// By hand, in nm, from the pattern and the pitch:
/// - segment diffusion 285 + 2000 + 285 = 2570, column pitch 2570 + 270 = 2840, so the
///   segments span x 0 to 9 * 2840 + 2570 = 28130
/// - device rows need four source and drain trunks (DA DB S VSS) and three gate trunks
///   (GA GB VSS), so a row is 1460 + 300 + 6520 + 20 + 1060 = 9360 tall, pitch 9560
/// - the lowest met1 is the VSS strap of the bottom dummy row, 1330 - 75 - 85 = 1170,
///   and the highest the VSS gate stub of the top one, 3 * 9560 + 8300 + 130 + 75 + 85 = 37270
/// - ring inside edge 350 beyond that, tap 290 wide, its p+ implant 125 beyond the tap:
///   y from 1170 - 765 = 405 to 37270 + 765 = 38035, x up to 28130 + 765 = 28895
/// - five signal spines left of the ring at -910 - 400 k; the S trunk ends 160 past the last
///   spine, at -910 - 1600 - 160 = -2670
/// - SIZE is (28895 + 2670) by (38035 - 405) = 31.565 by 37.63 um
#[test]
fn input_pair_matches_hand_calculation() {
    let gallery = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/gallery.toml");
    let built = description::build(&gallery).expect("gallery builds");
    let pair = &built[0];
    assert_eq!(pair.cell.name, "ccpair_nlvt_w6000_l2000_nf1_2x8");

    let bbox = pair.cell.bbox();
    assert_eq!((bbox.width(), bbox.height()), (31_565, 37_630));
    let lef = pair.cell.to_lef().to_string().unwrap();
    assert!(lef.contains("SIZE 31.565 BY 37.63 ;"), "{}", lef);

    let instances = |prefix: &str| {
        pair.netlist
            .lines()
            .filter(|line| line.starts_with(prefix))
            .map(|line| line.to_string())
            .collect::<Vec<_>>()
    };
    let device_a = instances("XA");
    let device_b = instances("XB");
    let dummies = instances("XD");
    assert_eq!((device_a.len(), device_b.len(), dummies.len()), (8, 8, 24));
    for line in device_a.iter().chain(&device_b).chain(&dummies) {
        assert!(line.contains("sky130_fd_pr__nfet_01v8_lvt W=6 L=2 nf=1"), "{}", line);
    }
    assert!(device_a.iter().all(|line| line.contains(" DA GA S VSS ")));
    assert!(device_b.iter().all(|line| line.contains(" DB GB S VSS ")));
    assert!(dummies.iter().all(|line| line.contains(" VSS VSS VSS VSS ")));
    assert!(pair.netlist.contains(".subckt ccpair_nlvt_w6000_l2000_nf1_2x8 DA GA DB GB S VSS\n"));
}
