use std::path::PathBuf;
use std::process::{Command, Output};

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn case(name: &str) -> String {
    project().join("tests/cases").join(name).display().to_string()
}

fn power(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_bigflip"))
        .arg("power")
        .args(args)
        .arg("--kits")
        .arg(project().join("kits"))
        .output()
        .unwrap()
}

/// The run's `name = value` lines as numbers, in the order a piezoelectric case prints them.
fn printed(output: &Output) -> Vec<(String, f64)> {
    let figures = lines(output);
    let names: Vec<&str> = figures.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(names, ["power_nw", "maximum_vrec_v", "maximum_power_nw", "bound_limited"]);
    figures
}

fn lines(output: &Output) -> Vec<(String, f64)> {
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8_lossy(&output.stdout);
    let mut figures = Vec::new();
    for line in text.lines() {
        let (name, value) = line.split_once(" = ").unwrap_or_else(|| panic!("not name = value: {line}"));
        figures.push((name.to_string(), value.parse().unwrap_or_else(|_| panic!("not a number: {line}"))));
    }
    figures
}

fn figure(figures: &[(String, f64)], name: &str) -> f64 {
    figures.iter().find(|(n, _)| n == name).unwrap().1
}

fn assert_refused(output: &Output, names: &[&str]) {
    assert_eq!(output.status.code(), Some(2));
    let message = String::from_utf8_lossy(&output.stderr);
    assert_eq!(message.trim_end().lines().count(), 1, "{message}");
    for name in names {
        assert!(message.contains(name), "{name} not in: {message}");
    }
    assert!(!String::from_utf8_lossy(&output.stdout).contains("power_nw"), "a refused run printed power");
}

/// piezo_180p at a given point, with sky130's V_REC,max.
fn piezo(eta: &str, v_d: &str, v_rec: &str) -> Output {
    power(&["--kit", "sky130", "--case", &case("piezo_180p.toml"), "--eta", eta, "--diode-drop", v_d, "--vrec", v_rec])
}

#[test]
fn power_at_one_point_matches_the_hand_figure() {
    let figures = printed(&piezo("0.6713", "0.41", "3.0"));
    // 2 f Cp V (2 Voc - (V + V_D)(1 - eta)) with one diode drop, in nW
    let (f, cp, voc, v, v_d, eta) = (150.0, 180e-12, 2.0, 3.0, 0.41, 0.6713);
    let expected = 2.0 * f * cp * v * (2.0 * voc - (v + v_d) * (1.0 - eta)) * 1e9;
    let power = figure(&figures, "power_nw");
    assert!((power - expected).abs() < 1e-5, "{power} against {expected}");
}

#[test]
fn sky130_maximum_is_bound_limited_at_vrec_max() {
    let figures = printed(&piezo("0.6713", "0.41", "3.0"));
    // the free maximum, Voc / (1 - eta) - V_D / 2 = 5.88 V, lies above V_REC,max = 3.5 V
    let (f, cp, voc, v, v_d, eta) = (150.0, 180e-12, 2.0, 3.5, 0.41, 0.6713);
    let expected = 2.0 * f * cp * v * (2.0 * voc - (v + v_d) * (1.0 - eta)) * 1e9;
    assert_eq!(figure(&figures, "maximum_vrec_v"), 3.5);
    assert!((figure(&figures, "maximum_power_nw") - expected).abs() < 1e-5, "{figures:?}");
    assert_eq!(figure(&figures, "bound_limited"), 1.0);
}

#[test]
fn small_eta_maximum_lies_below_vrec_max() {
    let figures = printed(&piezo("0.1", "0.41", "1.0"));
    // Voc / (1 - eta) - V_D / 2 = 2 / 0.9 - 0.205 = 2.017222 V
    let (f, cp, voc, v_d, eta) = (150.0, 180e-12, 2.0, 0.41, 0.1);
    let v = voc / (1.0 - eta) - v_d / 2.0;
    let expected = 2.0 * f * cp * v * (2.0 * voc - (v + v_d) * (1.0 - eta)) * 1e9;
    assert!((figure(&figures, "maximum_vrec_v") - v).abs() < 1e-6, "{figures:?}");
    assert!((figure(&figures, "maximum_power_nw") - expected).abs() < 1e-5, "{figures:?}");
    assert_eq!(figure(&figures, "bound_limited"), 0.0);
}

#[test]
fn missing_option() {
    let piezo = case("piezo_180p.toml");
    let all = ["--kit", "sky130", "--case", &piezo, "--eta", "0.6", "--diode-drop", "0.41", "--vrec", "3.0"];
    for flag in ["--kit", "--case", "--eta", "--diode-drop", "--vrec"] {
        let at = all.iter().position(|a| *a == flag).unwrap();
        let args: Vec<&str> =
            all.iter().enumerate().filter(|(i, _)| *i != at && *i != at + 1).map(|(_, a)| *a).collect();
        assert_refused(&power(&args), &[flag, "required"]);
    }
}

#[test]
fn eta_not_in_zero_to_one() {
    for eta in ["1", "1.5", "-0.1", "nan", "inf", "most"] {
        assert_refused(&piezo(eta, "0.41", "3.0"), &["--eta", eta]);
    }
}

#[test]
fn diode_drop_negative_or_not_finite() {
    for v_d in ["-0.1", "nan", "inf", "half"] {
        assert_refused(&piezo("0.6", v_d, "3.0"), &["--diode-drop", v_d]);
    }
}

#[test]
fn vrec_zero_negative_or_not_finite() {
    for v_rec in ["0", "-3.0", "nan", "inf", "three"] {
        assert_refused(&piezo("0.6", "0.41", v_rec), &["--vrec", v_rec]);
    }
}

#[test]
fn unknown_kit() {
    let piezo = case("piezo_180p.toml");
    let output = power(&["--kit", "nokit", "--case", &piezo, "--eta", "0.6", "--diode-drop", "0.41", "--vrec", "3.0"]);
    assert_refused(&output, &["nokit.toml", "kit nokit"]);
}

#[test]
fn missing_case_file() {
    let absent = project().join("tests/cases/absent.toml").display().to_string();
    let output =
        power(&["--kit", "sky130", "--case", &absent, "--eta", "0.6", "--diode-drop", "0.41", "--vrec", "3.0"]);
    assert_refused(&output, &["absent.toml", "file"]);
}

/// teng_b7_sky130 at one point, with sky130's V_REC,max.
fn teng(extra: &[&str]) -> Output {
    let teng = case("teng_b7_sky130.toml");
    let mut args = vec!["--kit", "sky130", "--case", &teng];
    args.extend_from_slice(extra);
    power(&args)
}

#[test]
fn triboelectric_point_is_equation_3_with_the_drop() {
    let figures = lines(&teng(&["--stages", "4", "--diode-drop", "0.38", "--vrec", "1.4", "--ck", "181.1"]));
    let names: Vec<&str> = figures.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(
        names,
        [
            "power_nw",
            "eta_p",
            "eta_n",
            "before_flip_n_v",
            "plate1_v",
            "plate2_v",
            "plate3_v",
            "plate4_v",
            "validity_bound_v",
            "maximum_vrec_v",
            "maximum_power_nw",
            "bound_limited"
        ]
    );

    // f C_T,min V ((eta_P eta_N - 1)(V + V_D) + (eta_N + 1) V_OC) with V_OC = 2 Voc = 0.8 V, in nW
    let (f, c_min, v_oc, beta, v, v_d) = (150.0, 30e-12, 0.8, 7.7, 1.4, 0.38);
    let (eta_p, eta_n) = (figure(&figures, "eta_p"), figure(&figures, "eta_n"));
    let expected = f * c_min * v * ((eta_p * eta_n - 1.0) * (v + v_d) + (eta_n + 1.0) * v_oc) * 1e9;
    let power = figure(&figures, "power_nw");
    assert!((power - expected).abs() < 1e-4, "{power} against {expected}");

    // the flip at C_T,max starts from (eta_P (V + V_D) + V_OC) / beta
    let before = (eta_p * (v + v_d) + v_oc) / beta;
    assert!((figure(&figures, "before_flip_n_v") - before).abs() < 1e-5, "{figures:?}");
    assert!((figure(&figures, "validity_bound_v") - v_oc / (beta - 1.0)).abs() < 1e-6);
    assert!(figure(&figures, "plate1_v") > figure(&figures, "plate4_v"), "{figures:?}");
    assert_eq!(figure(&figures, "bound_limited"), 0.0);
}

#[test]
fn triboelectric_refuses_eta_and_piezo_refuses_stages() {
    let output = teng(&["--stages", "4", "--eta", "0.6", "--diode-drop", "0.38", "--vrec", "1.4"]);
    assert_refused(&output, &["--eta", "teng_b7_sky130.toml"]);
    let piezo_case = case("piezo_180p.toml");
    for extra in [["--stages", "4"], ["--ck", "181.1"]] {
        let mut args =
            vec!["--kit", "sky130", "--case", &piezo_case, "--eta", "0.6", "--diode-drop", "0.41", "--vrec", "3.0"];
        args.extend_from_slice(&extra);
        assert_refused(&power(&args), &[extra[0], "--eta"]);
    }
}

#[test]
fn triboelectric_needs_stages() {
    assert_refused(&teng(&["--diode-drop", "0.38", "--vrec", "1.4"]), &["--stages", "required"]);
    assert_refused(&teng(&["--stages", "0", "--diode-drop", "0.38", "--vrec", "1.4"]), &["--stages", "0"]);
}

#[test]
fn triboelectric_below_the_validity_bound() {
    // V_OC / (beta - 1) = 0.8 / 6.7 = 0.1194 V
    assert_refused(&teng(&["--stages", "4", "--diode-drop", "0.38", "--vrec", "0.119"]), &["0.1194", "V_REC"]);
    let figures = lines(&teng(&["--stages", "4", "--diode-drop", "0.38", "--vrec", "0.12"]));
    assert!(figure(&figures, "power_nw").is_finite());
}
