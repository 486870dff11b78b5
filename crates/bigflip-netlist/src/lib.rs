//! Connectivity of one bigflip instance. A plan (stage count and bank shape) becomes a Circuit:
//! every leaf instance with the net on each of its pins, and the instance's ports in the order
//! of the port table. Which phase input closes which switch is decided here and nowhere else,
//! so the schematic and the layout always agree on it.

use std::fmt::Write;

mod symbol;

/// A leaf cell's name and its ports in subcircuit order.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct LeafCell {
    pub name: &'static str,
    pub ports: &'static [&'static str],
}

pub const MIM_UNIT: LeafCell = LeafCell { name: "bf_mim_unit", ports: &["TOP", "BOT"] };
pub const MIM_STACK2: LeafCell = LeafCell { name: "bf_mim_stack2", ports: &["TOP", "MID", "BOT"] };
pub const SWITCH: LeafCell = LeafCell { name: "bf_switch", ports: &["A", "B", "PHI", "VDD_HV", "VDD_LV", "VSS"] };
pub const RECTIFIER: LeafCell = LeafCell { name: "bf_fbr", ports: &["VP", "VN", "VREC", "VSS"] };

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Inout,
    Input,
    Supply,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

/// One leaf instance: `nets[i]` is the net on `cell.ports[i]`.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub cell: LeafCell,
    pub nets: Vec<String>,
}

impl Instance {
    /// The net on one of the cell's ports.
    pub fn net(&self, port: &str) -> Option<&str> {
        self.cell.ports.iter().position(|p| *p == port).map(|i| self.nets[i].as_str())
    }
}

/// What the netlister needs from the sizing.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Plan {
    pub instance: String,
    pub kit: String,
    pub stages: u32,
    pub units_per_capacitor: u32,
    pub units_in_series: u32,
    /// The capacitors alone, each with its top plate and midpoints on ports, and no switch array.
    pub bank_alone: bool,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Circuit {
    pub name: String,
    pub kit: String,
    pub ports: Vec<Port>,
    pub instances: Vec<Instance>,
    /// Nets that meet a pass-device junction or an upper diode: the terminals, VREC and every
    /// flying-capacitor top plate.
    pub signal_nets: Vec<String>,
}

/// One switch of the array: the phase input that closes it and the two nets it joins (A, B).
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct SwitchRole {
    pub name: String,
    pub phase: String,
    pub a: String,
    pub b: String,
}

pub const VP: &str = "VP";
pub const VN: &str = "VN";
pub const VREC: &str = "VREC";
pub const VSS: &str = "VSS";
pub const VDD_HV: &str = "VDD_HV";
pub const VDD_LV: &str = "VDD_LV";

/// Top plate net of flying capacitor k (from 1).
pub fn plate(k: u32) -> String {
    format!("PLATE{k}")
}

/// Top plate and midpoint nets of capacitor k (from 1) in a bank built alone.
pub fn bank_top(k: u32) -> String {
    format!("TOP{k}")
}

pub fn bank_mid(k: u32) -> String {
    format!("MID{k}")
}

/// The phase mapping: SP_k joins VP to plate k on PHI_Pk, SN_k joins VN to plate k on PHI_Nk,
/// S0P and S0N tie VP and VN to VSS on PHI_0P and PHI_0N.
pub fn switch_roles(stages: u32) -> Vec<SwitchRole> {
    let mut roles = Vec::new();
    for k in 1..=stages {
        roles.push(SwitchRole { name: format!("SP{k}"), phase: format!("PHI_P{k}"), a: VP.into(), b: plate(k) });
        roles.push(SwitchRole { name: format!("SN{k}"), phase: format!("PHI_N{k}"), a: VN.into(), b: plate(k) });
    }
    roles.push(SwitchRole { name: "S0P".into(), phase: "PHI_0P".into(), a: VP.into(), b: VSS.into() });
    roles.push(SwitchRole { name: "S0N".into(), phase: "PHI_0N".into(), a: VN.into(), b: VSS.into() });
    roles
}

/// The ports of an instance, in the port table's order.
pub fn ports(stages: u32) -> Vec<Port> {
    let mut ports = vec![
        Port { name: VP.into(), direction: Direction::Inout },
        Port { name: VN.into(), direction: Direction::Inout },
        Port { name: VREC.into(), direction: Direction::Inout },
        Port { name: VSS.into(), direction: Direction::Supply },
        Port { name: VDD_HV.into(), direction: Direction::Supply },
        Port { name: VDD_LV.into(), direction: Direction::Supply },
    ];
    for side in ["P", "N"] {
        for k in 1..=stages {
            ports.push(Port { name: format!("PHI_{side}{k}"), direction: Direction::Input });
        }
    }
    for side in ["P", "N"] {
        ports.push(Port { name: format!("PHI_0{side}"), direction: Direction::Input });
    }
    ports
}

fn instance(name: String, cell: LeafCell, nets: &[&str]) -> Instance {
    assert_eq!(nets.len(), cell.ports.len(), "{name}: one net per port of {}", cell.name);
    Instance { name, cell, nets: nets.iter().map(|n| n.to_string()).collect() }
}

/// Builds the circuit of a plan: the bank, then the switch array, then the rectifier.
pub fn circuit(plan: &Plan) -> Result<Circuit, String> {
    if plan.stages < 1 {
        return Err(format!("{}: stages {}: expected 1 or more", plan.instance, plan.stages));
    }
    if plan.units_per_capacitor < 1 {
        return Err(format!("{}: units per capacitor {}: expected 1 or more", plan.instance, plan.units_per_capacitor));
    }
    if plan.bank_alone {
        return stacked_bank(plan);
    }
    if plan.units_in_series != 1 {
        return Err(format!(
            "{}: {} units in series: the flying capacitors of a flip instance are single units; stacked \
             capacitors are netlisted only as a bank alone",
            plan.instance, plan.units_in_series
        ));
    }

    let mut instances = Vec::new();
    for k in 1..=plan.stages {
        let top = plate(k);
        for u in 1..=plan.units_per_capacitor {
            instances.push(instance(format!("XC{k}_{u}"), MIM_UNIT, &[&top, VSS]));
        }
    }
    for role in switch_roles(plan.stages) {
        instances.push(instance(
            format!("X{}", role.name),
            SWITCH,
            &[&role.a, &role.b, &role.phase, VDD_HV, VDD_LV, VSS],
        ));
    }
    instances.push(instance("XFBR".into(), RECTIFIER, &[VP, VN, VREC, VSS]));

    let mut signal_nets = vec![VP.to_string(), VN.to_string(), VREC.to_string()];
    signal_nets.extend((1..=plan.stages).map(plate));

    Ok(Circuit {
        name: plan.instance.clone(),
        kit: plan.kit.clone(),
        ports: ports(plan.stages),
        instances,
        signal_nets,
    })
}

/// A bank alone: each capacitor is bf_mim_stack2 cells in parallel, top plates on TOP_k,
/// midpoints on MID_k and bottom plates on VSS.
fn stacked_bank(plan: &Plan) -> Result<Circuit, String> {
    if plan.units_in_series != 2 {
        return Err(format!(
            "{}: {} units in series: a bank alone is built from bf_mim_stack2, two units in series",
            plan.instance, plan.units_in_series
        ));
    }
    let cells = plan.units_per_capacitor / plan.units_in_series;

    let mut ports = Vec::new();
    for k in 1..=plan.stages {
        ports.push(Port { name: bank_top(k), direction: Direction::Inout });
    }
    for k in 1..=plan.stages {
        ports.push(Port { name: bank_mid(k), direction: Direction::Inout });
    }
    ports.push(Port { name: VSS.into(), direction: Direction::Supply });

    let mut instances = Vec::new();
    for k in 1..=plan.stages {
        let (top, mid) = (bank_top(k), bank_mid(k));
        for u in 1..=cells {
            instances.push(instance(format!("XC{k}_{u}"), MIM_STACK2, &[&top, &mid, VSS]));
        }
    }
    let mut signal_nets: Vec<String> = (1..=plan.stages).map(bank_top).collect();
    signal_nets.extend((1..=plan.stages).map(bank_mid));

    Ok(Circuit { name: plan.instance.clone(), kit: plan.kit.clone(), ports, instances, signal_nets })
}

impl Circuit {
    /// Every net, ports first in port order, then inner nets in order of first use.
    pub fn nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = self.ports.iter().map(|p| p.name.clone()).collect();
        for instance in &self.instances {
            for net in &instance.nets {
                if !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        nets
    }

    /// The leaf cells used, in order of first use.
    pub fn cells(&self) -> Vec<LeafCell> {
        let mut cells: Vec<LeafCell> = Vec::new();
        for instance in &self.instances {
            if !cells.contains(&instance.cell) {
                cells.push(instance.cell);
            }
        }
        cells
    }

    /// The SPICE netlist: one subcircuit, with each leaf schematic included from `leaf_folder`
    /// (a path relative to the netlist's own folder).
    pub fn spice(&self, leaf_folder: &str, header: &str) -> String {
        let mut text = String::new();
        for line in header.lines() {
            let _ = writeln!(text, "* {line}");
        }
        let _ = writeln!(text, "* signal nets: {}", self.signal_nets.join(" "));
        for cell in self.cells() {
            let _ = writeln!(text, ".include {leaf_folder}/{}.spice", cell.name);
        }
        let ports: Vec<&str> = self.ports.iter().map(|p| p.name.as_str()).collect();
        let _ = writeln!(text, ".subckt {} {}", self.name, ports.join(" "));
        let mut group = "";
        for instance in &self.instances {
            let title = match instance.cell.name {
                "bf_mim_unit" => "flying capacitors",
                "bf_mim_stack2" => "stacked capacitors",
                "bf_switch" => "switch array",
                _ => "rectifier",
            };
            if title != group {
                let _ = writeln!(text, "* {title}");
                group = title;
            }
            let _ = writeln!(text, "{} {} {}", instance.name, instance.nets.join(" "), instance.cell.name);
        }
        let _ = writeln!(text, ".ends {}", self.name);
        text
    }

    /// The signal nets one a line, after the header lines as `#` comments.
    pub fn signal_net_list(&self, header: &str) -> String {
        let mut text = String::new();
        for line in header.lines() {
            let _ = writeln!(text, "# {line}");
        }
        for net in &self.signal_nets {
            let _ = writeln!(text, "{net}");
        }
        text
    }
}

#[cfg(test)]
mod tests;
