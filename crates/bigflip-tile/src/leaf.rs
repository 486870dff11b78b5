use std::path::Path;

use bigflip_kit::{GdsLayer, Layout};
use gds21::{GdsElement, GdsLibrary};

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

    /// The drawn shape on routing metal `metal` under the point.
    pub fn shape_at(&self, metal: usize, x: Nm, y: Nm) -> Option<Rect> {
        self.metals.iter().filter(|(m, r)| *m == metal && r.contains(x, y)).map(|(_, r)| *r).next()
    }
}

fn layer_of(layer: i16, datatype: i16) -> GdsLayer {
    GdsLayer { layer, datatype }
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

    let mut bbox: Option<Rect> = None;
    let mut shapes: Vec<(GdsLayer, Rect)> = Vec::new();
    let mut labels: Vec<(GdsLayer, String, Nm, Nm)> = Vec::new();
    for element in &cell.elems {
        match element {
            GdsElement::GdsBoundary(b) => {
                let xs = b.xy.iter().map(|p| p.x as Nm * scale);
                let ys = b.xy.iter().map(|p| p.y as Nm * scale);
                let r = Rect::new(
                    xs.clone().min().unwrap_or(0),
                    ys.clone().min().unwrap_or(0),
                    xs.max().unwrap_or(0),
                    ys.max().unwrap_or(0),
                );
                bbox = Some(bbox.map_or(r, |b| b.union(&r)));
                shapes.push((layer_of(b.layer, b.datatype), r));
            }
            GdsElement::GdsTextElem(t) => {
                labels.push((
                    layer_of(t.layer, t.texttype),
                    t.string.clone(),
                    t.xy.x as Nm * scale,
                    t.xy.y as Nm * scale,
                ));
            }
            GdsElement::GdsStructRef(r) => {
                return Err(format!("{}: {name} holds an instance of {}: leaf cells are flat", path.display(), r.name));
            }
            _ => {}
        }
    }
    let bbox = bbox.ok_or_else(|| format!("{}: cell {name} is empty", path.display()))?;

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
