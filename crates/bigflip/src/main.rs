mod leaves;
mod output;

use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: bigflip params --kit KIT [--kits DIR] [--out DIR]";

struct Options {
    kit: Option<String>,
    kits: PathBuf,
    out: PathBuf,
}

fn parse_options(args: &[String]) -> Result<Options, String> {
    let mut options = Options { kit: None, kits: PathBuf::from("kits"), out: PathBuf::from("build") };
    let mut rest = args.iter();
    while let Some(flag) = rest.next() {
        let mut value = || rest.next().cloned().ok_or_else(|| format!("{flag} needs a value; {USAGE}"));
        match flag.as_str() {
            "--kit" => options.kit = Some(value()?),
            "--kits" => options.kits = PathBuf::from(value()?),
            "--out" => options.out = PathBuf::from(value()?),
            other => return Err(format!("unknown option {other}; {USAGE}")),
        }
    }
    Ok(options)
}

fn params(options: &Options) -> Result<(), String> {
    let name = options.kit.as_deref().ok_or_else(|| format!("--kit is required; {USAGE}"))?;
    let kit = bigflip_kit::load(&options.kits, name).map_err(|e| e.to_string())?;

    let folder = options.out.join("params");
    output::write_atomic(&folder.join(format!("{name}.tcl")), &leaves::tcl_parameters(&kit))?;
    output::write_atomic(&folder.join(format!("{name}.json")), &leaves::json_parameters(&kit))?;

    let cells = options.out.join("cells").join(name);
    for (cell, text) in leaves::schematics(&kit) {
        output::write_atomic(&cells.join(format!("{cell}.spice")), &text)?;
    }
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("params") => parse_options(&args[1..]).and_then(|o| params(&o)),
        Some("help") | Some("--help") | Some("-h") => {
            println!("{USAGE}");
            return ExitCode::SUCCESS;
        }
        Some(other) => Err(format!("unknown command {other}; {USAGE}")),
        None => Err(USAGE.to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("bigflip: {message}");
            ExitCode::from(2)
        }
    }
}
