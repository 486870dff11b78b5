use bigflip_kit::{Cut, Layout, Metal};

use crate::geometry::{grid_down, grid_up, nm, Nm, Rect};

/// The kit's layout data in nanometres.
#[derive(Debug, Clone)]
pub struct Rules {
    pub metals: Vec<MetalRule>,
    pub cuts: Vec<CutRule>,
}

#[derive(Debug, Clone)]
pub struct MetalRule {
    pub width: Nm,
    pub space: Nm,
}

#[derive(Debug, Clone)]
pub struct CutRule {
    pub size: Nm,
    pub space: Nm,
    pub enclosure: Nm,
    pub array_space: Option<Nm>,
}

impl Rules {
    pub fn new(layout: &Layout) -> Rules {
        let metal = |m: &Metal| MetalRule { width: nm(m.width_um), space: nm(m.space_um) };
        let cut = |c: &Cut| CutRule {
            size: nm(c.size_um),
            space: nm(c.space_um),
            enclosure: grid_up(nm(c.enclosure_um)),
            array_space: c.array_space_um.map(|a| grid_up(nm(a))),
        };
        Rules { metals: layout.metals.iter().map(metal).collect(), cuts: layout.cuts.iter().map(cut).collect() }
    }

    /// A centred array of cuts `index` inside `region`, each enclosed by `enclosure` from the
    /// region's edges. An array of more than three rows and columns takes the kit's array space
    /// between its rows. Fails when not even one cut fits.
    pub fn cut_array(&self, index: usize, region: &Rect) -> Result<Vec<Rect>, String> {
        let c = &self.cuts[index];
        let count = |length: Nm, space: Nm| (length - 2 * c.enclosure + space).div_euclid(c.size + space);
        let nx = count(region.width(), c.space);
        let mut ny = count(region.height(), c.space);
        let mut row_space = c.space;
        if let Some(array_space) = c.array_space.filter(|_| nx > 3 && ny > 3) {
            row_space = array_space;
            ny = count(region.height(), row_space);
        }
        if nx < 1 || ny < 1 {
            return Err(format!(
                "no room for a via{} cut in a {} x {} nm region at ({}, {})",
                index + 1,
                region.width(),
                region.height(),
                region.x0,
                region.y0
            ));
        }
        let span = |n: Nm, space: Nm| n * c.size + (n - 1) * space;
        let x0 = grid_down(region.x0 + (region.width() - span(nx, c.space)) / 2);
        let y0 = grid_down(region.y0 + (region.height() - span(ny, row_space)) / 2);
        let mut cuts = Vec::new();
        for j in 0..ny {
            for i in 0..nx {
                let x = x0 + i * (c.size + c.space);
                let y = y0 + j * (c.size + row_space);
                cuts.push(Rect::new(x, y, x + c.size, y + c.size));
            }
        }
        Ok(cuts)
    }
}
