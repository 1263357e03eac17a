use std::path::{Path, PathBuf};
use std::process::ExitCode;

use dactyl_lattice::{compiler, description, sizing};

const USAGE: &str = "usage: lattice build [--cells FILE] [--out DIR]\n       lattice size FILE";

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
