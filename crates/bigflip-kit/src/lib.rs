//! Reads kits/KIT.toml. Every key the drawing or the schematic needs is read here once, checked
//! for type and range, and kept in file order so the parameter files list exactly what was read.
//! A bad file stops with one line naming the file, the key and what was expected.

use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, PartialEq)]
pub struct KitError {
    pub file: String,
    pub key: String,
    pub expected: String,
}

impl fmt::Display for KitError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}: {}: expected {}", self.file, self.key, self.expected)
    }
}

impl std::error::Error for KitError {}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum LeafFormat {
    Magic,
    Klayout,
}

/// How the leaf schematics write device sizes: plain micrometres for models that scale lengths
/// by 1e-6, or metres with the suffix u.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum LengthUnit {
    Micrometre,
    Metre,
}

impl LengthUnit {
    /// A length in micrometres as the kit's models read it.
    pub fn format(self, um: f64) -> String {
        match self {
            LengthUnit::Micrometre => format!("{um}"),
            LengthUnit::Metre => format!("{um}u"),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    Number(f64),
    Count(u32),
    Text(String),
}

#[derive(Debug, Clone)]
pub struct Devices {
    pub nmos: String,
    pub pmos: String,
    pub capacitor: String,
    pub diode: String,
    pub min_length_um: f64,
    pub netlist_length_unit: LengthUnit,
    pub diode_parameters: DiodeParameters,
}

/// How a diode instance gives its size: area and perimeter in um2 and um, or the sides of its
/// junction.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum DiodeParameters {
    AreaPerimeter,
    Sides,
}

#[derive(Debug, Clone)]
pub struct Supply {
    pub vdd_hv_typ: f64,
    pub vdd_hv_min: f64,
    pub vdd_hv_max: f64,
    pub vdd_lv_typ: f64,
    pub vdd_lv_min: f64,
    pub vdd_lv_max: f64,
}

#[derive(Debug, Clone)]
pub struct Capacitor {
    pub density_low_ff_um2: f64,
    pub density_typ_ff_um2: f64,
    pub density_high_ff_um2: f64,
    pub edge_bias_low_um: f64,
    pub edge_bias_typ_um: f64,
    pub edge_bias_high_um: f64,
    pub rating_v: f64,
    pub rating_source: String,
}

#[derive(Debug, Clone)]
pub struct Limits {
    pub diode_drop_cold_v: f64,
    pub diode_drop_typ_v: f64,
    pub diode_drop_hot_v: f64,
    pub vrec_margin_v: f64,
    pub vrec_max_v: f64,
}

#[derive(Debug, Clone)]
pub struct Unit {
    pub mim_side_um: f64,
    pub plate_enclosure_um: f64,
    pub contact_side_um: f64,
    pub pitch_x_um: f64,
    pub pitch_y_um: f64,
    /// Capacitance from the midpoint of one bf_mim_stack2 to the substrate, as extracted.
    pub stack_midpoint_substrate_pf: f64,
    /// Metal fingers under the capacitor, when the kit file gives them.
    pub fingers: Option<Fingers>,
}

/// Interdigitated fingers of the unit's two plate nets in the lowest `metals` routing metals,
/// under the bottom plate. They are wiring to LVS, so the sizer adds their extracted
/// plate-to-plate capacitance to the MIM's at every capacitor corner.
#[derive(Debug, Clone)]
pub struct Fingers {
    pub metals: u32,
    pub width_um: f64,
    pub space_um: f64,
    pub capacitance_pf: f64,
    /// The same fingers' capacitance from a field solution of the kit's stack, where the kit
    /// file gives it. The sizer predicts eta_F with it beside the extracted value.
    pub field_capacitance_pf: Option<f64>,
}

/// The optional keys of the unit's fingers: all or none.
const FINGER_KEYS: [&str; 4] = ["finger_metals", "finger_width_um", "finger_space_um", "finger_capacitance_pf"];

#[derive(Debug, Clone, Copy)]
pub struct Mos {
    pub width_um: f64,
    pub length_um: f64,
    pub fingers: u32,
}

#[derive(Debug, Clone)]
pub struct Switch {
    pub pass_nmos: Mos,
    pub pass_pmos: Mos,
    pub input_nmos: Mos,
    pub input_pmos: Mos,
    pub shift_nmos: Mos,
    pub shift_pmos: Mos,
    pub drive_nmos: Mos,
    pub drive_pmos: Mos,
    pub ring_width_um: f64,
}

#[derive(Debug, Clone)]
pub struct Rectifier {
    pub lower_diode_side_um: f64,
    pub upper_diode_side_um: f64,
}

/// A GDS layer and datatype.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct GdsLayer {
    pub layer: i16,
    pub datatype: i16,
}

/// One routing metal of the top cell.
#[derive(Debug, Clone)]
pub struct Metal {
    pub lef_name: String,
    pub drawing: GdsLayer,
    pub pin: GdsLayer,
    pub label: GdsLayer,
    pub width_um: f64,
    pub space_um: f64,
}

/// The cut between a metal and the one above it.
#[derive(Debug, Clone)]
pub struct Cut {
    pub layer: GdsLayer,
    pub size_um: f64,
    pub space_um: f64,
    pub enclosure_um: f64,
    /// The space in one direction of an array of more than three rows and three columns, where
    /// the kit asks more than `space_um` there.
    pub array_space_um: Option<f64>,
}

/// Layout data of the top cell: `metals[0]` is the lowest routing metal and `cuts[i]` joins
/// `metals[i]` to `metals[i + 1]`. The wiring roles are indices into `metals`.
#[derive(Debug, Clone)]
pub struct Layout {
    pub boundary: GdsLayer,
    /// LEF layers that the abstract obstructs over the whole outline.
    pub obstructed: Vec<String>,
    pub metals: Vec<Metal>,
    pub cuts: Vec<Cut>,
    /// The widest metal that needs no slit, on kits that ask for slits.
    pub max_width_um: Option<f64>,
    /// Vertical tracks from the pins of the row cells.
    pub track_metal: usize,
    /// Horizontal buses of the shared nets under the row.
    pub bus_metal: usize,
    /// Horizontal buses of the top plates between the row and the bank.
    pub plate_bus_metal: usize,
    /// The flying capacitor's plates as the unit cell draws them.
    pub capacitor_top_metal: usize,
    pub capacitor_bottom_metal: usize,
}

/// The tie rule's layers. `n_implant` is None where the kit draws no n+ implant and n+ active is
/// active outside `p_implant`.
#[derive(Debug, Clone)]
pub struct Ties {
    pub distance_um: f64,
    pub nwell: GdsLayer,
    pub diffusion: GdsLayer,
    pub tap: GdsLayer,
    pub poly: GdsLayer,
    pub p_implant: GdsLayer,
    pub n_implant: Option<GdsLayer>,
}

#[derive(Debug, Clone)]
pub struct Kit {
    pub name: String,
    pub path: PathBuf,
    pub signoff_kit: String,
    pub leaf_format: LeafFormat,
    pub devices: Devices,
    pub supply: Supply,
    pub capacitor: Capacitor,
    pub limits: Limits,
    pub unit: Unit,
    pub switch: Switch,
    pub rectifier: Rectifier,
    pub layout: Layout,
    pub ties: Ties,
    /// Every key read from a table, as `table_key`, in the order of reading.
    pub parameters: Vec<(String, Value)>,
}

impl Kit {
    /// The MiM area density at a capacitor corner: "low", "typ" or "high".
    /// The width the capacitor model adds to each side of the drawn plate, at a capacitor corner.
    pub fn edge_bias_um(&self, corner: &str) -> Option<f64> {
        match corner {
            "low" => Some(self.capacitor.edge_bias_low_um),
            "typ" => Some(self.capacitor.edge_bias_typ_um),
            "high" => Some(self.capacitor.edge_bias_high_um),
            _ => None,
        }
    }

    pub fn density_ff_um2(&self, corner: &str) -> Option<f64> {
        match corner {
            "low" => Some(self.capacitor.density_low_ff_um2),
            "typ" => Some(self.capacitor.density_typ_ff_um2),
            "high" => Some(self.capacitor.density_high_ff_um2),
            _ => None,
        }
    }

    /// Capacitance of one bf_mim_unit in pF at a capacitor corner: the MIM with the model's edge
    /// bias, plus the fingers' extracted capacitance where the unit has fingers.
    pub fn unit_capacitance_pf(&self, corner: &str) -> Option<f64> {
        let side = self.unit.mim_side_um + self.edge_bias_um(corner)?;
        let fingers = self.unit.fingers.as_ref().map_or(0.0, |f| f.capacitance_pf);
        self.density_ff_um2(corner).map(|d| d * side * side * 1e-3 + fingers)
    }

    /// The same at the fingers' field value, where the kit file gives one.
    pub fn unit_field_capacitance_pf(&self, corner: &str) -> Option<f64> {
        let fingers = self.unit.fingers.as_ref()?;
        let field = fingers.field_capacitance_pf?;
        self.unit_capacitance_pf(corner).map(|c| c - fingers.capacitance_pf + field)
    }
}

/// The kits that have a file in `kits_dir`, sorted.
pub fn known_kits(kits_dir: &Path) -> Vec<String> {
    let mut names: Vec<String> = fs::read_dir(kits_dir)
        .map(|entries| {
            entries
                .filter_map(|e| e.ok())
                .filter_map(|e| {
                    let path = e.path();
                    if path.extension().and_then(|x| x.to_str()) == Some("toml") {
                        path.file_stem().and_then(|s| s.to_str()).map(str::to_string)
                    } else {
                        None
                    }
                })
                .collect()
        })
        .unwrap_or_default();
    names.sort();
    names
}

/// Loads kits_dir/NAME.toml.
pub fn load(kits_dir: &Path, name: &str) -> Result<Kit, KitError> {
    let path = kits_dir.join(format!("{name}.toml"));
    let file = path.display().to_string();
    let valid_name = !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-');
    if !valid_name || !path.is_file() {
        let known = known_kits(kits_dir);
        let expected = if known.is_empty() {
            format!("a kit file, but {} holds none", kits_dir.display())
        } else {
            format!("one of {}", known.join(", "))
        };
        return Err(KitError { file, key: format!("kit {name}"), expected });
    }
    let text = fs::read_to_string(&path).map_err(|e| KitError {
        file: file.clone(),
        key: "file".into(),
        expected: format!("a readable file ({e})"),
    })?;
    parse(&text, &path, name)
}

/// Parses the text of a kit file; `path` and `name` only label errors and the result.
pub fn parse(text: &str, path: &Path, name: &str) -> Result<Kit, KitError> {
    let file = path.display().to_string();
    let root: toml::Table = text.parse().map_err(|e: toml::de::Error| KitError {
        file: file.clone(),
        key: "file".into(),
        expected: format!("valid TOML ({})", e.message().split_whitespace().collect::<Vec<_>>().join(" ")),
    })?;
    let mut reader = Reader { file: file.clone(), root: &root, read: Vec::new(), parameters: Vec::new() };

    let file_name = reader.text("", "name")?;
    if file_name != name {
        return Err(reader.error("name", &format!("\"{name}\", the file's own name")));
    }
    let signoff_kit = reader.text("", "signoff_kit")?;
    let leaf_format = match reader.text("", "leaf_format")?.as_str() {
        "magic" => LeafFormat::Magic,
        "klayout" => LeafFormat::Klayout,
        _ => return Err(reader.error("leaf_format", "\"magic\" or \"klayout\"")),
    };

    let devices = Devices {
        nmos: reader.text("devices", "nmos")?,
        pmos: reader.text("devices", "pmos")?,
        capacitor: reader.text("devices", "capacitor")?,
        diode: reader.text("devices", "diode")?,
        min_length_um: reader.positive("devices", "min_length_um")?,
        netlist_length_unit: match reader.text("devices", "netlist_length_unit")?.as_str() {
            "um" => LengthUnit::Micrometre,
            "m" => LengthUnit::Metre,
            _ => return Err(reader.error("devices.netlist_length_unit", "\"um\" or \"m\"")),
        },
        diode_parameters: match reader.text("devices", "diode_parameters")?.as_str() {
            "area" => DiodeParameters::AreaPerimeter,
            "sides" => DiodeParameters::Sides,
            _ => return Err(reader.error("devices.diode_parameters", "\"area\" or \"sides\"")),
        },
    };

    let supply = Supply {
        vdd_hv_typ: reader.positive("supply", "vdd_hv_typ")?,
        vdd_hv_min: reader.positive("supply", "vdd_hv_min")?,
        vdd_hv_max: reader.positive("supply", "vdd_hv_max")?,
        vdd_lv_typ: reader.positive("supply", "vdd_lv_typ")?,
        vdd_lv_min: reader.positive("supply", "vdd_lv_min")?,
        vdd_lv_max: reader.positive("supply", "vdd_lv_max")?,
    };
    for (domain, min, typ, max) in [
        ("vdd_hv", supply.vdd_hv_min, supply.vdd_hv_typ, supply.vdd_hv_max),
        ("vdd_lv", supply.vdd_lv_min, supply.vdd_lv_typ, supply.vdd_lv_max),
    ] {
        if !(min <= typ && typ <= max) {
            return Err(reader.error(&format!("supply.{domain}_typ"), "min <= typ <= max"));
        }
    }
    if supply.vdd_lv_max >= supply.vdd_hv_min {
        return Err(reader.error("supply.vdd_lv_max", "a value below supply.vdd_hv_min"));
    }

    let capacitor = Capacitor {
        density_low_ff_um2: reader.positive("capacitor", "density_low_ff_um2")?,
        density_typ_ff_um2: reader.positive("capacitor", "density_typ_ff_um2")?,
        density_high_ff_um2: reader.positive("capacitor", "density_high_ff_um2")?,
        edge_bias_low_um: reader.number("capacitor", "edge_bias_low_um")?,
        edge_bias_typ_um: reader.number("capacitor", "edge_bias_typ_um")?,
        edge_bias_high_um: reader.number("capacitor", "edge_bias_high_um")?,
        rating_v: reader.positive("capacitor", "rating_v")?,
        rating_source: reader.text("capacitor", "rating_source")?,
    };
    if !(capacitor.density_low_ff_um2 < capacitor.density_typ_ff_um2
        && capacitor.density_typ_ff_um2 < capacitor.density_high_ff_um2)
    {
        return Err(reader.error("capacitor.density_typ_ff_um2", "low < typ < high"));
    }

    let limits = Limits {
        diode_drop_cold_v: reader.positive("limits", "diode_drop_cold_v")?,
        diode_drop_typ_v: reader.positive("limits", "diode_drop_typ_v")?,
        diode_drop_hot_v: reader.positive("limits", "diode_drop_hot_v")?,
        vrec_margin_v: reader.number("limits", "vrec_margin_v")?,
        vrec_max_v: reader.positive("limits", "vrec_max_v")?,
    };
    if !(limits.diode_drop_hot_v < limits.diode_drop_typ_v && limits.diode_drop_typ_v < limits.diode_drop_cold_v) {
        return Err(reader.error("limits.diode_drop_typ_v", "hot drop < typical drop < cold drop"));
    }
    let derived = vrec_max(supply.vdd_hv_min, limits.diode_drop_cold_v, limits.vrec_margin_v);
    if (limits.vrec_max_v - derived).abs() > 1e-9 {
        return Err(reader.error(
            "limits.vrec_max_v",
            &format!("{derived} (vdd_hv_min - diode_drop_cold_v - vrec_margin_v, rounded down to 0.1 V)"),
        ));
    }

    let unit = Unit {
        mim_side_um: reader.positive("unit", "mim_side_um")?,
        plate_enclosure_um: reader.positive("unit", "plate_enclosure_um")?,
        contact_side_um: reader.positive("unit", "contact_side_um")?,
        pitch_x_um: reader.positive("unit", "pitch_x_um")?,
        pitch_y_um: reader.positive("unit", "pitch_y_um")?,
        stack_midpoint_substrate_pf: reader.number("unit", "stack_midpoint_substrate_pf")?,
        fingers: if FINGER_KEYS.iter().any(|key| reader.has("unit", key)) {
            Some(Fingers {
                metals: reader.count("unit", "finger_metals")?,
                width_um: reader.positive("unit", "finger_width_um")?,
                space_um: reader.positive("unit", "finger_space_um")?,
                capacitance_pf: reader.positive("unit", "finger_capacitance_pf")?,
                field_capacitance_pf: if reader.has("unit", "finger_field_capacitance_pf") {
                    Some(reader.positive("unit", "finger_field_capacitance_pf")?)
                } else {
                    None
                },
            })
        } else {
            None
        },
    };

    if unit.contact_side_um >= unit.mim_side_um {
        return Err(reader.error("unit.contact_side_um", "a value below unit.mim_side_um"));
    }
    for (key, pitch) in [("unit.pitch_x_um", unit.pitch_x_um), ("unit.pitch_y_um", unit.pitch_y_um)] {
        if pitch <= unit.mim_side_um + 2.0 * unit.plate_enclosure_um {
            return Err(reader.error(key, "a pitch above unit.mim_side_um plus both plate enclosures"));
        }
    }

    let min_length = devices.min_length_um;
    let length_um = reader.at_least("switch", "length_um", min_length)?;
    let pass_nmos = reader.mos("switch", "pass_nmos", length_um, true)?;
    let pass_pmos = reader.mos("switch", "pass_pmos", length_um, true)?;
    let input_nmos = reader.mos("switch", "input_nmos", length_um, false)?;
    let input_pmos = reader.mos("switch", "input_pmos", length_um, false)?;
    let shift_nmos = reader.mos("switch", "shift_nmos", length_um, false)?;
    let shift_pmos = Mos {
        width_um: reader.positive("switch", "shift_pmos_width_um")?,
        length_um: reader.at_least("switch", "shift_pmos_length_um", min_length)?,
        fingers: 1,
    };
    let drive_nmos = reader.mos("switch", "drive_nmos", length_um, false)?;
    let drive_pmos = reader.mos("switch", "drive_pmos", length_um, false)?;
    let switch = Switch {
        pass_nmos,
        pass_pmos,
        input_nmos,
        input_pmos,
        shift_nmos,
        shift_pmos,
        drive_nmos,
        drive_pmos,
        ring_width_um: reader.positive("switch", "ring_width_um")?,
    };

    let rectifier = Rectifier {
        lower_diode_side_um: reader.positive("rectifier", "lower_diode_side_um")?,
        upper_diode_side_um: reader.positive("rectifier", "upper_diode_side_um")?,
    };

    let layout = reader.layout()?;
    if let Some(fingers) = &unit.fingers {
        check_fingers(&reader, fingers, &layout)?;
    }

    let ties = Ties {
        distance_um: reader.positive("ties", "distance_um")?,
        nwell: reader.gds_layer("ties", "nwell")?,
        diffusion: reader.gds_layer("ties", "diffusion")?,
        tap: reader.gds_layer("ties", "tap")?,
        poly: reader.gds_layer("ties", "poly")?,
        p_implant: reader.gds_layer("ties", "p_implant")?,
        n_implant: if reader.peek_text("ties", "n_implant").as_deref() == Some("none") {
            reader.text("ties", "n_implant")?;
            None
        } else {
            Some(reader.gds_layer("ties", "n_implant").map_err(|mut e| {
                e.expected = format!("{}, or \"none\" where the kit draws no n+ implant", e.expected);
                e
            })?)
        },
    };

    reader.reject_unread()?;
    Ok(Kit {
        name: name.to_string(),
        path: path.to_path_buf(),
        signoff_kit,
        leaf_format,
        devices,
        supply,
        capacitor,
        limits,
        unit,
        switch,
        rectifier,
        layout,
        ties,
        parameters: reader.parameters,
    })
}

/// Fingers lie in metals below the highest routing metal, at no less than each one's minimum
/// width and space.
fn check_fingers(reader: &Reader, fingers: &Fingers, layout: &Layout) -> Result<(), KitError> {
    let below = layout.metals.len() - 1;
    if fingers.metals as usize > below {
        return Err(reader.error("unit.finger_metals", &format!("at most {below}, the metals below the highest")));
    }
    for (index, metal) in layout.metals.iter().enumerate().take(fingers.metals as usize) {
        let n = index + 1;
        if fingers.width_um < metal.width_um - 1e-9 {
            return Err(
                reader.error("unit.finger_width_um", &format!("at least {} (layout.met{n}_width_um)", metal.width_um))
            );
        }
        if fingers.space_um < metal.space_um - 1e-9 {
            return Err(
                reader.error("unit.finger_space_um", &format!("at least {} (layout.met{n}_space_um)", metal.space_um))
            );
        }
    }
    Ok(())
}

/// V_REC,max: the slow supply less the cold diode drop and the margin, rounded down to 0.1 V.
pub fn vrec_max(vdd_hv_min: f64, diode_drop_cold_v: f64, margin_v: f64) -> f64 {
    let raw = vdd_hv_min - diode_drop_cold_v - margin_v;
    ((raw * 10.0 + 1e-9).floor()) / 10.0
}

struct Reader<'a> {
    file: String,
    root: &'a toml::Table,
    read: Vec<String>,
    parameters: Vec<(String, Value)>,
}

impl Reader<'_> {
    fn error(&self, key: &str, expected: &str) -> KitError {
        KitError { file: self.file.clone(), key: key.to_string(), expected: expected.to_string() }
    }

    fn dotted(table: &str, key: &str) -> String {
        if table.is_empty() {
            key.to_string()
        } else {
            format!("{table}.{key}")
        }
    }

    fn lookup(&mut self, table: &str, key: &str) -> Result<&toml::Value, KitError> {
        let dotted = Self::dotted(table, key);
        let scope = if table.is_empty() {
            Some(self.root)
        } else {
            match self.root.get(table) {
                Some(toml::Value::Table(t)) => Some(t),
                Some(_) => return Err(self.error(table, "a table")),
                None => None,
            }
        };
        let value = scope.and_then(|t| t.get(key)).ok_or_else(|| self.error(&dotted, "a value (missing)"))?;
        self.read.push(dotted);
        Ok(value)
    }

    fn remember(&mut self, table: &str, key: &str, value: Value) {
        if !table.is_empty() {
            self.parameters.push((format!("{table}_{key}"), value));
        }
    }

    fn text(&mut self, table: &str, key: &str) -> Result<String, KitError> {
        let dotted = Self::dotted(table, key);
        match self.lookup(table, key)? {
            toml::Value::String(s) if !s.trim().is_empty() => {
                let s = s.clone();
                self.remember(table, key, Value::Text(s.clone()));
                Ok(s)
            }
            _ => Err(self.error(&dotted, "a non-empty string")),
        }
    }

    fn has(&self, table: &str, key: &str) -> bool {
        matches!(self.root.get(table), Some(toml::Value::Table(t)) if t.contains_key(key))
    }

    fn peek_text(&self, table: &str, key: &str) -> Option<String> {
        match self.root.get(table) {
            Some(toml::Value::Table(t)) => t.get(key).and_then(|v| v.as_str()).map(str::to_string),
            _ => None,
        }
    }

    fn number(&mut self, table: &str, key: &str) -> Result<f64, KitError> {
        let dotted = Self::dotted(table, key);
        let value = match self.lookup(table, key)? {
            toml::Value::Float(x) if x.is_finite() => *x,
            toml::Value::Integer(i) => *i as f64,
            _ => return Err(self.error(&dotted, "a number")),
        };
        if value < 0.0 {
            return Err(self.error(&dotted, "a number of zero or more"));
        }
        self.remember(table, key, Value::Number(value));
        Ok(value)
    }

    fn positive(&mut self, table: &str, key: &str) -> Result<f64, KitError> {
        let value = self.number(table, key)?;
        if value <= 0.0 {
            return Err(self.error(&Self::dotted(table, key), "a number above zero"));
        }
        Ok(value)
    }

    fn optional_positive(&mut self, table: &str, key: &str) -> Result<Option<f64>, KitError> {
        if self.has(table, key) {
            self.positive(table, key).map(Some)
        } else {
            Ok(None)
        }
    }

    fn at_least(&mut self, table: &str, key: &str, floor: f64) -> Result<f64, KitError> {
        let value = self.positive(table, key)?;
        if value < floor - 1e-12 {
            return Err(self.error(&Self::dotted(table, key), &format!("at least {floor} (devices.min_length_um)")));
        }
        Ok(value)
    }

    fn count(&mut self, table: &str, key: &str) -> Result<u32, KitError> {
        let dotted = Self::dotted(table, key);
        match self.lookup(table, key)? {
            toml::Value::Integer(i) if *i >= 1 && *i <= 1000 => {
                let n = *i as u32;
                self.remember(table, key, Value::Count(n));
                Ok(n)
            }
            _ => Err(self.error(&dotted, "a whole number from 1 to 1000")),
        }
    }

    fn mos(&mut self, table: &str, device: &str, length_um: f64, fingered: bool) -> Result<Mos, KitError> {
        let width_um = self.positive(table, &format!("{device}_width_um"))?;
        let fingers = if fingered { self.count(table, &format!("{device}_fingers"))? } else { 1 };
        Ok(Mos { width_um, length_um, fingers })
    }

    fn gds_layer(&mut self, table: &str, key: &str) -> Result<GdsLayer, KitError> {
        let dotted = Self::dotted(table, key);
        let text = self.text(table, key)?;
        let parsed = text.split_once('/').and_then(|(layer, datatype)| {
            Some(GdsLayer { layer: layer.trim().parse().ok()?, datatype: datatype.trim().parse().ok()? })
        });
        match parsed {
            Some(gds) if gds.layer >= 0 && gds.datatype >= 0 => Ok(gds),
            _ => Err(self.error(&dotted, "a GDS layer as \"layer/datatype\", such as \"68/20\"")),
        }
    }

    fn layout(&mut self) -> Result<Layout, KitError> {
        let table = "layout";
        let boundary = self.gds_layer(table, "boundary")?;
        let obstructed: Vec<String> =
            self.text(table, "lef_obstructed")?.split_whitespace().map(str::to_string).collect();
        let names: Vec<String> = self.text(table, "lef_metals")?.split_whitespace().map(str::to_string).collect();
        if names.len() < 5 {
            return Err(self.error("layout.lef_metals", "five or more LEF layer names, lowest metal first"));
        }
        let mut metals = Vec::new();
        for (index, lef_name) in names.into_iter().enumerate() {
            let prefix = format!("met{}", index + 1);
            metals.push(Metal {
                lef_name,
                drawing: self.gds_layer(table, &prefix)?,
                pin: self.gds_layer(table, &format!("{prefix}_pin"))?,
                label: self.gds_layer(table, &format!("{prefix}_label"))?,
                width_um: self.positive(table, &format!("{prefix}_width_um"))?,
                space_um: self.positive(table, &format!("{prefix}_space_um"))?,
            });
        }
        let mut cuts = Vec::new();
        for index in 1..metals.len() {
            let prefix = format!("via{index}");
            cuts.push(Cut {
                layer: self.gds_layer(table, &prefix)?,
                size_um: self.positive(table, &format!("{prefix}_size_um"))?,
                space_um: self.positive(table, &format!("{prefix}_space_um"))?,
                enclosure_um: self.number(table, &format!("{prefix}_enclosure_um"))?,
                array_space_um: self.optional_positive(table, &format!("{prefix}_array_space_um"))?,
            });
        }
        let max_width_um = self.optional_positive(table, "max_width_um")?;

        let track_metal = self.metal_name(table, "track_metal", &metals)?;
        let bus_metal = self.metal_name(table, "bus_metal", &metals)?;
        let plate_bus_metal = self.metal_name(table, "plate_bus_metal", &metals)?;
        let capacitor_top_metal = self.metal_name(table, "capacitor_top_metal", &metals)?;
        let capacitor_bottom_metal = self.metal_name(table, "capacitor_bottom_metal", &metals)?;
        if bus_metal == track_metal {
            return Err(self.error("layout.bus_metal", "a metal other than layout.track_metal, which crosses it"));
        }
        if plate_bus_metal == track_metal || plate_bus_metal == capacitor_top_metal {
            return Err(self.error(
                "layout.plate_bus_metal",
                "a metal other than layout.track_metal and layout.capacitor_top_metal, which cross it",
            ));
        }
        if capacitor_bottom_metal == capacitor_top_metal {
            return Err(self.error("layout.capacitor_bottom_metal", "a metal other than layout.capacitor_top_metal"));
        }
        Ok(Layout {
            boundary,
            obstructed,
            metals,
            cuts,
            max_width_um,
            track_metal,
            bus_metal,
            plate_bus_metal,
            capacitor_top_metal,
            capacitor_bottom_metal,
        })
    }

    /// A routing metal given by its LEF name, as its index in `metals`.
    fn metal_name(&mut self, table: &str, key: &str, metals: &[Metal]) -> Result<usize, KitError> {
        let name = self.text(table, key)?;
        metals.iter().position(|m| m.lef_name == name).ok_or_else(|| {
            let names: Vec<&str> = metals.iter().map(|m| m.lef_name.as_str()).collect();
            self.error(&Self::dotted(table, key), &format!("one of {} (layout.lef_metals)", names.join(", ")))
        })
    }

    fn reject_unread(&self) -> Result<(), KitError> {
        for (name, value) in self.root {
            match value {
                toml::Value::Table(t) => {
                    for key in t.keys() {
                        let dotted = format!("{name}.{key}");
                        if !self.read.contains(&dotted) {
                            return Err(self.error(&dotted, "no such key (unknown to the kit reader)"));
                        }
                    }
                }
                _ => {
                    if !self.read.contains(name) {
                        return Err(self.error(name, "no such key (unknown to the kit reader)"));
                    }
                }
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests;
