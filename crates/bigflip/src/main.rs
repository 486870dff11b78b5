mod case;
mod leaves;
mod output;
mod size;

use std::path::PathBuf;

use bigflip_kit::LeafFormat;
use std::process::ExitCode;

const USAGE: &str = "usage: bigflip params --kit KIT [--kits DIR] [--out DIR]\n       \
bigflip size --kit KIT --case FILE --stages N [--ck PF] [--kits DIR] [--out DIR]\n       \
bigflip netlist --kit KIT --case FILE --stages N [--ck PF] [--kits DIR] [--out DIR]\n       \
bigflip symbol --kit KIT --case FILE --stages N [--ck PF] [--kits DIR] [--out DIR]\n       \
bigflip tile --kit KIT --case FILE --stages N [--ck PF] [--kits DIR] [--out DIR] [--leaves DIR]\n       \
bigflip power --kit KIT --case PIEZO --eta ETA --diode-drop VD --vrec V [--kits DIR]\n       \
bigflip power --kit KIT --case TRIBOELECTRIC --stages N --diode-drop VD --vrec V [--ck PF] [--kits DIR]";

#[derive(Default)]
struct Options {
    kit: Option<String>,
    kits: Option<PathBuf>,
    out: Option<PathBuf>,
    case: Option<PathBuf>,
    stages: Option<String>,
    ck: Option<String>,
    leaves: Option<PathBuf>,
    eta: Option<String>,
    diode_drop: Option<String>,
    vrec: Option<String>,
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
            "--leaves" => options.leaves = Some(PathBuf::from(value)),
            "--eta" => options.eta = Some(value),
            "--diode-drop" => options.diode_drop = Some(value),
            "--vrec" => options.vrec = Some(value),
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
    match kit.leaf_format {
        LeafFormat::Magic => {
            output::write_atomic(&folder.join(format!("{}.tcl", kit.name)), &leaves::tcl_parameters(&kit))?
        }
        LeafFormat::Klayout => {
            output::write_atomic(&folder.join(format!("{}.py", kit.name)), &leaves::python_parameters(&kit))?
        }
    }
    output::write_atomic(&folder.join(format!("{}.json", kit.name)), &leaves::json_parameters(&kit))?;

    let cells = out.join("cells").join(&kit.name);
    for (cell, text) in leaves::schematics(&kit) {
        output::write_atomic(&cells.join(format!("{cell}.spice")), &text)?;
    }
    Ok(())
}

fn stages(options: &Options) -> Result<u32, String> {
    let stages = options.stages.as_deref().ok_or("--stages is required")?;
    match stages.parse::<i64>() {
        Ok(n) if (1..=64).contains(&n) => Ok(n as u32),
        _ => Err(format!("--stages {stages}: expected a whole number from 1 to 64")),
    }
}

fn flying_capacitance(options: &Options) -> Result<Option<f64>, String> {
    match options.ck.as_deref() {
        None => Ok(None),
        Some(text) => match text.parse::<f64>() {
            Ok(pf) if pf.is_finite() && pf > 0.0 => Ok(Some(pf * 1e-12)),
            _ => Err(format!("--ck {text}: expected a capacitance in pF above zero")),
        },
    }
}

fn sizing(options: &Options) -> Result<(bigflip_kit::Kit, size::Sizing), String> {
    let kit = load_kit(options)?;
    let case_path = options.case.as_ref().ok_or("--case is required")?;
    let case = case::load(case_path)?;

    let stages = stages(options)?;
    let ck = flying_capacitance(options)?;

    let sizing = size::size(&kit, &case, stages, ck)?;
    Ok((kit, sizing))
}

fn out_folder(options: &Options) -> PathBuf {
    options.out.clone().unwrap_or_else(|| PathBuf::from("build"))
}

fn size(options: &Options) -> Result<(), String> {
    let (_, sizing) = sizing(options)?;
    output::write_atomic(&out_folder(options).join(&sizing.instance).join("sizing.json"), &sizing.json())?;
    print!("{}", sizing.table());
    Ok(())
}

fn circuit(options: &Options) -> Result<(bigflip_kit::Kit, bigflip_netlist::Circuit), String> {
    let (kit, sizing) = sizing(options)?;
    let plan = bigflip_netlist::Plan {
        instance: sizing.instance.clone(),
        kit: kit.name.clone(),
        stages: sizing.stages,
        units_per_capacitor: sizing.stack.units(),
        units_in_series: sizing.stack.in_series,
        bank_alone: sizing.bank_alone,
    };
    let circuit = bigflip_netlist::circuit(&plan)?;
    Ok((kit, circuit))
}

fn netlist(options: &Options) -> Result<(), String> {
    let (kit, circuit) = circuit(options)?;
    let header = format!("{}: written by bigflip netlist from the kit file and the case; do not edit.", circuit.name);
    let spice = circuit.spice(&format!("../cells/{}", kit.name), &header);
    let list_header = format!(
        "{}: written by bigflip netlist; the nets that meet a pass-device junction or an upper diode.",
        circuit.name
    );
    let signal_nets = circuit.signal_net_list(&list_header);

    let folder = out_folder(options).join(&circuit.name);
    output::write_atomic(&folder.join(format!("{}.spice", circuit.name)), &spice)?;
    output::write_atomic(&folder.join("signal_nets.txt"), &signal_nets)
}

fn symbol(options: &Options) -> Result<(), String> {
    let (_, circuit) = circuit(options)?;
    let header = format!("{}: written by bigflip symbol from the kit file and the case; do not edit.", circuit.name);
    let folder = out_folder(options).join(&circuit.name);
    output::write_atomic(&folder.join(format!("{}.sym", circuit.name)), &circuit.symbol(&header))
}

fn tile(options: &Options) -> Result<(), String> {
    let start = std::time::Instant::now();
    let (kit, circuit) = circuit(options)?;
    let out = out_folder(options);
    let leaf_folder = options.leaves.clone().unwrap_or_else(|| out.join("cells").join(&kit.name));
    let mut leaves = Vec::new();
    for cell in circuit.cells() {
        let path = leaf_folder.join(format!("{}.gds", cell.name));
        leaves.push(bigflip_tile::read_leaf(&path, cell.name, &kit.layout)?);
    }
    let tile = bigflip_tile::tile(&circuit, &kit, &leaves)?;
    let gds = bigflip_tile::gds_bytes(&tile, &kit.layout)?;
    let lef = format!(
        "# {}: written by bigflip tile from the kit file and the leaf cells; do not edit.\n{}",
        circuit.name,
        bigflip_tile::lef_text(&tile, &kit.layout, &kit.layout.obstructed)?
    );

    // Both files are made before either is written, so a tiling error leaves neither.
    let folder = out.join(&circuit.name);
    output::write_atomic_bytes(&folder.join(format!("{}_top.gds", circuit.name)), &gds)?;
    output::write_atomic(&folder.join(format!("{}.lef", circuit.name)), &lef)?;
    println!(
        "bigflip tile: {}: {} leaf instances, {:.2} x {:.2} um = {:.0} um2, {:.3} s",
        circuit.name,
        tile.placements.len(),
        tile.width as f64 / 1000.0,
        tile.height as f64 / 1000.0,
        tile.area_um2(),
        start.elapsed().as_secs_f64()
    );
    Ok(())
}

fn number(flag: &str, value: &Option<String>, accept: fn(f64) -> bool, expected: &str) -> Result<f64, String> {
    let text = value.as_deref().ok_or_else(|| format!("{flag} is required"))?;
    match text.parse::<f64>() {
        Ok(x) if accept(x) => Ok(x),
        _ => Err(format!("{flag} {text}: expected {expected}")),
    }
}

fn power(options: &Options) -> Result<(), String> {
    let kit = load_kit(options)?;
    let case_path = options.case.as_ref().ok_or("--case is required")?;
    let case = case::load(case_path)?;
    let v_d =
        number("--diode-drop", &options.diode_drop, |x| x.is_finite() && x >= 0.0, "a voltage in V of zero or more")?;
    let v_rec = number("--vrec", &options.vrec, |x| x.is_finite() && x > 0.0, "a voltage in V above zero")?;
    let drops = bigflip_model::ACTIVE_LOW_SIDE_DROPS;
    let v_rec_max = kit.limits.vrec_max_v;

    match &case.transducer {
        case::Transducer::Piezo(source) => {
            for (flag, given) in [("--stages", &options.stages), ("--ck", &options.ck)] {
                if given.is_some() {
                    return Err(format!("{flag}: a piezoelectric case takes its flip efficiency from --eta"));
                }
            }
            let eta = number(
                "--eta",
                &options.eta,
                |x| (0.0..1.0).contains(&x),
                "a flip efficiency of at least 0 and below 1",
            )?;
            let power = bigflip_model::bias_flip_power(source, eta, v_rec, v_d, drops);
            let maximum = bigflip_model::bias_flip_maximum(source, eta, v_d, drops, v_rec_max)
                .map_err(|e| format!("bias-flip maximum: {e}"))?;
            println!("power_nw = {:.6}", power * 1e9);
            print_maximum(&maximum);
        }
        case::Transducer::Triboelectric(source) => {
            if options.eta.is_some() {
                return Err(format!(
                    "--eta: {} is triboelectric, whose flip efficiencies come from the settled cycle at --stages",
                    case_path.display()
                ));
            }
            let stages = stages(options)?;
            let ck = flying_capacitance(options)?.unwrap_or(case.flying_capacitance);
            let flips = bigflip_model::steady_state_flips(source, stages, ck, v_rec, v_d, drops)
                .map_err(|e| format!("{}: {e}", case_path.display()))?;
            let power = bigflip_model::sshi_power(source, flips.eta_p, flips.eta_n, v_rec, v_d, drops)
                .map_err(|e| format!("{}: {e}", case_path.display()))?;
            let best = bigflip_model::sshi_maximum(source, stages, ck, v_d, drops, v_rec_max)
                .map_err(|e| format!("triboelectric maximum: {e}"))?;
            println!("power_nw = {:.6}", power * 1e9);
            println!("eta_p = {:.6}", flips.eta_p);
            println!("eta_n = {:.6}", flips.eta_n);
            println!("before_flip_n_v = {:.6}", flips.before_n);
            for (k, plate) in flips.after_p.iter().enumerate() {
                println!("plate{}_v = {plate:.6}", k + 1);
            }
            println!("validity_bound_v = {:.6}", source.validity_bound());
            print_maximum(&best.maximum);
        }
    }
    Ok(())
}

fn print_maximum(maximum: &bigflip_model::Maximum) {
    println!("maximum_vrec_v = {:.6}", maximum.v_rec);
    println!("maximum_power_nw = {:.6}", maximum.power * 1e9);
    println!("bound_limited = {}", u8::from(maximum.bound_limited));
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("params") => parse_options(&args[1..], &["--kit", "--kits", "--out"]).and_then(|o| params(&o)),
        Some("size") => parse_options(&args[1..], &["--kit", "--kits", "--out", "--case", "--stages", "--ck"])
            .and_then(|o| size(&o)),
        Some("netlist") => parse_options(&args[1..], &["--kit", "--kits", "--out", "--case", "--stages", "--ck"])
            .and_then(|o| netlist(&o)),
        Some("symbol") => parse_options(&args[1..], &["--kit", "--kits", "--out", "--case", "--stages", "--ck"])
            .and_then(|o| symbol(&o)),
        Some("tile") => {
            parse_options(&args[1..], &["--kit", "--kits", "--out", "--case", "--stages", "--ck", "--leaves"])
                .and_then(|o| tile(&o))
        }
        Some("power") => parse_options(
            &args[1..],
            &["--kit", "--kits", "--case", "--eta", "--diode-drop", "--vrec", "--stages", "--ck"],
        )
        .and_then(|o| power(&o)),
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
