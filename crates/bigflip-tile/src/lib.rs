//! The tiler: places the leaf cells of a Circuit and routes exactly the nets it names. The
//! capacitor units form a bank on top, and the other leaf cells stand in one row below it, each
//! pin reached by a short stub and a vertical track in the gap beside its cell. Tracks go down to
//! one horizontal bus per shared net, down to the block edge for a port with a single pin, or up
//! to a bus per top-plate net, which meets the bank. The kit file names the metal of each kind of
//! wire and of the capacitor's plates, and the plates' shapes come from the unit's own drawing.
//!
//! A bank of stacked units is tiled alone (bank.rs). The top cell references the leaf cells by
//! name; make merges them in.

mod bank;
mod geometry;
mod leaf;
mod output;
mod rules;

#[cfg(test)]
mod tests;

use std::collections::BTreeMap;

use bigflip_kit::{Kit, Layout};
use bigflip_netlist::{Circuit, Direction, Instance, MIM_STACK2, MIM_UNIT};

pub use geometry::{nm, Nm, Rect};
pub use leaf::{read_leaf, Leaf, LeafPin};
pub use output::{gds_bytes, lef_text};
use rules::Rules;

/// A shape of the top cell: on metal `i`, or on the cut between metal `i` and metal `i + 1`.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Layer {
    Metal(usize),
    Cut(usize),
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: String,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Placement {
    pub instance: String,
    pub cell: String,
    /// Where the leaf's own origin lands.
    pub x: Nm,
    pub y: Nm,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub net: String,
    pub direction: Direction,
    pub metal: usize,
    pub rect: Rect,
}

/// The top cell of an instance.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Tile {
    pub name: String,
    pub width: Nm,
    pub height: Nm,
    pub placements: Vec<Placement>,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
}

impl Tile {
    pub fn area_um2(&self) -> f64 {
        self.width as f64 * self.height as f64 * 1e-6
    }
}

// drawing sizes (nm)
const TRACK_WIDTH: Nm = 1000;
const TRACK_SPACE: Nm = 600;
const GAP_MARGIN: Nm = 1000;
const CELL_SPACE: Nm = 5000;
const BUS_WIDTH: Nm = 2000;
const BUS_SPACE: Nm = 1000;
const BUS_BASE: Nm = 1500;
const ROW_SPACE: Nm = 2500;
const PLATE_BUS_WIDTH: Nm = 2000;
const PLATE_PAD: Nm = 1600;
const STRAP_WIDTH: Nm = 3000;
const BRIDGE_WIDTH: Nm = 10000;
const DROP_WIDTH: Nm = 2500;
const PIN_DEPTH: Nm = 1000;

/// Where a track from a row pin goes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Route {
    /// Down to the horizontal bus of this index.
    Bus(usize),
    /// Down to the block's lower edge, where it is the port's pin.
    Edge,
    /// Up to the top-plate bus of this index.
    Plate(usize),
}

struct RowPin<'a> {
    net: String,
    pin: &'a LeafPin,
    left: bool,
}

struct RowCell<'a> {
    instance: &'a Instance,
    leaf: &'a Leaf,
    pins: Vec<RowPin<'a>>,
}

/// A track's place in the row: its left edge and the pin it serves.
struct Track {
    x0: Nm,
    cell: usize,
    pin: usize,
}

/// The capacitor bank: the units of each top-plate net, and the unit's plates as drawn.
struct Bank<'a> {
    units: Vec<&'a Instance>,
    /// Top-plate nets in order of first use.
    plates: Vec<String>,
    bottom: String,
    leaf: &'a Leaf,
    top_plate: Rect,
    bottom_plate: Rect,
    pitch_x: Nm,
    pitch_y: Nm,
    columns: u32,
    rows: u32,
}

impl Bank<'_> {
    fn members(&self, plate: &str) -> Vec<&Instance> {
        self.units.iter().copied().filter(|u| u.net("TOP") == Some(plate)).collect()
    }

    fn total_columns(&self) -> usize {
        self.columns as usize * self.plates.len()
    }

    /// The column and row of the `n`th unit of capacitor `j`. Capacitor j fills columns
    /// j * columns .. (j + 1) * columns, bottom row first.
    fn cell(&self, j: usize, n: usize) -> (usize, u32) {
        (j * self.columns as usize + n / self.rows as usize, n as u32 % self.rows)
    }
}

/// Where everything goes: the y plan from the lower edge up, the row's x plan, the bank's grid
/// and the outline.
struct Floorplan {
    row_y: Nm,
    cell_x: Vec<Nm>,
    tracks: Vec<Track>,
    plate_base: Nm,
    plate_pitch: Nm,
    bank_x: Nm,
    bank_y: Nm,
    pitch_x: Nm,
    pitch_y: Nm,
    width: Nm,
    height: Nm,
}

impl Floorplan {
    fn bus(&self, b: usize) -> Rect {
        let y0 = BUS_BASE + b as Nm * (BUS_WIDTH + BUS_SPACE);
        Rect::new(0, y0, self.width, y0 + BUS_WIDTH)
    }

    fn plate_y(&self, j: usize) -> Nm {
        self.plate_base + j as Nm * self.plate_pitch
    }

    fn unit_at(&self, c: usize, r: u32) -> (Nm, Nm) {
        (self.bank_x + c as Nm * self.pitch_x, self.bank_y + r as Nm * self.pitch_y)
    }
}

/// The top cell while it is drawn.
struct Drawing {
    rules: Rules,
    shapes: Vec<Shape>,
    placements: Vec<Placement>,
    pins: Vec<Pin>,
}

impl Drawing {
    fn add(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape { layer, rect, net: net.to_string() });
    }

    /// Joins metals `a` and `b` over `region`: each cut between them, and the metals in between.
    fn via_stack(&mut self, a: usize, b: usize, region: &Rect, net: &str) -> Result<(), String> {
        let (low, high) = (a.min(b), a.max(b));
        for m in low..high {
            if m > low {
                self.add(Layer::Metal(m), *region, net);
            }
            for cut in self.rules.cut_array(m, region)? {
                self.add(Layer::Cut(m), cut, net);
            }
        }
        Ok(())
    }
}

/// Chooses the columns per capacitor: a divisor of the unit count that brings the bank
/// closest to square.
fn columns_per_capacitor(units: u32, capacitors: u32, pitch_x: Nm, pitch_y: Nm) -> u32 {
    let target = (units as f64 * pitch_y as f64 / (capacitors as f64 * pitch_x as f64)).sqrt();
    (1..=units)
        .filter(|c| units % c == 0)
        .min_by(|a, b| {
            let da = (*a as f64 / target).ln().abs();
            let db = (*b as f64 / target).ln().abs();
            da.partial_cmp(&db).unwrap().then(a.cmp(b))
        })
        .unwrap_or(1)
}

fn leaf_of<'a>(leaves: &'a [Leaf], name: &str, circuit: &Circuit) -> Result<&'a Leaf, String> {
    leaves.iter().find(|l| l.name == name).ok_or_else(|| format!("{}: no drawn leaf cell {name}", circuit.name))
}

/// The drawn shape on `metal` under the label of `port`.
pub(crate) fn shape_of(
    leaf: &Leaf,
    port: &str,
    metal: usize,
    layout: &Layout,
    circuit: &Circuit,
) -> Result<Rect, String> {
    let label = leaf.label(port).ok_or_else(|| format!("{}: leaf {} has no label {port}", circuit.name, leaf.name))?;
    leaf.shape_at(metal, label.rect.x0, label.rect.y0).ok_or_else(|| {
        format!("{}: leaf {} has no {} under its label {port}", circuit.name, leaf.name, layout.metals[metal].lef_name)
    })
}

/// Places and routes `circuit`. `leaves` holds every leaf cell it uses.
pub fn tile(circuit: &Circuit, kit: &Kit, leaves: &[Leaf]) -> Result<Tile, String> {
    // stacked units form a bank of their own
    if circuit.instances.iter().any(|i| i.cell == MIM_STACK2) {
        if let Some(other) = circuit.instances.iter().find(|i| i.cell != MIM_STACK2) {
            return Err(format!(
                "{}: a bank of {} is tiled alone, and {} is a {}",
                circuit.name, MIM_STACK2.name, other.name, other.cell.name
            ));
        }
        return bank::tile(circuit, kit, leaf_of(leaves, MIM_STACK2.name, circuit)?);
    }

    let layout = &kit.layout;
    let rules = Rules::new(layout);
    check_widths(circuit, layout, &rules)?;
    let bank = bank_of(circuit, kit, leaf_of(leaves, MIM_UNIT.name, circuit)?)?;
    let row = row_of(circuit, layout, leaves)?;
    let buses = shared_buses(circuit, &row, &bank)?;
    let plan = floorplan(&bank, &row, buses.len(), layout, &rules);

    let mut drawing = Drawing { rules, shapes: Vec::new(), placements: Vec::new(), pins: Vec::new() };
    place_row(&mut drawing, &row, &plan);
    place_bank(&mut drawing, &bank, &plan);
    let landings = route_row(&mut drawing, circuit, &row, &plan, &bank, &buses, layout)?;
    route_plates(&mut drawing, circuit, &bank, &plan, &landings, layout)?;
    let bottom_bus = plan.bus(buses.iter().position(|b| *b == bank.bottom).unwrap());
    join_bottom_plates(&mut drawing, circuit, &bank, &plan, &bottom_bus, layout)?;
    outline_and_pins(drawing, circuit, &buses, &plan, layout)
}

/// The tiler's wires against the least width of the metal each is drawn on.
fn check_widths(circuit: &Circuit, layout: &Layout, rules: &Rules) -> Result<(), String> {
    let wires = [
        ("track", layout.track_metal, TRACK_WIDTH),
        ("shared bus", layout.bus_metal, BUS_WIDTH),
        ("top-plate bus", layout.plate_bus_metal, PLATE_BUS_WIDTH),
        ("top-plate drop", layout.capacitor_top_metal, DROP_WIDTH),
        ("bottom-plate strap", layout.capacitor_bottom_metal, STRAP_WIDTH),
    ];
    if let Some(widest) = layout.max_width_um.filter(|w| nm(*w) < BRIDGE_WIDTH) {
        return Err(format!(
            "{}: the tiler's bridges are {} um wide, over the {widest} um that a metal may span without slits",
            circuit.name,
            BRIDGE_WIDTH as f64 / 1000.0
        ));
    }
    for (wire, metal, width) in wires {
        if width < rules.metals[metal].width {
            return Err(format!(
                "{}: the tiler's {wire} is {} um wide, under the {} um that {} needs",
                circuit.name,
                width as f64 / 1000.0,
                rules.metals[metal].width as f64 / 1000.0,
                layout.metals[metal].lef_name
            ));
        }
    }
    Ok(())
}

/// The bank's units and nets, and the unit's plates and grid.
fn bank_of<'a>(circuit: &'a Circuit, kit: &Kit, leaf: &'a Leaf) -> Result<Bank<'a>, String> {
    let units: Vec<&Instance> = circuit.instances.iter().filter(|i| i.cell == MIM_UNIT).collect();
    if units.is_empty() {
        return Err(format!("{}: the circuit has no capacitor units", circuit.name));
    }
    let mut plates: Vec<String> = Vec::new();
    for unit in &units {
        let top = unit.net("TOP").unwrap_or_default().to_string();
        if !plates.contains(&top) {
            plates.push(top);
        }
    }
    let bottom = units[0].net("BOT").unwrap_or_default().to_string();
    if let Some(odd) = units.iter().find(|u| u.net("BOT") != Some(bottom.as_str())) {
        return Err(format!(
            "{}: {} has its bottom plate on {}, the others on {bottom}",
            circuit.name,
            odd.name,
            odd.net("BOT").unwrap_or("")
        ));
    }
    let count = |plate: &str| units.iter().filter(|u| u.net("TOP") == Some(plate)).count() as u32;
    let per_plate = count(&plates[0]);
    for plate in &plates {
        if count(plate) != per_plate {
            return Err(format!(
                "{}: {plate} has {} units and {} has {per_plate}: the bank is tiled from equal capacitors",
                circuit.name,
                count(plate),
                plates[0]
            ));
        }
    }

    // the plates under the unit's labels, and its pitch
    let layout = &kit.layout;
    let top_plate = shape_of(leaf, "TOP", layout.capacitor_top_metal, layout, circuit)?;
    let bottom_plate = shape_of(leaf, "BOT", layout.capacitor_bottom_metal, layout, circuit)?;
    if bottom_plate.x0 != leaf.bbox.x0 {
        return Err(format!(
            "{}: the bottom plate of {} stops short of the cell's left edge, where the strap meets it",
            circuit.name, leaf.name
        ));
    }
    let pitch_x = nm(kit.unit.pitch_x_um);
    let pitch_y = nm(kit.unit.pitch_y_um);
    if pitch_x < leaf.bbox.width() || pitch_y < leaf.bbox.height() {
        return Err(format!("{}: the unit pitch is smaller than the drawn {}", circuit.name, leaf.name));
    }
    let columns = columns_per_capacitor(per_plate, plates.len() as u32, pitch_x, pitch_y);
    let rows = per_plate / columns;
    Ok(Bank { units, plates, bottom, leaf, top_plate, bottom_plate, pitch_x, pitch_y, columns, rows })
}

/// The row: every leaf instance but the units, in the Circuit's order, with the side of each pin.
fn row_of<'a>(circuit: &'a Circuit, layout: &Layout, leaves: &'a [Leaf]) -> Result<Vec<RowCell<'a>>, String> {
    let mut row = Vec::new();
    for instance in circuit.instances.iter().filter(|i| i.cell != MIM_UNIT) {
        let leaf = leaf_of(leaves, instance.cell.name, circuit)?;
        let mut pins = Vec::new();
        for (port, net) in instance.cell.ports.iter().zip(&instance.nets) {
            let pin = leaf
                .pin(port)
                .ok_or_else(|| format!("{}: leaf {} has no pin {port} on metal", circuit.name, leaf.name))?;
            if pin.metal >= layout.track_metal {
                return Err(format!(
                    "{}: leaf {} has pin {port} on {}, which is no lower than the tracks' {}",
                    circuit.name,
                    leaf.name,
                    layout.metals[pin.metal].lef_name,
                    layout.metals[layout.track_metal].lef_name
                ));
            }
            let left = pin.rect.x0 - leaf.bbox.x0 <= leaf.bbox.x1 - pin.rect.x1;
            pins.push(RowPin { net: net.clone(), pin, left });
        }
        row.push(RowCell { instance, leaf, pins });
    }
    Ok(row)
}

/// The nets that get a bus under the row: the bottom-plate net and every net with more than one
/// row pin or with a single pin that is no port, which would end at the block edge instead.
fn shared_buses(circuit: &Circuit, row: &[RowCell], bank: &Bank) -> Result<Vec<String>, String> {
    let mut row_count: BTreeMap<&str, usize> = BTreeMap::new();
    for cell in row {
        for p in &cell.pins {
            *row_count.entry(p.net.as_str()).or_default() += 1;
        }
    }
    let is_port = |net: &str| circuit.ports.iter().any(|p| p.name == net);
    let mut buses: Vec<String> = Vec::new();
    for net in circuit.nets() {
        let count = row_count.get(net.as_str()).copied().unwrap_or(0);
        let shared = net == bank.bottom || count > 1 || (count == 1 && !is_port(&net));
        if shared && !bank.plates.contains(&net) {
            buses.push(net);
        }
    }
    if !buses.contains(&bank.bottom) {
        return Err(format!("{}: the bottom-plate net {} has no bus", circuit.name, bank.bottom));
    }
    Ok(buses)
}

fn route(net: &str, bank: &Bank, buses: &[String]) -> Route {
    if let Some(j) = bank.plates.iter().position(|p| p == net) {
        Route::Plate(j)
    } else if let Some(b) = buses.iter().position(|p| p == net) {
        Route::Bus(b)
    } else {
        Route::Edge
    }
}

/// The metals strictly between a track and its top-plate bus, where a track's landing is drawn
/// as a pad.
fn pad_metals(layout: &Layout) -> std::ops::Range<usize> {
    let (track, bus) = (layout.track_metal, layout.plate_bus_metal);
    track.min(bus) + 1..track.max(bus)
}

/// The pitch of the top-plate buses: the larger of their metal's space and BUS_SPACE between
/// them, and room for the pads of the landings on the metals between the tracks and the buses.
fn plate_pitch(layout: &Layout, rules: &Rules) -> Nm {
    let pad_space = pad_metals(layout).map(|m| PLATE_PAD - PLATE_BUS_WIDTH + rules.metals[m].space).max();
    PLATE_BUS_WIDTH + rules.metals[layout.plate_bus_metal].space.max(BUS_SPACE).max(pad_space.unwrap_or(0))
}

fn floorplan(bank: &Bank, row: &[RowCell], buses: usize, layout: &Layout, rules: &Rules) -> Floorplan {
    // y plan: the shared buses, the row, a bus per top plate, the bank
    let row_y = BUS_BASE + buses as Nm * (BUS_WIDTH + BUS_SPACE) - BUS_SPACE + ROW_SPACE;
    let row_height = row.iter().map(|r| r.leaf.bbox.height()).max().unwrap_or(0);
    let plate_base = row_y + row_height + ROW_SPACE;
    let plate_pitch = plate_pitch(layout, rules);
    let bank_y = plate_base + bank.plates.len() as Nm * plate_pitch + ROW_SPACE - bank.leaf.bbox.y0;

    // x plan of the row: tracks in each gap, then the cell
    let mut cursor = STRAP_WIDTH + GAP_MARGIN;
    let mut cell_x = Vec::new();
    let mut tracks = Vec::new();
    for g in 0..=row.len() {
        let mut gap_pins: Vec<(usize, usize)> = Vec::new();
        if g > 0 {
            let cell = &row[g - 1];
            gap_pins.extend(cell.pins.iter().enumerate().filter(|(_, p)| !p.left).map(|(i, _)| (g - 1, i)));
        }
        if g < row.len() {
            let cell = &row[g];
            let mut left: Vec<(usize, usize)> =
                cell.pins.iter().enumerate().filter(|(_, p)| p.left).map(|(i, _)| (g, i)).collect();
            left.reverse();
            gap_pins.extend(left);
        }
        let start = cursor;
        let track_pitch = TRACK_WIDTH + TRACK_SPACE;
        for (k, (cell, pin)) in gap_pins.iter().enumerate() {
            tracks.push(Track { x0: start + GAP_MARGIN + k as Nm * track_pitch, cell: *cell, pin: *pin });
        }
        let lines = gap_pins.len() as Nm;
        let width = if lines > 0 { 2 * GAP_MARGIN + lines * track_pitch - TRACK_SPACE } else { 0 };
        cursor = start + width.max(if g > 0 && g < row.len() { CELL_SPACE } else { 0 });
        if g < row.len() {
            let leaf = row[g].leaf;
            cell_x.push(cursor - leaf.bbox.x0);
            cursor += leaf.bbox.width();
        }
    }

    // the bank's grid, right of the bottom-plate strap
    let bank_x = STRAP_WIDTH - bank.leaf.bbox.x0;
    let unit = bank.leaf.bbox;
    let bank_right = bank_x + (bank.total_columns() as Nm - 1) * bank.pitch_x + unit.x1;
    let bank_top = bank_y + (bank.rows as Nm - 1) * bank.pitch_y + unit.y1;
    Floorplan {
        row_y,
        cell_x,
        tracks,
        plate_base,
        plate_pitch,
        bank_x,
        bank_y,
        pitch_x: bank.pitch_x,
        pitch_y: bank.pitch_y,
        width: bank_right.max(cursor),
        height: bank_top,
    }
}

fn place_row(drawing: &mut Drawing, row: &[RowCell], plan: &Floorplan) {
    for (cell, x) in row.iter().zip(&plan.cell_x) {
        drawing.placements.push(Placement {
            instance: cell.instance.name.clone(),
            cell: cell.leaf.name.clone(),
            x: *x,
            y: plan.row_y - cell.leaf.bbox.y0,
        });
    }
}

fn place_bank(drawing: &mut Drawing, bank: &Bank, plan: &Floorplan) {
    for (j, plate) in bank.plates.iter().enumerate() {
        for (n, unit) in bank.members(plate).iter().enumerate() {
            let (c, r) = bank.cell(j, n);
            let (x, y) = plan.unit_at(c, r);
            drawing.placements.push(Placement { instance: unit.name.clone(), cell: bank.leaf.name.clone(), x, y });
        }
    }
}

/// Stubs and tracks from every row pin to its bus, the block edge or its top-plate bus. Returns
/// where the tracks land on each top-plate bus.
fn route_row(
    drawing: &mut Drawing,
    circuit: &Circuit,
    row: &[RowCell],
    plan: &Floorplan,
    bank: &Bank,
    buses: &[String],
    layout: &Layout,
) -> Result<Vec<(usize, Rect)>, String> {
    let track_metal = layout.track_metal;
    let mut landings = Vec::new();
    for track in &plan.tracks {
        let cell = &row[track.cell];
        let p = &cell.pins[track.pin];
        let pin = p.pin.rect.shifted(plan.cell_x[track.cell], plan.row_y - cell.leaf.bbox.y0);
        let net = p.net.as_str();
        let (x0, x1) = (track.x0, track.x0 + TRACK_WIDTH);

        // stub from the pin to the track, and the cuts up to the track's metal
        let stub = Rect::new(x0.min(pin.x0), pin.y0, x1.max(pin.x1), pin.y1);
        drawing.add(Layer::Metal(p.pin.metal), stub, net);
        drawing.via_stack(p.pin.metal, track_metal, &Rect::new(x0, pin.y0, x1, pin.y1), net)?;

        match route(net, bank, buses) {
            Route::Bus(b) => {
                let bus = plan.bus(b);
                drawing.add(Layer::Metal(track_metal), Rect::new(x0, bus.y0, x1, pin.y1), net);
                drawing.via_stack(track_metal, layout.bus_metal, &Rect::new(x0, bus.y0, x1, bus.y1), net)?;
            }
            Route::Edge => {
                drawing.add(Layer::Metal(track_metal), Rect::new(x0, 0, x1, pin.y1), net);
                let port = circuit.ports.iter().find(|q| q.name == net).unwrap();
                drawing.pins.push(Pin {
                    net: net.to_string(),
                    direction: port.direction,
                    metal: track_metal,
                    rect: Rect::new(x0, 0, x1, PIN_DEPTH),
                });
            }
            Route::Plate(j) => {
                // The track ends in a square landing on the bus. Metals between the track's and
                // the bus's carry it as a pad, and the first cut stays within the track's width.
                let centre = (x0 + x1) / 2;
                let y0 = plan.plate_y(j) + (PLATE_BUS_WIDTH - PLATE_PAD) / 2;
                let pad = Rect::new(centre - PLATE_PAD / 2, y0, centre + PLATE_PAD / 2, y0 + PLATE_PAD);
                let end = Rect::new(x0, pad.y0, x1, pad.y1);
                drawing.add(Layer::Metal(track_metal), Rect::new(x0, pin.y0, x1, pad.y1), net);
                for m in pad_metals(layout) {
                    drawing.add(Layer::Metal(m), pad, net);
                }
                let (low, high) = (track_metal.min(layout.plate_bus_metal), track_metal.max(layout.plate_bus_metal));
                for c in low..high {
                    let region = if c == track_metal || c + 1 == track_metal { end } else { pad };
                    for cut in drawing.rules.cut_array(c, &region)? {
                        drawing.add(Layer::Cut(c), cut, net);
                    }
                }
                landings.push((j, pad));
            }
        }
    }
    Ok(landings)
}

/// Bridges between the top plates of each column, a drop from each column's lowest plate to
/// its top-plate bus, and the buses from the first landing or drop on each to the last.
fn route_plates(
    drawing: &mut Drawing,
    circuit: &Circuit,
    bank: &Bank,
    plan: &Floorplan,
    landings: &[(usize, Rect)],
    layout: &Layout,
) -> Result<(), String> {
    let top = layout.capacitor_top_metal;
    let plate = bank.top_plate;
    let centre = (plate.x0 + plate.x1) / 2;
    let space = drawing.rules.metals[top].space;
    // A drop must keep clear of the landings' pads when they share its metal.
    let pads: Vec<Rect> =
        if pad_metals(layout).contains(&top) { landings.iter().map(|(_, pad)| *pad).collect() } else { Vec::new() };
    let mut spans: Vec<Option<(Nm, Nm)>> = vec![None; bank.plates.len()];
    for (j, pad) in landings {
        let span = spans[*j].get_or_insert((pad.x0, pad.x1));
        *span = (span.0.min(pad.x0), span.1.max(pad.x1));
    }

    for (j, net) in bank.plates.iter().enumerate() {
        for n in 0..bank.members(net).len() {
            let (c, r) = bank.cell(j, n);
            if r + 1 < bank.rows {
                let (ux, uy) = plan.unit_at(c, r);
                let (_, above) = plan.unit_at(c, r + 1);
                let bridge = Rect::new(
                    ux + centre - BRIDGE_WIDTH / 2,
                    uy + plate.y1,
                    ux + centre + BRIDGE_WIDTH / 2,
                    above + plate.y0,
                );
                drawing.add(Layer::Metal(top), bridge, net);
            }
        }
        for c in j * bank.columns as usize..(j + 1) * bank.columns as usize {
            let (ux, uy) = plan.unit_at(c, 0);
            let bus_y0 = plan.plate_y(j);
            let clear = |x0: Nm| {
                let drop = Rect::new(x0, bus_y0, x0 + DROP_WIDTH, uy + plate.y0);
                !pads.iter().any(|pad| drop.near(pad, space))
            };
            let middle = ux + centre - DROP_WIDTH / 2;
            let step = 500;
            let reach = (plate.width() - DROP_WIDTH) / 2 - 2000;
            let x0 = (0..=reach / step)
                .flat_map(|k| [middle - k * step, middle + k * step])
                .find(|x| clear(*x))
                .ok_or_else(|| format!("{}: no free place for the drop of bank column {c}", circuit.name))?;
            let drop = Rect::new(x0, bus_y0, x0 + DROP_WIDTH, uy + plate.y0);
            drawing.add(Layer::Metal(top), drop, net);
            let landing = Rect::new(x0, bus_y0, x0 + DROP_WIDTH, bus_y0 + PLATE_BUS_WIDTH);
            drawing.via_stack(top, layout.plate_bus_metal, &landing, net)?;
            let span = spans[j].get_or_insert((drop.x0, drop.x1));
            *span = (span.0.min(drop.x0), span.1.max(drop.x1));
        }
    }
    for (j, net) in bank.plates.iter().enumerate() {
        let (x0, x1) = spans[j].unwrap();
        let bus = Rect::new(x0, plan.plate_y(j), x1, plan.plate_y(j) + PLATE_BUS_WIDTH);
        drawing.add(Layer::Metal(layout.plate_bus_metal), bus, net);
    }
    Ok(())
}

/// Joins the bottom plates into one sheet by filling the gaps between them, and takes the sheet
/// down the left edge to its bus. A gap between columns is filled only where the unit draws
/// nothing else on the bottom plate's metal beside it and the fill needs no slits. A gap between
/// rows that would need slits is crossed instead by a join from each column's plate and a strip
/// across the bank halfway up, each a bridge wide.
fn join_bottom_plates(
    drawing: &mut Drawing,
    circuit: &Circuit,
    bank: &Bank,
    plan: &Floorplan,
    bottom_bus: &Rect,
    layout: &Layout,
) -> Result<(), String> {
    let metal = layout.capacitor_bottom_metal;
    let plate = bank.bottom_plate;
    let space = drawing.rules.metals[metal].space;
    let columns = bank.total_columns();
    let others: Vec<Rect> =
        bank.leaf.metals.iter().filter(|(m, r)| *m == metal && *r != plate).map(|(_, r)| *r).collect();
    let blocked = |fill: &Rect| {
        (0..columns).any(|c| {
            (0..bank.rows).any(|r| {
                let (ux, uy) = plan.unit_at(c, r);
                others.iter().any(|o| o.shifted(ux, uy).near(fill, space))
            })
        })
    };
    let slitless = |fill: &Rect| layout.max_width_um.is_none_or(|w| fill.width().min(fill.height()) <= nm(w));
    let cannot = |what: String| {
        format!(
            "{}: the bottom plates of {what} cannot be joined past the other {} of {}",
            circuit.name, layout.metals[metal].lef_name, bank.leaf.name
        )
    };

    // Filling the gaps also keeps each capacitor clear of unrelated metal on its bottom plate's
    // layer, where the MiM rule capm.11 in Magic's deck asks 1.34 um and a 51.5 um pitch leaves
    // 1.0 um.
    let (_, top_row) = plan.unit_at(0, bank.rows - 1);
    let mut columns_joined = true;
    for c in 0..columns.saturating_sub(1) {
        let (ux, _) = plan.unit_at(c, 0);
        let (next, _) = plan.unit_at(c + 1, 0);
        let fill = Rect::new(ux + plate.x1, plan.bank_y + plate.y0, next + plate.x0, top_row + plate.y1);
        if slitless(&fill) && !blocked(&fill) {
            drawing.add(Layer::Metal(metal), fill, &bank.bottom);
        } else {
            columns_joined = false;
        }
    }
    if !columns_joined && bank.rows < 2 {
        return Err(cannot("a one-row bank".to_string()));
    }
    let (left, _) = plan.unit_at(0, 0);
    let (right, _) = plan.unit_at(columns - 1, 0);
    let centre = (plate.x0 + plate.x1) / 2;
    for r in 0..bank.rows.saturating_sub(1) {
        let (_, uy) = plan.unit_at(0, r);
        let (_, next) = plan.unit_at(0, r + 1);
        let gap = Rect::new(left + plate.x0, uy + plate.y1, right + plate.x1, next + plate.y0);
        let mut fills = vec![gap];
        if !slitless(&gap) {
            let middle = (gap.y0 + gap.y1) / 2;
            fills = vec![Rect::new(gap.x0, middle - BRIDGE_WIDTH / 2, gap.x1, middle + BRIDGE_WIDTH / 2)];
            for c in 0..columns {
                let (ux, _) = plan.unit_at(c, r);
                fills.push(Rect::new(ux + centre - BRIDGE_WIDTH / 2, gap.y0, ux + centre + BRIDGE_WIDTH / 2, gap.y1));
            }
        }
        for fill in fills {
            if blocked(&fill) {
                return Err(cannot(format!("bank rows {} and {}", r + 1, r + 2)));
            }
            drawing.add(Layer::Metal(metal), fill, &bank.bottom);
        }
    }

    // the strap down the left edge to the bottom-plate net's bus
    drawing.add(Layer::Metal(metal), Rect::new(0, bottom_bus.y0, STRAP_WIDTH, plan.height), &bank.bottom);
    let landing = Rect::new(0, bottom_bus.y0, STRAP_WIDTH, bottom_bus.y1);
    drawing.via_stack(metal, layout.bus_metal, &landing, &bank.bottom)
}

/// The shared buses with their pins on the left edge, then the check that every port has a pin.
fn outline_and_pins(
    mut drawing: Drawing,
    circuit: &Circuit,
    buses: &[String],
    plan: &Floorplan,
    layout: &Layout,
) -> Result<Tile, String> {
    for (b, net) in buses.iter().enumerate() {
        let bus = plan.bus(b);
        drawing.add(Layer::Metal(layout.bus_metal), bus, net);
        if let Some(port) = circuit.ports.iter().find(|p| p.name == *net) {
            drawing.pins.push(Pin {
                net: net.clone(),
                direction: port.direction,
                metal: layout.bus_metal,
                rect: Rect::new(0, bus.y0, PIN_DEPTH, bus.y1),
            });
        }
    }

    for port in &circuit.ports {
        if !drawing.pins.iter().any(|p| p.net == port.name) {
            return Err(format!("{}: port {} reaches no pin of the block", circuit.name, port.name));
        }
    }
    drawing.pins.sort_by_key(|p| circuit.ports.iter().position(|q| q.name == p.net));

    let tile = Tile {
        name: circuit.name.clone(),
        width: plan.width,
        height: plan.height,
        placements: drawing.placements,
        shapes: drawing.shapes,
        pins: drawing.pins,
    };
    check_spacing(&tile, &drawing.rules)?;
    Ok(tile)
}

/// Shapes of different nets on one layer must keep the layer's spacing. This guards the tiler's
/// own geometry only; the leaf cells and the whole layout are judged by sign-off.
fn check_spacing(tile: &Tile, rules: &Rules) -> Result<(), String> {
    let space = |layer: Layer| match layer {
        Layer::Metal(m) => rules.metals[m].space,
        Layer::Cut(c) => rules.cuts[c].space,
    };
    for (i, a) in tile.shapes.iter().enumerate() {
        for b in &tile.shapes[i + 1..] {
            // Cuts keep their spacing even on one net; metals of one net may touch.
            let apart = match a.layer {
                Layer::Cut(_) => a.rect != b.rect,
                Layer::Metal(_) => a.net != b.net,
            };
            if a.layer == b.layer && apart && a.rect.near(&b.rect, space(a.layer)) {
                return Err(format!(
                    "{}: {} and {} come too close on {:?} at ({:.3}, {:.3}) um",
                    tile.name,
                    a.net,
                    b.net,
                    a.layer,
                    a.rect.x0.max(b.rect.x0) as f64 / 1000.0,
                    a.rect.y0.max(b.rect.y0) as f64 / 1000.0
                ));
            }
        }
    }
    Ok(())
}
