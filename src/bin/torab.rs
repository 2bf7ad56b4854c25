// Torab command line

use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: torab build [--record FILE] [--out DIR]";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
        _ => {
            eprintln!("{USAGE}");
            ExitCode::from(2)
        }
    }
}

fn build(args: &[String]) -> ExitCode {
    let mut record = PathBuf::from("designs/acbc.toml");
    let mut out = PathBuf::from("build");
    let mut iter = args.iter();
    while let Some(arg) = iter.next() {
        let value = iter.next();
        match (arg.as_str(), value) {
            ("--record", Some(v)) => record = PathBuf::from(v),
            ("--out", Some(v)) => out = PathBuf::from(v),
            _ => {
                eprintln!("{USAGE}");
                return ExitCode::from(2);
            }
        }
    }

    match torab::build::build(&record, &out) {
        Ok(views) => {
            for view in views {
                println!(
                    "built {}: spice {} B, lef {} B, gds {} B",
                    view.name,
                    view.spice.len(),
                    view.lef.len(),
                    view.gds.len()
                );
            }
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("torab build: {e}");
            ExitCode::FAILURE
        }
    }
}
