use std::path::{Path, PathBuf};
use std::process::ExitCode;

use dactyl_lattice::{blocks, compiler, description, sizing};

const USAGE: &str = "usage: lattice build [--cells FILE] [--out DIR]\n       lattice size FILE\n       lattice junctions DEVICE W L [FINGERS]";

fn junctions(arguments: &[String]) -> Result<String, String> {
    let (device, w, l, fingers) = match arguments {
        [device, w, l] => (device, w, l, "1"),
        [device, w, l, fingers] => (device, w, l, fingers.as_str()),
        _ => return Err(format!("junctions takes a device, W and L in um, and the fingers\n{}", USAGE)),
    };
    let junctions = description::segment("lattice junctions", device, w, l, fingers)?.junctions();
    let area = |nm2: i64| nm2 as f64 / 1e6;
    let length = |nm: i64| nm as f64 / 1e3;
    Ok(format!(
        "AD={} AS={} PD={} PS={}",
        area(junctions.drain_area),
        area(junctions.source_area),
        length(junctions.drain_perimeter),
        length(junctions.source_perimeter)
    ))
}

fn run(arguments: &[String]) -> Result<(), String> {
    let Some(command) = arguments.first() else {
        return Err(USAGE.to_string());
    };
    match command.as_str() {
        "build" => {
            let mut cells = PathBuf::from("cells/gallery.toml");
            let mut out = PathBuf::from("build");
            let mut rest = arguments[1..].iter();
            while let Some(flag) = rest.next() {
                let value = rest.next().ok_or_else(|| format!("{} needs a value\n{}", flag, USAGE))?;
                match flag.as_str() {
                    "--cells" => cells = PathBuf::from(value),
                    "--out" => out = PathBuf::from(value),
                    _ => return Err(format!("unknown option {}\n{}", flag, USAGE)),
                }
            }
            let source = std::fs::read_to_string(&cells).map_err(|err| format!("{}: cannot read: {}", cells.display(), err))?;
            if blocks::is_block(&source) {
                let block = blocks::build(&cells)?;
                blocks::write(&block, &out)?;
                println!("{}", block.top.cell.name);
                return Ok(());
            }
            let built = description::build(&cells)?;
            compiler::write_all(&built, &out)?;
            for item in &built {
                println!("{}", item.cell.name);
            }
            Ok(())
        }
        "size" => {
            let [file] = &arguments[1..] else {
                return Err(format!("size takes one design file\n{}", USAGE));
            };
            let (process, designs) = sizing::read(Path::new(file))?;
            let rows = designs
                .iter()
                .map(|design| sizing::size(&process, design))
                .collect::<Result<Vec<_>, _>>()
                .map_err(|error| format!("{}: {}", file, error))?;
            print!("{}", sizing::table(&rows));
            Ok(())
        }
        "junctions" => {
            println!("{}", junctions(&arguments[1..])?);
            Ok(())
        }
        "help" | "--help" | "-h" => {
            println!("{}", USAGE);
            Ok(())
        }
        other => Err(format!("unknown command {}\n{}", other, USAGE)),
    }
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("lattice: {}", message);
            ExitCode::FAILURE
        }
    }
}
