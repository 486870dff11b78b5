use crate::flip::{settle, share_charge};
use crate::search::{maximise, Edge, Maximum};
use crate::source::paper_open_circuit_voltage;
use crate::{not_negative, positive, stage_count, ModelError, Result};

/// A triboelectric transducer whose capacitance runs between C_T,min and beta C_T,min. It is at
/// C_T,max when the source current crosses zero going positive and at C_T,min half a period
/// later. Voc is the amplitude of our case files.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Triboelectric {
    pub capacitance_min: f64,
    pub ratio: f64,
    pub frequency: f64,
    pub voc: f64,
}

impl Triboelectric {
    pub fn new(capacitance_min: f64, ratio: f64, frequency: f64, voc: f64) -> Result<Triboelectric> {
        let capacitance_min = positive("minimum transducer capacitance", capacitance_min)?;
        if !(ratio.is_finite() && ratio > 1.0) {
            return Err(ModelError::Input { name: "capacitance ratio", expected: "a number above 1", value: ratio });
        }
        Ok(Triboelectric {
            capacitance_min,
            ratio,
            frequency: positive("frequency", frequency)?,
            voc: positive("open-circuit voltage", voc)?,
        })
    }

    pub fn capacitance_max(&self) -> f64 {
        self.ratio * self.capacitance_min
    }

    /// The paper's V_OC (Q_SC = C_T,min V_OC).
    pub fn paper_voc(&self) -> f64 {
        paper_open_circuit_voltage(self.capacitance_min, self.voc)
    }

    /// V_OC / (beta - 1): the power equation holds only for V_REC above this.
    pub fn validity_bound(&self) -> f64 {
        self.paper_voc() / (self.ratio - 1.0)
    }
}

/// P_SSHI = f C_T,min V_REC ((eta_F,P eta_F,N - 1)(V_REC + k V_D) + (eta_F,N + 1) V_OC). With
/// V_D = 0 this is equation 3 of the charge-boosting rectifier paper.
pub fn sshi_power(source: &Triboelectric, eta_p: f64, eta_n: f64, v_rec: f64, v_d: f64, drops: u32) -> Result<f64> {
    let bound = source.validity_bound();
    if !(v_rec > bound) {
        return Err(ModelError::OutsideValidity { v_rec, bound });
    }
    let k = drops as f64;
    Ok(source.frequency
        * source.capacitance_min
        * v_rec
        * ((eta_p * eta_n - 1.0) * (v_rec + k * v_d) + (eta_n + 1.0) * source.paper_voc()))
}

/// The two flips of a settled cycle at one V_REC, with the top-plate voltages after each and
/// |V_PT| at C_T,max, just before the flip from negative to positive.
#[derive(Debug, Clone, PartialEq)]
pub struct TriboelectricFlips {
    pub eta_p: f64,
    pub eta_n: f64,
    pub after_p: Vec<f64>,
    pub after_n: Vec<f64>,
    pub before_n: f64,
}

/// The settled cycle at `v_rec`. The flip from positive to negative V_PT runs at C_T,min from
/// V_REC + k V_D. In the validity region no charge is harvested while C_T rises, so the flip
/// back runs at C_T,max from (eta_F,P (V_REC + k V_D) + V_OC) / beta. The flying capacitors
/// carry their charge from one flip to the next, which is why the two efficiencies differ.
pub fn steady_state_flips(
    source: &Triboelectric,
    stages: u32,
    ck: f64,
    v_rec: f64,
    v_d: f64,
    drops: u32,
) -> Result<TriboelectricFlips> {
    stage_count(stages)?;
    let ck = positive("flying capacitance", ck)?;
    let v_d = not_negative("diode drop", v_d)?;
    let bound = source.validity_bound();
    if !(v_rec > bound) {
        return Err(ModelError::OutsideValidity { v_rec, bound });
    }

    let high = v_rec + drops as f64 * v_d;
    let (c_min, c_max, v_oc, ratio) =
        (source.capacitance_min, source.capacitance_max(), source.paper_voc(), source.ratio);
    let cycle = |fly: &mut [f64]| {
        let after_p = share_charge(high, c_min, ck, fly);
        share_charge((after_p + v_oc) / ratio, c_max, ck, fly);
    };
    let mut fly = settle(stages as usize, high, cycle)?;

    // one more cycle, recorded
    let after_p = share_charge(high, c_min, ck, &mut fly);
    let fly_after_p = fly.clone();
    let before_n = (after_p + v_oc) / ratio;
    let after_n = share_charge(before_n, c_max, ck, &mut fly);
    Ok(TriboelectricFlips {
        eta_p: after_p / high,
        eta_n: after_n / before_n,
        after_p: fly_after_p,
        after_n: fly,
        before_n,
    })
}

#[derive(Debug, Clone, PartialEq)]
pub struct TriboelectricMaximum {
    pub maximum: Maximum,
    pub flips: TriboelectricFlips,
}

/// The maximum of P_SSHI in V_REC, with both efficiencies taken from the settled cycle at each
/// V_REC, searched between the validity bound and V_REC,max.
pub fn sshi_maximum(
    source: &Triboelectric,
    stages: u32,
    ck: f64,
    v_d: f64,
    drops: u32,
    v_rec_max: f64,
) -> Result<TriboelectricMaximum> {
    let bound = source.validity_bound();
    let v_rec_max = positive("V_REC,max", v_rec_max)?;
    let lower = bound * (1.0 + 1e-9);
    if !(v_rec_max > lower) {
        return Err(ModelError::OutsideValidity { v_rec: v_rec_max, bound });
    }

    let power = |v_rec: f64| {
        let flips = steady_state_flips(source, stages, ck, v_rec, v_d, drops)?;
        sshi_power(source, flips.eta_p, flips.eta_n, v_rec, v_d, drops)
    };
    let (v_rec, best, edge) = maximise(power, lower, v_rec_max)?;
    if edge == Edge::Lower {
        return Err(ModelError::MaximumAtValidityBound { bound });
    }
    let flips = steady_state_flips(source, stages, ck, v_rec, v_d, drops)?;
    Ok(TriboelectricMaximum { maximum: Maximum { v_rec, power: best, bound_limited: edge == Edge::Upper }, flips })
}
