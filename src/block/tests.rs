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
