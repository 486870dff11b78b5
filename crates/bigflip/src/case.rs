use std::fs;
use std::path::Path;

use bigflip_model::{Piezo, Triboelectric};

const PF: f64 = 1e-12;

#[derive(Debug, Clone)]
pub enum Transducer {
    Piezo(Piezo),
    Triboelectric(Triboelectric),
}

#[derive(Debug, Clone)]
pub struct Case {
    pub name: String,
    pub transducer: Transducer,
    pub flying_capacitance: f64,
    /// The voltage across each capacitor of a bank built alone, without the switch array.
    pub capacitor_voltage: Option<f64>,
}

impl Case {
    pub fn model(&self) -> &'static str {
        match self.transducer {
            Transducer::Piezo(_) => "piezo",
            Transducer::Triboelectric(_) => "triboelectric",
        }
    }
}

/// Reads a transducer case. A bad file stops with one line naming the file, the key and what
/// was expected.
pub fn load(path: &Path) -> Result<Case, String> {
    let file = path.display().to_string();
    let fail = |key: &str, expected: &str| format!("{file}: {key}: expected {expected}");
    let text = fs::read_to_string(path).map_err(|e| fail("file", &format!("a readable case file ({e})")))?;
    let root: toml::Table = text.parse().map_err(|e: toml::de::Error| {
        fail("file", &format!("valid TOML ({})", e.message().split_whitespace().collect::<Vec<_>>().join(" ")))
    })?;

    let mut read: Vec<String> = Vec::new();
    let mut value = |table: Option<&str>, key: &str| -> Result<toml::Value, String> {
        let dotted = table.map_or(key.to_string(), |t| format!("{t}.{key}"));
        let scope = match table {
            None => &root,
            Some(t) => match root.get(t) {
                Some(toml::Value::Table(inner)) => inner,
                Some(_) => return Err(fail(t, "a table")),
                None => return Err(fail(&dotted, "a value (missing)")),
            },
        };
        let found = scope.get(key).cloned().ok_or_else(|| fail(&dotted, "a value (missing)"))?;
        read.push(dotted);
        Ok(found)
    };
    let mut number = |table: Option<&str>, key: &str| -> Result<f64, String> {
        let dotted = table.map_or(key.to_string(), |t| format!("{t}.{key}"));
        let x = match value(table, key)? {
            toml::Value::Float(x) => x,
            toml::Value::Integer(i) => i as f64,
            _ => return Err(fail(&dotted, "a number")),
        };
        if x.is_finite() && x > 0.0 {
            Ok(x)
        } else {
            Err(fail(&dotted, "a number above zero"))
        }
    };

    let name = match root.get("name") {
        Some(toml::Value::String(s)) => s.clone(),
        Some(_) => return Err(fail("name", "a string")),
        None => return Err(fail("name", "a value (missing)")),
    };
    let stem = path.file_stem().and_then(|s| s.to_str()).unwrap_or_default();
    if name != stem {
        return Err(fail("name", &format!("\"{stem}\", the file's own name")));
    }
    let model = match root.get("model") {
        Some(toml::Value::String(s)) => s.clone(),
        Some(_) => return Err(fail("model", "a string")),
        None => return Err(fail("model", "a value (missing)")),
    };

    let transducer = match model.as_str() {
        "piezo" => {
            let capacitance = number(None, "capacitance_pf")? * PF;
            let frequency = number(None, "frequency_hz")?;
            let voc = number(None, "voc_v")?;
            Transducer::Piezo(Piezo::new(capacitance, frequency, voc).map_err(|e| fail("file", &e.to_string()))?)
        }
        "triboelectric" => {
            let capacitance_min = number(None, "capacitance_min_pf")? * PF;
            let ratio = number(None, "capacitance_ratio")?;
            if ratio <= 1.0 {
                return Err(fail("capacitance_ratio", "a number above 1"));
            }
            let frequency = number(None, "frequency_hz")?;
            let voc = number(None, "voc_v")?;
            Transducer::Triboelectric(
                Triboelectric::new(capacitance_min, ratio, frequency, voc).map_err(|e| fail("file", &e.to_string()))?,
            )
        }
        _ => return Err(fail("model", "\"piezo\" or \"triboelectric\"")),
    };
    let flying_capacitance = number(Some("bank"), "flying_capacitance_pf")? * PF;
    let has_voltage =
        matches!(root.get("bank"), Some(toml::Value::Table(bank)) if bank.contains_key("capacitor_voltage_v"));
    let capacitor_voltage = if has_voltage { Some(number(Some("bank"), "capacitor_voltage_v")?) } else { None };

    // unknown keys
    let known = |dotted: &str| dotted == "name" || dotted == "model" || read.iter().any(|r| r == dotted);
    for (key, entry) in &root {
        match entry {
            toml::Value::Table(inner) => {
                for inner_key in inner.keys() {
                    let dotted = format!("{key}.{inner_key}");
                    if !known(&dotted) {
                        return Err(fail(&dotted, "no such key for this model"));
                    }
                }
            }
            _ if !known(key) => return Err(fail(key, "no such key for this model")),
            _ => {}
        }
    }

    Ok(Case { name, transducer, flying_capacitance, capacitor_voltage })
}
