use crate::search::Maximum;
use crate::{not_negative, positive, ModelError, Result};

/// A piezoelectric transducer: a current source of amplitude 2 pi f Cp Voc beside Cp.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Piezo {
    pub capacitance: f64,
    pub frequency: f64,
    pub voc: f64,
}

impl Piezo {
    pub fn new(capacitance: f64, frequency: f64, voc: f64) -> Result<Piezo> {
        Ok(Piezo {
            capacitance: positive("transducer capacitance", capacitance)?,
            frequency: positive("frequency", frequency)?,
            voc: positive("open-circuit voltage", voc)?,
        })
    }
}

/// P = 4 Cp V_REC f (Voc - V_REC - k V_D): the two-mode bias-flip paper's equation 2, which is
/// the case k = 2.
pub fn fbr_power(source: &Piezo, v_rec: f64, v_d: f64, drops: u32) -> f64 {
    let k = drops as f64;
    4.0 * source.capacitance * v_rec * source.frequency * (source.voc - v_rec - k * v_d)
}

/// P = 2 f Cp V_REC (2 Voc - (V_REC + k V_D)(1 - eta_F)): the two-mode bias-flip paper's
/// equation 7, which is the case k = 2.
pub fn bias_flip_power(source: &Piezo, eta: f64, v_rec: f64, v_d: f64, drops: u32) -> f64 {
    let k = drops as f64;
    2.0 * source.frequency * source.capacitance * v_rec * (2.0 * source.voc - (v_rec + k * v_d) * (1.0 - eta))
}

/// The FBR maximum, at V_REC = (Voc - k V_D) / 2 or at V_REC,max when that lies above it.
pub fn fbr_maximum(source: &Piezo, v_d: f64, drops: u32, v_rec_max: f64) -> Result<Maximum> {
    let v_d = not_negative("diode drop", v_d)?;
    let v_rec_max = positive("V_REC,max", v_rec_max)?;
    let free = (source.voc - drops as f64 * v_d) / 2.0;
    bounded(free, v_rec_max, |v| fbr_power(source, v, v_d, drops))
}

/// The bias-flip maximum, at V_REC = Voc / (1 - eta_F) - k V_D / 2 (equation 10 of the same
/// paper with k = 2) or at V_REC,max when that lies above it.
pub fn bias_flip_maximum(source: &Piezo, eta: f64, v_d: f64, drops: u32, v_rec_max: f64) -> Result<Maximum> {
    if !(eta.is_finite() && (0.0..1.0).contains(&eta)) {
        return Err(ModelError::Input { name: "flip efficiency", expected: "at least 0 and below 1", value: eta });
    }
    let v_d = not_negative("diode drop", v_d)?;
    let v_rec_max = positive("V_REC,max", v_rec_max)?;
    let free = source.voc / (1.0 - eta) - drops as f64 * v_d / 2.0;
    bounded(free, v_rec_max, |v| bias_flip_power(source, eta, v, v_d, drops))
}

fn bounded(free: f64, v_rec_max: f64, power: impl Fn(f64) -> f64) -> Result<Maximum> {
    if free <= 0.0 {
        return Err(ModelError::NoPositivePower { v_rec: free });
    }
    let bound_limited = free > v_rec_max;
    let v_rec = if bound_limited { v_rec_max } else { free };
    Ok(Maximum { v_rec, power: power(v_rec), bound_limited })
}
