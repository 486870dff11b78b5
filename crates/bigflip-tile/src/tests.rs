use std::path::PathBuf;

use super::*;
use crate::geometry::Rect;
use bigflip_netlist::{circuit, Plan, MIM_STACK2, RECTIFIER, SWITCH};

fn load_kit(name: &str) -> Kit {
    let kits = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../kits");
    bigflip_kit::load(&kits, name).unwrap()
}

fn kit() -> Kit {
    load_kit("sky130")
}

fn pin(name: &str, metal: usize, x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> LeafPin {
    LeafPin { name: name.into(), metal, rect: Rect::new(x0, y0, x1, y1) }
}

/// Leaf outlines, pins and plates as the SKY130 generators draw them. The unit's met3 bottom
/// plate is its whole outline; its labels sit on the met4 top plate and on the met4 strip that
/// picks up the bottom plate.
fn leaves() -> Vec<Leaf> {
    vec![
        Leaf {
            name: "bf_mim_unit".into(),
            bbox: Rect::new(-500, -500, 52500, 50500),
            pins: vec![],
            labels: vec![pin("BOT", 3, 51500, 25000, 51500, 25000), pin("TOP", 3, 25000, 25000, 25000, 25000)],
            metals: vec![
                (2, Rect::new(-500, -500, 52500, 50500)),
                (3, Rect::new(0, 0, 50000, 50000)),
                (3, Rect::new(51000, 0, 52000, 50000)),
            ],
        },
        Leaf {
            name: SWITCH.name.into(),
            bbox: Rect::new(0, 0, 29900, 25000),
            pins: vec![
                pin("A", 1, 0, 12100, 600, 12900),
                pin("B", 1, 29300, 14900, 29900, 15700),
                pin("PHI", 1, 0, 8900, 600, 9300),
                pin("VDD_HV", 1, 29300, 23900, 29900, 25000),
                pin("VDD_LV", 1, 0, 23900, 600, 25000),
                pin("VSS", 1, 0, 0, 600, 1100),
            ],
            labels: vec![],
            metals: vec![],
        },
        Leaf {
            name: RECTIFIER.name.into(),
            bbox: Rect::new(-125, 0, 73200, 27500),
            pins: vec![
                pin("VP", 1, 0, 21000, 600, 22500),
                pin("VN", 1, 0, 23500, 600, 25000),
                pin("VREC", 1, 0, 26000, 600, 27500),
                pin("VSS", 0, 0, 2000, 600, 3000),
            ],
            labels: vec![],
            metals: vec![],
        },
    ]
}

/// Leaf outlines, pins and plates as the SG13G2 generators draw them. The unit's cmim has its
/// Metal5 bottom plate on the cell's left edge and its TopMetal1 top plate inside it; a TopMetal1
/// strip takes the top plate to a Metal5 island on the right edge, over the fingers' spine.
fn sg13g2_leaves() -> Vec<Leaf> {
    vec![
        Leaf {
            name: "bf_mim_unit".into(),
            bbox: Rect::new(0, 0, 71400, 71130),
            pins: vec![pin("BOT", 4, 100, 35365, 500, 35765), pin("TOP", 5, 15100, 35065, 16100, 36065)],
            labels: vec![pin("BOT", 4, 300, 35565, 300, 35565), pin("TOP", 5, 15600, 35565, 15600, 35565)],
            metals: vec![
                (4, Rect::new(0, 19965, 31200, 51165)),
                (4, Rect::new(69960, 33995, 71400, 37135)),
                (5, Rect::new(1110, 21075, 30090, 50055)),
                (5, Rect::new(15600, 33675, 70900, 37455)),
            ],
        },
        Leaf {
            name: SWITCH.name.into(),
            bbox: Rect::new(0, 0, 22695, 19740),
            pins: vec![
                pin("A", 2, 0, 10395, 600, 11395),
                pin("B", 2, 22095, 11645, 22695, 12645),
                pin("PHI", 2, 0, 7095, 600, 7395),
                pin("VDD_HV", 1, 22095, 18620, 22695, 19720),
                pin("VDD_LV", 1, 22095, 0, 22695, 1120),
                pin("VSS", 1, 0, 0, 600, 1120),
            ],
            labels: vec![],
            metals: vec![],
        },
        Leaf {
            name: RECTIFIER.name.into(),
            bbox: Rect::new(0, 0, 63400, 22200),
            pins: vec![
                pin("VP", 2, 0, 18300, 600, 18800),
                pin("VN", 2, 0, 19200, 600, 19700),
                pin("VREC", 2, 0, 20100, 600, 20600),
                pin("VSS", 2, 0, 17400, 600, 17900),
            ],
            labels: vec![],
            metals: vec![],
        },
    ]
}

fn sg13g2_plan() -> Plan {
    Plan {
        instance: "bigflip_sg13g2_n4".into(),
        kit: "sg13g2".into(),
        stages: 4,
        units_per_capacitor: 16,
        units_in_series: 1,
        bank_alone: false,
    }
}

/// bf_mim_stack2 as the SKY130 generator draws it: the upper unit's met3 plate (the midpoint)
/// and the lower unit's (the bottom net) 1.2 um apart, the top plate, the midpoint's met4 and
/// the bottom plate's met4 pickup strip.
fn stack_leaf() -> Leaf {
    Leaf {
        name: MIM_STACK2.name.into(),
        bbox: Rect::new(-500, -500, 106700, 50500),
        pins: vec![],
        labels: vec![
            pin("BOT", 3, 105700, 25000, 105700, 25000),
            pin("MID", 3, 53350, 25000, 53350, 25000),
            pin("TOP", 3, 25000, 25000, 25000, 25000),
        ],
        metals: vec![
            (2, Rect::new(-500, -500, 52500, 50500)),
            (2, Rect::new(53700, -500, 106700, 50500)),
            (3, Rect::new(0, 0, 50000, 50000)),
            (3, Rect::new(51000, 0, 104200, 50000)),
            (3, Rect::new(105200, 0, 106200, 50000)),
        ],
    }
}

fn bank() -> Plan {
    Plan {
        instance: "bigflip_sky130_stack".into(),
        kit: "sky130".into(),
        stages: 4,
        units_per_capacitor: 144,
        units_in_series: 2,
        bank_alone: true,
    }
}

fn plan(stages: u32) -> Plan {
    Plan {
        instance: format!("bigflip_sky130_n{stages}"),
        kit: "sky130".into(),
        stages,
        units_per_capacitor: 36,
        units_in_series: 1,
        bank_alone: false,
    }
}

#[test]
fn columns_make_the_bank_nearly_square() {
    // 36 units of 53.5 x 51.5 um in four capacitors: 3 columns of 12 give 642 x 618 um.
    assert_eq!(columns_per_capacitor(36, 4, 53500, 51500), 3);
    assert_eq!(columns_per_capacitor(36, 1, 53500, 51500), 6);
    assert_eq!(columns_per_capacitor(36, 8, 53500, 51500), 2);
    // a prime count has only one column or one row to choose from
    assert_eq!(columns_per_capacitor(37, 4, 53500, 51500), 1);
}

#[test]
fn cut_arrays_keep_their_enclosure() {
    let rules = Rules::new(&kit().layout);
    // via2: 0.2 um cuts, 0.2 um apart, 0.085 um enclosure. A 1.0 x 0.4 um junction holds two.
    let region = Rect::new(0, 0, 1000, 400);
    let cuts = rules.cut_array(1, &region).unwrap();
    assert_eq!(cuts.len(), 2);
    for cut in &cuts {
        assert_eq!((cut.width(), cut.height()), (200, 200));
        assert!(cut.x0 - region.x0 >= 85 && region.x1 - cut.x1 >= 85, "{cut:?}");
        assert!(cut.y0 - region.y0 >= 85 && region.y1 - cut.y1 >= 85, "{cut:?}");
    }
    // 0.365 um is 5 nm short of one cut with its enclosure on both sides
    assert!(rules.cut_array(1, &Rect::new(0, 0, 1000, 365)).is_err());
    assert_eq!(rules.cut_array(1, &Rect::new(0, 0, 1000, 370)).unwrap().len(), 2);
}

#[test]
fn large_cut_arrays_keep_the_array_space() {
    // SG13G2 Via3: 0.19 um cuts 0.22 um apart, 0.05 um enclosure. A 3 x 2 um landing holds seven
    // columns, and its rows keep the 0.29 um of an array over three by three: four rows, not five.
    let rules = Rules::new(&load_kit("sg13g2").layout);
    let cuts = rules.cut_array(2, &Rect::new(0, 0, 3000, 2000)).unwrap();
    assert_eq!(cuts.len(), 7 * 4);
    assert_eq!(cuts[7].y0 - cuts[0].y1, 290);
    assert_eq!(cuts[1].x0 - cuts[0].x1, 220);
    // three rows or fewer keep the plain space
    assert_eq!(rules.cut_array(2, &Rect::new(0, 0, 3000, 1000)).unwrap().len(), 7 * 2);
    // SKY130 gives no array space
    assert_eq!(Rules::new(&kit().layout).cut_array(2, &Rect::new(0, 0, 3000, 2000)).unwrap().len(), 7 * 5);
}

fn two_shapes(layer: Layer, gap: Nm, same_net: bool) -> Tile {
    let second = if same_net { "A" } else { "B" };
    Tile {
        name: "spacing".into(),
        width: 10000,
        height: 10000,
        placements: vec![],
        shapes: vec![
            Shape { layer, rect: Rect::new(0, 0, 1000, 1000), net: "A".into() },
            Shape { layer, rect: Rect::new(1000 + gap, 0, 2000 + gap, 1000), net: second.into() },
        ],
        pins: vec![],
    }
}

#[test]
fn spacing_check_at_the_limit() {
    let rules = Rules::new(&kit().layout);
    // met3 keeps 0.3 um between nets
    assert!(check_spacing(&two_shapes(Layer::Metal(2), 300, false), &rules).is_ok());
    assert!(check_spacing(&two_shapes(Layer::Metal(2), 295, false), &rules).is_err());
    // one net may touch itself on a metal, but not on a cut layer
    assert!(check_spacing(&two_shapes(Layer::Metal(2), 0, true), &rules).is_ok());
    assert!(check_spacing(&two_shapes(Layer::Cut(3), 795, true), &rules).is_err());
    assert!(check_spacing(&two_shapes(Layer::Cut(3), 800, true), &rules).is_ok());
}

#[test]
fn n4_outline_by_hand() {
    // Width: the 3 um strap, eleven unit pitches of 53.5 um and one unit of 53 um, 644.5 um.
    // Height: five buses from 1.5 um at 3 um pitch end at 15.5 um, the row starts 2.5 um higher
    // at 18 um and is 27.5 um tall (the rectifier), four plate buses at 3.6 um pitch start
    // 2.5 um above it at 48 um, so the bank's plates start at 48 + 14.4 + 2.5 = 64.9 um and
    // twelve rows end at 64.9 + 11 x 51.5 + 51 = 682.4 um.
    let circuit = circuit(&plan(4)).unwrap();
    let tile = tile(&circuit, &kit(), &leaves()).unwrap();
    assert_eq!((tile.width, tile.height), (644500, 682400));
    assert!((tile.area_um2() - 439_806.8).abs() < 0.1);
}

#[test]
fn every_instance_placed_once_and_every_port_pinned() {
    for stages in [1, 2, 4, 8] {
        let circuit = circuit(&plan(stages)).unwrap();
        let tile = tile(&circuit, &kit(), &leaves()).unwrap();
        assert_eq!(tile.placements.len(), circuit.instances.len());
        for instance in &circuit.instances {
            assert_eq!(tile.placements.iter().filter(|p| p.instance == instance.name).count(), 1, "{}", instance.name);
        }
        for port in &circuit.ports {
            assert!(tile.pins.iter().any(|p| p.net == port.name), "N = {stages}: no pin for {}", port.name);
        }
        let outline = Rect::new(0, 0, tile.width, tile.height);
        for shape in &tile.shapes {
            assert!(outline.intersection(&shape.rect) == Some(shape.rect), "{shape:?} leaves the outline");
        }
    }
}

#[test]
fn routes_only_the_circuit_nets() {
    let circuit = circuit(&plan(4)).unwrap();
    let tile = tile(&circuit, &kit(), &leaves()).unwrap();
    let nets = circuit.nets();
    for shape in &tile.shapes {
        assert!(nets.contains(&shape.net), "{} is not a net of the circuit", shape.net);
    }
    // a phase input is one track from its switch to the block edge
    let phase: Vec<&Shape> = tile.shapes.iter().filter(|s| s.net == "PHI_P3" && s.layer == Layer::Metal(2)).collect();
    assert_eq!(phase.len(), 1);
    assert_eq!(phase[0].rect.y0, 0);
}

#[test]
fn swapped_phases_move_only_labels() {
    let straight = circuit(&plan(2)).unwrap();
    let mut swapped = straight.clone();
    for instance in swapped.instances.iter_mut() {
        for net in instance.nets.iter_mut() {
            if net.starts_with("PHI_P") {
                *net = net.replace("PHI_P", "PHI_N");
            } else if net.starts_with("PHI_N") {
                *net = net.replace("PHI_N", "PHI_P");
            }
        }
    }
    let a = tile(&straight, &kit(), &leaves()).unwrap();
    let b = tile(&swapped, &kit(), &leaves()).unwrap();
    assert_eq!((a.width, a.height, a.shapes.len()), (b.width, b.height, b.shapes.len()));
    let pin_of = |t: &Tile, net: &str| t.pins.iter().find(|p| p.net == net).unwrap().rect;
    assert_eq!(pin_of(&a, "PHI_P1"), pin_of(&b, "PHI_N1"));
}

#[test]
fn outputs_are_deterministic() {
    let kit = kit();
    let circuit = circuit(&plan(4)).unwrap();
    let one = tile(&circuit, &kit, &leaves()).unwrap();
    let two = tile(&circuit, &kit, &leaves()).unwrap();
    assert_eq!(one, two);
    assert_eq!(gds_bytes(&one, &kit.layout).unwrap(), gds_bytes(&two, &kit.layout).unwrap());
    assert_eq!(
        lef_text(&one, &kit.layout, &kit.layout.obstructed).unwrap(),
        lef_text(&two, &kit.layout, &kit.layout.obstructed).unwrap()
    );
}

#[test]
fn gds_references_leaves_by_name() {
    let kit = kit();
    let circuit = circuit(&plan(1)).unwrap();
    let tile = tile(&circuit, &kit, &leaves()).unwrap();
    let library = gds21::GdsLibrary::from_bytes(gds_bytes(&tile, &kit.layout).unwrap()).unwrap();
    assert_eq!(library.structs.len(), 1);
    let top = &library.structs[0];
    assert_eq!(top.name, "bigflip_sky130_n1");
    let refs: Vec<&str> = top
        .elems
        .iter()
        .filter_map(|e| match e {
            gds21::GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
            _ => None,
        })
        .collect();
    assert_eq!(refs.iter().filter(|n| **n == "bf_mim_unit").count(), 36);
    assert_eq!(refs.iter().filter(|n| **n == "bf_switch").count(), 4);
    assert_eq!(refs.iter().filter(|n| **n == "bf_fbr").count(), 1);
}

#[test]
fn lef_lists_every_port_once() {
    let kit = kit();
    let circuit = circuit(&plan(4)).unwrap();
    let tile = tile(&circuit, &kit, &leaves()).unwrap();
    let text = lef_text(&tile, &kit.layout, &kit.layout.obstructed).unwrap();
    for port in &circuit.ports {
        assert_eq!(text.matches(&format!("PIN {} ", port.name)).count(), 1, "{}", port.name);
    }
    assert!(text.contains("SIZE 644.5 BY 682.4"));
    assert!(text.contains("USE GROUND"));
}

#[test]
fn missing_leaf_or_pin_is_refused() {
    let circuit = circuit(&plan(1)).unwrap();
    let mut no_rectifier = leaves();
    no_rectifier.retain(|l| l.name != "bf_fbr");
    let error = tile(&circuit, &kit(), &no_rectifier).unwrap_err();
    assert!(error.contains("no drawn leaf cell bf_fbr"), "{error}");

    let mut no_pin = leaves();
    no_pin[1].pins.retain(|p| p.name != "PHI");
    let error = tile(&circuit, &kit(), &no_pin).unwrap_err();
    assert!(error.contains("no pin PHI"), "{error}");
}

#[test]
fn unequal_capacitors_are_refused() {
    let mut circuit = circuit(&plan(2)).unwrap();
    let last = circuit.instances.iter().rposition(|i| i.cell.name == "bf_mim_unit").unwrap();
    circuit.instances.remove(last);
    let error = tile(&circuit, &kit(), &leaves()).unwrap_err();
    assert!(error.contains("equal capacitors"), "{error}");
}

#[test]
fn leaf_files_that_cannot_be_read_fail() {
    let layout = kit().layout;
    let folder = std::env::temp_dir().join(format!("bigflip-tile-test-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let missing = read_leaf(&folder.join("bf_none.gds"), "bf_none", &layout).unwrap_err();
    assert!(missing.contains("cannot read GDS"), "{missing}");
    let garbled = folder.join("garbled.gds");
    std::fs::write(&garbled, b"not a GDS file").unwrap();
    assert!(read_leaf(&garbled, "bf_switch", &layout).is_err());
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn leaf_with_instances_is_refused() {
    let kit = kit();
    let circuit = circuit(&plan(1)).unwrap();
    let tile = tile(&circuit, &kit, &leaves()).unwrap();
    let folder = std::env::temp_dir().join(format!("bigflip-tile-flat-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("top.gds");
    std::fs::write(&path, gds_bytes(&tile, &kit.layout).unwrap()).unwrap();
    let error = read_leaf(&path, &tile.name, &kit.layout).unwrap_err();
    assert!(error.contains("leaf cells are flat"), "{error}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn leaf_pins_are_read_from_gds() {
    use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
    let layout = kit().layout;
    let square = |layer: i16, datatype: i16, x0: i32, y0: i32, x1: i32, y1: i32| {
        GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype,
            xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
            ..Default::default()
        })
    };
    let label = |text: &str, x: i32, y: i32| {
        GdsElement::GdsTextElem(GdsTextElem {
            string: text.into(),
            layer: 69,
            texttype: 5,
            xy: GdsPoint::new(x, y),
            ..Default::default()
        })
    };
    let mut cell = GdsStruct::new("bf_probe");
    cell.elems = vec![
        square(69, 20, 0, 0, 5000, 800),
        square(69, 16, 0, 0, 600, 800),
        label("A", 300, 400),
        // a label with no pin shape under it is not a pin
        label("B", 4000, 400),
        square(66, 20, -200, -300, 5200, 1000),
    ];
    let mut library = GdsLibrary::new("probe");
    library.structs.push(cell);
    let folder = std::env::temp_dir().join(format!("bigflip-tile-pins-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("bf_probe.gds");
    library.save(&path).unwrap();
    let leaf = read_leaf(&path, "bf_probe", &layout).unwrap();
    std::fs::remove_dir_all(&folder).unwrap();
    assert_eq!(leaf.bbox, Rect::new(-200, -300, 5200, 1000));
    assert_eq!(leaf.pins, vec![pin("A", 1, 0, 0, 600, 800)]);
    assert_eq!(leaf.labels, vec![pin("A", 1, 300, 400, 300, 400), pin("B", 1, 4000, 400, 4000, 400)]);
    assert_eq!(leaf.metals, vec![(1, Rect::new(0, 0, 5000, 800))]);
    assert_eq!(leaf.shape_at(1, 4000, 400), Some(Rect::new(0, 0, 5000, 800)));
}

#[test]
fn stacked_bank_outline_by_hand() {
    // 72 cells a capacitor in 3 columns of 24. Width: 1.5 um to the first cell's origin, eleven
    // column pitches of 107.2 + 1.2 um, the last cell's 106.7 um and 1 um of margin, 1301.6 um.
    // Height: the bottom bus from 1.5 um, eight plate buses at 3.6 um pitch from 6 um end at
    // 34.8 um, the cells start 2.5 um higher plus their 0.5 um below the origin at 37.8 um, and
    // 24 rows end at 37.8 + 23 x 51.5 + 50.5 = 1272.8 um.
    let circuit = circuit(&bank()).unwrap();
    let tile = tile(&circuit, &kit(), &[stack_leaf()]).unwrap();
    assert_eq!((tile.width, tile.height), (1301600, 1272800));
    assert_eq!(tile.placements.len(), 288);
    let pins: Vec<&str> = tile.pins.iter().map(|p| p.net.as_str()).collect();
    assert_eq!(pins, ["TOP1", "TOP2", "TOP3", "TOP4", "MID1", "MID2", "MID3", "MID4", "VSS"]);
}

#[test]
fn no_midpoint_metal_touches_the_bottom_net() {
    // The tiler's shapes and every cell's own plates, on met3 and met4, by net.
    let circuit = circuit(&bank()).unwrap();
    let leaf = stack_leaf();
    let tile = tile(&circuit, &kit(), &[leaf.clone()]).unwrap();
    let mut metal: Vec<(usize, Rect, String)> = Vec::new();
    for shape in &tile.shapes {
        if let Layer::Metal(m) = shape.layer {
            metal.push((m, shape.rect, shape.net.clone()));
        }
    }
    for placement in &tile.placements {
        let instance = circuit.instances.iter().find(|i| i.name == placement.instance).unwrap();
        // the leaf's shapes in order: midpoint plate, bottom plate, top plate, midpoint met4, strip
        let owners = ["MID", "BOT", "TOP", "MID", "BOT"];
        for ((m, rect), port) in leaf.metals.iter().zip(owners) {
            metal.push((*m, rect.shifted(placement.x, placement.y), instance.net(port).unwrap().to_string()));
        }
    }
    for (i, (ma, a, na)) in metal.iter().enumerate() {
        for (mb, b, nb) in &metal[i + 1..] {
            if ma == mb && na != nb {
                assert!(!a.near(b, 300), "{na} and {nb} touch on met{} at {a:?} and {b:?}", ma + 1);
            }
        }
    }
}

#[test]
fn stacked_bank_is_deterministic_and_refuses_a_mix() {
    let kit = kit();
    let bank_circuit = circuit(&bank()).unwrap();
    let one = tile(&bank_circuit, &kit, &[stack_leaf()]).unwrap();
    let two = tile(&bank_circuit, &kit, &[stack_leaf()]).unwrap();
    assert_eq!(gds_bytes(&one, &kit.layout).unwrap(), gds_bytes(&two, &kit.layout).unwrap());

    let mut mixed = bank_circuit.clone();
    mixed.instances.push(circuit(&plan(1)).unwrap().instances.into_iter().find(|i| i.cell == SWITCH).unwrap());
    let mut all = leaves();
    all.push(stack_leaf());
    let error = tile(&mixed, &kit, &all).unwrap_err();
    assert!(error.contains("tiled alone") && error.contains("bf_switch"), "{error}");

    let mut unequal = bank_circuit.clone();
    unequal.instances.pop();
    let error = tile(&unequal, &kit, &[stack_leaf()]).unwrap_err();
    assert!(error.contains("equal capacitors"), "{error}");

    let mut unlabelled = stack_leaf();
    unlabelled.labels.retain(|l| l.name != "MID");
    let error = tile(&bank_circuit, &kit, &[unlabelled]).unwrap_err();
    assert!(error.contains("no label MID"), "{error}");
}

#[test]
fn sg13g2_n4_outline_by_hand() {
    // 16 units a capacitor in 2 columns of 8 make an 8 by 8 bank at 72 um pitch. Width: the
    // 3 um strap, seven pitches and one unit of 71.4 um, 578.4 um; the row ends at 412.15 um.
    // Height: the row starts at 18 um as on SKY130 and is 22.2 um tall (the rectifier), four
    // plate buses at 3 um pitch (2 um and BUS_SPACE) start 2.5 um above it at 42.7 um, so the
    // bank starts at 42.7 + 12 + 2.5 = 57.2 um and eight rows end at 57.2 + 7 x 72 + 71.13 =
    // 632.33 um.
    let circuit = circuit(&sg13g2_plan()).unwrap();
    let tile = tile(&circuit, &load_kit("sg13g2"), &sg13g2_leaves()).unwrap();
    assert_eq!((tile.width, tile.height), (578400, 632330));
    assert!((tile.area_um2() - 365_739.7).abs() < 0.1);
    assert_eq!(tile.placements.len(), circuit.instances.len());
}

#[test]
fn sg13g2_wires_on_the_kit_files_metals() {
    let kit = load_kit("sg13g2");
    let circuit = circuit(&sg13g2_plan()).unwrap();
    let tile = tile(&circuit, &kit, &sg13g2_leaves()).unwrap();
    let metal_of = |net: &str| tile.pins.iter().find(|p| p.net == net).unwrap().metal;
    assert_eq!((metal_of("PHI_P1"), metal_of("VREC"), metal_of("VSS"), metal_of("VDD_HV")), (3, 3, 2, 2));
    // the top plates: bridges and drops on TopMetal1, TopVia1 onto Metal5 buses, no pads
    let on = |layer: Layer, net: &str| tile.shapes.iter().filter(|s| s.layer == layer && s.net == net).count();
    assert_eq!(on(Layer::Metal(5), "PLATE1"), 14 + 2);
    assert_eq!(on(Layer::Cut(4), "PLATE1"), 2 * 2);
    assert_eq!(on(Layer::Metal(4), "PLATE1"), 1);
    // The bottom plates: each of the seven row gaps is 40.8 um tall, over the 30 um that needs no
    // slit, so it holds a strip and a join from each of the eight columns. No column gap is
    // filled past the islands. Then the strap, and on Metal4 the strap's pad down to the Metal3
    // bus beside the tracks of the row's VSS pins (ten switches, the B pins of S0P and S0N, and
    // the rectifier).
    assert_eq!(on(Layer::Metal(4), "VSS"), 7 * (1 + 8) + 1);
    assert_eq!(on(Layer::Metal(3), "VSS"), 13 + 1);
}

#[test]
fn sg13g2_bottom_plates_keep_off_the_islands() {
    let leaves = sg13g2_leaves();
    let circuit = circuit(&sg13g2_plan()).unwrap();
    let tile = tile(&circuit, &load_kit("sg13g2"), &leaves).unwrap();
    let island = leaves[0].metals[1].1;
    for placement in tile.placements.iter().filter(|p| p.cell == "bf_mim_unit") {
        let island = island.shifted(placement.x, placement.y);
        for shape in tile.shapes.iter().filter(|s| s.layer == Layer::Metal(4)) {
            assert!(!shape.rect.near(&island, 600), "{shape:?} comes near the island of {}", placement.instance);
        }
    }
}

#[test]
fn what_the_sg13g2_bank_cannot_join_is_refused() {
    let kit = load_kit("sg13g2");
    let circuit = circuit(&sg13g2_plan()).unwrap();

    let mut blocked = sg13g2_leaves();
    blocked[0].metals.push((4, Rect::new(40000, 68000, 41000, 69000)));
    let error = tile(&circuit, &kit, &blocked).unwrap_err();
    assert!(error.contains("bank rows 1 and 2 cannot be joined past the other Metal5"), "{error}");

    let mut inset = sg13g2_leaves();
    inset[0].metals[0].1.x0 = 200;
    let error = tile(&circuit, &kit, &inset).unwrap_err();
    assert!(error.contains("stops short of the cell's left edge"), "{error}");

    let mut high_pin = sg13g2_leaves();
    high_pin[1].pins[0].metal = 3;
    let error = tile(&circuit, &kit, &high_pin).unwrap_err();
    assert!(error.contains("pin A on Metal4, which is no lower than the tracks' Metal4"), "{error}");

    let mut wide = kit.clone();
    wide.layout.metals[5].width_um = 3.0;
    let error = tile(&circuit, &wide, &sg13g2_leaves()).unwrap_err();
    assert!(error.contains("top-plate drop is 2.5 um wide, under the 3 um that TopMetal1 needs"), "{error}");
    assert_eq!(error.lines().count(), 1);
}

#[test]
fn sg13g2_outputs_are_deterministic() {
    let kit = load_kit("sg13g2");
    let circuit = circuit(&sg13g2_plan()).unwrap();
    let one = tile(&circuit, &kit, &sg13g2_leaves()).unwrap();
    let two = tile(&circuit, &kit, &sg13g2_leaves()).unwrap();
    assert_eq!(gds_bytes(&one, &kit.layout).unwrap(), gds_bytes(&two, &kit.layout).unwrap());
    let lef = lef_text(&one, &kit.layout, &kit.layout.obstructed).unwrap();
    assert!(lef.contains("SIZE 578.4 BY 632.33"), "{lef}");
    assert!(lef.contains("LAYER TopMetal1"), "{lef}");
}

#[test]
fn leaf_subcells_are_read_in_place() {
    use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem};
    let layout = load_kit("sg13g2").layout;
    let square = |layer: i16, x0: i32, y0: i32, x1: i32, y1: i32| {
        GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype: 0,
            xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
            ..Default::default()
        })
    };
    let mut device = GdsStruct::new("cmim");
    device.elems = vec![square(67, -600, -600, 30600, 30600), square(126, 510, 510, 29490, 29490)];
    let mut unit = GdsStruct::new("bf_probe");
    unit.elems = vec![
        GdsElement::GdsStructRef(GdsStructRef {
            name: "cmim".into(),
            xy: GdsPoint::new(600, 20565),
            ..Default::default()
        }),
        GdsElement::GdsTextElem(GdsTextElem {
            string: "TOP".into(),
            layer: 126,
            texttype: 25,
            xy: GdsPoint::new(15600, 35565),
            ..Default::default()
        }),
    ];
    let mut library = GdsLibrary::new("probe");
    library.structs = vec![device, unit];
    let folder = std::env::temp_dir().join(format!("bigflip-tile-subcells-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("bf_probe.gds");
    library.save(&path).unwrap();
    let leaf = read_leaf(&path, "bf_probe", &layout).unwrap();
    assert_eq!(leaf.bbox, Rect::new(0, 19965, 31200, 51165));
    assert_eq!(leaf.shape_at(5, 15600, 35565), Some(Rect::new(1110, 21075, 30090, 50055)));

    // a mirrored device is refused
    if let GdsElement::GdsStructRef(r) = &mut library.structs[1].elems[0] {
        r.strans = Some(GdsStrans { reflected: true, ..Default::default() });
    }
    library.save(&path).unwrap();
    let error = read_leaf(&path, "bf_probe", &layout).unwrap_err();
    std::fs::remove_dir_all(&folder).unwrap();
    assert!(error.contains("places cmim turned, mirrored or scaled"), "{error}");
}
