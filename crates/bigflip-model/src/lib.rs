//! The equations of the bias-flip front end, free of I/O. Quantities are in SI units (F, Hz, V,
//! C, W). Each function checks what it is given and returns an error, never a number, for a
//! value outside the range its equation holds for.

use std::fmt;

mod flip;
mod power;
mod search;
mod source;
mod stack;
mod triboelectric;

pub use flip::{flip_efficiency, share_charge, steady_state_fractions};
pub use power::{bias_flip_maximum, bias_flip_power, fbr_maximum, fbr_power, Piezo};
pub use search::Maximum;
pub use source::{current_amplitude, half_period_charge, paper_open_circuit_voltage};
pub use stack::{bank_area, midpoint_voltages, stack, units_in_series, Stack};
pub use triboelectric::{
    sshi_maximum, sshi_power, steady_state_flips, Triboelectric, TriboelectricFlips, TriboelectricMaximum,
};

/// Diode drops in the conduction path of the passive bridge.
pub const PASSIVE_DROPS: u32 = 2;
/// Diode drops in bias-flip mode, where the ground switch makes the low side active.
pub const ACTIVE_LOW_SIDE_DROPS: u32 = 1;

#[derive(Debug, Clone, PartialEq)]
pub enum ModelError {
    /// An input outside its range: its name and what was expected.
    Input { name: &'static str, expected: &'static str, value: f64 },
    /// V_REC at or below V_OC / (beta - 1), where the triboelectric power equation does not hold.
    OutsideValidity { v_rec: f64, bound: f64 },
    /// The best point lies on the validity bound, so the true maximum is not inside the region.
    MaximumAtValidityBound { bound: f64 },
    /// The source cannot overcome the diode drops at any V_REC above zero.
    NoPositivePower { v_rec: f64 },
    /// The charge sharing did not settle within the allowed count of flips.
    NotSettled { flips: u32, change: f64 },
}

impl fmt::Display for ModelError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            ModelError::Input { name, expected, value } => write!(f, "{name} = {value}: expected {expected}"),
            ModelError::OutsideValidity { v_rec, bound } => write!(
                f,
                "V_REC = {v_rec:.4} V is not above V_OC / (beta - 1) = {bound:.4} V, where the triboelectric power equation holds"
            ),
            ModelError::MaximumAtValidityBound { bound } => write!(
                f,
                "the power maximum lies at or below V_OC / (beta - 1) = {bound:.4} V, outside the region the triboelectric power equation holds in"
            ),
            ModelError::NoPositivePower { v_rec } => {
                write!(f, "no positive power: the unconstrained maximum lies at V_REC = {v_rec:.4} V")
            }
            ModelError::NotSettled { flips, change } => {
                write!(f, "the flying capacitors did not settle in {flips} flips (last change {change:.2e})")
            }
        }
    }
}

impl std::error::Error for ModelError {}

pub type Result<T> = std::result::Result<T, ModelError>;

pub(crate) fn positive(name: &'static str, value: f64) -> Result<f64> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        Err(ModelError::Input { name, expected: "a finite number above zero", value })
    }
}

pub(crate) fn not_negative(name: &'static str, value: f64) -> Result<f64> {
    if value.is_finite() && value >= 0.0 {
        Ok(value)
    } else {
        Err(ModelError::Input { name, expected: "a finite number of zero or more", value })
    }
}

pub(crate) fn stage_count(stages: u32) -> Result<f64> {
    if stages >= 1 {
        Ok(stages as f64)
    } else {
        Err(ModelError::Input { name: "stages", expected: "at least 1", value: stages as f64 })
    }
}

#[cfg(test)]
mod tests;
