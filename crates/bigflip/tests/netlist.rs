use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("bigflip-netlist-{name}-{}", std::process::id()));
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

fn piezo() -> String {
    project().join("tests/cases/piezo_180p.toml").display().to_string()
}

fn assert_refused(output: &Output, folder: &Path, names: &[&str]) {
    assert_eq!(output.status.code(), Some(2));
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(message.trim_end().lines().count(), 1, "{message}");
    for name in names {
        assert!(message.contains(name), "{name} not in: {message}");
    }
    assert!(!folder.join("build").exists(), "a refused run wrote files");
}

#[test]
fn netlist_of_the_first_instance() {
    let folder = scratch("n4");
    let output = bigflip("netlist", &folder, &["--kit", "sky130", "--case", &piezo(), "--stages", "4"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = fs::read_to_string(folder.join("build/bigflip_sky130_n4/bigflip_sky130_n4.spice")).unwrap();
    assert!(text.starts_with("* bigflip_sky130_n4: written by bigflip netlist"));
    assert!(text.contains(".include ../cells/sky130/bf_switch.spice\n"));
    assert_eq!(text.lines().filter(|l| l.ends_with(" bf_mim_unit")).count(), 144);
    assert_eq!(text.lines().filter(|l| l.ends_with(" bf_switch")).count(), 10);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn signal_nets_beside_the_netlist() {
    let folder = scratch("signal");
    let output = bigflip("netlist", &folder, &["--kit", "sky130", "--case", &piezo(), "--stages", "4"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let instance = folder.join("build/bigflip_sky130_n4");
    let list = fs::read_to_string(instance.join("signal_nets.txt")).unwrap();
    let mut lines = list.lines();
    assert!(lines.next().unwrap().starts_with("# bigflip_sky130_n4: written by bigflip netlist"), "{list}");
    let listed: Vec<&str> = lines.collect();
    assert_eq!(listed, ["VP", "VN", "VREC", "PLATE1", "PLATE2", "PLATE3", "PLATE4"]);

    // nets of the subcircuit, comments left out
    let spice = fs::read_to_string(instance.join("bigflip_sky130_n4.spice")).unwrap();
    let body: Vec<&str> = spice
        .lines()
        .skip_while(|l| !l.starts_with(".subckt "))
        .take_while(|l| !l.starts_with(".ends"))
        .filter(|l| !l.starts_with('*'))
        .flat_map(str::split_whitespace)
        .collect();
    for net in listed {
        assert!(body.contains(&net), "{net} is not in the subcircuit");
    }
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn netlist_refuses_bad_input_and_writes_nothing() {
    let folder = scratch("bad");
    let output = bigflip("netlist", &folder, &["--kit", "nokit", "--case", &piezo(), "--stages", "4"]);
    assert_refused(&output, &folder, &["nokit.toml", "sky130"]);
    let output = bigflip("netlist", &folder, &["--kit", "sky130", "--case", &piezo(), "--stages", "0"]);
    assert_refused(&output, &folder, &["--stages 0"]);
    let missing = folder.join("missing.toml").display().to_string();
    let output = bigflip("netlist", &folder, &["--kit", "sky130", "--case", &missing, "--stages", "4"]);
    assert_refused(&output, &folder, &["missing.toml"]);
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn tile_without_leaf_cells_writes_nothing() {
    let folder = scratch("tile");
    let leaves = folder.join("no-leaves").display().to_string();
    let output =
        bigflip("tile", &folder, &["--kit", "sky130", "--case", &piezo(), "--stages", "4", "--leaves", &leaves]);
    assert_refused(&output, &folder, &["bf_mim_unit.gds", "cannot read GDS"]);
    fs::remove_dir_all(&folder).unwrap();
}
