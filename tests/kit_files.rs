use std::collections::{BTreeMap, BTreeSet};
use std::path::PathBuf;

use dactyl_lattice::tech::{
    ALL_LAYERS, DECK_AREAS, DECK_RULES, FULL_DECK_RULES, HVI, HVNTM, LVID, LVID_GATE_ENCLOSURE, LVTN, MAGIC_NATIVE_RULES,
    NVT_BINS,
};

fn kit_path(relative: &str) -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must point at the kits");
    PathBuf::from(root).join("sky130A").join(relative)
}

fn kit_file(relative: &str) -> String {
    let path = kit_path("libs.tech").join(relative);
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

/// Values of a deck's messages, such as "m1.2 : min. m1 spacing : 0.14um", in nm or nm2.
fn deck_values(deck: &str) -> BTreeMap<String, i64> {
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

fn check_deck(deck: &str, rules: &[(&str, i64)]) {
    let values = deck_values(deck);
    for (rule, ours) in rules {
        let kit = values.get(*rule).unwrap_or_else(|| panic!("{} is not stated in the deck", rule));
        assert_eq!(kit, ours, "{}", rule);
    }
}

#[test]
fn rules_match_klayout_deck() {
    let rules: Vec<(&str, i64)> = DECK_RULES.iter().chain(DECK_AREAS.iter()).copied().collect();
    check_deck(&kit_file("klayout/drc/sky130A_mr.drc"), &rules);
}

/// The thick-oxide rules that only the full deck states.
#[test]
fn thick_oxide_rules_match_full_klayout_deck() {
    check_deck(&kit_file("klayout/drc/sky130A.lydrc"), &FULL_DECK_RULES);
}

#[test]
#[should_panic(expected = "hvdifftap.22 is not stated in the deck")]
fn a_deck_without_the_rule_fails() {
    check_deck("hvi.width(0.6, euclidian).output(\"hvi.1\", \"hvi.1 : min. hvi width : 0.6um\")", &FULL_DECK_RULES[3..4]);
}

// MAGIC'S RULES FOR THE NATIVE DEVICE
/// Statements of a section of Magic's tech file, continuation lines joined, comments left out.
fn statements(tech: &str, section: &str) -> Result<Vec<String>, String> {
    let mut inside = false;
    let mut found = false;
    let mut list = Vec::new();
    let mut current = String::new();
    for line in tech.lines() {
        let trimmed = line.trim();
        if !inside {
            if trimmed == section {
                inside = true;
                found = true;
            }
            continue;
        }
        if trimmed == "end" {
            break;
        }
        if trimmed.starts_with('#') {
            continue;
        }
        current.push(' ');
        current.push_str(trimmed.trim_end_matches('\\'));
        if !trimmed.ends_with('\\') {
            let words: Vec<&str> = current.split_whitespace().collect();
            if !words.is_empty() {
                list.push(words.join(" "));
            }
            current.clear();
        }
    }
    if !found {
        return Err(format!("no '{}' section", section));
    }
    Ok(list)
}

/// Magic's aliases, each expanded to the types it stands for.
fn aliases(tech: &str) -> Result<BTreeMap<String, Vec<String>>, String> {
    let mut table = BTreeMap::new();
    for statement in statements(tech, "aliases")? {
        let words: Vec<&str> = statement.split_whitespace().collect();
        if words.len() == 2 {
            table.insert(words[0].to_string(), words[1].split(',').map(str::to_string).collect::<Vec<_>>());
        }
    }
    Ok(table)
}

fn expands_to(aliases: &BTreeMap<String, Vec<String>>, word: &str, wanted: &str, depth: usize) -> bool {
    word.split(',').any(|name| {
        let name = name.trim_start_matches(|c| c == '~' || c == '(');
        let name = name.split(|c| c == '/' || c == ')').next().unwrap_or(name);
        name == wanted
            || (depth < 8
                && aliases.get(name).is_some_and(|list| list.iter().any(|item| expands_to(aliases, item, wanted, depth + 1))))
    })
}

/// The value of the drc statement whose message names `rule` in parentheses and whose layers
/// name `kind`: the first whole number after the keyword.
fn magic_rule(tech: &str, rule: &str, kind: &str) -> Result<i64, String> {
    let table = aliases(tech)?;
    let tag = format!("({})\"", rule);
    let mut values = BTreeSet::new();
    for statement in statements(tech, "drc")? {
        if !statement.contains(&tag) {
            continue;
        }
        let before_message = &statement[..statement.find('"').unwrap_or(statement.len())];
        let words: Vec<&str> = before_message.split_whitespace().collect();
        let Some(index) = words.iter().skip(1).position(|word| word.parse::<i64>().is_ok()) else { continue };
        if words[1..=index].iter().any(|word| expands_to(&table, word, kind, 0)) {
            values.insert(words[index + 1].parse::<i64>().unwrap());
        }
    }
    match values.len() {
        1 => Ok(*values.iter().next().unwrap()),
        0 => Err(format!("no drc statement for {} names {}", rule, kind)),
        _ => Err(format!("the drc statements for {} that name {} differ: {:?}", rule, kind, values)),
    }
}

#[test]
fn native_rules_match_magic_tech_file() {
    let tech = kit_file("magic/sky130A.tech");
    for (rule, kind, ours) in MAGIC_NATIVE_RULES {
        assert_eq!(magic_rule(&tech, rule, kind), Ok(ours), "{} for {}", rule, kind);
    }
}

#[test]
fn garbled_tech_file_gives_no_rule() {
    assert!(magic_rule("", "licon.11", "nnfet").is_err());
    let cut = "drc\n width nfet 150 \"width < %d (poly.1a)\"\nend\n";
    assert_eq!(magic_rule(cut, "licon.11", "nnfet"), Err("no 'aliases' section".to_string()));
    let tech = "aliases\n allx nnfet,mvnfet\nend\ndrc\n spacing ndc allx 55 touching_illegal \\\n \"gate < %d (licon.11)\"\nend\n";
    assert_eq!(magic_rule(tech, "licon.11", "nnfet"), Ok(55));
    assert!(magic_rule(tech, "licon.11", "pfet").is_err());
}

/// Magic reads a gate as nfet_03v3_nvt only under the layers that the native group draws.
#[test]
fn magic_reads_the_native_gate_from_our_layers() {
    let tech = kit_file("magic/sky130A.tech");
    let input = statements(&tech, "cifinput").expect("cifinput section");
    let recipe = |head: &str| -> String {
        let start = input.iter().position(|line| line.split_whitespace().collect::<Vec<_>>() == head.split_whitespace().collect::<Vec<_>>());
        let start = start.unwrap_or_else(|| panic!("no '{}' in cifinput", head));
        input[start + 1..].iter().take_while(|line| !line.starts_with("layer ") && !line.starts_with("templayer ")).cloned().collect::<Vec<_>>().join("\n")
    };
    let area = recipe("templayer mvnnfetarea DIFF,TAP,barediff");
    for needed in ["and POLY", "and NSDM", &format!("and {}", LVTN.name), &format!("and {},hvcheck", HVI.name)] {
        assert!(area.contains(needed), "mvnnfetarea lacks '{}':\n{}", needed, area);
    }
    assert!(recipe("layer nnfet mvnnfetarea").contains(&format!("and {}", LVID.name)));
}

/// Magic writes LVID as the native gate grown by our enclosure, and HVNTM over it.
#[test]
fn lvid_enclosure_is_magics_output() {
    let tech = kit_file("magic/sky130A.tech");
    let output = statements(&tech, "cifoutput").expect("cifoutput section");
    let lvid = output.iter().position(|line| *line == format!("layer {} nnfet", LVID.name)).expect("Magic writes LVID from nnfet");
    assert_eq!(output[lvid + 1], format!("grow {}", LVID_GATE_ENCLOSURE));
    let hvntm = output.iter().position(|line| *line == format!("layer {}", HVNTM.name)).expect("Magic writes HVNTM");
    assert!(output[hvntm + 1].starts_with("bloat-all") && output[hvntm + 1].contains("nnfet"), "{}", output[hvntm + 1]);
}

// MODEL BINS OF THE NATIVE DEVICE
/// The (W, L) in nm at the centre of every .model section's wmin to wmax and lmin to lmax.
fn model_bins(text: &str) -> Result<BTreeSet<(i64, i64)>, String> {
    let mut bins = BTreeSet::new();
    let sections: Vec<&str> = text.split(".model ").skip(1).collect();
    if sections.is_empty() {
        return Err("no .model section".to_string());
    }
    for section in sections {
        let name = section.split_whitespace().next().unwrap_or("?");
        let value = |key: &str| -> Result<f64, String> {
            let words: Vec<&str> = section.split_whitespace().collect();
            let at = words.iter().position(|word| *word == key).ok_or_else(|| format!("{}: no {}", name, key))?;
            if words.get(at + 1) != Some(&"=") {
                return Err(format!("{}: {} has no value", name, key));
            }
            words.get(at + 2).and_then(|word| word.parse::<f64>().ok()).ok_or_else(|| format!("{}: {} is no number", name, key))
        };
        let centre = |low: &str, high: &str| -> Result<i64, String> { Ok(((value(low)? + value(high)?) / 2.0 * 1e9).round() as i64) };
        bins.insert((centre("wmin", "wmax")?, centre("lmin", "lmax")?));
    }
    Ok(bins)
}

#[test]
fn native_bins_match_the_kits_model() {
    let path = kit_path("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_03v3_nvt.pm3.spice");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {}", path.display(), err));
    let kit = model_bins(&text).unwrap_or_else(|err| panic!("{}: {}", path.display(), err));
    let ours: BTreeSet<(i64, i64)> = NVT_BINS.iter().copied().collect();
    assert_eq!(ours.len(), NVT_BINS.len());
    assert_eq!(kit, ours);
}

#[test]
fn garbled_model_gives_no_bins() {
    assert!(model_bins("").is_err());
    assert!(model_bins(".model m.0 nmos\n+ lmin = 4.95e-07 lmax = 5.05e-07 wmin = 9.995e-06\n").unwrap_err().contains("no wmax"));
    assert!(model_bins(".model m.0 nmos\n+ lmin = 4.95e-07 lmax = 5.05e-07 wmin = x wmax = 1e-5\n").unwrap_err().contains("wmin is no number"));
    let one = ".model m.0 nmos\n+ lmin = 4.95e-07 lmax = 5.05e-07 wmin = 3.995e-06 wmax = 4.005e-6\n";
    assert_eq!(model_bins(one), Ok([(4000, 500)].into_iter().collect()));
}
