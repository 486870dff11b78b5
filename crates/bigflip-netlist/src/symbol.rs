//! The xschem symbol of an instance, drawn from the circuit's ports. xschem builds @pinlist from
//! the pins in the order they stand in the file, so the pins are written in port order whatever
//! side they are drawn on, and an instance of the symbol lines up with the .subckt line.
//! The records are grouped as xschem 3.4.7 saves them, so loading and saving the symbol in
//! xschem leaves it unchanged.

use std::fmt::Write;

use crate::{Circuit, Direction, Port, VSS};

const VERSION: &str = "xschem version=3.4.7 file_version=1.2";

// drawing units of xschem, on its grid of 10
const PITCH: i64 = 20;
const PIN_BOX: f64 = 2.5;
const LABEL_SIZE: f64 = 0.2;
const TITLE_SIZE: f64 = 0.3;
const INSET: i64 = 5;

// layers of xschem's default colour table
const BODY: u8 = 4;
const INOUT_PIN: u8 = 7;
const PIN: u8 = 5;

#[derive(Clone, Copy, PartialEq, Eq)]
enum Side {
    Left,
    Right,
    Top,
    Bottom,
}

fn side(port: &Port) -> Side {
    match port.direction {
        Direction::Inout => Side::Left,
        Direction::Input => Side::Right,
        Direction::Supply if port.name == VSS => Side::Bottom,
        Direction::Supply => Side::Top,
    }
}

fn dir(direction: Direction) -> &'static str {
    match direction {
        Direction::Input => "in",
        Direction::Inout | Direction::Supply => "inout",
    }
}

/// Width of a text in drawing units, taken as 30 units a character at size 1, as xschem's own
/// make_sym.awk does.
fn text_width(text: &str, size: f64) -> i64 {
    (text.chars().count() as f64 * 30.0 * size).ceil() as i64
}

fn round_up(value: i64, step: i64) -> i64 {
    (value + step - 1).div_euclid(step) * step
}

struct Line {
    layer: u8,
    from: (i64, i64),
    to: (i64, i64),
}

#[derive(Clone, Copy)]
enum Align {
    Left,
    Right,
    Centre,
}

struct Text {
    text: String,
    at: (i64, i64),
    align: Align,
    size: f64,
}

impl Circuit {
    /// The xschem symbol, with the header lines in the version record.
    pub fn symbol(&self, header: &str) -> String {
        let on = |wanted: Side| -> Vec<&Port> { self.ports.iter().filter(|p| side(p) == wanted).collect() };
        let (left, right, top, bottom) = (on(Side::Left), on(Side::Right), on(Side::Top), on(Side::Bottom));
        let longest = |pins: &[&Port]| pins.iter().map(|p| text_width(&p.name, LABEL_SIZE)).max();

        // outline
        let rows = left.len().max(right.len()).max(1) as i64;
        let labels_across = longest(&left).map_or(0, |w| w + INSET) + longest(&right).map_or(0, |w| w + INSET) + PITCH;
        let spacing = |pins: &[&Port]| longest(pins).map_or(PITCH, |w| round_up(w + 2 * INSET, PITCH));
        let (top_spacing, bottom_spacing) = (spacing(&top), spacing(&bottom));
        let under_name = text_width("x1", LABEL_SIZE) + PITCH + top_spacing * top.len() as i64;
        let under_title = text_width(&self.name, TITLE_SIZE) + PITCH + bottom_spacing * bottom.len() as i64;
        let width = round_up(labels_across.max(under_name).max(under_title).max(4 * PITCH), PITCH);
        let upper = if top.is_empty() { -PITCH } else { -2 * PITCH };
        let lower = PITCH * (rows - 1) + if bottom.is_empty() { PITCH } else { 2 * PITCH };

        let mut lines = vec![
            Line { layer: BODY, from: (0, upper), to: (width, upper) },
            Line { layer: BODY, from: (width, upper), to: (width, lower) },
            Line { layer: BODY, from: (0, lower), to: (width, lower) },
            Line { layer: BODY, from: (0, upper), to: (0, lower) },
        ];
        let mut pins = Vec::new();
        let mut texts = Vec::new();

        // pins in port order, the supplies spread along the right end of their edge
        for port in &self.ports {
            let row = |pins: &[&Port]| pins.iter().position(|p| p.name == port.name).unwrap() as i64;
            let across = |pins: &[&Port], spacing: i64| width - spacing * (pins.len() as i64 - row(pins)) + spacing / 2;
            let (inner, outer, label, align) = match side(port) {
                Side::Left => {
                    let y = PITCH * row(&left);
                    ((0, y), (-PITCH, y), (INSET, y - 4), Align::Left)
                }
                Side::Right => {
                    let y = PITCH * row(&right);
                    ((width, y), (width + PITCH, y), (width - INSET, y - 4), Align::Right)
                }
                Side::Top => {
                    let x = across(&top, top_spacing);
                    ((x, upper), (x, upper - PITCH), (x, upper + INSET), Align::Centre)
                }
                Side::Bottom => {
                    let x = across(&bottom, bottom_spacing);
                    ((x, lower), (x, lower + PITCH), (x, lower - 3 * INSET), Align::Centre)
                }
            };
            let layer = if port.direction == Direction::Input { BODY } else { INOUT_PIN };
            lines.push(Line { layer, from: outer, to: inner });
            pins.push((port, outer));
            texts.push(Text { text: port.name.clone(), at: label, align, size: LABEL_SIZE });
        }

        // titles
        texts.push(Text { text: "@symname".into(), at: (0, lower + INSET), align: Align::Left, size: TITLE_SIZE });
        texts.push(Text { text: "@name".into(), at: (0, upper - 4 * INSET), align: Align::Left, size: LABEL_SIZE });

        let mut text = String::new();
        let _ = writeln!(text, "v {{{VERSION}");
        for line in header.lines() {
            let _ = writeln!(text, "* {line}");
        }
        // The subcircuit comes from the model's library or the extracted netlist, which the chip
        // team includes, so xschem prints this comment instead of descending into a schematic.
        let _ = write!(
            text,
            "}}\nG {{}}\nK {{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n\
             spice_sym_def=\"* {name}: subcircuit from its extracted netlist or a corner card of its model\"\n}}\n",
            name = self.name
        );
        text.push_str("V {}\nS {}\nE {}\n");

        // lines by layer, each from its left or upper end, as xschem saves them
        lines.sort_by_key(|line| line.layer);
        for line in &lines {
            let (a, b) = if line.from <= line.to { (line.from, line.to) } else { (line.to, line.from) };
            let _ = writeln!(text, "L {} {} {} {} {} {{}}", line.layer, a.0, a.1, b.0, b.1);
        }
        for (port, (x, y)) in pins {
            let (x, y) = (x as f64, y as f64);
            let _ = writeln!(
                text,
                "B {PIN} {} {} {} {} {{name={} dir={}}}",
                x - PIN_BOX,
                y - PIN_BOX,
                x + PIN_BOX,
                y + PIN_BOX,
                port.name,
                dir(port.direction)
            );
        }
        for label in &texts {
            let (flip, properties) = match label.align {
                Align::Left => (0, ""),
                Align::Right => (1, ""),
                Align::Centre => (0, "hcenter=true"),
            };
            let _ = writeln!(
                text,
                "T {{{}}} {} {} 0 {flip} {} {} {{{properties}}}",
                label.text, label.at.0, label.at.1, label.size, label.size
            );
        }
        text
    }
}
