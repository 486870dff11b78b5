use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("bigflip-size-{name}-{}", std::process::id()));
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn size(folder: &Path, args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_bigflip"))
        .arg("size")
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

/// A copy of a committed case with one edit, written into the scratch folder under its own name.
fn edited_case(folder: &Path, name: &str, from: &str, to: &str) -> String {
    let text = fs::read_to_string(project().join("tests/cases").join(name)).unwrap();
    assert!(text.contains(from), "test edit does not apply: {from}");
    let path = folder.join(name);
    fs::write(&path, text.replacen(from, to, 1)).unwrap();
    path.display().to_string()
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
fn piezo_case_at_four_stages() {
    let folder = scratch("piezo");
    let output = size(&folder, &["--kit", "sky130", "--case", &case("piezo_180p.toml"), "--stages", "4"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let table = String::from_utf8_lossy(&output.stdout);
    assert!(table.lines().any(|l| l.trim_start().starts_with("eta_F") && l.trim_end().ends_with(" 0.667")), "{table}");

    let json = fs::read_to_string(folder.join("build/bigflip_sky130_n4/sizing.json")).unwrap();
    for row in [
        "\"stages\": 4,",
        "\"units_per_capacitor\": 36,",
        "\"units_in_series\": 1,",
        "\"switch_cells\": 10,",
        "\"eta_f\": 0.666667,",
        "\"source_current_na\": 339.2920,",
        "\"half_period_charge_pc\": 720.0000,",
        "\"bias_flip_maximum\": {\"vrec_v\": 3.5000, \"power_nw\": 505.8900, \"bound_limited\": true},",
        "\"fbr_maximum\": {\"vrec_v\": 0.5300, \"power_nw\": 30.3372, \"bound_limited\": false},",
        "\"steady_state_fractions\": [0.666667, 0.500000, 0.333333, 0.166667],",
        "\"bank_area_um2\": 396756.0",
    ] {
        assert!(json.contains(row), "{row} not in {json}");
    }
    assert!(!json.contains("field"), "{json}");
}

#[test]
fn finger_field_value_beside_the_extracted_one() {
    let folder = scratch("field");
    let output = size(&folder, &["--kit", "sg13g2", "--case", &case("piezo_180p.toml"), "--stages", "4"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let json = fs::read_to_string(folder.join("build/bigflip_sg13g2_n4/sizing.json")).unwrap();
    // 16 units of 1.355 pF of MIM and 5.76 pF of fingers make 113.8 pF, and
    // 4 x 113.84 / (180 + 5 x 113.84) = 0.6078
    for row in [
        "\"units_per_capacitor\": 16,",
        "\"realised_field_capacitance_pf\": {\"low\": 111.677, \"typ\": 113.836, \"high\": 115.996},",
        "\"eta_f_by_corner\": {\"low\": 0.672157, \"typ\": 0.673371, \"high\": 0.674562},",
        "\"eta_f_field_by_corner\": {\"low\": 0.604979, \"typ\": 0.607790, \"high\": 0.610521},",
        "\"steady_state_fractions_field\": [0.607790, 0.455843, 0.303895, 0.151948],",
    ] {
        assert!(json.contains(row), "{row} not in {json}");
    }
}

#[test]
fn same_inputs_give_the_same_bytes() {
    let folder = scratch("twice");
    let args = ["--kit", "sky130", "--case", &case("teng_b7_sky130.toml"), "--stages", "4"];
    assert!(size(&folder, &args).status.success());
    let path = folder.join("build/bigflip_sky130_n4/sizing.json");
    let first = fs::read(&path).unwrap();
    assert!(size(&folder, &args).status.success());
    assert_eq!(first, fs::read(&path).unwrap());
    let names: Vec<_> = fs::read_dir(path.parent().unwrap()).unwrap().map(|e| e.unwrap().file_name()).collect();
    assert_eq!(names, ["sizing.json"]);
}

#[test]
fn flying_capacitance_option() {
    let folder = scratch("ck");
    let args = ["--kit", "sky130", "--case", &case("piezo_180p.toml"), "--stages", "2", "--ck", "720"];
    assert!(size(&folder, &args).status.success());
    let json = fs::read_to_string(folder.join("build/bigflip_sky130_n2/sizing.json")).unwrap();
    // 2 x 720 / (180 + 3 x 720) = 0.615385, and 720 pF is 144 units of 5.030 pF (143.1 rounded up)
    assert!(json.contains("\"eta_f\": 0.615385,"), "{json}");
    assert!(json.contains("\"units_per_capacitor\": 144,"), "{json}");
}

#[test]
fn unknown_kit() {
    let folder = scratch("nokit");
    let output = size(&folder, &["--kit", "nokit", "--case", &case("piezo_180p.toml"), "--stages", "4"]);
    assert_refused(&output, &folder, &["nokit.toml", "kit nokit"]);
}

#[test]
fn stages_below_one_or_not_a_number() {
    for stages in ["0", "-1", "four", "2.5"] {
        let folder = scratch(&format!("stages{stages}"));
        let output = size(&folder, &["--kit", "sky130", "--case", &case("piezo_180p.toml"), "--stages", stages]);
        assert_refused(&output, &folder, &["--stages"]);
    }
}

#[test]
fn zero_or_negative_capacitance() {
    for ck in ["0", "-180", "nan"] {
        let folder = scratch(&format!("ck{ck}"));
        let output =
            size(&folder, &["--kit", "sky130", "--case", &case("piezo_180p.toml"), "--stages", "4", "--ck", ck]);
        assert_refused(&output, &folder, &["--ck"]);
    }
    for (from, to) in
        [("capacitance_pf = 180.0", "capacitance_pf = 0.0"), ("capacitance_pf = 180.0", "capacitance_pf = -180.0")]
    {
        let folder = scratch("cp");
        let path = edited_case(&folder, "piezo_180p.toml", from, to);
        let output = size(&folder, &["--kit", "sky130", "--case", &path, "--stages", "4"]);
        assert_refused(&output, &folder, &["piezo_180p.toml", "capacitance_pf"]);
    }
    let folder = scratch("bank");
    let path =
        edited_case(&folder, "teng_b7_sky130.toml", "flying_capacitance_pf = 180.0", "flying_capacitance_pf = 0");
    let output = size(&folder, &["--kit", "sky130", "--case", &path, "--stages", "4"]);
    assert_refused(&output, &folder, &["teng_b7_sky130.toml", "bank.flying_capacitance_pf"]);
}

#[test]
fn missing_and_garbled_case_files() {
    let folder = scratch("missing");
    let absent = folder.join("absent.toml").display().to_string();
    assert_refused(
        &size(&folder, &["--kit", "sky130", "--case", &absent, "--stages", "4"]),
        &folder,
        &["absent.toml", "file"],
    );

    let folder = scratch("garbled");
    let path = edited_case(&folder, "piezo_180p.toml", "[bank]", "[bank");
    assert_refused(
        &size(&folder, &["--kit", "sky130", "--case", &path, "--stages", "4"]),
        &folder,
        &["piezo_180p.toml", "TOML"],
    );

    let folder = scratch("nocase");
    let output = size(&folder, &["--kit", "sky130", "--stages", "4"]);
    assert_refused(&output, &folder, &["--case"]);
}

#[test]
fn voc_or_frequency_missing() {
    for (name, key) in [
        ("piezo_180p.toml", "voc_v = 2.0"),
        ("piezo_180p.toml", "frequency_hz = 150.0"),
        ("teng_b7_sky130.toml", "voc_v = 0.4"),
    ] {
        let folder = scratch(&format!("missing{}", key.len()));
        let path = edited_case(&folder, name, &format!("{key}\n"), "");
        let output = size(&folder, &["--kit", "sky130", "--case", &path, "--stages", "4"]);
        let key_name = key.split(' ').next().unwrap();
        assert_refused(&output, &folder, &[name, key_name, "missing"]);
    }
}

#[test]
fn wrong_model_type_or_unknown_key() {
    let cases = [
        ("piezo_180p.toml", "model = \"piezo\"", "model = \"inductive\"", "model"),
        ("piezo_180p.toml", "voc_v = 2.0", "voc_v = \"2.0\"", "voc_v"),
        ("piezo_180p.toml", "voc_v = 2.0", "voc_v = 2.0\ncapacitance_ratio = 7.7", "capacitance_ratio"),
        ("teng_b7_sky130.toml", "capacitance_ratio = 7.7", "capacitance_ratio = 1.0", "capacitance_ratio"),
        ("piezo_180p.toml", "name = \"piezo_180p\"", "name = \"piezo_200p\"", "name"),
    ];
    for (index, (name, from, to, key)) in cases.into_iter().enumerate() {
        let folder = scratch(&format!("wrong{index}"));
        let path = edited_case(&folder, name, from, to);
        let output = size(&folder, &["--kit", "sky130", "--case", &path, "--stages", "4"]);
        assert_refused(&output, &folder, &[name, key]);
    }
}

#[test]
fn nine_volts_across_a_capacitor_stack_two_units() {
    // ceil(9.0 / 5.0) = 2 elements of 2 x 180 pF in series: 360 / 5.030 pF rounds up to 72 units
    // an element, 362.16 pF. The midpoint carries 72 x 44.46 fF = 3.201 pF to the bottom net, so
    // the capacitor is 362.16 pF in series with 365.36 pF, 181.88 pF; at 4.4598 and 5.6298 pF a
    // unit it is 161.35 and 203.47 pF.
    let folder = scratch("stack");
    let output = size(&folder, &["--kit", "sky130", "--case", &case("stack_9v.toml"), "--stages", "4"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = fs::read_to_string(folder.join("build/bigflip_sky130_stack/sizing.json")).unwrap();
    for row in [
        "\"bank_alone\": true",
        "\"units_in_series\": 2",
        "\"units_per_element\": 72",
        "\"units_per_capacitor\": 144",
        "\"midpoint_v\": [4.5000]",
        "\"realised_capacitance_pf\": {\"low\": 161.349, \"typ\": 181.878, \"high\": 203.469}",
        "\"switch_cells\": 0",
    ] {
        assert!(text.contains(row), "{row} not in {text}");
    }
    fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn capacitor_voltage_zero_or_garbled() {
    let folder = scratch("stack-voltage");
    for (to, expected) in [("0.0", "a number above zero"), ("\"9 V\"", "a number")] {
        let edited =
            edited_case(&folder, "stack_9v.toml", "capacitor_voltage_v = 9.0", &format!("capacitor_voltage_v = {to}"));
        let output = size(&folder, &["--kit", "sky130", "--case", &edited, "--stages", "4"]);
        assert_refused(&output, &folder, &["bank.capacitor_voltage_v", expected]);
    }
    fs::remove_dir_all(&folder).unwrap();
}
