//! The tiler: places the leaf cells of a Circuit and routes exactly the nets it names. The leaf
//! cells that are not capacitor units stand in one row, each pin reached by a short stub and a
//! vertical track in the gap beside its cell. Tracks go down to one horizontal bus per shared
//! net, down to the block edge for a port with a single pin, or up to a bus per top-plate net,
//! which meets the capacitor bank above the row. A bank of stacked units is tiled alone
//! (bank.rs). The top cell references the leaf cells by name; make merges them in.

mod bank;
mod geometry;
mod leaf;
mod output;
mod rules;

#[cfg(test)]
mod tests;

use std::collections::BTreeMap;

use bigflip_kit::Kit;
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

// metals by index
const MET3: usize = 2;
const MET4: usize = 3;
const MET5: usize = 4;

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

struct Row<'a> {
    instance: &'a Instance,
    leaf: &'a Leaf,
    pins: Vec<RowPin<'a>>,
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

/// Places and routes `circuit`. `leaves` holds every leaf cell it uses.
pub fn tile(circuit: &Circuit, kit: &Kit, leaves: &[Leaf]) -> Result<Tile, String> {
    let rules = Rules::new(&kit.layout);
    let leaf_of = |name: &str| {
        leaves.iter().find(|l| l.name == name).ok_or_else(|| format!("{}: no drawn leaf cell {name}", circuit.name))
    };
    let mut shapes: Vec<Shape> = Vec::new();
    let mut placements: Vec<Placement> = Vec::new();
    let mut pins: Vec<Pin> = Vec::new();
    let add = |shapes: &mut Vec<Shape>, layer: Layer, rect: Rect, net: &str| {
        shapes.push(Shape { layer, rect, net: net.to_string() });
    };

    // stacked units form a bank of their own
    if circuit.instances.iter().any(|i| i.cell == MIM_STACK2) {
        if let Some(other) = circuit.instances.iter().find(|i| i.cell != MIM_STACK2) {
            return Err(format!(
                "{}: a bank of {} is tiled alone, and {} is a {}",
                circuit.name, MIM_STACK2.name, other.name, other.cell.name
            ));
        }
        return bank::tile(circuit, kit, leaf_of(MIM_STACK2.name)?);
    }

    // bank units and their nets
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
    let per_plate = units.iter().filter(|u| u.net("TOP") == Some(plates[0].as_str())).count() as u32;
    for plate in &plates {
        let count = units.iter().filter(|u| u.net("TOP") == Some(plate.as_str())).count() as u32;
        if count != per_plate {
            return Err(format!(
                "{}: {plate} has {count} units and {} has {per_plate}: the bank is tiled from equal capacitors",
                circuit.name, plates[0]
            ));
        }
    }

    // the row, and the side of each pin
    let mut row: Vec<Row> = Vec::new();
    for instance in circuit.instances.iter().filter(|i| i.cell != MIM_UNIT) {
        let leaf = leaf_of(instance.cell.name)?;
        let mut row_pins = Vec::new();
        for (port, net) in instance.cell.ports.iter().zip(&instance.nets) {
            let pin = leaf
                .pin(port)
                .ok_or_else(|| format!("{}: leaf {} has no pin {port} on metal", circuit.name, leaf.name))?;
            let left = pin.rect.x0 - leaf.bbox.x0 <= leaf.bbox.x1 - pin.rect.x1;
            row_pins.push(RowPin { net: net.clone(), pin, left });
        }
        row.push(Row { instance, leaf, pins: row_pins });
    }

    // what each net's tracks do
    let mut row_count: BTreeMap<&str, usize> = BTreeMap::new();
    for r in &row {
        for p in &r.pins {
            *row_count.entry(p.net.as_str()).or_default() += 1;
        }
    }
    let is_port = |net: &str| circuit.ports.iter().any(|p| p.name == net);
    let mut buses: Vec<String> = Vec::new();
    for net in circuit.nets() {
        // A port with a single row pin ends at the block edge instead.
        let count = row_count.get(net.as_str()).copied().unwrap_or(0);
        let shared = net == bottom || count > 1 || (count == 1 && !is_port(&net));
        if shared && !plates.contains(&net) {
            buses.push(net);
        }
    }
    if !buses.contains(&bottom) {
        return Err(format!("{}: the bottom-plate net {bottom} has no bus", circuit.name));
    }
    let route_of = |net: &str| -> Route {
        if let Some(j) = plates.iter().position(|p| p == net) {
            Route::Plate(j)
        } else if let Some(b) = buses.iter().position(|p| p == net) {
            Route::Bus(b)
        } else {
            Route::Edge
        }
    };

    // lengths from the kit
    let unit_leaf = leaf_of(MIM_UNIT.name)?;
    let side = nm(kit.unit.mim_side_um);
    let pitch_x = nm(kit.unit.pitch_x_um);
    let pitch_y = nm(kit.unit.pitch_y_um);
    if pitch_x < unit_leaf.bbox.width() || pitch_y < unit_leaf.bbox.height() {
        return Err(format!("{}: the unit pitch is smaller than the drawn bf_mim_unit", circuit.name));
    }
    let track_pitch = TRACK_WIDTH + TRACK_SPACE;
    let plate_pitch =
        PLATE_BUS_WIDTH + rules.metals[MET5].space.max(PLATE_PAD - PLATE_BUS_WIDTH + rules.metals[MET4].space);

    // y plan
    let bus_rect = |b: usize, x1: Nm| {
        let y0 = BUS_BASE + b as Nm * (BUS_WIDTH + BUS_SPACE);
        Rect::new(0, y0, x1, y0 + BUS_WIDTH)
    };
    let row_y = BUS_BASE + buses.len() as Nm * (BUS_WIDTH + BUS_SPACE) - BUS_SPACE + ROW_SPACE;
    let row_height = row.iter().map(|r| r.leaf.bbox.height()).max().unwrap_or(0);
    let plate_base = row_y + row_height + ROW_SPACE;
    let plate_y = |j: usize| plate_base + j as Nm * plate_pitch;
    let bank_y = plate_y(plates.len()) + ROW_SPACE - unit_leaf.bbox.y0;

    // x plan of the row: tracks in each gap, then the cell
    let mut cursor = STRAP_WIDTH + GAP_MARGIN;
    let mut tracks: Vec<(Nm, usize, usize)> = Vec::new(); // (x0, row index, pin index)
    for g in 0..=row.len() {
        let mut gap_pins: Vec<(usize, usize)> = Vec::new();
        if g > 0 {
            let r = &row[g - 1];
            gap_pins.extend(r.pins.iter().enumerate().filter(|(_, p)| !p.left).map(|(i, _)| (g - 1, i)));
        }
        if g < row.len() {
            let r = &row[g];
            let mut left: Vec<(usize, usize)> =
                r.pins.iter().enumerate().filter(|(_, p)| p.left).map(|(i, _)| (g, i)).collect();
            left.reverse();
            gap_pins.extend(left);
        }
        let start = cursor;
        for (k, (ri, pi)) in gap_pins.iter().enumerate() {
            tracks.push((start + GAP_MARGIN + k as Nm * track_pitch, *ri, *pi));
        }
        let lines = gap_pins.len() as Nm;
        let width = if lines > 0 { 2 * GAP_MARGIN + lines * track_pitch - TRACK_SPACE } else { 0 };
        cursor = start + width.max(if g > 0 && g < row.len() { CELL_SPACE } else { 0 });
        if g < row.len() {
            let leaf = row[g].leaf;
            placements.push(Placement {
                instance: row[g].instance.name.clone(),
                cell: leaf.name.clone(),
                x: cursor - leaf.bbox.x0,
                y: row_y - leaf.bbox.y0,
            });
            cursor += leaf.bbox.width();
        }
    }
    let row_end = cursor;

    // bank plan: capacitor j fills columns j * columns .. (j + 1) * columns, bottom row first
    let columns = columns_per_capacitor(per_plate, plates.len() as u32, pitch_x, pitch_y);
    let rows = per_plate / columns;
    let bank_x = STRAP_WIDTH - unit_leaf.bbox.x0;
    let total_columns = columns as usize * plates.len();
    let unit_at = |c: usize, r: u32| (bank_x + c as Nm * pitch_x, bank_y + r as Nm * pitch_y);
    let bank_right = unit_at(total_columns - 1, 0).0 + unit_leaf.bbox.x1;
    let bank_top = unit_at(0, rows - 1).1 + unit_leaf.bbox.y1;
    let bank_bottom = bank_y + unit_leaf.bbox.y0;
    let width = bank_right.max(row_end);
    let height = bank_top;

    // row tracks
    let mut plate_pads: Vec<(usize, Rect)> = Vec::new();
    let mut plate_spans: Vec<Option<(Nm, Nm)>> = vec![None; plates.len()];
    for (x0, ri, pi) in &tracks {
        let r = &row[*ri];
        let p = &r.pins[*pi];
        let placement = placements.iter().find(|pl| pl.instance == r.instance.name).unwrap();
        let pin = p.pin.rect.shifted(placement.x, placement.y);
        let net = p.net.as_str();
        let (x0, x1) = (*x0, *x0 + TRACK_WIDTH);

        // stub from the pin to the track, and the cuts up to the track's metal
        let stub = Rect::new(x0.min(pin.x0), pin.y0, x1.max(pin.x1), pin.y1);
        add(&mut shapes, Layer::Metal(p.pin.metal), stub, net);
        let junction = Rect::new(x0, pin.y0, x1, pin.y1);
        for m in p.pin.metal..MET3 {
            if m > p.pin.metal {
                add(&mut shapes, Layer::Metal(m), junction, net);
            }
            for cut in rules.cut_array(m, &junction)? {
                add(&mut shapes, Layer::Cut(m), cut, net);
            }
        }

        match route_of(net) {
            Route::Bus(b) => {
                let bus = bus_rect(b, width);
                add(&mut shapes, Layer::Metal(MET3), Rect::new(x0, bus.y0, x1, pin.y1), net);
                for cut in rules.cut_array(MET3, &Rect::new(x0, bus.y0, x1, bus.y1))? {
                    add(&mut shapes, Layer::Cut(MET3), cut, net);
                }
            }
            Route::Edge => {
                add(&mut shapes, Layer::Metal(MET3), Rect::new(x0, 0, x1, pin.y1), net);
                let port = circuit.ports.iter().find(|q| q.name == net).unwrap();
                pins.push(Pin {
                    net: net.to_string(),
                    direction: port.direction,
                    metal: MET3,
                    rect: Rect::new(x0, 0, x1, PIN_DEPTH),
                });
            }
            Route::Plate(j) => {
                let centre = (x0 + x1) / 2;
                let y0 = plate_y(j) + (PLATE_BUS_WIDTH - PLATE_PAD) / 2;
                let pad = Rect::new(centre - PLATE_PAD / 2, y0, centre + PLATE_PAD / 2, y0 + PLATE_PAD);
                add(&mut shapes, Layer::Metal(MET3), Rect::new(x0, pin.y0, x1, pad.y1), net);
                add(&mut shapes, Layer::Metal(MET4), pad, net);
                for cut in rules.cut_array(MET3, &Rect::new(x0, pad.y0, x1, pad.y1))? {
                    add(&mut shapes, Layer::Cut(MET3), cut, net);
                }
                for cut in rules.cut_array(MET4, &pad)? {
                    add(&mut shapes, Layer::Cut(MET4), cut, net);
                }
                plate_pads.push((j, pad));
                let span = plate_spans[j].get_or_insert((pad.x0, pad.x1));
                *span = (span.0.min(pad.x0), span.1.max(pad.x1));
            }
        }
    }

    // bank: units, top-plate chains and drops, bottom-plate fill
    let bridge_x0 = (side - BRIDGE_WIDTH) / 2;
    for (j, plate) in plates.iter().enumerate() {
        let members: Vec<&&Instance> = units.iter().filter(|u| u.net("TOP") == Some(plate.as_str())).collect();
        for (n, unit) in members.iter().enumerate() {
            let c = j * columns as usize + n / rows as usize;
            let r = n as u32 % rows;
            let (ux, uy) = unit_at(c, r);
            placements.push(Placement { instance: unit.name.clone(), cell: MIM_UNIT.name.to_string(), x: ux, y: uy });
            if r + 1 < rows {
                let (_, above) = unit_at(c, r + 1);
                add(
                    &mut shapes,
                    Layer::Metal(MET4),
                    Rect::new(ux + bridge_x0, uy + side, ux + bridge_x0 + BRIDGE_WIDTH, above),
                    plate,
                );
            }
        }
        for c in j * columns as usize..(j + 1) * columns as usize {
            let (ux, uy) = unit_at(c, 0);
            let bus_y0 = plate_y(j);
            let space = rules.metals[MET4].space;
            let clear = |x0: Nm| {
                let drop = Rect::new(x0, bus_y0, x0 + DROP_WIDTH, uy);
                !plate_pads.iter().any(|(_, pad)| drop.near(pad, space))
            };
            let centre = ux + (side - DROP_WIDTH) / 2;
            let step = 500;
            let reach = (side - DROP_WIDTH) / 2 - 2000;
            let x0 = (0..=reach / step)
                .flat_map(|k| [centre - k * step, centre + k * step])
                .find(|x| clear(*x))
                .ok_or_else(|| format!("{}: no free place for the drop of bank column {c}", circuit.name))?;
            let drop = Rect::new(x0, bus_y0, x0 + DROP_WIDTH, uy);
            add(&mut shapes, Layer::Metal(MET4), drop, plate);
            for cut in rules.cut_array(MET4, &Rect::new(x0, bus_y0, x0 + DROP_WIDTH, bus_y0 + PLATE_BUS_WIDTH))? {
                add(&mut shapes, Layer::Cut(MET4), cut, plate);
            }
            let span = plate_spans[j].get_or_insert((drop.x0, drop.x1));
            *span = (span.0.min(drop.x0), span.1.max(drop.x1));
        }
    }
    for (j, plate) in plates.iter().enumerate() {
        let (x0, x1) = plate_spans[j].unwrap();
        add(&mut shapes, Layer::Metal(MET5), Rect::new(x0, plate_y(j), x1, plate_y(j) + PLATE_BUS_WIDTH), plate);
    }

    // The bottom plates are joined into one met3 sheet by filling the gaps between them, which
    // also keeps each MiM clear of unrelated met3 (capm.11).
    let (ux0, _) = unit_at(0, 0);
    let (ux_last, _) = unit_at(total_columns - 1, 0);
    for c in 0..total_columns.saturating_sub(1) {
        let (ux, _) = unit_at(c, 0);
        let (next, _) = unit_at(c + 1, 0);
        add(
            &mut shapes,
            Layer::Metal(MET3),
            Rect::new(ux + unit_leaf.bbox.x1, bank_bottom, next + unit_leaf.bbox.x0, bank_top),
            &bottom,
        );
    }
    for r in 0..rows.saturating_sub(1) {
        let (_, uy) = unit_at(0, r);
        let (_, next) = unit_at(0, r + 1);
        add(
            &mut shapes,
            Layer::Metal(MET3),
            Rect::new(
                ux0 + unit_leaf.bbox.x0,
                uy + unit_leaf.bbox.y1,
                ux_last + unit_leaf.bbox.x1,
                next + unit_leaf.bbox.y0,
            ),
            &bottom,
        );
    }

    // the bottom-plate strap down the left edge to its bus
    let vss_bus = bus_rect(buses.iter().position(|b| *b == bottom).unwrap(), width);
    add(&mut shapes, Layer::Metal(MET3), Rect::new(0, vss_bus.y0, STRAP_WIDTH, bank_top), &bottom);
    for cut in rules.cut_array(MET3, &Rect::new(0, vss_bus.y0, STRAP_WIDTH, vss_bus.y1))? {
        add(&mut shapes, Layer::Cut(MET3), cut, &bottom);
    }

    // buses, with their pins on the left edge
    for (b, net) in buses.iter().enumerate() {
        let bus = bus_rect(b, width);
        add(&mut shapes, Layer::Metal(MET4), bus, net);
        if let Some(port) = circuit.ports.iter().find(|p| p.name == *net) {
            pins.push(Pin {
                net: net.clone(),
                direction: port.direction,
                metal: MET4,
                rect: Rect::new(0, bus.y0, PIN_DEPTH, bus.y1),
            });
        }
    }

    for port in &circuit.ports {
        if !pins.iter().any(|p| p.net == port.name) {
            return Err(format!("{}: port {} reaches no pin of the block", circuit.name, port.name));
        }
    }
    pins.sort_by_key(|p| circuit.ports.iter().position(|q| q.name == p.net));

    let tile = Tile { name: circuit.name.clone(), width, height, placements, shapes, pins };
    check_spacing(&tile, &rules)?;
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
