use bigflip_kit::{DiodeParameters, Kit, LengthUnit, Mos, Value};
use bigflip_netlist::{LeafCell, MIM_STACK2, MIM_UNIT, RECTIFIER, SWITCH};

pub const GENERATED: &str = "Written by bigflip params from the kit file; do not edit.";

/// The parameter file that the Magic leaf generators source.
pub fn tcl_parameters(kit: &Kit) -> String {
    let mut text = format!("# {GENERATED}\n");
    text.push_str(&format!("set kit {}\n", kit.name));
    for (name, value) in &kit.parameters {
        match value {
            Value::Number(x) => text.push_str(&format!("set {name} {x}\n")),
            Value::Count(n) => text.push_str(&format!("set {name} {n}\n")),
            Value::Text(s) => text.push_str(&format!("set {name} {{{s}}}\n")),
        }
    }
    text
}

/// The parameter module that the KLayout leaf generators import.
pub fn python_parameters(kit: &Kit) -> String {
    let mut text = format!("# {GENERATED}\n");
    text.push_str(&format!("kit = {}\n", python_string(&kit.name)));
    for (name, value) in &kit.parameters {
        match value {
            Value::Number(x) => text.push_str(&format!("{name} = {x:?}\n")),
            Value::Count(n) => text.push_str(&format!("{name} = {n}\n")),
            Value::Text(s) => text.push_str(&format!("{name} = {}\n", python_string(s))),
        }
    }
    text
}

fn python_string(text: &str) -> String {
    format!("\"{}\"", text.replace('\\', "\\\\").replace('"', "\\\""))
}

/// The same values for other Python readers.
pub fn json_parameters(kit: &Kit) -> String {
    let mut rows = vec![format!("  \"kit\": \"{}\"", kit.name)];
    for (name, value) in &kit.parameters {
        let text = match value {
            Value::Number(x) => format!("{x:?}"),
            Value::Count(n) => n.to_string(),
            Value::Text(s) => format!("\"{}\"", s.replace('\\', "\\\\").replace('"', "\\\"")),
        };
        rows.push(format!("  \"{name}\": {text}"));
    }
    format!("{{\n{}\n}}\n", rows.join(",\n"))
}

/// The subcircuit line of a leaf, with the ports the netlister connects.
fn subckt(cell: LeafCell) -> String {
    format!(".subckt {} {}\n", cell.name, cell.ports.join(" "))
}

fn mos_line(name: &str, nets: [&str; 4], model: &str, mos: &Mos, unit: LengthUnit) -> String {
    let mut line = format!(
        "X{name} {} {} {} {} {model} w={} l={}",
        nets[0],
        nets[1],
        nets[2],
        nets[3],
        unit.format(mos.width_um),
        unit.format(mos.length_um)
    );
    if mos.fingers > 1 {
        line.push_str(&format!(" m={}", mos.fingers));
    }
    line + "\n"
}

/// bf_switch: pass gate between A and B, input inverter on VDD_LV, cross-coupled level shifter
/// to VDD_HV, and two drivers for the complementary gates GN and GP.
pub fn switch_schematic(kit: &Kit) -> String {
    let n = &kit.devices.nmos;
    let p = &kit.devices.pmos;
    let s = &kit.switch;
    let unit = kit.devices.netlist_length_unit;
    let mut text = format!("* {GENERATED}\n{}", subckt(SWITCH));
    text += "* input inverter\n";
    text += &mos_line("MI1", ["PHIB", "PHI", "VSS", "VSS"], n, &s.input_nmos, unit);
    text += &mos_line("MI2", ["PHIB", "PHI", "VDD_LV", "VDD_LV"], p, &s.input_pmos, unit);
    text += "* level shifter\n";
    text += &mos_line("MS1", ["QB", "PHI", "VSS", "VSS"], n, &s.shift_nmos, unit);
    text += &mos_line("MS2", ["Q", "PHIB", "VSS", "VSS"], n, &s.shift_nmos, unit);
    text += &mos_line("MS3", ["QB", "Q", "VDD_HV", "VDD_HV"], p, &s.shift_pmos, unit);
    text += &mos_line("MS4", ["Q", "QB", "VDD_HV", "VDD_HV"], p, &s.shift_pmos, unit);
    text += "* gate drivers\n";
    text += &mos_line("MD1", ["GN", "QB", "VSS", "VSS"], n, &s.drive_nmos, unit);
    text += &mos_line("MD2", ["GN", "QB", "VDD_HV", "VDD_HV"], p, &s.drive_pmos, unit);
    text += &mos_line("MD3", ["GP", "Q", "VSS", "VSS"], n, &s.drive_nmos, unit);
    text += &mos_line("MD4", ["GP", "Q", "VDD_HV", "VDD_HV"], p, &s.drive_pmos, unit);
    text += "* pass gate\n";
    text += &mos_line("MP1", ["A", "GN", "B", "VSS"], n, &s.pass_nmos, unit);
    text += &mos_line("MP2", ["A", "GP", "B", "VDD_HV"], p, &s.pass_pmos, unit);
    text += ".ends bf_switch\n";
    text
}

/// bf_mim_unit: one square MIM capacitor, top plate first.
pub fn mim_unit_schematic(kit: &Kit) -> String {
    let side = kit.devices.netlist_length_unit.format(kit.unit.mim_side_um);
    format!(
        "* {GENERATED}\n{}XC1 TOP BOT {} w={side} l={side}\n.ends bf_mim_unit\n",
        subckt(MIM_UNIT),
        kit.devices.capacitor
    )
}

/// bf_mim_stack2: two units in series, the upper unit's bottom plate and the lower unit's top
/// plate joined at MID.
pub fn mim_stack2_schematic(kit: &Kit) -> String {
    let side = kit.devices.netlist_length_unit.format(kit.unit.mim_side_um);
    let model = &kit.devices.capacitor;
    format!(
        "* {GENERATED}\n{}\
         XC1 TOP MID {model} w={side} l={side}\n\
         XC2 MID BOT {model} w={side} l={side}\n\
         .ends bf_mim_stack2\n",
        subckt(MIM_STACK2)
    )
}

fn diode_line(name: &str, anode: &str, cathode: &str, kit: &Kit, side_um: f64) -> String {
    let model = &kit.devices.diode;
    match kit.devices.diode_parameters {
        DiodeParameters::AreaPerimeter => {
            format!("X{name} {anode} {cathode} {model} area={} perim={}\n", side_um * side_um, 4.0 * side_um)
        }
        DiodeParameters::Sides => {
            let side = kit.devices.netlist_length_unit.format(side_um);
            format!("X{name} {anode} {cathode} {model} w={side} l={side}\n")
        }
    }
}

/// bf_fbr: the passive full-bridge rectifier. The upper diodes' anodes are their isolated
/// p-wells, each over a deep n-well of its own on the same net.
pub fn rectifier_schematic(kit: &Kit) -> String {
    let r = &kit.rectifier;
    let mut text = format!("* {GENERATED}\n{}", subckt(RECTIFIER));
    text += "* lower diodes, from the substrate\n";
    text += &diode_line("D1", "VSS", "VP", kit, r.lower_diode_side_um);
    text += &diode_line("D2", "VSS", "VN", kit, r.lower_diode_side_um);
    text += "* upper diodes, in isolated p-wells\n";
    text += &diode_line("D3", "VP", "VREC", kit, r.upper_diode_side_um);
    text += &diode_line("D4", "VN", "VREC", kit, r.upper_diode_side_um);
    text += ".ends bf_fbr\n";
    text
}

/// Every leaf schematic of the kit, as (cell, text).
pub fn schematics(kit: &Kit) -> Vec<(&'static str, String)> {
    vec![
        ("bf_mim_unit", mim_unit_schematic(kit)),
        ("bf_mim_stack2", mim_stack2_schematic(kit)),
        ("bf_switch", switch_schematic(kit)),
        ("bf_fbr", rectifier_schematic(kit)),
    ]
}
