/// Lengths in nanometres, so that every coordinate stays on the manufacturing grid.
pub type Nm = i64;

pub fn nm(um: f64) -> Nm {
    (um * 1000.0).round() as Nm
}

/// Rounds a length up to the next multiple of the 5 nm grid.
pub fn grid_up(x: Nm) -> Nm {
    (x + 4).div_euclid(5) * 5
}

pub fn grid_down(x: Nm) -> Nm {
    x.div_euclid(5) * 5
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn shifted(&self, dx: Nm, dy: Nm) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }

    pub fn contains(&self, x: Nm, y: Nm) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    /// True when the two rectangles are closer than `space` (touching and overlapping count).
    pub fn near(&self, other: &Rect, space: Nm) -> bool {
        self.x0 < other.x1 + space
            && other.x0 < self.x1 + space
            && self.y0 < other.y1 + space
            && other.y0 < self.y1 + space
    }
}
