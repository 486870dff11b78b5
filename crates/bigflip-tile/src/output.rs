use bigflip_kit::{GdsLayer, Layout};
use bigflip_netlist::Direction;
use chrono::NaiveDate;
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits,
};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::geometry::{Nm, Rect};
use crate::{Layer, Tile};

// GDS files carry dates; a fixed one keeps two builds byte-identical.
fn fixed_dates() -> GdsDateTimes {
    let epoch = NaiveDate::from_ymd_opt(1970, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: epoch, accessed: epoch }
}

fn boundary(layer: GdsLayer, r: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (r.x0 as i32, r.y0 as i32, r.x1 as i32, r.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.layer,
        datatype: layer.datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

fn gds_layer(layout: &Layout, layer: Layer) -> GdsLayer {
    match layer {
        Layer::Metal(m) => layout.metals[m].drawing,
        Layer::Cut(c) => layout.cuts[c].layer,
    }
}

/// The top cell as GDS, in nm, referencing each leaf cell by name only.
pub fn gds_bytes(tile: &Tile, layout: &Layout) -> Result<Vec<u8>, String> {
    let mut cell = GdsStruct::new(tile.name.clone());
    cell.dates = fixed_dates();
    for placement in &tile.placements {
        cell.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: placement.cell.clone(),
            xy: GdsPoint::new(placement.x as i32, placement.y as i32),
            ..Default::default()
        }));
    }
    for shape in &tile.shapes {
        cell.elems.push(boundary(gds_layer(layout, shape.layer), &shape.rect));
    }
    for pin in &tile.pins {
        let metal = &layout.metals[pin.metal];
        cell.elems.push(boundary(metal.pin, &pin.rect));
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.net.clone(),
            layer: metal.label.layer,
            texttype: metal.label.datatype,
            xy: GdsPoint::new(((pin.rect.x0 + pin.rect.x1) / 2) as i32, ((pin.rect.y0 + pin.rect.y1) / 2) as i32),
            ..Default::default()
        }));
    }
    cell.elems.push(boundary(layout.boundary, &Rect::new(0, 0, tile.width, tile.height)));

    let mut library = GdsLibrary::new(tile.name.clone());
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(cell);
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|e| format!("{}: cannot write GDS ({e:?})", tile.name))?;
    Ok(bytes)
}

fn um(x: Nm) -> LefDecimal {
    LefDecimal::new(x, 3).normalize()
}

fn lef_rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

/// The LEF abstract: the outline, every pin on its metal, and the whole outline obstructed on
/// every layer the block draws on.
pub fn lef_text(tile: &Tile, layout: &Layout, obstructed: &[String]) -> Result<String, String> {
    let mut block = LefMacro::new(tile.name.clone());
    block.class = Some(LefMacroClass::Block { tp: None });
    block.foreign =
        Some(LefForeign { cell_name: tile.name.clone(), pt: Some(LefPoint::new(0, 0)), orient: Default::default() });
    block.origin = Some(LefPoint::new(0, 0));
    block.size = Some((um(tile.width), um(tile.height)));
    for pin in &tile.pins {
        let (direction, use_) = match pin.direction {
            Direction::Inout => (LefPinDirection::Inout, LefPinUse::Signal),
            Direction::Input => (LefPinDirection::Input, LefPinUse::Signal),
            Direction::Supply if pin.net == "VSS" => (LefPinDirection::Inout, LefPinUse::Ground),
            Direction::Supply => (LefPinDirection::Inout, LefPinUse::Power),
        };
        let port = LefPort {
            class: None,
            layers: vec![LefLayerGeometries {
                layer_name: layout.metals[pin.metal].lef_name.clone(),
                geometries: vec![lef_rect(&pin.rect)],
                ..Default::default()
            }],
        };
        if let Some(existing) = block.pins.iter_mut().find(|p| p.name == pin.net) {
            existing.ports.push(port);
            continue;
        }
        block.pins.push(LefPin {
            name: pin.net.clone(),
            ports: vec![port],
            direction: Some(direction),
            use_: Some(use_),
            ..Default::default()
        });
    }
    let outline = Rect::new(0, 0, tile.width, tile.height);
    for layer in obstructed {
        block.obs.push(LefLayerGeometries {
            layer_name: layer.clone(),
            geometries: vec![lef_rect(&outline)],
            ..Default::default()
        });
    }
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(block);
    library.to_string().map_err(|e| format!("{}: cannot write LEF ({e:?})", tile.name))
}
