use super::*;

fn plan(stages: u32) -> Plan {
    Plan {
        instance: format!("bigflip_sky130_n{stages}"),
        kit: "sky130".into(),
        stages,
        units_per_capacitor: 36,
        units_in_series: 1,
        bank_alone: false,
    }
}

fn bank() -> Plan {
    Plan {
        instance: "bigflip_sky130_stack".into(),
        kit: "sky130".into(),
        stages: 4,
        units_per_capacitor: 144,
        units_in_series: 2,
        bank_alone: true,
    }
}

fn find<'a>(circuit: &'a Circuit, name: &str) -> &'a Instance {
    circuit.instances.iter().find(|i| i.name == name).unwrap_or_else(|| panic!("no instance {name}"))
}

#[test]
fn ports_follow_the_port_table() {
    let names: Vec<String> = ports(4).into_iter().map(|p| p.name).collect();
    let expected = "VP VN VREC VSS VDD_HV VDD_LV PHI_P1 PHI_P2 PHI_P3 PHI_P4 PHI_N1 PHI_N2 PHI_N3 PHI_N4 PHI_0P PHI_0N";
    assert_eq!(names.join(" "), expected);
}

#[test]
fn instance_counts() {
    for stages in [1, 2, 4, 8] {
        let circuit = circuit(&plan(stages)).unwrap();
        let count = |cell: &str| circuit.instances.iter().filter(|i| i.cell.name == cell).count() as u32;
        assert_eq!(count("bf_mim_unit"), 36 * stages);
        assert_eq!(count("bf_switch"), 2 * stages + 2);
        assert_eq!(count("bf_fbr"), 1);
    }
}

#[test]
fn switches_join_what_the_sequence_needs() {
    let circuit = circuit(&plan(4)).unwrap();
    for k in 1..=4 {
        let sp = find(&circuit, &format!("XSP{k}"));
        assert_eq!(sp.net("A"), Some("VP"));
        assert_eq!(sp.net("B"), Some(plate(k).as_str()));
        assert_eq!(sp.net("PHI"), Some(format!("PHI_P{k}").as_str()));
        let sn = find(&circuit, &format!("XSN{k}"));
        assert_eq!(sn.net("A"), Some("VN"));
        assert_eq!(sn.net("B"), Some(plate(k).as_str()));
        assert_eq!(sn.net("PHI"), Some(format!("PHI_N{k}").as_str()));
    }
    let s0p = find(&circuit, "XS0P");
    assert_eq!((s0p.net("A"), s0p.net("B"), s0p.net("PHI")), (Some("VP"), Some("VSS"), Some("PHI_0P")));
    let s0n = find(&circuit, "XS0N");
    assert_eq!((s0n.net("A"), s0n.net("B"), s0n.net("PHI")), (Some("VN"), Some("VSS"), Some("PHI_0N")));
    let fbr = find(&circuit, "XFBR");
    assert_eq!(fbr.nets, ["VP", "VN", "VREC", "VSS"]);
}

#[test]
fn every_unit_of_a_capacitor_shares_its_plate() {
    let circuit = circuit(&plan(4)).unwrap();
    for instance in circuit.instances.iter().filter(|i| i.cell == MIM_UNIT) {
        let k: u32 = instance.name[2..].split('_').next().unwrap().parse().unwrap();
        assert_eq!(instance.nets, [plate(k), VSS.to_string()], "{}", instance.name);
    }
}

#[test]
fn every_phase_input_drives_one_switch_and_every_port_is_used() {
    let circuit = circuit(&plan(4)).unwrap();
    for port in &circuit.ports {
        let users = circuit.instances.iter().filter(|i| i.nets.contains(&port.name)).count();
        assert!(users >= 1, "{} is not connected", port.name);
        if port.direction == Direction::Input {
            assert_eq!(users, 1, "{}", port.name);
        }
    }
}

#[test]
fn signal_nets_are_terminals_output_and_plates() {
    let circuit = circuit(&plan(2)).unwrap();
    assert_eq!(circuit.signal_nets, ["VP", "VN", "VREC", "PLATE1", "PLATE2"]);
}

#[test]
fn signal_net_list_is_one_net_a_line_and_names_only_nets_of_the_circuit() {
    let circuit = circuit(&plan(2)).unwrap();
    let text = circuit.signal_net_list("bigflip_sky130_n2\nwritten by a test");
    assert_eq!(text, "# bigflip_sky130_n2\n# written by a test\nVP\nVN\nVREC\nPLATE1\nPLATE2\n");
    let nets = circuit.nets();
    for net in &circuit.signal_nets {
        assert!(nets.contains(net), "{net}");
    }
}

#[test]
fn bad_plans_are_refused() {
    assert!(circuit(&Plan { stages: 0, ..plan(4) }).is_err());
    assert!(circuit(&Plan { units_per_capacitor: 0, ..plan(4) }).is_err());
    let stacked = circuit(&Plan { units_in_series: 2, ..plan(4) }).unwrap_err();
    assert!(stacked.contains("units in series"), "{stacked}");
}

#[test]
fn spice_has_one_subcircuit_and_includes_the_leaves() {
    let text = circuit(&plan(1)).unwrap().spice("../cells/sky130", "bigflip_sky130_n1\nwritten by a test");
    assert_eq!(text.matches(".subckt").count(), 1);
    assert_eq!(text.matches(".ends bigflip_sky130_n1").count(), 1);
    assert!(text.contains(".subckt bigflip_sky130_n1 VP VN VREC VSS VDD_HV VDD_LV PHI_P1 PHI_N1 PHI_0P PHI_0N\n"));
    for cell in ["bf_mim_unit", "bf_switch", "bf_fbr"] {
        assert!(text.contains(&format!(".include ../cells/sky130/{cell}.spice\n")), "{cell}");
    }
    assert!(!text.contains("bf_mim_stack2"));
    assert!(text.contains("XSP1 VP PLATE1 PHI_P1 VDD_HV VDD_LV VSS bf_switch\n"));
    assert!(text.contains("XC1_36 PLATE1 VSS bf_mim_unit\n"));
    assert!(text.contains("* signal nets: VP VN VREC PLATE1\n"));
}

#[test]
fn stacked_bank_has_its_midpoints_on_ports() {
    let circuit = circuit(&bank()).unwrap();
    let ports: Vec<&str> = circuit.ports.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(ports, ["TOP1", "TOP2", "TOP3", "TOP4", "MID1", "MID2", "MID3", "MID4", "VSS"]);
    assert_eq!(circuit.instances.len(), 4 * 72);
    for instance in &circuit.instances {
        assert_eq!(instance.cell, MIM_STACK2);
        let k = &instance.name[2..3];
        assert_eq!(instance.nets, [format!("TOP{k}"), format!("MID{k}"), "VSS".to_string()], "{}", instance.name);
    }
    assert_eq!(circuit.cells(), [MIM_STACK2]);
}

#[test]
fn stacked_capacitors_only_as_a_bank_of_two_in_series() {
    let three = circuit(&Plan { units_in_series: 3, units_per_capacitor: 216, ..bank() }).unwrap_err();
    assert!(three.contains("3 units in series") && three.contains("bf_mim_stack2"), "{three}");
    let single = circuit(&Plan { units_in_series: 1, ..bank() }).unwrap_err();
    assert!(single.contains("1 units in series"), "{single}");
}

/// The pin records of a symbol in file order: name, dir and the middle of the pin box.
fn symbol_pins(text: &str) -> Vec<(String, String, (f64, f64))> {
    let mut pins = Vec::new();
    for line in text.lines().filter(|l| l.starts_with("B 5 ")) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let corner = |i: usize| fields[i].parse::<f64>().unwrap();
        let middle = ((corner(2) + corner(4)) / 2.0, (corner(3) + corner(5)) / 2.0);
        let attribute = |key: &str| {
            let found = fields.iter().find_map(|f| f.trim_start_matches('{').strip_prefix(key));
            found.unwrap().trim_end_matches('}').to_string()
        };
        pins.push((attribute("name="), attribute("dir="), middle));
    }
    pins
}

#[test]
fn symbol_pins_follow_the_port_list() {
    for circuit in [circuit(&plan(1)).unwrap(), circuit(&plan(8)).unwrap(), circuit(&bank()).unwrap()] {
        let pins = symbol_pins(&circuit.symbol("written by a test"));
        let names: Vec<&str> = pins.iter().map(|(name, _, _)| name.as_str()).collect();
        let ports: Vec<&str> = circuit.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ports, "{}", circuit.name);
        for ((name, dir, _), port) in pins.iter().zip(&circuit.ports) {
            let expected = if port.direction == Direction::Input { "in" } else { "inout" };
            assert_eq!(dir, expected, "{}: {name}", circuit.name);
        }
    }
}

#[test]
fn symbol_puts_each_kind_of_pin_on_its_side() {
    let pins = symbol_pins(&circuit(&plan(4)).unwrap().symbol("written by a test"));
    let at = |name: &str| pins.iter().find(|(n, _, _)| n == name).unwrap().2;
    let (vp, phi) = (at("VP"), at("PHI_P1"));
    assert!(vp.0 < phi.0);
    for name in ["VN", "VREC"] {
        assert_eq!(at(name).0, vp.0, "{name}");
    }
    for pin in pins.iter().filter(|(n, _, _)| n.starts_with("PHI_")) {
        assert_eq!(pin.2 .0, phi.0, "{}", pin.0);
    }
    let lowest_side = pins.iter().filter(|(n, _, _)| n.starts_with("PHI_")).map(|p| p.2 .1).fold(f64::MIN, f64::max);
    for supply in ["VDD_HV", "VDD_LV"] {
        assert!(at(supply).1 < vp.1 && at(supply).1 < phi.1, "{supply}");
        assert!(at(supply).0 > vp.0 && at(supply).0 < phi.0, "{supply}");
    }
    assert!(at("VSS").1 > lowest_side);

    let mut places: Vec<String> = pins.iter().map(|p| format!("{:?}", p.2)).collect();
    places.sort();
    places.dedup();
    assert_eq!(places.len(), pins.len(), "two pins share a place");
}

#[test]
fn symbol_is_written_as_xschem_writes_a_subcircuit_symbol() {
    let text = circuit(&plan(1)).unwrap().symbol("bigflip_sky130_n1\nwritten by a test");
    assert!(text.starts_with(
        "v {xschem version=3.4.7 file_version=1.2\n* bigflip_sky130_n1\n* written by a test\n}\nG {}\n\
         K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\
         spice_sym_def=\"* bigflip_sky130_n1: subcircuit from its extracted netlist or a corner card of its model\"\n}\n\
         V {}\nS {}\nE {}\n"
    ));
    let kinds: Vec<char> = text.lines().skip(13).map(|l| l.chars().next().unwrap()).collect();
    let mut grouped = kinds.clone();
    grouped.dedup();
    assert_eq!(grouped, ['L', 'B', 'T'], "records out of xschem's order");
    assert!(text.contains("T {VDD_HV} "));
    assert!(text.contains("T {@symname} ") && text.contains("T {@name} "));
    assert_eq!(text, circuit(&plan(1)).unwrap().symbol("bigflip_sky130_n1\nwritten by a test"));
}
