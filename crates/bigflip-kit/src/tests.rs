use super::*;
use std::path::PathBuf;

fn kits_dir() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../kits")
}

fn sky130_text() -> String {
    fs::read_to_string(kits_dir().join("sky130.toml")).unwrap()
}

fn parse_edit(from: &str, to: &str) -> Result<Kit, KitError> {
    let text = sky130_text();
    assert!(text.contains(from), "test edit does not apply: {from}");
    parse(&text.replacen(from, to, 1), Path::new("kits/sky130.toml"), "sky130")
}

fn expect_error(result: Result<Kit, KitError>, key: &str) -> KitError {
    let error = result.expect_err("the kit reader accepted a bad file");
    assert_eq!(error.key, key, "{error}");
    assert!(error.file.ends_with("sky130.toml"), "{error}");
    assert_eq!(error.to_string().lines().count(), 1);
    error
}

#[test]
fn sky130_loads() {
    let kit = load(&kits_dir(), "sky130").unwrap();
    assert_eq!(kit.signoff_kit, "sky130");
    assert_eq!(kit.leaf_format, LeafFormat::Magic);
    assert_eq!(kit.devices.nmos, "sky130_fd_pr__nfet_g5v0d10v5");
    assert_eq!(kit.limits.vrec_max_v, 3.5);
    assert_eq!(kit.switch.pass_nmos.fingers, 2);
    assert!(kit.parameters.iter().any(|(k, _)| k == "switch_pass_nmos_width_um"));
}

#[test]
fn unit_capacitance_by_hand() {
    // 50 um drawn plus 0.15 um edge bias: 50.15^2 um2 at 2.00 fF/um2 is 5.030 pF, so 36 units
    // give 181.1 pF; 50.055^2 um2 at 1.78 fF/um2 is 4.460 pF and 50.245^2 um2 at 2.23 fF/um2 is
    // 5.630 pF.
    let kit = load(&kits_dir(), "sky130").unwrap();
    let typ = kit.unit_capacitance_pf("typ").unwrap();
    assert!((typ - 5.030).abs() < 0.001, "{typ}");
    assert!((36.0 * typ - 181.1).abs() < 0.1);
    assert!((kit.unit_capacitance_pf("low").unwrap() - 4.460).abs() < 0.001);
    assert!((kit.unit_capacitance_pf("high").unwrap() - 5.630).abs() < 0.001);
    assert!(kit.unit_capacitance_pf("fast").is_none());
}

#[test]
fn vrec_max_derivation() {
    assert_eq!(vrec_max(4.5, 0.8, 0.2), 3.5);
    assert_eq!(vrec_max(3.0, 0.8, 0.2), 2.0);
    assert_eq!(vrec_max(4.5, 0.81, 0.2), 3.4);
}

#[test]
fn unknown_kit_names_the_file_and_the_choices() {
    let error = load(&kits_dir(), "nokit").unwrap_err();
    assert!(error.file.ends_with("nokit.toml"), "{error}");
    assert_eq!(error.key, "kit nokit");
    assert!(error.expected.contains("sky130"), "{error}");
}

#[test]
fn kit_name_with_a_path_is_refused() {
    let error = load(&kits_dir(), "../kits/sky130").unwrap_err();
    assert!(error.key.starts_with("kit "), "{error}");
}

#[test]
fn missing_key() {
    let error = expect_error(parse_edit("\nlength_um = 0.5\n", "\n"), "switch.length_um");
    assert!(error.expected.contains("missing"));
}

#[test]
fn missing_table() {
    expect_error(parse_edit("[ties]\ndistance_um = 5.0\n", "\n"), "ties.distance_um");
}

#[test]
fn wrong_type() {
    expect_error(parse_edit("pass_nmos_width_um = 5.0", "pass_nmos_width_um = \"5.0\""), "switch.pass_nmos_width_um");
    expect_error(parse_edit("pass_nmos_fingers = 2", "pass_nmos_fingers = 2.5"), "switch.pass_nmos_fingers");
    expect_error(parse_edit("nmos = \"sky130_fd_pr__nfet_g5v0d10v5\"", "nmos = 5"), "devices.nmos");
}

#[test]
fn garbled_toml() {
    let error = expect_error(parse_edit("[switch]", "[switch"), "file");
    assert!(error.expected.contains("TOML"));
}

#[test]
fn zero_and_negative_sizes() {
    expect_error(parse_edit("pass_nmos_width_um = 5.0", "pass_nmos_width_um = 0.0"), "switch.pass_nmos_width_um");
    expect_error(parse_edit("mim_side_um = 50.0", "mim_side_um = -50.0"), "unit.mim_side_um");
    expect_error(parse_edit("pass_pmos_fingers = 4", "pass_pmos_fingers = 0"), "switch.pass_pmos_fingers");
}

#[test]
fn gate_length_just_below_the_kit_minimum() {
    expect_error(parse_edit("\nlength_um = 0.5\n", "\nlength_um = 0.49\n"), "switch.length_um");
    expect_error(
        parse_edit("shift_pmos_length_um = 1.0", "shift_pmos_length_um = 0.49"),
        "switch.shift_pmos_length_um",
    );
    assert!(parse_edit("shift_pmos_length_um = 1.0", "shift_pmos_length_um = 0.5").is_ok());
}

#[test]
fn vrec_max_must_follow_its_derivation() {
    expect_error(parse_edit("vrec_max_v = 3.5", "vrec_max_v = 3.6"), "limits.vrec_max_v");
    expect_error(parse_edit("vrec_max_v = 3.5", "vrec_max_v = 3.4"), "limits.vrec_max_v");
    expect_error(parse_edit("diode_drop_cold_v = 0.8", "diode_drop_cold_v = 0.81"), "limits.vrec_max_v");
}

#[test]
fn supply_order() {
    expect_error(parse_edit("vdd_hv_min = 4.5", "vdd_hv_min = 5.1"), "supply.vdd_hv_typ");
    expect_error(parse_edit("vdd_lv_max = 1.98", "vdd_lv_max = 1.79"), "supply.vdd_lv_typ");
}

#[test]
fn density_order_in_both_directions() {
    expect_error(parse_edit("density_low_ff_um2 = 1.78", "density_low_ff_um2 = 2.01"), "capacitor.density_typ_ff_um2");
    expect_error(
        parse_edit("density_high_ff_um2 = 2.23", "density_high_ff_um2 = 1.99"),
        "capacitor.density_typ_ff_um2",
    );
}

#[test]
fn unknown_key_and_wrong_name() {
    expect_error(parse_edit("ring_width_um = 0.5", "ring_width_um = 0.5\nring_widht_um = 0.5"), "switch.ring_widht_um");
    expect_error(parse_edit("name = \"sky130\"", "name = \"other\""), "name");
    expect_error(parse_edit("leaf_format = \"magic\"", "leaf_format = \"gds\""), "leaf_format");
}

#[test]
fn parameters_follow_the_file() {
    let kit = parse_edit("pass_nmos_width_um = 5.0", "pass_nmos_width_um = 0.5").unwrap();
    assert!(kit.parameters.contains(&("switch_pass_nmos_width_um".to_string(), Value::Number(0.5))));
    assert_eq!(kit.switch.pass_nmos.width_um, 0.5);
}

#[test]
fn typical_drop_between_hot_and_cold_in_both_directions() {
    expect_error(parse_edit("diode_drop_typ_v = 0.47", "diode_drop_typ_v = 0.35"), "limits.diode_drop_typ_v");
    expect_error(parse_edit("diode_drop_typ_v = 0.47", "diode_drop_typ_v = 0.8"), "limits.diode_drop_typ_v");
    assert!(parse_edit("diode_drop_typ_v = 0.47", "diode_drop_typ_v = 0.351").is_ok());
}

#[test]
fn unit_pitch_just_over_the_plates() {
    // 50 um of MiM with 0.5 um of plate on each side
    expect_error(parse_edit("pitch_x_um = 53.5", "pitch_x_um = 51.0"), "unit.pitch_x_um");
    expect_error(parse_edit("pitch_y_um = 51.5", "pitch_y_um = 50.0"), "unit.pitch_y_um");
    assert!(parse_edit("pitch_y_um = 51.5", "pitch_y_um = 51.01").is_ok());
}

#[test]
fn layout_layers_in_order() {
    let kit = load(&kits_dir(), "sky130").unwrap();
    let layout = &kit.layout;
    assert_eq!(layout.metals.len(), 5);
    assert_eq!(layout.cuts.len(), 4);
    assert_eq!(layout.metals[2].lef_name, "met3");
    assert_eq!(layout.metals[2].drawing, GdsLayer { layer: 70, datatype: 20 });
    assert_eq!(layout.metals[4].pin, GdsLayer { layer: 72, datatype: 16 });
    assert_eq!(layout.cuts[3].layer, GdsLayer { layer: 71, datatype: 44 });
    assert_eq!(layout.boundary, GdsLayer { layer: 235, datatype: 4 });
}

#[test]
fn garbled_gds_layer_is_refused() {
    expect_error(parse_edit("met3 = \"70/20\"", "met3 = \"70\""), "layout.met3");
    expect_error(parse_edit("via2 = \"69/44\"", "via2 = \"69/x\""), "layout.via2");
    expect_error(
        parse_edit("lef_metals = \"met1 met2 met3 met4 met5\"", "lef_metals = \"met1 met2\""),
        "layout.lef_metals",
    );
}

#[test]
fn wiring_metals_by_name() {
    let sky130 = load(&kits_dir(), "sky130").unwrap().layout;
    assert_eq!((sky130.track_metal, sky130.bus_metal, sky130.plate_bus_metal), (2, 3, 4));
    assert_eq!((sky130.capacitor_top_metal, sky130.capacitor_bottom_metal), (3, 2));
    let sg13g2 = load(&kits_dir(), "sg13g2").unwrap().layout;
    assert_eq!(sg13g2.metals.len(), 6);
    assert_eq!(sg13g2.metals[5].lef_name, "TopMetal1");
    assert_eq!(sg13g2.cuts[4].layer, GdsLayer { layer: 125, datatype: 0 });
    assert_eq!((sg13g2.track_metal, sg13g2.bus_metal, sg13g2.plate_bus_metal), (3, 2, 4));
    assert_eq!((sg13g2.capacitor_top_metal, sg13g2.capacitor_bottom_metal), (5, 4));
}

#[test]
fn missing_or_garbled_wiring_metal() {
    let error = expect_error(parse_edit("plate_bus_metal = \"met5\"\n", ""), "layout.plate_bus_metal");
    assert!(error.expected.contains("missing"), "{error}");
    let error = expect_error(
        parse_edit("capacitor_top_metal = \"met4\"", "capacitor_top_metal = \"met6\""),
        "layout.capacitor_top_metal",
    );
    assert!(error.expected.contains("met1, met2, met3, met4, met5"), "{error}");
    expect_error(parse_edit("track_metal = \"met3\"", "track_metal = 3"), "layout.track_metal");
}

#[test]
fn wiring_metals_that_would_cross_are_refused() {
    expect_error(parse_edit("bus_metal = \"met4\"", "bus_metal = \"met3\""), "layout.bus_metal");
    expect_error(parse_edit("plate_bus_metal = \"met5\"", "plate_bus_metal = \"met4\""), "layout.plate_bus_metal");
    expect_error(
        parse_edit("capacitor_bottom_metal = \"met3\"", "capacitor_bottom_metal = \"met4\""),
        "layout.capacitor_bottom_metal",
    );
}

#[test]
fn slit_width_and_array_space_are_optional() {
    let sky130 = load(&kits_dir(), "sky130").unwrap().layout;
    assert_eq!(sky130.max_width_um, None);
    assert!(sky130.cuts.iter().all(|c| c.array_space_um.is_none()));
    let sg13g2 = load(&kits_dir(), "sg13g2").unwrap().layout;
    assert_eq!(sg13g2.max_width_um, Some(30.0));
    assert_eq!(sg13g2.cuts[2].array_space_um, Some(0.29));
    assert_eq!(sg13g2.cuts[4].array_space_um, None);
    let zero = "via3_enclosure_um = 0.09\nvia3_array_space_um = 0.0\n";
    expect_error(parse_edit("via3_enclosure_um = 0.09\n", zero), "layout.via3_array_space_um");
    let garbled = "boundary = \"235/4\"\nmax_width_um = \"wide\"\n";
    expect_error(parse_edit("boundary = \"235/4\"\n", garbled), "layout.max_width_um");
}

#[test]
fn sg13g2_loads() {
    let kit = load(&kits_dir(), "sg13g2").unwrap();
    assert_eq!(kit.signoff_kit, "ihp-sg13g2");
    assert_eq!(kit.leaf_format, LeafFormat::Klayout);
    assert_eq!(kit.devices.nmos, "sg13_hv_nmos");
    assert_eq!(kit.devices.netlist_length_unit, LengthUnit::Metre);
    assert_eq!(kit.devices.diode_parameters, DiodeParameters::Sides);
    assert_eq!(kit.limits.vrec_max_v, 2.0);
    assert_eq!(kit.ties.n_implant, None);
    assert_eq!(kit.ties.tap, kit.ties.diffusion);
    assert_eq!(kit.ties.p_implant, GdsLayer { layer: 14, datatype: 0 });
}

#[test]
fn lengths_in_the_kit_unit() {
    assert_eq!(LengthUnit::Micrometre.format(0.5), "0.5");
    assert_eq!(LengthUnit::Metre.format(0.45), "0.45u");
    assert_eq!(LengthUnit::Metre.format(10.0), "10u");
    let kit = load(&kits_dir(), "sky130").unwrap();
    assert_eq!(kit.devices.netlist_length_unit, LengthUnit::Micrometre);
    assert_eq!(kit.devices.diode_parameters, DiodeParameters::AreaPerimeter);
}

#[test]
fn unknown_length_unit_and_diode_parameters() {
    expect_error(
        parse_edit("netlist_length_unit = \"um\"", "netlist_length_unit = \"nm\""),
        "devices.netlist_length_unit",
    );
    expect_error(
        parse_edit("diode_parameters = \"area\"", "diode_parameters = \"perimeter\""),
        "devices.diode_parameters",
    );
    expect_error(parse_edit("netlist_length_unit = \"um\"\n", ""), "devices.netlist_length_unit");
}

#[test]
fn tie_layers() {
    let kit = load(&kits_dir(), "sky130").unwrap();
    assert_eq!(kit.ties.n_implant, Some(GdsLayer { layer: 93, datatype: 44 }));
    assert_eq!(kit.ties.tap, GdsLayer { layer: 65, datatype: 44 });
    assert!(parse_edit("n_implant = \"93/44\"", "n_implant = \"none\"").unwrap().ties.n_implant.is_none());
    let error = expect_error(parse_edit("n_implant = \"93/44\"", "n_implant = \"nsdm\""), "ties.n_implant");
    assert!(error.expected.contains("\"none\""), "{error}");
    expect_error(parse_edit("poly = \"66/20\"", "poly = 66"), "ties.poly");
    expect_error(parse_edit("nwell = \"64/20\"\n", ""), "ties.nwell");
}

const SKY130_FINGERS: &str =
    "pitch_y_um = 51.5\nfinger_metals = 2\nfinger_width_um = 0.14\nfinger_space_um = 0.14\nfinger_capacitance_pf = 1.0\n";

#[test]
fn fingers_are_optional() {
    let kit = load(&kits_dir(), "sky130").unwrap();
    assert!(kit.unit.fingers.is_none());
    assert!(!kit.parameters.iter().any(|(k, _)| k.starts_with("unit_finger")));
    let with = parse_edit("pitch_y_um = 51.5\n", SKY130_FINGERS).unwrap();
    let fingers = with.unit.fingers.as_ref().unwrap();
    assert_eq!((fingers.metals, fingers.width_um, fingers.space_um), (2, 0.14, 0.14));
    // the sizer counts them: 5.030 pF of MiM plus 1.0 pF of fingers
    assert!((with.unit_capacitance_pf("typ").unwrap() - 6.030).abs() < 0.001);
    assert!(with.parameters.contains(&("unit_finger_capacitance_pf".to_string(), Value::Number(1.0))));
}

#[test]
fn finger_field_value_is_optional() {
    let without = parse_edit("pitch_y_um = 51.5\n", SKY130_FINGERS).unwrap();
    assert!(without.unit_field_capacitance_pf("typ").is_none());
    let field = format!("{SKY130_FINGERS}finger_field_capacitance_pf = 0.5\n");
    let with = parse_edit("pitch_y_um = 51.5\n", &field).unwrap();
    assert!((with.unit_field_capacitance_pf("typ").unwrap() - 5.530).abs() < 0.001);
    assert!((with.unit_capacitance_pf("typ").unwrap() - 6.030).abs() < 0.001);
    let zero = field.replace("finger_field_capacitance_pf = 0.5", "finger_field_capacitance_pf = 0.0");
    expect_error(parse_edit("pitch_y_um = 51.5\n", &zero), "unit.finger_field_capacitance_pf");
    let alone = parse_edit("pitch_y_um = 51.5\n", "pitch_y_um = 51.5\nfinger_field_capacitance_pf = 0.5\n");
    assert!(alone.is_err());
}

#[test]
fn fingers_all_or_none() {
    let error = expect_error(
        parse_edit("pitch_y_um = 51.5\n", "pitch_y_um = 51.5\nfinger_width_um = 0.14\n"),
        "unit.finger_metals",
    );
    assert!(error.expected.contains("missing"), "{error}");
    let without_capacitance = SKY130_FINGERS.replace("finger_capacitance_pf = 1.0\n", "");
    expect_error(parse_edit("pitch_y_um = 51.5\n", &without_capacitance), "unit.finger_capacitance_pf");
    let zero = SKY130_FINGERS.replace("finger_capacitance_pf = 1.0", "finger_capacitance_pf = 0.0");
    expect_error(parse_edit("pitch_y_um = 51.5\n", &zero), "unit.finger_capacitance_pf");
}

#[test]
fn fingers_within_the_metals_and_their_minima() {
    let error = expect_error(
        parse_edit("pitch_y_um = 51.5\n", &SKY130_FINGERS.replace("finger_metals = 2", "finger_metals = 5")),
        "unit.finger_metals",
    );
    assert!(error.expected.contains("at most 4"), "{error}");
    // met3 is 0.3 um wide at least, so three finger metals of 0.14 um are refused
    let error = expect_error(
        parse_edit("pitch_y_um = 51.5\n", &SKY130_FINGERS.replace("finger_metals = 2", "finger_metals = 3")),
        "unit.finger_width_um",
    );
    assert!(error.expected.contains("layout.met3_width_um"), "{error}");
    expect_error(
        parse_edit("pitch_y_um = 51.5\n", &SKY130_FINGERS.replace("finger_space_um = 0.14", "finger_space_um = 0.13")),
        "unit.finger_space_um",
    );
}

#[test]
fn sg13g2_unit_counts_its_fingers() {
    // 30 um drawn plus 0.053 um edge bias: 30.053^2 um2 at 1.5 fF/um2 is 1.3548 pF; 30.059^2 um2
    // at 1.35 fF/um2 is 1.2198 pF and 30.048^2 um2 at 1.65 fF/um2 is 1.4898 pF. The fingers add
    // 10.61 pF at every corner.
    let kit = load(&kits_dir(), "sg13g2").unwrap();
    let fingers = kit.unit.fingers.as_ref().unwrap();
    assert_eq!((fingers.metals, fingers.width_um, fingers.space_um), (4, 0.2, 0.21));
    assert!((kit.unit_capacitance_pf("typ").unwrap() - 11.9648).abs() < 0.0001);
    assert!((kit.unit_capacitance_pf("low").unwrap() - 11.8298).abs() < 0.0001);
    assert!((kit.unit_capacitance_pf("high").unwrap() - 12.0998).abs() < 0.0001);
    assert!(kit.capacitor.rating_source.contains("2.12 MIM Capacitor"));
}
