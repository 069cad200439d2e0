use std::collections::BTreeSet;

use super::*;
use crate::block::ota::{reference, unroutable};

fn pins(list: &[(&str, &str)]) -> BTreeSet<(String, String)> {
    list.iter()
        .map(|(i, p)| (i.to_string(), p.to_string()))
        .collect()
}

#[test]
fn every_port_reaches_the_pins_of_its_own_net() {
    let block = reference().block("t");
    let cell = block.assemble().unwrap().cell;
    let found = reached(&cell).unwrap();
    let want = [
        ("inp", pins(&[("pair", "ga")])),
        ("inn", pins(&[("pair", "gb")])),
        ("out", pins(&[("load", "out"), ("pair", "db")])),
        ("nb", pins(&[("tail", "in")])),
        ("vdd", pins(&[("load", "s"), ("load", "b")])),
        ("vss", pins(&[("pair", "b"), ("tail", "s"), ("tail", "b")])),
    ];
    assert_eq!(found.len(), want.len());
    for (port, expected) in want {
        assert_eq!(found[port], expected, "{port}");
    }
    assert!(cell.problems().is_empty(), "{:?}", cell.problems());
}

#[test]
fn two_nets_on_one_track_fail() {
    let mut block = reference().block("t");
    for net in block
        .nets
        .iter_mut()
        .filter(|n| n.name == "x" || n.name == "out")
    {
        net.track = Some(0);
    }
    let error = block.assemble().unwrap_err();
    assert!(
        error.contains("nets x and out are both on track 0"),
        "{error}"
    );

    // the same nets on tracks of their own assemble
    block
        .nets
        .iter_mut()
        .find(|n| n.name == "out")
        .unwrap()
        .track = Some(1);
    assert!(block.assemble().is_ok());
}

#[test]
fn a_short_or_an_open_fails() {
    let block = reference().block("t");
    let cell = block.assemble().unwrap().cell;
    let track = |net: &str| {
        cell.shapes
            .iter()
            .find(|s| {
                s.layer == Layer::Met2 && s.net.as_deref() == Some(net) && s.rect.height() == TRACK
            })
            .map(|s| s.rect)
            .unwrap()
    };

    // a met2 bar from the x track to the out track
    let (x, out) = (track("x"), track("out"));
    let mut shorted = cell.clone();
    shorted.shapes.push(Shape {
        layer: Layer::Met2,
        rect: Rect::new(x.x0, out.y0, out.x1, x.y1),
        net: None,
    });
    let error = verify(&block, &shorted).unwrap_err();
    assert!(error.contains("meet"), "{error}");

    // the wire from the load to the out track taken away
    let mut open = cell.clone();
    let wire = open
        .shapes
        .iter()
        .position(|s| {
            s.layer == Layer::Met3 && s.net.as_deref() == Some("out") && s.rect.y1 > out.y1
        })
        .unwrap();
    open.shapes.remove(wire);
    let error = verify(&block, &open).unwrap_err();
    assert!(
        error.contains("port out does not reach load.out"),
        "{error}"
    );

    // the out label moved onto the x track
    let mut moved = cell.clone();
    moved
        .pins
        .iter_mut()
        .find(|p| p.name == "out")
        .unwrap()
        .rect = x;
    let error = verify(&block, &moved).unwrap_err();
    assert!(error.contains("port out"), "{error}");
}

#[test]
fn an_instance_off_the_grid_fails() {
    let mut cell = reference().block("t").assemble().unwrap().cell;
    assert!(cell.problems().is_empty());
    cell.instances[1].place.offset.x += 2;
    let problems = cell.problems();
    assert_eq!(problems.len(), 1, "{problems:?}");
    assert!(
        problems[0].contains("instance pair is placed at"),
        "{problems:?}"
    );
    assert!(problems[0].contains("off the grid"), "{problems:?}");
}

/// The met3 wires of a net that run up and down, as x extents and heights.
fn uprights(cell: &Cell, net: &str) -> Vec<(i64, i64, i64, i64)> {
    let mut found: Vec<(i64, i64, i64, i64)> = cell
        .shapes
        .iter()
        .filter(|s| {
            s.layer == Layer::Met3
                && s.net.as_deref() == Some(net)
                && s.rect.height() > s.rect.width()
        })
        .map(|s| (s.rect.x0, s.rect.x1, s.rect.y0, s.rect.y1))
        .collect();
    found.sort_unstable();
    found
}

fn mirrored(cell: &Cell, net: &str) -> Vec<(i64, i64, i64, i64)> {
    let axis = 2 * cell.instances[1].bbox().unwrap().centre().x;
    let mut found: Vec<(i64, i64, i64, i64)> = uprights(cell, net)
        .iter()
        .map(|&(x0, x1, y0, y1)| (axis - x1, axis - x0, y0, y1))
        .collect();
    found.sort_unstable();
    found
}

#[test]
fn the_branches_are_mirror_images() {
    let cell = reference().block("t").assemble().unwrap().cell;
    let x = uprights(&cell, "x");
    let out = mirrored(&cell, "out");
    assert_eq!(x.len(), 2);
    let columns = |wires: &[(i64, i64, i64, i64)]| -> Vec<(i64, i64)> {
        wires.iter().map(|w| (w.0, w.1)).collect()
    };
    assert_eq!(columns(&x), columns(&out));

    // one track apart, so one wire is longer by what the other is shorter
    let length = |wires: &[(i64, i64, i64, i64)]| wires.iter().map(|w| w.3 - w.2).sum::<i64>();
    assert_eq!(length(&x), length(&out));
    assert_ne!(x[0].3 - x[0].2, out[0].3 - out[0].2);

    // the inputs drop to the bottom edge from one height in mirrored columns
    let inp = uprights(&cell, "inp");
    let inn = mirrored(&cell, "inn");
    assert_eq!(inp.len(), 1, "{inp:?}");
    assert_eq!(inp.last(), inn.last(), "{inp:?} {inn:?}");
}

/// A load of four fingers has its input drains at mirror images of each other,
/// so the wires of x and out jog across the load's row to mirrored columns.
#[test]
fn wires_jog_where_no_straight_one_mirrors() {
    let mut ota = reference();
    ota.load.fingers = 4;
    let cell = ota.block("t").assemble().unwrap().cell;
    let across = |net: &str| {
        cell.shapes
            .iter()
            .filter(|s| {
                s.layer == Layer::Met3
                    && s.net.as_deref() == Some(net)
                    && s.rect.width() > s.rect.height()
            })
            .count()
    };
    assert!(across("x") + across("out") > 0);
    let x = uprights(&cell, "x");
    let out = mirrored(&cell, "out");
    let columns = |wires: &[(i64, i64, i64, i64)]| -> Vec<(i64, i64)> {
        let mut found: Vec<(i64, i64)> = wires.iter().map(|w| (w.0, w.1)).collect();
        found.sort_unstable();
        found.dedup();
        found
    };
    assert_eq!(columns(&x), columns(&out));
    assert!(cell.problems().is_empty(), "{:?}", cell.problems());
    verify(&ota.block("t"), &cell).unwrap();
}

#[test]
fn a_jog_turns_at_its_bend_and_ends_at_its_drop() {
    let met3 = |access: &Access| -> Vec<Rect> {
        access
            .shapes
            .iter()
            .filter(|(layer, _)| *layer == Layer::Met3)
            .map(|(_, rect)| *rect)
            .collect()
    };
    let straight = stack(Layer::Met1, true, (0, 0), (0, 0), -5_000, Route::Channel).unwrap();
    assert_eq!(
        met3(&straight),
        vec![Rect::new(-WIRE / 2, -5_000 - WIRE / 2, WIRE / 2, WIRE / 2)]
    );

    let bent = stack(
        Layer::Met1,
        true,
        (0, 0),
        (2_000, -1_000),
        -5_000,
        Route::Channel,
    )
    .unwrap();
    let half = WIRE / 2;
    assert_eq!(
        met3(&bent),
        vec![
            Rect::new(-half, -1_000 - half, half, half),
            Rect::new(-half, -1_000 - half, 2_000 + half, -1_000 + half),
            Rect::new(2_000 - half, -5_000 - half, 2_000 + half, -1_000 + half),
        ]
    );
    let end = bent
        .shapes
        .iter()
        .filter(|(layer, _)| *layer == Layer::Via2)
        .map(|(_, rect)| rect.centre())
        .collect::<Vec<_>>();
    assert_eq!(end, vec![Point::new(0, 0), Point::new(2_000, -5_000)]);

    // a drop too close to the stack for a second via2, and too far for one
    assert!(stack(Layer::Met1, true, (0, 0), (100, 0), 0, Route::Channel).is_none());
}

#[test]
fn the_checker_finds_the_blocks_rings_and_the_pair_through_its_instance() {
    let assembled = reference().block("t").assemble().unwrap();
    let ties: Vec<&str> = assembled.rings.iter().map(|r| r.tie.as_str()).collect();
    assert_eq!(ties, vec!["vdd", "vss", "vss"]);
    let gates: Vec<usize> = assembled.rings.iter().map(|r| r.gates_inside).collect();
    assert_eq!(gates, vec![6, 14, 8]);
    let pair = &assembled.pairs[0];
    assert_eq!((pair.a.as_str(), pair.b.as_str()), ("inp", "inn"));
    assert_eq!(pair.region, assembled.cell.instances[1].bbox());
}

#[test]
fn a_plan_that_cannot_be_routed_names_the_net_and_the_port() {
    let Err(error) = unroutable().block("t").assemble() else {
        panic!("the unroutable sizing assembles");
    };
    assert!(
        error.contains("net tail: no place on port s of pair"),
        "{error}"
    );

    let mut block = reference().block("t");
    block.nets[2].pins[1].0 = "nothing".to_string();
    let error = block.assemble().unwrap_err();
    assert!(error.contains("no member named nothing"), "{error}");
}

/// Fails unless the block's top cell names x and tail with a text each, on a
/// shape of that net that the block draws, and keeps them out of its abstract and
/// its subcircuit.
fn assert_inner_labels(cell: &Cell) {
    let mut names: Vec<&str> = cell.labels.iter().map(|l| l.name.as_str()).collect();
    names.sort_unstable();
    assert_eq!(names, vec!["tail", "x"], "{}", cell.name);

    let flat = cell.flat_shapes();
    for label in &cell.labels {
        assert!(
            matches!(label.layer, Layer::Met2 | Layer::Met3),
            "{}: {label:?}",
            cell.name
        );
        let at = label.rect.centre();
        let under = |s: &Shape| {
            s.layer == label.layer
                && (s.rect.x0..=s.rect.x1).contains(&at.x)
                && (s.rect.y0..=s.rect.y1).contains(&at.y)
        };
        assert!(
            cell.shapes
                .iter()
                .any(|s| under(s) && s.net.as_deref() == Some(label.name.as_str())),
            "{}: label {} lies on no shape of its own net",
            cell.name,
            label.name
        );
        let others: Vec<&Shape> = flat
            .iter()
            .filter(|s| under(s) && s.net.as_deref() != Some(label.name.as_str()))
            .collect();
        assert!(others.is_empty(), "{}: {others:?}", cell.name);
        assert!(
            cell.pins.iter().all(|p| p.name != label.name
                && (p.layer != label.layer || !p.rect.touches(&label.rect))),
            "{}: label {} meets a pin",
            cell.name,
            label.name
        );
    }

    let lef = cell.to_lef();
    let lef_pins: Vec<&str> = lef.macros[0].pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(lef_pins, ota::PORTS, "{}", cell.name);
    let spice = cell.to_spice();
    let top = format!(".subckt {} inp inn out vdd vss nb", cell.name);
    assert!(spice.lines().any(|l| l == top), "{spice}");
    assert!(cell.problems().is_empty(), "{:?}", cell.problems());
}

#[test]
fn inner_nets_are_labelled_on_their_tracks() {
    let cell = reference().block("t").assemble().unwrap().cell;
    assert_inner_labels(&cell);
    for label in &cell.labels {
        assert_eq!(label.layer, Layer::Met2);
        assert_eq!(label.rect.height(), TRACK, "{label:?}");
    }

    // texts on the label datatype alone, with no pin shape under them
    let library = cell.to_gds();
    let top = library.structs.last().unwrap();
    let mut texts = Vec::new();
    let mut pin_shapes = 0;
    for element in &top.elems {
        match element {
            gds21::GdsElement::GdsTextElem(t) => texts.push((t.string.clone(), t.texttype)),
            gds21::GdsElement::GdsBoundary(b) if b.datatype == crate::sky130::PIN_DATATYPE => {
                pin_shapes += 1
            }
            _ => {}
        }
    }
    texts.sort();
    let label = crate::sky130::LABEL_DATATYPE;
    let want: Vec<(String, i16)> = ["inn", "inp", "nb", "out", "tail", "vdd", "vss", "x"]
        .iter()
        .map(|name| (name.to_string(), label))
        .collect();
    assert_eq!(texts, want);
    assert_eq!(pin_shapes, ota::PORTS.len());
}

#[test]
fn every_block_of_the_sweep_labels_its_inner_nets() {
    let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
    let mut files: Vec<std::path::PathBuf> = std::fs::read_dir(root.join("tests/cases/ota_ref"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|e| e == "toml"))
        .collect();
    files.sort();
    assert!(files.len() >= 30, "{files:?}");
    files.push(root.join("cells/ota_ref.toml"));
    files.push(root.join("cells/ota_ln.toml"));
    for file in &files {
        let spec = crate::params::read_cell(file).unwrap();
        assert!(
            matches!(spec.primitive, crate::params::Primitive::Ota(_)),
            "{}",
            file.display()
        );
        assert_inner_labels(&spec.draw());
    }
}

#[test]
fn an_inner_net_off_the_channel_is_labelled_on_its_own_wire() {
    let mut block = reference().block("t");
    block.ports.retain(|p| p != "nb");
    let cell = block.assemble().unwrap().cell;
    let nb = cell.labels.iter().find(|l| l.name == "nb").unwrap();
    assert!(cell
        .shapes
        .iter()
        .any(|s| s.layer == nb.layer && s.rect == nb.rect && s.net.as_deref() == Some("nb")));
    assert!(cell.pins.iter().all(|p| p.name != "nb"));
    assert!(cell.problems().is_empty(), "{:?}", cell.problems());
}

#[test]
fn an_inner_net_with_no_metal_of_its_own_fails() {
    let mut block = reference().block("t");
    block.nets.push(Net::new("spare", Route::Ring, &[]));
    let error = block.assemble().unwrap_err();
    assert!(
        error.contains("net spare has no met2 or met3 in the block's own cell"),
        "{error}"
    );
}
