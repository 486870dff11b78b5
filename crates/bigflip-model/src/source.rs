use std::f64::consts::PI;

/// Amplitude of the source current, I = 2 pi f C Voc, with C the transducer capacitance (C_T,min
/// for a triboelectric source) and Voc the amplitude of our case files.
pub fn current_amplitude(capacitance: f64, frequency: f64, voc: f64) -> f64 {
    2.0 * PI * frequency * capacitance * voc
}

/// Charge the source delivers in one half period: the integral of I sin(2 pi f t) over it.
pub fn half_period_charge(capacitance: f64, voc: f64) -> f64 {
    2.0 * capacitance * voc
}

/// The charge-boosting rectifier paper's V_OC, defined by Q_SC = C_T,min V_OC (section II-C,
/// equation 2), from the Voc of our case files. It is twice our Voc.
pub fn paper_open_circuit_voltage(capacitance_min: f64, voc: f64) -> f64 {
    half_period_charge(capacitance_min, voc) / capacitance_min
}
