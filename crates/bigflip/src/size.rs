//! The sizer: from a kit and a transducer case, the bank for N stages and the model's
//! predictions for it. Everything is computed before anything is written, so bad input writes
//! nothing.

use bigflip_kit::Kit;
use bigflip_model as model;
use model::{Maximum, ModelError, ACTIVE_LOW_SIDE_DROPS, PASSIVE_DROPS};

use crate::case::{Case, Transducer};

const PF: f64 = 1e-12;
const CORNERS: [&str; 3] = ["low", "typ", "high"];

pub struct Sizing {
    pub instance: String,
    /// The bank built alone, without the switch array and the rectifier.
    pub bank_alone: bool,
    pub kit: String,
    pub case: String,
    pub model: &'static str,
    pub stages: u32,
    pub flying_capacitance: f64,
    pub stack: model::Stack,
    pub worst_plate_v: f64,
    pub rating_v: f64,
    pub realised: [(&'static str, f64); 3],
    /// The same at the fingers' field value, where the kit gives one.
    pub realised_field: Option<[(&'static str, f64); 3]>,
    pub switch_cells: u32,
    pub diode_drop_v: f64,
    pub vrec_max_v: f64,
    pub source_current: f64,
    pub half_period_charge: f64,
    pub bank_area_um2: f64,
    pub predictions: Predictions,
}

pub enum Predictions {
    Piezo {
        eta_f: f64,
        eta_f_by_corner: Vec<(&'static str, f64)>,
        eta_f_field_by_corner: Option<Vec<(&'static str, f64)>>,
        /// Steady state at the typical Ck of the fingers' field value.
        fractions_field: Option<Vec<f64>>,
        fbr: Result<Maximum, ModelError>,
        bias_flip: Result<Maximum, ModelError>,
        fractions: Vec<f64>,
    },
    Triboelectric {
        paper_voc_v: f64,
        validity_bound_v: f64,
        eta_f_ct_min: f64,
        eta_f_ct_max: f64,
        bias_flip: Result<model::TriboelectricMaximum, ModelError>,
    },
}

pub fn instance_name(kit: &str, stages: u32) -> String {
    format!("bigflip_{kit}_n{stages}")
}

pub fn bank_name(kit: &str) -> String {
    format!("bigflip_{kit}_stack")
}

pub fn size(kit: &Kit, case: &Case, stages: u32, flying_capacitance: Option<f64>) -> Result<Sizing, String> {
    let ck = flying_capacitance.unwrap_or(case.flying_capacitance);
    let model_error = |e: ModelError| e.to_string();

    // capacitors and switches
    let unit = |corner| kit.unit_capacitance_pf(corner).expect("corner") * PF;
    let worst_plate_v = case.capacitor_voltage.unwrap_or(kit.limits.vrec_max_v + kit.limits.diode_drop_cold_v);
    let midpoint = kit.unit.stack_midpoint_substrate_pf * PF;
    let stack = model::stack(ck, worst_plate_v, kit.capacitor.rating_v, unit("typ"), midpoint).map_err(model_error)?;
    let realised = CORNERS.map(|c| (c, stack.capacitance_with(unit(c))));
    let realised_field = kit
        .unit_field_capacitance_pf("typ")
        .map(|_| CORNERS.map(|c| (c, stack.capacitance_with(kit.unit_field_capacitance_pf(c).expect("corner") * PF))));
    let bank_area_um2 =
        model::bank_area(stages, &stack, kit.unit.pitch_x_um, kit.unit.pitch_y_um).map_err(model_error)?;

    // predictions
    let v_d = kit.limits.diode_drop_typ_v;
    let v_rec_max = kit.limits.vrec_max_v;
    let (capacitance, frequency, voc, predictions) = match &case.transducer {
        Transducer::Piezo(source) => {
            let cp = source.capacitance;
            let eta_f = model::flip_efficiency(stages, ck, cp).map_err(model_error)?;
            let by_corner = |capacitances: &[(&'static str, f64)]| -> Result<Vec<(&'static str, f64)>, String> {
                capacitances
                    .iter()
                    .map(|&(corner, c)| Ok((corner, model::flip_efficiency(stages, c, cp).map_err(model_error)?)))
                    .collect()
            };
            let eta_f_by_corner = by_corner(&realised)?;
            let eta_f_field_by_corner = realised_field.as_ref().map(|field| by_corner(field)).transpose()?;
            let fractions_field = match &realised_field {
                Some([_, (_, typ), _]) => Some(model::steady_state_fractions(stages, *typ, cp).map_err(model_error)?),
                None => None,
            };
            let predictions = Predictions::Piezo {
                eta_f,
                eta_f_by_corner,
                eta_f_field_by_corner,
                fractions_field,
                fbr: model::fbr_maximum(source, v_d, PASSIVE_DROPS, v_rec_max),
                bias_flip: model::bias_flip_maximum(source, eta_f, v_d, ACTIVE_LOW_SIDE_DROPS, v_rec_max),
                fractions: model::steady_state_fractions(stages, ck, cp).map_err(model_error)?,
            };
            (cp, source.frequency, source.voc, predictions)
        }
        Transducer::Triboelectric(source) => {
            let predictions = Predictions::Triboelectric {
                paper_voc_v: source.paper_voc(),
                validity_bound_v: source.validity_bound(),
                eta_f_ct_min: model::flip_efficiency(stages, ck, source.capacitance_min).map_err(model_error)?,
                eta_f_ct_max: model::flip_efficiency(stages, ck, source.capacitance_max()).map_err(model_error)?,
                bias_flip: model::sshi_maximum(source, stages, ck, v_d, ACTIVE_LOW_SIDE_DROPS, v_rec_max),
            };
            (source.capacitance_min, source.frequency, source.voc, predictions)
        }
    };

    let bank_alone = case.capacitor_voltage.is_some();
    Ok(Sizing {
        instance: if bank_alone { bank_name(&kit.name) } else { instance_name(&kit.name, stages) },
        bank_alone,
        kit: kit.name.clone(),
        case: case.name.clone(),
        model: case.model(),
        stages,
        flying_capacitance: ck,
        stack,
        worst_plate_v,
        rating_v: kit.capacitor.rating_v,
        realised,
        realised_field,
        switch_cells: if bank_alone { 0 } else { 2 * stages + 2 },
        diode_drop_v: v_d,
        vrec_max_v: v_rec_max,
        source_current: model::current_amplitude(capacitance, frequency, voc),
        half_period_charge: model::half_period_charge(capacitance, voc),
        bank_area_um2,
        predictions,
    })
}

fn list(values: &[f64], digits: usize) -> String {
    let items: Vec<String> = values.iter().map(|v| format!("{v:.digits$}")).collect();
    format!("[{}]", items.join(", "))
}

fn by_corner(values: &[(&str, f64)], digits: usize) -> String {
    let items: Vec<String> = values.iter().map(|(c, v)| format!("\"{c}\": {v:.digits$}")).collect();
    format!("{{{}}}", items.join(", "))
}

fn maximum_json(maximum: &Result<Maximum, ModelError>) -> String {
    match maximum {
        Ok(m) => format!(
            "{{\"vrec_v\": {:.4}, \"power_nw\": {:.4}, \"bound_limited\": {}}}",
            m.v_rec,
            m.power * 1e9,
            m.bound_limited
        ),
        Err(e) => format!("{{\"none\": \"{}\"}}", e.to_string().replace('"', "'")),
    }
}

fn maximum_text(maximum: &Result<Maximum, ModelError>) -> String {
    match maximum {
        Ok(m) => format!(
            "{:.2} nW at V_REC = {:.3} V{}",
            m.power * 1e9,
            m.v_rec,
            if m.bound_limited { ", bound-limited at V_REC,max" } else { "" }
        ),
        Err(e) => format!("none ({e})"),
    }
}

impl Sizing {
    /// The report as JSON, keys in a fixed order and numbers at fixed precision, so that the
    /// same inputs give the same bytes.
    pub fn json(&self) -> String {
        let mut rows: Vec<(&str, String)> = vec![
            ("instance", format!("\"{}\"", self.instance)),
            ("kit", format!("\"{}\"", self.kit)),
            ("case", format!("\"{}\"", self.case)),
            ("model", format!("\"{}\"", self.model)),
            ("stages", self.stages.to_string()),
            ("bank_alone", self.bank_alone.to_string()),
            ("flying_capacitance_pf", format!("{:.3}", self.flying_capacitance / PF)),
            ("units_per_capacitor", self.stack.units().to_string()),
            ("units_in_series", self.stack.in_series.to_string()),
            ("units_per_element", self.stack.units_per_element.to_string()),
            ("worst_plate_v", format!("{:.4}", self.worst_plate_v)),
            ("rating_v", format!("{:.4}", self.rating_v)),
            ("midpoint_v", list(&model::midpoint_voltages(self.worst_plate_v, self.stack.in_series), 4)),
            (
                "realised_capacitance_pf",
                by_corner(&self.realised.iter().map(|&(c, v)| (c, v / PF)).collect::<Vec<_>>(), 3),
            ),
        ];
        if let Some(field) = &self.realised_field {
            rows.push((
                "realised_field_capacitance_pf",
                by_corner(&field.iter().map(|&(c, v)| (c, v / PF)).collect::<Vec<_>>(), 3),
            ));
        }
        rows.extend([
            ("switch_cells", self.switch_cells.to_string()),
            ("diode_drop_v", format!("{:.4}", self.diode_drop_v)),
            ("vrec_max_v", format!("{:.4}", self.vrec_max_v)),
            ("source_current_na", format!("{:.4}", self.source_current * 1e9)),
            ("half_period_charge_pc", format!("{:.4}", self.half_period_charge / PF)),
        ]);
        match &self.predictions {
            Predictions::Piezo {
                eta_f,
                eta_f_by_corner,
                eta_f_field_by_corner,
                fractions_field,
                fbr,
                bias_flip,
                fractions,
            } => {
                rows.push(("eta_f", format!("{eta_f:.6}")));
                rows.push(("eta_f_by_corner", by_corner(eta_f_by_corner, 6)));
                if let Some(field) = eta_f_field_by_corner {
                    rows.push(("eta_f_field_by_corner", by_corner(field, 6)));
                }
                rows.push(("fbr_maximum", maximum_json(fbr)));
                rows.push(("bias_flip_maximum", maximum_json(bias_flip)));
                rows.push(("steady_state_fractions", list(fractions, 6)));
                if let Some(field) = fractions_field {
                    rows.push(("steady_state_fractions_field", list(field, 6)));
                }
                if let Ok(m) = bias_flip {
                    let before = m.v_rec + ACTIVE_LOW_SIDE_DROPS as f64 * self.diode_drop_v;
                    rows.push(("steady_state_v", list(&fractions.iter().map(|f| f * before).collect::<Vec<_>>(), 4)));
                }
            }
            Predictions::Triboelectric { paper_voc_v, validity_bound_v, eta_f_ct_min, eta_f_ct_max, bias_flip } => {
                rows.push(("paper_voc_v", format!("{paper_voc_v:.4}")));
                rows.push(("validity_bound_v", format!("{validity_bound_v:.4}")));
                rows.push(("eta_f_ct_min", format!("{eta_f_ct_min:.6}")));
                rows.push(("eta_f_ct_max", format!("{eta_f_ct_max:.6}")));
                rows.push((
                    "bias_flip_maximum",
                    maximum_json(&bias_flip.as_ref().map(|b| b.maximum).map_err(Clone::clone)),
                ));
                if let Ok(best) = bias_flip {
                    rows.push(("eta_p", format!("{:.6}", best.flips.eta_p)));
                    rows.push(("eta_n", format!("{:.6}", best.flips.eta_n)));
                    rows.push(("steady_state_after_flip_p_v", list(&best.flips.after_p, 4)));
                    rows.push(("steady_state_after_flip_n_v", list(&best.flips.after_n, 4)));
                }
            }
        }
        rows.push(("bank_area_um2", format!("{:.1}", self.bank_area_um2)));

        let body: Vec<String> = rows.iter().map(|(k, v)| format!("  \"{k}\": {v}")).collect();
        format!("{{\n{}\n}}\n", body.join(",\n"))
    }

    /// The short table printed on the terminal.
    pub fn table(&self) -> String {
        let [(_, low), (_, typ), (_, high)] = self.realised;
        let mut rows: Vec<(String, String)> = vec![
            ("stages N".into(), self.stages.to_string()),
            (
                "flying capacitance Ck".into(),
                format!(
                    "{:.1} pF, realised {:.1} pF ({:.1} to {:.1} pF over the capacitor corners)",
                    self.flying_capacitance / PF,
                    typ / PF,
                    low / PF,
                    high / PF
                ),
            ),
            ("units per capacitor".into(), self.stack.units().to_string()),
            (
                "stacking".into(),
                format!(
                    "{} in series (worst plate {:.2} V, rating {:.1} V)",
                    self.stack.in_series, self.worst_plate_v, self.rating_v
                ),
            ),
            ("switch cells".into(), self.switch_cells.to_string()),
        ];
        if let Some([(_, low), (_, typ), (_, high)]) = self.realised_field {
            rows.push((
                "Ck at the fingers' field value".into(),
                format!("{:.1} pF ({:.1} to {:.1} pF)", typ / PF, low / PF, high / PF),
            ));
        }
        match &self.predictions {
            Predictions::Piezo { eta_f, eta_f_field_by_corner, fbr, bias_flip, fractions, .. } => {
                rows.push(("eta_F".into(), format!("{eta_f:.3}")));
                if let Some(field) = eta_f_field_by_corner {
                    let typ = field.iter().find(|(c, _)| *c == "typ").map_or(f64::NAN, |(_, v)| *v);
                    rows.push(("eta_F at the fingers' field value".into(), format!("{typ:.3}")));
                }
                rows.push(("FBR maximum".into(), maximum_text(fbr)));
                rows.push(("bias-flip maximum".into(), maximum_text(bias_flip)));
                rows.push(("steady state / |V_PT|".into(), list(fractions, 3)));
            }
            Predictions::Triboelectric { validity_bound_v, eta_f_ct_min, eta_f_ct_max, bias_flip, .. } => {
                rows.push(("eta_F at C_T,min / C_T,max".into(), format!("{eta_f_ct_min:.3} / {eta_f_ct_max:.3}")));
                rows.push(("validity bound".into(), format!("V_REC > {validity_bound_v:.3} V")));
                let maximum = bias_flip.as_ref().map(|b| b.maximum).map_err(Clone::clone);
                rows.push(("bias-flip maximum".into(), maximum_text(&maximum)));
                if let Ok(best) = bias_flip {
                    rows.push((
                        "eta_F,P / eta_F,N there".into(),
                        format!("{:.3} / {:.3}", best.flips.eta_p, best.flips.eta_n),
                    ));
                }
            }
        }
        rows.push(("diode drop, V_REC,max".into(), format!("{:.2} V, {:.1} V", self.diode_drop_v, self.vrec_max_v)));
        rows.push(("bank area".into(), format!("{:.0} um2", self.bank_area_um2)));

        let width = rows.iter().map(|(k, _)| k.len()).max().unwrap_or(0);
        let mut text = format!("{}: kit {}, case {} ({})\n", self.instance, self.kit, self.case, self.model);
        for (k, v) in rows {
            text.push_str(&format!("  {k:width$}  {v}\n"));
        }
        text
    }
}
