mod case;
mod leaves;
mod output;
mod size;

use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: bigflip params --kit KIT [--kits DIR] [--out DIR]\n       \
bigflip size --kit KIT --case FILE --stages N [--ck PF] [--kits DIR] [--out DIR]";

#[derive(Default)]
struct Options {
    kit: Option<String>,
    kits: Option<PathBuf>,
    out: Option<PathBuf>,
    case: Option<PathBuf>,
    stages: Option<String>,
    ck: Option<String>,
}

fn parse_options(args: &[String], allowed: &[&str]) -> Result<Options, String> {
    let mut options = Options::default();
    let mut rest = args.iter();
    while let Some(flag) = rest.next() {
        if !allowed.contains(&flag.as_str()) {
            return Err(format!("unknown option {flag}"));
        }
        let value = rest.next().cloned().ok_or_else(|| format!("{flag} needs a value"))?;
        match flag.as_str() {
            "--kit" => options.kit = Some(value),
            "--kits" => options.kits = Some(PathBuf::from(value)),
            "--out" => options.out = Some(PathBuf::from(value)),
            "--case" => options.case = Some(PathBuf::from(value)),
            "--stages" => options.stages = Some(value),
            _ => options.ck = Some(value),
        }
    }
    Ok(options)
}

fn load_kit(options: &Options) -> Result<bigflip_kit::Kit, String> {
    let name = options.kit.as_deref().ok_or("--kit is required")?;
    let kits = options.kits.clone().unwrap_or_else(|| PathBuf::from("kits"));
    bigflip_kit::load(&kits, name).map_err(|e| e.to_string())
}

fn params(options: &Options) -> Result<(), String> {
    let kit = load_kit(options)?;
    let out = options.out.clone().unwrap_or_else(|| PathBuf::from("build"));

    let folder = out.join("params");
    output::write_atomic(&folder.join(format!("{}.tcl", kit.name)), &leaves::tcl_parameters(&kit))?;
    output::write_atomic(&folder.join(format!("{}.json", kit.name)), &leaves::json_parameters(&kit))?;

    let cells = out.join("cells").join(&kit.name);
    for (cell, text) in leaves::schematics(&kit) {
        output::write_atomic(&cells.join(format!("{cell}.spice")), &text)?;
    }
    Ok(())
}

fn size(options: &Options) -> Result<(), String> {
    let kit = load_kit(options)?;
    let case_path = options.case.as_ref().ok_or("--case is required")?;
    let case = case::load(case_path)?;

    let stages = options.stages.as_deref().ok_or("--stages is required")?;
    let stages: u32 = match stages.parse::<i64>() {
        Ok(n) if (1..=64).contains(&n) => n as u32,
        _ => return Err(format!("--stages {stages}: expected a whole number from 1 to 64")),
    };
    let ck = match options.ck.as_deref() {
        None => None,
        Some(text) => match text.parse::<f64>() {
            Ok(pf) if pf.is_finite() && pf > 0.0 => Some(pf * 1e-12),
            _ => return Err(format!("--ck {text}: expected a capacitance in pF above zero")),
        },
    };

    let sizing = size::size(&kit, &case, stages, ck)?;
    let out = options.out.clone().unwrap_or_else(|| PathBuf::from("build"));
    output::write_atomic(&out.join(&sizing.instance).join("sizing.json"), &sizing.json())?;
    print!("{}", sizing.table());
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("params") => parse_options(&args[1..], &["--kit", "--kits", "--out"]).and_then(|o| params(&o)),
        Some("size") => parse_options(&args[1..], &["--kit", "--kits", "--out", "--case", "--stages", "--ck"])
            .and_then(|o| size(&o)),
        Some("help") | Some("--help") | Some("-h") => {
            println!("{USAGE}");
            return ExitCode::SUCCESS;
        }
        Some(other) => Err(format!("unknown command {other} (bigflip help lists the commands)")),
        None => Err("no command (bigflip help lists the commands)".to_string()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("bigflip: {message}");
            ExitCode::from(2)
        }
    }
}
