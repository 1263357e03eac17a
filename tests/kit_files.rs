use std::collections::BTreeMap;
use std::path::PathBuf;

use dactyl_lattice::tech::{ALL_LAYERS, DECK_AREAS, DECK_RULES};

fn kit_file(relative: &str) -> String {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kits");
    let path = PathBuf::from(root).join("sky130A/libs.tech").join(relative);
    std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {}", path.display(), err))
}

/// Every layer we draw has the number that Magic's tech file gives its calma name.
#[test]
fn layers_match_magic_tech_file() {
    let tech = kit_file("magic/sky130A.tech");
    let mut calma = BTreeMap::new();
    for line in tech.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() == 4 && words[0] == "calma" {
            if let (Ok(layer), Ok(datatype)) = (words[2].parse::<i16>(), words[3].parse::<i16>()) {
                calma.insert(words[1].to_string(), (layer, datatype));
            }
        }
    }
    for layer in ALL_LAYERS {
        let found = calma.get(layer.name).unwrap_or_else(|| panic!("{} is not in the tech file", layer.name));
        assert_eq!(*found, (layer.layer, layer.datatype), "{}", layer.name);
    }
}

/// Values of the deck's messages, such as "m1.2 : min. m1 spacing : 0.14um", in nm or nm2.
fn deck_values() -> BTreeMap<String, i64> {
    let deck = kit_file("klayout/drc/sky130A_mr.drc");
    let mut values = BTreeMap::new();
    for line in deck.lines() {
        let Some(start) = line.find(".output(\"") else { continue };
        let rest = &line[start + 9..];
        let Some(end) = rest.find('"') else { continue };
        let rule = &rest[..end];
        let Some(colon) = rest.rfind(": ") else { continue };
        let tail = rest[colon + 2..].trim_end_matches(|c| c == ')' || c == '"' || c == ' ');
        let (number, scale) = if let Some(number) = tail.strip_suffix("um²") {
            (number, 1e6)
        } else if let Some(number) = tail.strip_suffix("um") {
            (number, 1e3)
        } else {
            continue;
        };
        if let Ok(value) = number.trim().parse::<f64>() {
            values.entry(rule.to_string()).or_insert((value * scale).round() as i64);
        }
    }
    values
}

#[test]
fn rules_match_klayout_deck() {
    let values = deck_values();
    for (rule, ours) in DECK_RULES.iter().chain(DECK_AREAS.iter()) {
        let kit = values.get(*rule).unwrap_or_else(|| panic!("{} is not stated in the deck", rule));
        assert_eq!(kit, ours, "{}", rule);
    }
}
