use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("bigflip-symbol-{name}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn bigflip(command: &str, folder: &Path, args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_bigflip"))
        .arg(command)
        .args(args)
        .arg("--kits")
        .arg(project().join("kits"))
        .arg("--out")
        .arg(folder.join("build"))
        .output()
        .unwrap()
}

fn case(name: &str) -> String {
    project().join("tests/cases").join(name).display().to_string()
}

/// The ports of the .subckt line of a netlist.
fn subckt_ports(spice: &str) -> Vec<String> {
    let line = spice.lines().find(|l| l.starts_with(".subckt ")).expect("no .subckt line");
    line.split_whitespace().skip(2).map(str::to_string).collect()
}

/// The pin names of a symbol in file order, which is the order of xschem's @pinlist.
fn pin_names(symbol: &str) -> Vec<String> {
    symbol
        .lines()
        .filter(|l| l.starts_with("B 5 "))
        .map(|l| {
            let start = l.find("{name=").expect("pin without a name") + 6;
            l[start..].split([' ', '}']).next().unwrap().to_string()
        })
        .collect()
}

#[test]
fn symbol_pins_follow_the_subcircuit() {
    let runs = [
        ("bigflip_sky130_n1", "piezo_180p.toml", "1"),
        ("bigflip_sky130_n8", "piezo_180p.toml", "8"),
        ("bigflip_sky130_stack", "stack_9v.toml", "4"),
    ];
    for (instance, case_file, stages) in runs {
        let folder = scratch(instance);
        let options = ["--kit", "sky130", "--case", &case(case_file), "--stages", stages];
        for command in ["netlist", "symbol"] {
            let output = bigflip(command, &folder, &options);
            assert!(output.status.success(), "{command}: {}", String::from_utf8_lossy(&output.stderr));
        }
        let written = folder.join("build").join(instance);
        let spice = fs::read_to_string(written.join(format!("{instance}.spice"))).unwrap();
        let symbol = fs::read_to_string(written.join(format!("{instance}.sym"))).unwrap();
        assert_eq!(pin_names(&symbol), subckt_ports(&spice), "{instance}");
        fs::remove_dir_all(&folder).unwrap();
    }
}

#[test]
fn symbol_header_says_it_is_written_by_the_tool() {
    let folder = scratch("header");
    let options = ["--kit", "sky130", "--case", &case("piezo_180p.toml"), "--stages", "4"];
    let output = bigflip("symbol", &folder, &options);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let path = folder.join("build/bigflip_sky130_n4/bigflip_sky130_n4.sym");
    let text = fs::read_to_string(&path).unwrap();
    let mut lines = text.lines();
    assert_eq!(lines.next(), Some("v {xschem version=3.4.7 file_version=1.2"));
    let header = lines.next().unwrap();
    assert!(header.starts_with("* bigflip_sky130_n4: written by bigflip symbol"), "{header}");
    assert!(header.ends_with("do not edit."), "{header}");
    assert_eq!(lines.next(), Some("}"));

    // a second run gives the same bytes and leaves no temporary file
    let output = bigflip("symbol", &folder, &options);
    assert!(output.status.success());
    assert_eq!(fs::read_to_string(&path).unwrap(), text);
    let names: Vec<String> = fs::read_dir(path.parent().unwrap())
        .unwrap()
        .map(|e| e.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    assert_eq!(names, ["bigflip_sky130_n4.sym"]);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn symbol_refuses_bad_input_and_writes_nothing() {
    let folder = scratch("bad");
    let refused = |args: &[&str], names: &[&str]| {
        let output = bigflip("symbol", &folder, args);
        assert_eq!(output.status.code(), Some(2));
        let message = String::from_utf8_lossy(&output.stderr);
        assert_eq!(message.trim_end().lines().count(), 1, "{message}");
        for name in names {
            assert!(message.contains(name), "{name} not in: {message}");
        }
        assert!(!folder.join("build").exists(), "a refused run wrote files");
    };
    let piezo = case("piezo_180p.toml");
    refused(&["--kit", "nokit", "--case", &piezo, "--stages", "4"], &["nokit.toml", "sky130"]);
    refused(&["--kit", "sky130", "--case", &piezo, "--stages", "0"], &["--stages 0"]);
    refused(&["--kit", "sky130", "--case", &piezo, "--stages", "4", "--ck", "-1"], &["--ck -1"]);
    refused(&["--kit", "sky130", "--case", &piezo, "--stages", "4", "--leaves", "x"], &["unknown option --leaves"]);
    let missing = folder.join("missing.toml").display().to_string();
    refused(&["--kit", "sky130", "--case", &missing, "--stages", "4"], &["missing.toml"]);
    fs::remove_dir_all(&folder).unwrap();
}
