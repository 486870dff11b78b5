use std::path::Path;

use bigflip_kit::{GdsLayer, Layout};
use gds21::{GdsElement, GdsLibrary, GdsStruct};

use crate::geometry::{Nm, Rect};

/// A pin of a leaf cell: its label's name and the pin rectangle under the label.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct LeafPin {
    pub name: String,
    /// Index into the kit's routing metals (0 is the lowest).
    pub metal: usize,
    pub rect: Rect,
}

/// What the tiler needs of a drawn leaf cell: its extent, its pins, every label on a routing
/// metal as a point, pin shape or not, and the drawn shapes of each routing metal.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Leaf {
    pub name: String,
    pub bbox: Rect,
    pub pins: Vec<LeafPin>,
    pub labels: Vec<LeafPin>,
    pub metals: Vec<(usize, Rect)>,
}

impl Leaf {
    pub fn pin(&self, name: &str) -> Option<&LeafPin> {
        self.pins.iter().find(|p| p.name == name)
    }

    pub fn label(&self, name: &str) -> Option<&LeafPin> {
        self.labels.iter().find(|p| p.name == name)
    }

    /// The largest drawn shape on routing metal `metal` under the point. A label on a plate may
    /// also sit on the end of a strap that joins it, and the plate is the larger of the two.
    pub fn shape_at(&self, metal: usize, x: Nm, y: Nm) -> Option<Rect> {
        self.metals
            .iter()
            .filter(|(m, r)| *m == metal && r.contains(x, y))
            .map(|(_, r)| *r)
            .max_by_key(|r| (r.width() * r.height(), *r))
    }
}

fn layer_of(layer: i16, datatype: i16) -> GdsLayer {
    GdsLayer { layer, datatype }
}

/// Collects the boundaries of `cell` and of the cells it places, moved by `offset`. A device
/// PCell that a leaf places travels in the leaf's own file. A reference to a cell the file
/// lacks, an array, or a placement that is more than a shift is refused.
fn flatten(
    library: &GdsLibrary,
    cell: &GdsStruct,
    offset: (Nm, Nm),
    scale: Nm,
    depth: usize,
    shapes: &mut Vec<(GdsLayer, Rect)>,
) -> Result<(), String> {
    for element in &cell.elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                let xs = b.xy.iter().map(|p| p.x as Nm * scale + offset.0);
                let ys = b.xy.iter().map(|p| p.y as Nm * scale + offset.1);
                let r = Rect::new(
                    xs.clone().min().unwrap_or(0),
                    ys.clone().min().unwrap_or(0),
                    xs.max().unwrap_or(0),
                    ys.max().unwrap_or(0),
                );
                shapes.push((layer_of(b.layer, b.datatype), r));
            }
            GdsElement::GdsStructRef(r) => {
                let Some(inner) = library.structs.iter().find(|s| s.name == r.name) else {
                    return Err(format!(
                        "holds an instance of {}, which the file does not define: leaf cells are flat but for \
                         subcells of their own file",
                        r.name
                    ));
                };
                let turned = r.strans.as_ref().is_some_and(|t| {
                    t.reflected || t.mag.is_some_and(|m| m != 1.0) || t.angle.is_some_and(|a| a != 0.0)
                });
                if turned {
                    return Err(format!("places {} turned, mirrored or scaled", r.name));
                }
                if depth > 8 {
                    return Err(format!("nests cells more than eight deep at {}", r.name));
                }
                let at = (offset.0 + r.xy.x as Nm * scale, offset.1 + r.xy.y as Nm * scale);
                flatten(library, inner, at, scale, depth + 1, shapes)?;
            }
            GdsElement::GdsArrayRef(a) => return Err(format!("holds an array of {}", a.name)),
            _ => {}
        }
    }
    Ok(())
}

/// Reads cell `name` from the GDS file at `path`.
pub fn read_leaf(path: &Path, name: &str, layout: &Layout) -> Result<Leaf, String> {
    let library = GdsLibrary::load(path).map_err(|e| format!("{}: cannot read GDS ({e:?})", path.display()))?;
    let scale = library.units.db_unit() / 1e-9;
    if (scale - scale.round()).abs() > 1e-9 || scale < 1.0 {
        return Err(format!(
            "{}: database unit {} m is not a whole number of nm",
            path.display(),
            library.units.db_unit()
        ));
    }
    let scale = scale.round() as Nm;
    let cell =
        library.structs.iter().find(|s| s.name == name).ok_or_else(|| format!("{}: no cell {name}", path.display()))?;

    let mut shapes: Vec<(GdsLayer, Rect)> = Vec::new();
    let mut labels: Vec<(GdsLayer, String, Nm, Nm)> = Vec::new();
    for element in &cell.elems {
        if let GdsElement::GdsTextElem(t) = element {
            labels.push((layer_of(t.layer, t.texttype), t.string.clone(), t.xy.x as Nm * scale, t.xy.y as Nm * scale));
        }
    }
    flatten(&library, cell, (0, 0), scale, 0, &mut shapes).map_err(|e| format!("{}: {name} {e}", path.display()))?;
    let bbox = shapes
        .iter()
        .map(|(_, r)| *r)
        .reduce(|a, b| a.union(&b))
        .ok_or_else(|| format!("{}: cell {name} is empty", path.display()))?;

    let mut pins = Vec::new();
    let mut points = Vec::new();
    for (layer, text, x, y) in labels {
        let Some(metal) = layout.metals.iter().position(|m| m.label == layer) else { continue };
        points.push(LeafPin { name: text.clone(), metal, rect: Rect::new(x, y, x, y) });
        let pin_layer = layout.metals[metal].pin;
        let rect = shapes
            .iter()
            .filter(|(l, r)| *l == pin_layer && r.contains(x, y))
            .map(|(_, r)| *r)
            .min_by_key(|r| r.width() * r.height());
        if let Some(rect) = rect {
            pins.push(LeafPin { name: text, metal, rect });
        }
    }
    pins.sort_by(|a, b| a.name.cmp(&b.name));
    points.sort_by(|a, b| a.name.cmp(&b.name));
    let mut metals: Vec<(usize, Rect)> = shapes
        .iter()
        .filter_map(|(layer, r)| layout.metals.iter().position(|m| m.drawing == *layer).map(|m| (m, *r)))
        .collect();
    metals.sort();
    Ok(Leaf { name: name.to_string(), bbox, pins, labels: points, metals })
}
