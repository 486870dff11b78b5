//! The stacked bank: capacitors of bf_mim_stack2 cells tiled alone, each in whole columns of
//! cells. Within a column, bridges on the top-plate metal join the top plates and the midpoints,
//! and fill on the bottom-plate metal joins the bottom plates of one kind only (midpoint to
//! midpoint, bottom to bottom), so no midpoint touches the bottom net. Below the bank, one
//! top-plate bus per top plate and per midpoint and one bus on the bottom-plate metal for the
//! bottom net collect a drop from each column.

use bigflip_kit::Kit;
use bigflip_netlist::{Circuit, Instance, MIM_STACK2};

use crate::geometry::{Nm, Rect};
use crate::rules::Rules;
use crate::{columns_per_capacitor, plate_pitch, shape_of, Drawing, Layer, Leaf, Pin, Placement, Shape, Tile};
use crate::{BUS_BASE, BUS_WIDTH, PIN_DEPTH, PLATE_BUS_WIDTH, ROW_SPACE};

// The gap between columns, between one cell's bottom-net plate and the next cell's midpoint
// plate. It keeps the next column's MiM 1.7 um from foreign bottom-plate metal, as the cell keeps
// its own two units, where Magic asks 1.34 um (capm.11).
const COLUMN_GAP: Nm = 1200;
const MARGIN: Nm = 1000;
const BRIDGE_WIDTH: Nm = 10000;
const DROP_WIDTH: Nm = 2500;
const BOTTOM_DROP_WIDTH: Nm = 2000;
const DROP_OVERLAP: Nm = 1000;

/// One capacitor's top-plate and midpoint nets.
struct Nets {
    top: String,
    mid: String,
}

pub(crate) fn tile(circuit: &Circuit, kit: &Kit, leaf: &Leaf) -> Result<Tile, String> {
    let layout = &kit.layout;
    let (top, bottom_metal, bus_metal) =
        (layout.capacitor_top_metal, layout.capacitor_bottom_metal, layout.plate_bus_metal);
    let rules = Rules::new(layout);
    let cells: Vec<&Instance> = circuit.instances.iter().filter(|i| i.cell == MIM_STACK2).collect();
    let bottom = cells[0].net("BOT").unwrap_or_default().to_string();

    // capacitors in order of first use, each with equal cell counts
    let mut capacitors: Vec<Nets> = Vec::new();
    for cell in &cells {
        let (top, mid) = (cell.net("TOP").unwrap_or_default(), cell.net("MID").unwrap_or_default());
        if cell.net("BOT") != Some(bottom.as_str()) {
            return Err(format!("{}: {} has its bottom plate off {bottom}", circuit.name, cell.name));
        }
        match capacitors.iter().find(|c| c.top == top) {
            Some(known) if known.mid != mid => {
                return Err(format!("{}: {} joins {top} to a second midpoint {mid}", circuit.name, cell.name))
            }
            Some(_) => {}
            None => capacitors.push(Nets { top: top.to_string(), mid: mid.to_string() }),
        }
    }
    let members = |nets: &Nets| cells.iter().filter(|c| c.net("TOP") == Some(nets.top.as_str())).count() as u32;
    let per_capacitor = members(&capacitors[0]);
    if let Some(odd) = capacitors.iter().find(|c| members(c) != per_capacitor) {
        return Err(format!(
            "{}: {} has {} cells and {} has {per_capacitor}: the bank is tiled from equal capacitors",
            circuit.name,
            odd.top,
            members(odd),
            capacitors[0].top
        ));
    }

    // the cell's plates: the top plate and the midpoint on the top-plate metal, the midpoint's
    // and the bottom net's bottom plates under the top plate's and the bottom's labels
    let top_plate = shape_of(leaf, "TOP", top, layout, circuit)?;
    let mid_plate = shape_of(leaf, "MID", top, layout, circuit)?;
    let mid_sheet = shape_of(leaf, "TOP", bottom_metal, layout, circuit)?;
    let bottom_sheet = shape_of(leaf, "BOT", bottom_metal, layout, circuit)?;
    if mid_sheet.near(&bottom_sheet, 0) {
        return Err(format!(
            "{}: leaf {} has one {} plate under TOP and BOT",
            circuit.name, leaf.name, layout.metals[bottom_metal].lef_name
        ));
    }
    let top_x = (top_plate.x0 + top_plate.x1) / 2;
    let mid_x = (mid_plate.x0 + mid_plate.x1) / 2;
    let bottom_label = leaf.label("BOT").map(|l| l.rect.x0).unwrap_or(bottom_sheet.x1);

    // y plan: the bottom-net bus, then a bus per top plate and per midpoint, then the bank
    let plate_pitch = plate_pitch(layout, &rules);
    let bottom_bus_y = BUS_BASE;
    let bus_y = |b: usize| bottom_bus_y + BUS_WIDTH + ROW_SPACE + b as Nm * plate_pitch;
    let buses = 2 * capacitors.len();
    let bank_y = bus_y(buses) + ROW_SPACE - leaf.bbox.y0;

    // x plan: capacitor j fills columns j * columns .. (j + 1) * columns, bottom row first
    let pitch_x = leaf.bbox.width() + COLUMN_GAP;
    let pitch_y = crate::nm(kit.unit.pitch_y_um);
    if pitch_y < leaf.bbox.height() {
        return Err(format!("{}: the unit pitch is smaller than the drawn {}", circuit.name, leaf.name));
    }
    let columns = columns_per_capacitor(per_capacitor, capacitors.len() as u32, pitch_x, pitch_y);
    let rows = per_capacitor / columns;
    let total_columns = columns as usize * capacitors.len();
    let bank_x = MARGIN - leaf.bbox.x0;
    let cell_at = |c: usize, r: u32| (bank_x + c as Nm * pitch_x, bank_y + r as Nm * pitch_y);
    let width = cell_at(total_columns - 1, 0).0 + leaf.bbox.x1 + MARGIN;
    let height = cell_at(0, rows - 1).1 + leaf.bbox.y1;

    let mut drawing = Drawing { rules, shapes: Vec::new(), placements: Vec::new(), pins: Vec::new() };

    for (j, nets) in capacitors.iter().enumerate() {
        let owned: Vec<&&Instance> = cells.iter().filter(|c| c.net("TOP") == Some(nets.top.as_str())).collect();
        for (n, cell) in owned.iter().enumerate() {
            let c = j * columns as usize + n / rows as usize;
            let r = n as u32 % rows;
            let (x, y) = cell_at(c, r);
            drawing.placements.push(Placement { instance: cell.name.clone(), cell: leaf.name.clone(), x, y });
            if r + 1 == rows {
                continue;
            }

            // to the cell above: bridges on the top-plate metal, and fill under each plate of its own net
            let (_, above) = cell_at(c, r + 1);
            let gap = |sheet: Rect| Rect::new(x + sheet.x0, y + sheet.y1, x + sheet.x1, above + sheet.y0);
            let bridge = |centre: Nm| Rect::new(x + centre - BRIDGE_WIDTH / 2, y, x + centre + BRIDGE_WIDTH / 2, above);
            drawing.add(Layer::Metal(top), bridge(top_x), &nets.top);
            drawing.add(Layer::Metal(top), bridge(mid_x), &nets.mid);
            drawing.add(Layer::Metal(bottom_metal), gap(mid_sheet), &nets.mid);
            drawing.add(Layer::Metal(bottom_metal), gap(bottom_sheet), &bottom);
        }

        // drops from the bottom row of each column
        for c in j * columns as usize..(j + 1) * columns as usize {
            let (x, y) = cell_at(c, 0);
            for (b, net, centre) in [(2 * j, &nets.top, top_x), (2 * j + 1, &nets.mid, mid_x)] {
                let bus = Rect::new(0, bus_y(b), 0, bus_y(b) + PLATE_BUS_WIDTH);
                let drop =
                    Rect::new(x + centre - DROP_WIDTH / 2, bus.y0, x + centre + DROP_WIDTH / 2, y + DROP_OVERLAP);
                drawing.add(Layer::Metal(top), drop, net);
                drawing.via_stack(top, bus_metal, &Rect::new(drop.x0, bus.y0, drop.x1, bus.y1), net)?;
            }
            let right = (bottom_label + BOTTOM_DROP_WIDTH / 2).min(bottom_sheet.x1);
            let drop =
                Rect::new(x + right - BOTTOM_DROP_WIDTH, bottom_bus_y, x + right, y + bottom_sheet.y0 + DROP_OVERLAP);
            drawing.add(Layer::Metal(bottom_metal), drop, &bottom);
        }
    }

    // buses from the left edge, where each carries its pin, to the last drop on it
    let reach = |net: &str| {
        drawing
            .shapes
            .iter()
            .filter(|s| s.net == net && s.layer == Layer::Metal(top) && s.rect.y0 < bank_y)
            .map(|s| s.rect.x1)
            .max()
    };
    let mut buses_drawn = Vec::new();
    for (j, nets) in capacitors.iter().enumerate() {
        for (b, net) in [(2 * j, &nets.top), (2 * j + 1, &nets.mid)] {
            let x1 = reach(net).ok_or_else(|| format!("{}: {net} has no drop", circuit.name))?;
            buses_drawn.push((net.clone(), bus_metal, Rect::new(0, bus_y(b), x1, bus_y(b) + PLATE_BUS_WIDTH)));
        }
    }
    buses_drawn.push((bottom.clone(), bottom_metal, Rect::new(0, bottom_bus_y, width, bottom_bus_y + BUS_WIDTH)));
    for (net, metal, rect) in buses_drawn {
        let port = circuit
            .ports
            .iter()
            .find(|p| p.name == net)
            .ok_or_else(|| format!("{}: bus {net} is no port of the bank", circuit.name))?;
        drawing.pins.push(Pin {
            net: net.clone(),
            direction: port.direction,
            metal,
            rect: Rect::new(0, rect.y0, PIN_DEPTH, rect.y1),
        });
        drawing.shapes.push(Shape { layer: Layer::Metal(metal), rect, net });
    }

    for port in &circuit.ports {
        if !drawing.pins.iter().any(|p| p.net == port.name) {
            return Err(format!("{}: port {} reaches no pin of the bank", circuit.name, port.name));
        }
    }
    drawing.pins.sort_by_key(|p| circuit.ports.iter().position(|q| q.name == p.net));

    let Drawing { rules, shapes, placements, pins } = drawing;
    let tile = Tile { name: circuit.name.clone(), width, height, placements, shapes, pins };
    crate::check_spacing(&tile, &rules)?;
    Ok(tile)
}
