use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("bigflip-params-{name}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(folder.join("kits")).unwrap();
    folder
}

fn run(folder: &Path, kit: &str) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_bigflip"))
        .args(["params", "--kit", kit, "--kits"])
        .arg(folder.join("kits"))
        .arg("--out")
        .arg(folder.join("build"))
        .output()
        .unwrap()
}

fn outputs(folder: &Path) -> Vec<(String, Vec<u8>)> {
    let mut files = Vec::new();
    let mut pending = vec![folder.join("build")];
    while let Some(dir) = pending.pop() {
        let Ok(entries) = fs::read_dir(&dir) else { continue };
        for entry in entries.flatten() {
            let path = entry.path();
            if path.is_dir() {
                pending.push(path);
            } else {
                files.push((path.strip_prefix(folder).unwrap().display().to_string(), fs::read(&path).unwrap()));
            }
        }
    }
    files.sort();
    files
}

fn with_kit(name: &str, text: &str) -> PathBuf {
    let folder = scratch(name);
    fs::write(folder.join("kits/sky130.toml"), text).unwrap();
    folder
}

fn sky130() -> String {
    fs::read_to_string(project().join("kits/sky130.toml")).unwrap()
}

fn assert_refused(output: &std::process::Output, folder: &Path, key: &str) {
    assert_eq!(output.status.code(), Some(2));
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(message.trim_end().lines().count(), 1, "{message}");
    assert!(message.contains("sky130.toml") || message.contains("nokit.toml"), "{message}");
    assert!(message.contains(key), "{message}");
    assert!(outputs(folder).is_empty(), "a refused run wrote files");
}

#[test]
fn writes_parameters_and_schematics_byte_for_byte_again() {
    let folder = with_kit("twice", &sky130());
    assert!(run(&folder, "sky130").status.success());
    let first = outputs(&folder);
    let names: Vec<&str> = first.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(
        names,
        [
            "build/cells/sky130/bf_fbr.spice",
            "build/cells/sky130/bf_mim_stack2.spice",
            "build/cells/sky130/bf_mim_unit.spice",
            "build/cells/sky130/bf_switch.spice",
            "build/params/sky130.json",
            "build/params/sky130.tcl",
        ]
    );
    assert!(run(&folder, "sky130").status.success());
    assert_eq!(first, outputs(&folder));
}

#[test]
fn one_number_changes_drawing_and_schematic_together() {
    let folder = with_kit("width", &sky130().replace("pass_nmos_width_um = 5.0", "pass_nmos_width_um = 0.5"));
    assert!(run(&folder, "sky130").status.success());
    let tcl = fs::read_to_string(folder.join("build/params/sky130.tcl")).unwrap();
    let spice = fs::read_to_string(folder.join("build/cells/sky130/bf_switch.spice")).unwrap();
    assert!(tcl.contains("set switch_pass_nmos_width_um 0.5\n"));
    assert!(spice.contains("XMP1 A GN B VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 m=2\n"), "{spice}");
}

#[test]
fn unit_and_diode_sides_reach_the_stack_and_the_bridge() {
    let text = sky130()
        .replace("mim_side_um = 50.0", "mim_side_um = 40.0")
        .replace("upper_diode_side_um = 10.0", "upper_diode_side_um = 8.0");
    let folder = with_kit("sides", &text);
    assert!(run(&folder, "sky130").status.success());
    let stack = fs::read_to_string(folder.join("build/cells/sky130/bf_mim_stack2.spice")).unwrap();
    let bridge = fs::read_to_string(folder.join("build/cells/sky130/bf_fbr.spice")).unwrap();
    assert!(stack.contains("XC1 TOP MID sky130_fd_pr__cap_mim_m3_1 w=40 l=40\n"), "{stack}");
    assert!(stack.contains("XC2 MID BOT sky130_fd_pr__cap_mim_m3_1 w=40 l=40\n"), "{stack}");
    assert!(bridge.contains("XD1 VSS VP sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40\n"), "{bridge}");
    assert!(bridge.contains("XD3 VP VREC sky130_fd_pr__diode_pw2nd_05v5 area=64 perim=32\n"), "{bridge}");
    assert!(bridge.contains("XD4 VN VREC sky130_fd_pr__diode_pw2nd_05v5 area=64 perim=32\n"), "{bridge}");
}

#[test]
fn unknown_kit() {
    let folder = with_kit("nokit", &sky130());
    assert_refused(&run(&folder, "nokit"), &folder, "kit nokit");
}

#[test]
fn garbled_kit_file() {
    let folder = with_kit("garbled", &sky130().replace("[switch]", "[switch"));
    assert_refused(&run(&folder, "sky130"), &folder, "TOML");
}

#[test]
fn missing_key_and_wrong_type() {
    let folder = with_kit("missing", &sky130().replace("ring_width_um = 0.5\n", ""));
    assert_refused(&run(&folder, "sky130"), &folder, "switch.ring_width_um");
    let folder = with_kit("type", &sky130().replace("pass_pmos_fingers = 4", "pass_pmos_fingers = \"4\""));
    assert_refused(&run(&folder, "sky130"), &folder, "switch.pass_pmos_fingers");
}

#[test]
fn missing_kit_option() {
    let output = Command::new(env!("CARGO_BIN_EXE_bigflip")).arg("params").output().unwrap();
    assert_eq!(output.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&output.stderr).contains("--kit"));
}

fn with_sg13g2(name: &str, text: &str) -> PathBuf {
    let folder = scratch(name);
    fs::write(folder.join("kits/sg13g2.toml"), text).unwrap();
    folder
}

fn sg13g2() -> String {
    fs::read_to_string(project().join("kits/sg13g2.toml")).unwrap()
}

#[test]
fn sg13g2_writes_a_python_module_and_schematics_in_metres() {
    let folder = with_sg13g2("sg13g2", &sg13g2());
    let output = run(&folder, "sg13g2");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let first = outputs(&folder);
    let names: Vec<&str> = first.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(
        names,
        [
            "build/cells/sg13g2/bf_fbr.spice",
            "build/cells/sg13g2/bf_mim_stack2.spice",
            "build/cells/sg13g2/bf_mim_unit.spice",
            "build/cells/sg13g2/bf_switch.spice",
            "build/params/sg13g2.json",
            "build/params/sg13g2.py",
        ]
    );
    let python = fs::read_to_string(folder.join("build/params/sg13g2.py")).unwrap();
    assert!(python.contains("kit = \"sg13g2\"\n"), "{python}");
    assert!(python.contains("switch_length_um = 0.45\n"), "{python}");
    assert!(python.contains("ties_n_implant = \"none\"\n"), "{python}");
    let switch = fs::read_to_string(folder.join("build/cells/sg13g2/bf_switch.spice")).unwrap();
    assert!(switch.contains(" sg13_hv_nmos w="), "{switch}");
    assert!(switch.lines().filter(|l| l.starts_with('X')).all(|l| l.contains("u l=") && l.contains("u")), "{switch}");
    let bridge = fs::read_to_string(folder.join("build/cells/sg13g2/bf_fbr.spice")).unwrap();
    assert!(bridge.contains("XD1 VSS VP dantenna w=10u l=10u\n"), "{bridge}");
    assert!(run(&folder, "sg13g2").status.success());
    assert_eq!(first, outputs(&folder));
}

#[test]
fn sg13g2_refusals_are_one_line() {
    for (name, text, key) in [
        ("sg13g2-garbled", sg13g2().replace("[switch]", "[switch"), "TOML"),
        ("sg13g2-missing", sg13g2().replace("n_implant = \"none\"\n", ""), "ties.n_implant"),
        (
            "sg13g2-unit",
            sg13g2().replace("netlist_length_unit = \"m\"", "netlist_length_unit = \"mm\""),
            "devices.netlist_length_unit",
        ),
    ] {
        let folder = with_sg13g2(name, &text);
        let output = run(&folder, "sg13g2");
        assert_eq!(output.status.code(), Some(2));
        let message = String::from_utf8_lossy(&output.stderr);
        assert_eq!(message.trim_end().lines().count(), 1, "{message}");
        assert!(message.contains("sg13g2.toml") && message.contains(key), "{message}");
        assert!(outputs(&folder).is_empty(), "a refused run wrote files");
    }
}
