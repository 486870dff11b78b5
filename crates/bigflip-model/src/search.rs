use crate::Result;

/// A power maximum in V_REC. `bound_limited` says the curve still rises at V_REC,max, so the
/// best legal point is V_REC,max itself.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Maximum {
    pub v_rec: f64,
    pub power: f64,
    pub bound_limited: bool,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub(crate) enum Edge {
    Inside,
    Lower,
    Upper,
}

const GRID_POINTS: usize = 400;
const GOLDEN_STEPS: usize = 100;

/// The largest value of a single-peaked `curve` on [lower, upper]: a grid first, then a golden
/// section search between the neighbours of the best grid point. A best point on either end
/// is returned as that end with its edge named. Ties go to the lower V_REC.
pub(crate) fn maximise(mut curve: impl FnMut(f64) -> Result<f64>, lower: f64, upper: f64) -> Result<(f64, f64, Edge)> {
    let step = (upper - lower) / (GRID_POINTS - 1) as f64;
    let at = |i: usize| if i == GRID_POINTS - 1 { upper } else { lower + step * i as f64 };

    let mut best = (0, f64::NEG_INFINITY);
    for i in 0..GRID_POINTS {
        let value = curve(at(i))?;
        if value > best.1 {
            best = (i, value);
        }
    }
    if best.0 == 0 {
        return Ok((lower, best.1, Edge::Lower));
    }
    if best.0 == GRID_POINTS - 1 {
        return Ok((upper, best.1, Edge::Upper));
    }

    // golden section between the grid neighbours
    let ratio = (5f64.sqrt() - 1.0) / 2.0;
    let (mut a, mut b) = (at(best.0 - 1), at(best.0 + 1));
    let mut c = b - ratio * (b - a);
    let mut d = a + ratio * (b - a);
    let (mut fc, mut fd) = (curve(c)?, curve(d)?);
    for _ in 0..GOLDEN_STEPS {
        if fc >= fd {
            b = d;
            d = c;
            fd = fc;
            c = b - ratio * (b - a);
            fc = curve(c)?;
        } else {
            a = c;
            c = d;
            fc = fd;
            d = a + ratio * (b - a);
            fd = curve(d)?;
        }
    }
    let x = (a + b) / 2.0;
    let value = curve(x)?;
    if value >= best.1 {
        Ok((x, value, Edge::Inside))
    } else {
        Ok((at(best.0), best.1, Edge::Inside))
    }
}
