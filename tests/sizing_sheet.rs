//! The reference spreadsheet's two designs, cell by cell.

mod common;

use std::collections::BTreeMap;
use std::fs;

use dactyl_lattice::sizing::{read, size, Sized};

/// Our figure in the unit of the sheet's column.
fn figure(row: &Sized, column: &str) -> f64 {
    let device = |prefix: &str| column.strip_prefix(prefix).and_then(|index| index.parse::<usize>().ok());
    match column {
        "av_db" => row.av_db,
        "vcm_min" => row.vcm_min,
        "vcm_max" => row.vcm_max,
        "vout_min" => row.vout_min,
        "vout_max" => row.vout_max,
        "power_mw" => row.power * 1e3,
        "vos_3sigma_mv" => row.vos_3sigma * 1e3,
        "area_um2" => row.area,
        _ => match (device("r"), device("w"), device("l")) {
            (Some(index), _, _) => row.ratio[index - 1],
            (_, Some(index), _) => row.w[index - 1],
            (_, _, Some(index)) => row.l[index - 1],
            _ => panic!("sheet_expected.tsv: unknown column {}", column),
        },
    }
}

/// Half a unit of the last digit that the sheet prints.
fn tolerance(printed: &str) -> f64 {
    let decimals = printed.split_once('.').map_or(0, |(_, fraction)| fraction.len());
    0.5 * 10f64.powi(-(decimals as i32)) + 1e-9
}

/// tests:sizing:ITEM rows of signoff/pending, with their reasons.
fn listed() -> BTreeMap<String, String> {
    let pending = fs::read_to_string(common::root().join("signoff/pending")).expect("signoff/pending reads");
    pending
        .lines()
        .filter_map(|line| line.strip_prefix("tests:sizing:"))
        .map(|rest| {
            let (item, reason) = rest.split_once(char::is_whitespace).unwrap_or((rest, ""));
            (item.to_string(), reason.trim().to_string())
        })
        .collect()
}

#[test]
fn sheet_designs_cell_by_cell() {
    let fixtures = common::root().join("tests/fixtures/sizing");
    let (process, designs) = read(&fixtures.join("sheet.toml")).expect("sheet.toml reads");
    let expected = fs::read_to_string(fixtures.join("sheet_expected.tsv")).expect("sheet_expected.tsv reads");
    let mut lines = expected.lines().filter(|line| !line.starts_with('#'));
    let header: Vec<&str> = lines.next().expect("header").split('\t').collect();
    assert_eq!(header[0], "design");

    let listed = listed();
    let mut compared = 0;
    let mut misses = BTreeMap::new();
    for line in lines {
        let cells: Vec<&str> = line.split('\t').collect();
        assert_eq!(cells.len(), header.len(), "sheet_expected.tsv: short row {}", line);
        let design = designs.iter().find(|design| design.name == cells[0]).expect("design of the row");
        let row = size(&process, design).expect("design sizes");
        for (column, printed) in header.iter().zip(&cells).skip(1) {
            let sheet: f64 = printed.parse().unwrap_or_else(|_| panic!("sheet_expected.tsv: {} is not a number", printed));
            let ours = figure(&row, column);
            compared += 1;
            if (ours - sheet).abs() > tolerance(printed) {
                misses.insert(format!("design{}.{}", design.name, column), (ours, printed.to_string()));
            }
        }
    }
    assert_eq!(compared, 2 * 32, "every cell of both rows compared");

    let mut problems = Vec::new();
    for (item, (ours, sheet)) in &misses {
        match listed.get(item) {
            Some(_) => println!("listed miss tests:sizing:{}: method {:.4}, sheet {}", item, ours, sheet),
            None => problems.push(format!("{}: method {:.4}, sheet {}, not listed in signoff/pending", item, ours, sheet)),
        }
    }
    for item in listed.keys().filter(|item| item.starts_with("design") && !misses.contains_key(*item)) {
        problems.push(format!("{} is listed in signoff/pending but now matches the sheet", item));
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn sheet_upcox_cells_follow_one_thirty_thousandth() {
    let (process, designs) =
        read(&common::root().join("tests/cases/sizing/sheet_upcox_exact.toml")).expect("case reads");
    let first = size(&process, &designs[0]).unwrap();
    let second = size(&process, &designs[1]).unwrap();
    assert!((first.ratio[4] - 60.0).abs() < 0.05, "design 1 r5 {}", first.ratio[4]);
    assert!((second.ratio[2] - 120.0).abs() < 0.05, "design 2 r3 {}", second.ratio[2]);
    assert!((second.ratio[3] - 120.0).abs() < 0.05, "design 2 r4 {}", second.ratio[3]);
    assert!((second.ratio[4] - 240.0).abs() < 0.05, "design 2 r5 {}", second.ratio[4]);
    assert!((second.w[4] - 576.0).abs() < 0.5, "design 2 w5 {}", second.w[4]);
}
