use crate::{not_negative, positive, stage_count, ModelError, Result};

/// One flying capacitor built from kit units: `in_series` elements in series, each of
/// `units_per_element` units in parallel. Each midpoint carries `midpoint_load` to the bottom
/// net (the substrate under its plates).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stack {
    pub in_series: u32,
    pub units_per_element: u32,
    pub unit_capacitance: f64,
    pub midpoint_load: f64,
}

impl Stack {
    pub fn units(&self) -> u32 {
        self.in_series * self.units_per_element
    }

    /// The capacitance from top plate to bottom net with units of `unit_capacitance` (another
    /// capacitor corner), the elements taken from the bottom up with each midpoint's load.
    pub fn capacitance_with(&self, unit_capacitance: f64) -> f64 {
        let element = self.units_per_element as f64 * unit_capacitance;
        let mut below = element;
        for _ in 1..self.in_series {
            let loaded = below + self.midpoint_load;
            below = element * loaded / (element + loaded);
        }
        below
    }

    pub fn capacitance(&self) -> f64 {
        self.capacitance_with(self.unit_capacitance)
    }
}

/// m = ceil(V_worst / V_rating): a stack of m units in series rates m V_rating (the
/// charge-boosting rectifier paper, section IV-C).
pub fn units_in_series(v_worst: f64, rating: f64) -> Result<u32> {
    let v_worst = positive("worst plate voltage", v_worst)?;
    let rating = positive("capacitor rating", rating)?;
    let m = (v_worst / rating - 1e-9).ceil().max(1.0);
    if m > 64.0 {
        return Err(ModelError::Input { name: "worst plate voltage", expected: "at most 64 ratings", value: v_worst });
    }
    Ok(m as u32)
}

/// The stack for a capacitor of `ck`: m elements of m Ck in series, each the smallest count
/// of units that reaches m Ck. Every stacked cell loads each of its midpoints by `midpoint_per_cell`.
pub fn stack(ck: f64, v_worst: f64, rating: f64, unit_capacitance: f64, midpoint_per_cell: f64) -> Result<Stack> {
    let ck = positive("flying capacitance", ck)?;
    let unit_capacitance = positive("unit capacitance", unit_capacitance)?;
    let midpoint_per_cell = not_negative("midpoint load", midpoint_per_cell)?;
    let in_series = units_in_series(v_worst, rating)?;
    let per_element = (in_series as f64 * ck / unit_capacitance - 1e-9).ceil();
    if per_element > 100_000.0 {
        return Err(ModelError::Input { name: "flying capacitance", expected: "at most 100000 units", value: ck });
    }
    let midpoint_load = if in_series > 1 { per_element * midpoint_per_cell } else { 0.0 };
    Ok(Stack { in_series, units_per_element: per_element as u32, unit_capacitance, midpoint_load })
}

/// Voltages of the inner nodes, counted up from the bottom plate, with `v` across the stack and
/// the midpoints biased so that every unit sees V / m.
pub fn midpoint_voltages(v: f64, in_series: u32) -> Vec<f64> {
    (1..in_series).map(|j| v * j as f64 / in_series as f64).collect()
}

/// Area of the bank: every unit of every flying capacitor at the kit's tiling pitch.
pub fn bank_area(stages: u32, stack: &Stack, pitch_x: f64, pitch_y: f64) -> Result<f64> {
    let n = stage_count(stages)?;
    Ok(n * stack.units() as f64 * positive("unit pitch", pitch_x)? * positive("unit pitch", pitch_y)?)
}
