use super::search::{maximise, Edge};
use super::*;

const PF: f64 = 1e-12;

fn close(a: f64, b: f64, tolerance: f64) {
    assert!((a - b).abs() <= tolerance, "{a} against {b} (tolerance {tolerance})");
}

// flip efficiency

#[test]
fn flip_efficiency_at_equal_capacitances() {
    for (stages, expected) in [(1, 1.0 / 3.0), (2, 0.5), (4, 2.0 / 3.0), (8, 0.8)] {
        close(flip_efficiency(stages, 180.0 * PF, 180.0 * PF).unwrap(), expected, 1e-12);
    }
}

#[test]
fn flip_efficiency_as_ck_grows_without_bound() {
    // Table I of the SSHC optimization paper: N / (N + 1)
    close(flip_efficiency(4, 1e6 * 180.0 * PF, 180.0 * PF).unwrap(), 0.8, 1e-3);
    close(flip_efficiency(8, 1e6 * 180.0 * PF, 180.0 * PF).unwrap(), 8.0 / 9.0, 1e-3);
}

#[test]
fn flip_efficiency_refuses_bad_input() {
    assert!(flip_efficiency(0, 180.0 * PF, 180.0 * PF).is_err());
    assert!(flip_efficiency(4, 0.0, 180.0 * PF).is_err());
    assert!(flip_efficiency(4, -180.0 * PF, 180.0 * PF).is_err());
    assert!(flip_efficiency(4, 180.0 * PF, 0.0).is_err());
    assert!(flip_efficiency(4, f64::NAN, 180.0 * PF).is_err());
}

#[test]
fn steady_state_by_hand() {
    // N = 1, Ck = Cp: with x on the capacitor before the flip, sharing with the transducer at V
    // leaves (V + x) / 2 and the return into the emptied transducer (V + x) / 4, so x = V / 3.
    let one = steady_state_fractions(1, 180.0 * PF, 180.0 * PF).unwrap();
    close(one[0], 1.0 / 3.0, 1e-12);

    // N = 2, Ck = Cp: with (a, b) = (1/2, 1/4) the sharing gives 3/4 and then 1/2, the return
    // gives 1/4 and then (1/4 + 3/4) / 2 = 1/2, which is (a, b) again, and eta is 1/2.
    let two = steady_state_fractions(2, 180.0 * PF, 180.0 * PF).unwrap();
    close(two[0], 0.5, 1e-12);
    close(two[1], 0.25, 1e-12);
}

#[test]
fn steady_state_flip_gives_the_formula() {
    for stages in [1, 2, 4, 8] {
        for ratio in [1.0, 4.0] {
            let (ck, cp) = (ratio * 180.0 * PF, 180.0 * PF);
            let mut fly = steady_state_fractions(stages, ck, cp).unwrap();
            let after = share_charge(1.0, cp, ck, &mut fly);
            close(after, flip_efficiency(stages, ck, cp).unwrap(), 1e-9);
        }
    }
}

#[test]
fn steady_state_refuses_bad_input() {
    assert!(steady_state_fractions(0, PF, PF).is_err());
    assert!(steady_state_fractions(4, -PF, PF).is_err());
}

// source conventions

#[test]
fn source_of_the_piezo_case() {
    // 2 pi 150 Hz 180 pF 2.0 V = 339.3 nA, and one half period carries 2 Cp Voc = 720 pC
    close(current_amplitude(180.0 * PF, 150.0, 2.0), 339.292e-9, 1e-12);
    close(half_period_charge(180.0 * PF, 2.0), 720.0 * PF, 1e-18);
}

#[test]
fn half_period_charge_is_the_integral_of_the_current() {
    let (c, f, voc) = (30.0 * PF, 150.0, 0.4);
    let amplitude = current_amplitude(c, f, voc);
    let steps = 100_000;
    let dt = 0.5 / f / steps as f64;
    let charge: f64 =
        (0..steps).map(|i| amplitude * (2.0 * std::f64::consts::PI * f * (i as f64 + 0.5) * dt).sin() * dt).sum();
    close(charge, half_period_charge(c, voc), 1e-9 * charge);
}

#[test]
fn paper_voc_is_twice_ours() {
    close(paper_open_circuit_voltage(30.0 * PF, 0.4), 0.8, 1e-15);
}

// piezo power

fn piezo(voc: f64) -> Piezo {
    Piezo::new(180.0 * PF, 150.0, voc).unwrap()
}

#[test]
fn piezo_powers_are_the_papers_equations_at_two_drops() {
    // equations 2 and 7 of the two-mode bias-flip paper, written out
    let (cp, f, voc, v_s, v_d, eta) = (180.0 * PF, 150.0, 2.0, 1.3, 0.4, 0.6);
    let source = piezo(voc);
    let equation_2 = 4.0 * cp * v_s * f * (voc - v_s - 2.0 * v_d);
    let equation_7 = 2.0 * f * cp * v_s * (2.0 * voc - (v_s + 2.0 * v_d) * (1.0 - eta));
    close(fbr_power(&source, v_s, v_d, PASSIVE_DROPS), equation_2, 1e-20);
    close(bias_flip_power(&source, eta, v_s, v_d, 2), equation_7, 1e-20);

    // equation 10 at the unconstrained maximum
    let best = bias_flip_maximum(&source, eta, v_d, 2, 100.0).unwrap();
    let equation_10 = 2.0 * cp * f * (voc / (1.0 - eta) - v_d).powi(2) * (1.0 - eta);
    close(best.v_rec, voc / (1.0 - eta) - v_d, 1e-12);
    close(best.power, equation_10, 1e-20);
    assert!(!best.bound_limited);
}

#[test]
fn piezo_powers_without_a_drop() {
    let source = piezo(2.0);
    close(fbr_power(&source, 1.0, 0.0, 2), 4.0 * 180.0 * PF * 150.0 * 1.0 * 1.0, 1e-20);
    close(bias_flip_power(&source, 0.5, 1.0, 0.0, 1), 2.0 * 150.0 * 180.0 * PF * (4.0 - 0.5), 1e-20);
}

#[test]
fn piezo_maxima_by_hand() {
    // piezo_180p at N = 4 with eta 2/3, V_D = 0.47 V and V_REC,max = 3.5 V.
    // Bias flip, one drop: the free maximum 2.0 / (1/3) - 0.235 = 5.765 V lies above 3.5 V, so
    // P = 2 (150)(180p)(3.5)(4.0 - 3.97 / 3) = 1.89e-7 x 2.676667 = 0.50589 uW at 3.5 V.
    let source = piezo(2.0);
    let flip = bias_flip_maximum(&source, 2.0 / 3.0, 0.47, ACTIVE_LOW_SIDE_DROPS, 3.5).unwrap();
    assert!(flip.bound_limited);
    close(flip.v_rec, 3.5, 1e-12);
    close(flip.power, 0.50589e-6, 1e-11);

    // FBR, two drops: (2.0 - 0.94) / 2 = 0.53 V, P = 4 (180p)(0.53)(150)(0.53) = 30.337 nW
    let fbr = fbr_maximum(&source, 0.47, PASSIVE_DROPS, 3.5).unwrap();
    assert!(!fbr.bound_limited);
    close(fbr.v_rec, 0.53, 1e-12);
    close(fbr.power, 30.3372e-9, 1e-13);

    // Voc = 1.0 V: 3.0 - 0.235 = 2.765 V, inside, P = 2 (180p)(150)(1/3)(2.765^2) = 137.61 nW
    let inside = bias_flip_maximum(&piezo(1.0), 2.0 / 3.0, 0.47, 1, 3.5).unwrap();
    assert!(!inside.bound_limited);
    close(inside.v_rec, 2.765, 1e-12);
    close(inside.power, 137.614e-9, 1e-12);
}

#[test]
fn piezo_maximum_just_either_side_of_the_bound() {
    // free maximum Voc / (1 - eta) - V_D / 2 = 3.5 V +- 1 mV
    for (voc, limited) in [(3.735 / 3.0 + 0.001 / 3.0, true), (3.735 / 3.0 - 0.001 / 3.0, false)] {
        let best = bias_flip_maximum(&piezo(voc), 2.0 / 3.0, 0.47, 1, 3.5).unwrap();
        assert_eq!(best.bound_limited, limited, "Voc {voc}");
        assert!(best.v_rec <= 3.5);
    }
}

#[test]
fn piezo_maximum_refuses_what_has_no_power() {
    assert!(matches!(fbr_maximum(&piezo(0.9), 0.47, 2, 3.5), Err(ModelError::NoPositivePower { .. })));
    assert!(bias_flip_maximum(&piezo(2.0), 1.0, 0.47, 1, 3.5).is_err());
    assert!(bias_flip_maximum(&piezo(2.0), -0.1, 0.47, 1, 3.5).is_err());
    assert!(fbr_maximum(&piezo(2.0), -0.1, 2, 3.5).is_err());
    assert!(Piezo::new(0.0, 150.0, 2.0).is_err());
    assert!(Piezo::new(180.0 * PF, 150.0, -2.0).is_err());
}

// triboelectric power

fn teng(voc: f64) -> Triboelectric {
    Triboelectric::new(30.0 * PF, 7.7, 150.0, voc).unwrap()
}

#[test]
fn triboelectric_power_without_a_drop_is_equation_3() {
    let (f, c, v_oc, v_rec, eta_p, eta_n) = (150.0, 30.0 * PF, 0.8, 1.4, 0.22, 1.34);
    let equation_3 = (eta_p * eta_n - 1.0) * f * c * v_rec * v_rec + (eta_n + 1.0) * f * c * v_oc * v_rec;
    close(sshi_power(&teng(0.4), eta_p, eta_n, v_rec, 0.0, 1).unwrap(), equation_3, 1e-22);
}

#[test]
fn triboelectric_power_by_hand() {
    // 150 Hz x 30 pF x 1.4 V x ((0.22 x 1.34 - 1)(1.4 + 0.47) + 2.34 x 0.8)
    // = 6.3e-9 x (-1.318724 + 1.872) = 3.48564 nW
    close(sshi_power(&teng(0.4), 0.22, 1.34, 1.4, 0.47, 1).unwrap(), 3.48564e-9, 1e-14);
}

#[test]
fn triboelectric_power_only_above_the_validity_bound() {
    let source = teng(0.4);
    let bound = 0.8 / 6.7;
    close(source.validity_bound(), bound, 1e-15);
    assert!(matches!(sshi_power(&source, 0.2, 1.3, bound, 0.47, 1), Err(ModelError::OutsideValidity { .. })));
    assert!(sshi_power(&source, 0.2, 1.3, bound * (1.0 - 1e-6), 0.47, 1).is_err());
    assert!(sshi_power(&source, 0.2, 1.3, bound * (1.0 + 1e-6), 0.47, 1).is_ok());
    assert!(sshi_power(&source, 0.2, 1.3, f64::NAN, 0.47, 1).is_err());
    assert!(steady_state_flips(&source, 4, 180.0 * PF, bound, 0.47, 1).is_err());
    assert!(Triboelectric::new(30.0 * PF, 1.0, 150.0, 0.4).is_err());
}

#[test]
fn triboelectric_cycle_matches_the_stepped_study() {
    // The review study steps the charge through whole cycles at N = 4, Ck = 180 pF, beta = 7.7
    // and V_D = 0, and finds the maximum at 2.036 V_OC on its 0.001 V_OC grid with eta_F,P =
    // 0.224 and eta_F,N = 1.269, and at 1.0 V_OC eta 0.259 and 0.973 with P = 1.225 f C_T,min
    // V_OC^2.
    let source = teng(0.5);
    let v_oc = source.paper_voc();
    let unit = source.frequency * source.capacitance_min * v_oc * v_oc;

    let at_one = steady_state_flips(&source, 4, 180.0 * PF, v_oc, 0.0, 1).unwrap();
    close(at_one.eta_p, 0.259, 0.0005);
    close(at_one.eta_n, 0.973, 0.0005);
    let power = sshi_power(&source, at_one.eta_p, at_one.eta_n, v_oc, 0.0, 1).unwrap();
    close(power / unit, 1.225, 0.0005);

    let at_best = steady_state_flips(&source, 4, 180.0 * PF, 2.036 * v_oc, 0.0, 1).unwrap();
    close(at_best.eta_p, 0.224, 0.0005);
    close(at_best.eta_n, 1.269, 0.0005);

    let best = sshi_maximum(&source, 4, 180.0 * PF, 0.0, 1, 100.0).unwrap();
    close(best.maximum.v_rec / v_oc, 2.036, 0.001);
    close(best.maximum.power / unit, 1.6531, 0.0005);
    assert!(!best.maximum.bound_limited);
}

#[test]
fn triboelectric_cycle_keeps_its_charge_per_flip() {
    // after the settled cycle, the flip from positive V_PT starts from the same capacitor
    // voltages it left
    let flips = steady_state_flips(&teng(0.4), 4, 180.0 * PF, 1.4, 0.47, 1).unwrap();
    let mut fly = flips.after_n.clone();
    let after = share_charge(1.87, 30.0 * PF, 180.0 * PF, &mut fly);
    close(after / 1.87, flips.eta_p, 1e-10);
    for (a, b) in fly.iter().zip(&flips.after_p) {
        close(*a, *b, 1e-10);
    }
}

#[test]
fn triboelectric_maximum_bound_limited_and_below_validity() {
    // the unconstrained maximum at N = 4, Voc = 0.4 V, V_D = 0.47 V lies near 1.39 V
    let source = teng(0.4);
    let limited = sshi_maximum(&source, 4, 180.0 * PF, 0.47, 1, 1.2).unwrap();
    assert!(limited.maximum.bound_limited);
    close(limited.maximum.v_rec, 1.2, 1e-12);

    let inside = sshi_maximum(&source, 4, 180.0 * PF, 0.47, 1, 3.5).unwrap();
    assert!(!inside.maximum.bound_limited);
    assert!(inside.maximum.v_rec > 1.3 && inside.maximum.v_rec < 1.5, "{}", inside.maximum.v_rec);

    assert!(matches!(sshi_maximum(&source, 4, 180.0 * PF, 0.47, 1, 0.1), Err(ModelError::OutsideValidity { .. })));
    // a large drop pushes the maximum under the validity bound
    assert!(matches!(
        sshi_maximum(&source, 1, 180.0 * PF, 1.5, 1, 3.5),
        Err(ModelError::MaximumAtValidityBound { .. })
    ));
}

// search

#[test]
fn maximise_finds_a_peak_near_either_end() {
    for peak in [0.13, 2.87] {
        let (x, value, edge) = maximise(|v| Ok(1.0 - (v - peak).powi(2)), 0.1, 3.0).unwrap();
        close(x, peak, 1e-7);
        close(value, 1.0, 1e-12);
        assert_eq!(edge, Edge::Inside);
    }
}

#[test]
fn maximise_names_the_edge() {
    assert_eq!(maximise(|v| Ok(v), 0.1, 3.0).unwrap(), (3.0, 3.0, Edge::Upper));
    assert_eq!(maximise(|v| Ok(-v), 0.1, 3.0).unwrap(), (0.1, -0.1, Edge::Lower));
    let failing = maximise(|v| if v > 1.0 { Err(ModelError::NoPositivePower { v_rec: v }) } else { Ok(v) }, 0.1, 3.0);
    assert!(failing.is_err());
}

// stacking

#[test]
fn stacked_capacitance_by_hand() {
    // 9.0 V on a 5.0 V rating needs 2 in series. Each element is 360 pF, 72 units of 5.030 pF
    // (71.57 rounded up), 144 units in all, and 72 x 5.030 / 2 = 181.1 pF.
    let unit = 5.030 * PF;
    let stacked = stack(180.0 * PF, 9.0, 5.0, unit, 0.0).unwrap();
    assert_eq!((stacked.in_series, stacked.units_per_element, stacked.units()), (2, 72, 144));
    close(stacked.capacitance(), 181.08 * PF, 1e-15);

    // With 44.5 fF from each cell's midpoint to the bottom net, 3.204 pF on a midpoint of 72
    // cells: 362.16 pF in series with 365.364 pF is 181.877 pF.
    let loaded = stack(180.0 * PF, 9.0, 5.0, unit, 0.0445 * PF).unwrap();
    close(loaded.midpoint_load, 3.204 * PF, 1e-16);
    close(loaded.capacitance(), 181.877 * PF, 1e-15);
    assert_eq!(midpoint_voltages(9.0, 2), vec![4.5]);
    assert_eq!(midpoint_voltages(9.0, 3), vec![3.0, 6.0]);
    assert!(midpoint_voltages(4.3, 1).is_empty());

    // the flip bank: V_REC,max + V_D = 3.5 + 0.8 V stays single, 36 units
    let single = stack(180.0 * PF, 4.3, 5.0, unit, 0.0445 * PF).unwrap();
    assert_eq!((single.in_series, single.units()), (1, 36));
    assert_eq!(single.midpoint_load, 0.0);
}

#[test]
fn units_in_series_just_either_side_of_the_rating() {
    assert_eq!(units_in_series(5.0, 5.0).unwrap(), 1);
    assert_eq!(units_in_series(5.001, 5.0).unwrap(), 2);
    assert_eq!(units_in_series(10.0, 5.0).unwrap(), 2);
    assert_eq!(units_in_series(10.001, 5.0).unwrap(), 3);
    assert!(units_in_series(0.0, 5.0).is_err());
    assert!(units_in_series(4.0, -5.0).is_err());
    assert!(stack(0.0, 4.0, 5.0, PF, 0.0).is_err());
    assert!(stack(PF, 9.0, 5.0, PF, -1e-15).is_err());
}

#[test]
fn bank_area_by_hand() {
    // 4 capacitors x 36 units x 53.5 um x 51.5 um = 144 x 2,755.25 um2 = 396,756 um2
    let single = stack(180.0 * PF, 4.3, 5.0, 5.030 * PF, 0.0).unwrap();
    close(bank_area(4, &single, 53.5, 51.5).unwrap(), 396_756.0, 1e-6);
    assert!(bank_area(0, &single, 53.5, 51.5).is_err());
}
