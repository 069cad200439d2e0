use super::*;
use crate::prim::mos::drawn_diffusion;
use std::collections::BTreeMap;

fn pair(fingers: u32, dummies: u32) -> PairArray {
    PairArray {
        device: Device::Nfet01v8Lvt,
        w: 420,
        l: 350,
        fingers,
        dummies,
        dummy_diffusion: DummyDiffusion::Shared,
    }
}

fn own(p: PairArray) -> PairArray {
    PairArray {
        dummy_diffusion: DummyDiffusion::Own,
        ..p
    }
}

fn letters(row: &[Side]) -> String {
    row.iter()
        .map(|s| if *s == Side::A { 'A' } else { 'B' })
        .collect()
}

#[test]
fn rows_run_in_twos_and_never_abba() {
    let rows: Vec<String> = (1..=4).map(|f| letters(&pair(f, 1).first_row())).collect();
    assert_eq!(rows, ["AB", "AABB", "ABBAAB", "AABBAABB"]);
    for f in 1..=FINGERS_MAX {
        let row = pair(f, 1).first_row();
        assert_eq!(row.iter().filter(|s| **s == Side::A).count(), f as usize);
        assert_ne!(row[0], row[row.len() - 1], "{}", letters(&row));
    }
}

/// Gates of the drawn cell by their gate net, as (x centre * 2, y centre * 2, area).
fn gates_by_net(cell: &Cell) -> BTreeMap<String, Vec<(i64, i64, i64)>> {
    let diffs: Vec<Rect> = cell
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Diff)
        .map(|s| s.rect)
        .collect();
    let mut found: BTreeMap<String, Vec<(i64, i64, i64)>> = BTreeMap::new();
    for poly in cell.shapes.iter().filter(|s| s.layer == Layer::Poly) {
        for diff in &diffs {
            if let Some(gate) = poly.rect.intersection(diff) {
                let entry = found.entry(poly.net.clone().unwrap()).or_default();
                entry.push((gate.x0 + gate.x1, gate.y0 + gate.y1, gate.area()));
            }
        }
    }
    found
}

#[test]
fn centroids_coincide_and_dummies_balance() {
    for device in [Device::Nfet01v8Lvt, Device::Pfet01v8Lvt] {
        for f in 1..=FINGERS_MAX {
            for dummies in [0, 1, 3] {
                let p = PairArray {
                    device,
                    w: 2000,
                    l: 500,
                    fingers: f,
                    dummies,
                    dummy_diffusion: DummyDiffusion::Shared,
                };
                let gates = gates_by_net(&p.draw("t"));
                let centroid = |net: &str| {
                    let list = &gates[net];
                    let area: i64 = list.iter().map(|g| g.2).sum();
                    let x: i64 = list.iter().map(|g| g.0 * g.2).sum();
                    let y: i64 = list.iter().map(|g| g.1 * g.2).sum();
                    (x as f64 / area as f64, y as f64 / area as f64, list.len())
                };
                let (a, b) = (centroid("ga"), centroid("gb"));
                assert_eq!(a, b, "{p:?}");
                assert_eq!(a.2, 2 * f as usize);
                let on = |net: &str| gates.get(net).map_or(0, |g| g.len());
                assert_eq!(on("da"), on("db"), "{p:?}");
                let expected = if f % 2 == 1 { 2 * dummies as usize } else { 0 };
                assert_eq!(on("da"), expected, "{p:?}");
                assert_eq!(on("da") + on("db") + on("s"), 4 * dummies as usize);
            }
        }
    }
}

#[test]
fn every_shape_on_grid_and_every_port_pinned() {
    let sizes = [(420, 350), (425, 355), (2000, 350), (W_MAX, L_MAX)];
    for p in every_pair(&sizes) {
        let cell = p.draw("t");
        assert_eq!(cell.problems(), Vec::<String>::new(), "{p:?}");
        assert_eq!(cell.transistors.len(), 4 * p.fingers as usize);
    }
}

/// Every device, finger count and dummy choice at `sizes`, with 0, 1 and the
/// most dummies.
fn every_pair(sizes: &[(i64, i64)]) -> Vec<PairArray> {
    let mut pairs = Vec::new();
    for device in [Device::Nfet01v8Lvt, Device::Pfet01v8Lvt, Device::Nfet01v8] {
        for fingers in 1..=FINGERS_MAX {
            for &(w, l) in sizes {
                for dummies in [0, 1, DUMMIES_MAX] {
                    for dummy_diffusion in DummyDiffusion::ALL {
                        pairs.push(PairArray {
                            device,
                            w,
                            l,
                            fingers,
                            dummies,
                            dummy_diffusion,
                        });
                    }
                }
            }
        }
    }
    pairs
}

#[test]
fn schematic_keeps_each_device_on_its_nets() {
    let cell = pair(3, 1).draw("t");
    for t in &cell.transistors {
        let expected = if t.gate == "ga" { "da" } else { "db" };
        assert_eq!((t.drain.as_str(), t.source.as_str()), (expected, "s"));
    }
    assert_eq!(
        cell.transistors.iter().filter(|t| t.gate == "ga").count(),
        6
    );
}

fn drain(pair: &PairArray, net: &str) -> DrainDiffusion {
    pair.drains()
        .into_iter()
        .find(|(drain, _)| *drain == net)
        .unwrap()
        .1
}

#[test]
fn even_pair_has_no_dummy_on_a_drain() {
    let p = pair(2, 1);
    let strip = LICON + 2 * LICON_GATE_SPACE;
    for net in ["da", "db"] {
        // one strip between two fingers in each row
        let expected = DrainDiffusion {
            area: 2 * strip * p.w,
            perimeter: 2 * 2 * strip,
            dummy_gate_area: 0,
        };
        assert_eq!(drain(&p, net), expected, "{net}");
    }
}

#[test]
fn odd_pair_has_one_dummy_per_drain_per_row_end() {
    let p = pair(1, 1);
    let strip = LICON + 2 * LICON_GATE_SPACE;
    let end = LICON_GATE_SPACE + LICON + DIFF_LICON_END;
    for net in ["da", "db"] {
        // in each row the end strip, the dummy and the strip beside the active finger
        let expected = DrainDiffusion {
            area: 2 * (end + strip) * p.w,
            perimeter: 2 * (2 * (end + strip) + p.w),
            dummy_gate_area: 2 * p.w * p.l,
        };
        assert_eq!(drain(&p, net), expected, "{net}");
    }
}

#[test]
fn drains_match_the_drawn_rows() {
    for p in every_pair(&[(420, 350), (5000, 1000)]) {
        let (device, w, l) = (p.device, p.w, p.l);
        let cell = p.draw("t");
        for (net, found) in p.drains() {
            assert_eq!(found, drawn_diffusion(&cell, net), "{net} {p:?}");
        }

        // drains, sources, islands and channels fill the drawn diffusion
        let row = Row::new(device, w, l);
        let sources = row.diffusion_of(&p.strip_nets(), "s");
        let islands = drawn_diffusion(&cell, "b").area;
        let channels = p.gates() as i64 * w * l;
        let drawn: i64 = cell
            .shapes
            .iter()
            .filter(|s| s.layer == Layer::Diff)
            .map(|s| s.rect.area())
            .sum();
        assert_eq!(
            drain(&p, "da").area + drain(&p, "db").area + 2 * sources.area + islands + channels,
            drawn,
            "{p:?}"
        );
    }
}

#[test]
fn own_dummies_leave_the_drains_and_the_tail() {
    for device in [Device::Nfet01v8Lvt, Device::Pfet01v8Lvt, Device::Nfet01v8] {
        for f in 1..=FINGERS_MAX {
            for dummies in 1..=DUMMIES_MAX {
                let p = own(PairArray {
                    device,
                    w: 2000,
                    l: 500,
                    ..pair(f, dummies)
                });
                let cell = p.draw("t");
                let gates = gates_by_net(&cell);
                for net in ["da", "db", "s"] {
                    assert!(!gates.contains_key(net), "{net} {p:?}");
                }
                assert_eq!(gates["b"].len(), 4 * dummies as usize, "{p:?}");
                assert_eq!(gates.len(), 3, "{p:?}");

                // every island gate is a dummy between two strips on b
                let islands = drawn_diffusion(&cell, "b");
                assert_eq!(
                    islands.dummy_gate_area,
                    4 * dummies as i64 * p.w * p.l,
                    "{p:?}"
                );
                for (net, drain) in p.drains() {
                    assert_eq!(drain.dummy_gate_area, 0, "{net} {p:?}");
                }
                let centroid = |net: &str| {
                    let list = &gates[net];
                    let area: i64 = list.iter().map(|g| g.2).sum();
                    let x: i64 = list.iter().map(|g| g.0 * g.2).sum();
                    let y: i64 = list.iter().map(|g| g.1 * g.2).sum();
                    (x as f64 / area as f64, y as f64 / area as f64)
                };
                assert_eq!(centroid("ga"), centroid("gb"), "{p:?}");
            }
        }
    }
}

#[test]
fn islands_stand_apart_at_the_diffusion_space() {
    for device in [Device::Nfet01v8Lvt, Device::Pfet01v8Lvt] {
        for f in [1, 2, 3, 8] {
            for dummies in 1..=DUMMIES_MAX {
                for (w, l) in [(420, 350), (W_MAX, L_MAX)] {
                    let p = own(PairArray {
                        device,
                        w,
                        l,
                        ..pair(f, dummies)
                    });
                    let cell = p.draw("t");
                    let licons: Vec<&crate::cell::Shape> = cell
                        .shapes
                        .iter()
                        .filter(|s| s.layer == Layer::Licon)
                        .collect();
                    let on_body = |diff: &Rect| {
                        licons
                            .iter()
                            .filter(|c| diff.intersection(&c.rect).is_some())
                            .all(|c| c.net.as_deref() == Some("b"))
                    };
                    let (islands, rows): (Vec<Rect>, Vec<Rect>) =
                        cell.rects(Layer::Diff).into_iter().partition(on_body);
                    assert_eq!((islands.len(), rows.len()), (4, 2), "{p:?}");
                    let size = Row::new(device, w, l).diffusion(0, dummies as i64);
                    for island in &islands {
                        assert_eq!((island.width(), island.height()), (size.width(), w));
                        let row = rows
                            .iter()
                            .find(|r| r.y0 == island.y0 && r.y1 == island.y1)
                            .expect("an island beside a row");
                        let gap = if island.x1 < row.x0 {
                            row.x0 - island.x1
                        } else {
                            island.x0 - row.x1
                        };
                        assert_eq!(gap, DIFFTAP_SPACE, "{p:?}");
                    }
                    let shared = PairArray {
                        dummy_diffusion: DummyDiffusion::Shared,
                        ..p
                    };
                    assert_eq!(shared.draw("t").rects(Layer::Diff).len(), 2);
                }
            }
        }
    }
}

/// Whether two shapes join: they overlap, or share more than a corner.
fn join(a: &Rect, b: &Rect) -> bool {
    let x = a.x0.max(b.x0) <= a.x1.min(b.x1);
    let y = a.y0.max(b.y0) <= a.y1.min(b.y1);
    let corner = (a.x0 == b.x1 || a.x1 == b.x0) && (a.y0 == b.y1 || a.y1 == b.y0);
    x && y && !corner
}

#[test]
fn islands_reach_the_ring_on_li1_alone() {
    for device in [Device::Nfet01v8Lvt, Device::Pfet01v8Lvt, Device::Nfet01v8] {
        for f in [1, 2, 5] {
            for dummies in [1, DUMMIES_MAX] {
                for (w, l) in [(420, 150), (2000, 350), (W_MAX, L_MAX)] {
                    let p = own(PairArray {
                        device,
                        w,
                        l: l.max(device.l_min()),
                        ..pair(f, dummies)
                    });
                    let cell = p.draw("t");
                    let li: Vec<&crate::cell::Shape> = cell
                        .shapes
                        .iter()
                        .filter(|s| s.layer == Layer::Li1)
                        .collect();
                    let body: Vec<Rect> = li
                        .iter()
                        .filter(|s| s.net.as_deref() == Some("b"))
                        .map(|s| s.rect)
                        .collect();

                    // one piece of li1 from the ring through every island
                    let mut reached = vec![false; body.len()];
                    let ring = cell.rects(Layer::Tap);
                    for (k, rect) in body.iter().enumerate() {
                        reached[k] = ring.iter().any(|t| t.intersection(rect).is_some());
                    }
                    loop {
                        let before = reached.iter().filter(|r| **r).count();
                        for k in 0..body.len() {
                            if !reached[k] {
                                reached[k] =
                                    (0..body.len()).any(|m| reached[m] && join(&body[k], &body[m]));
                            }
                        }
                        if reached.iter().filter(|r| **r).count() == before {
                            break;
                        }
                    }
                    assert!(reached.iter().all(|r| *r), "{p:?}");

                    for other in li.iter().filter(|s| s.net.as_deref() != Some("b")) {
                        assert!(
                            body.iter().all(|b| !join(b, &other.rect)),
                            "{:?} on {:?} meets b in {p:?}",
                            other.rect,
                            other.net
                        );
                    }
                    let metal = |layer| cell.shapes.iter().filter(move |s| s.layer == layer);
                    for layer in [Layer::Mcon, Layer::Met1, Layer::Met2] {
                        let inside = metal(layer)
                            .filter(|s| s.net.as_deref() == Some("b"))
                            .filter(|s| ring.iter().all(|t| t.intersection(&s.rect).is_none()))
                            .count();
                        assert_eq!(inside, 0, "{layer:?} on b off the ring in {p:?}");
                    }
                }
            }
        }
    }
}

#[test]
fn own_schematic_is_the_shared_one() {
    for device in [Device::Nfet01v8Lvt, Device::Pfet01v8Lvt] {
        for f in 1..=FINGERS_MAX {
            for dummies in 0..=DUMMIES_MAX {
                let shared = PairArray {
                    device,
                    ..pair(f, dummies)
                };
                let cell = own(shared).draw("t");
                assert_eq!(cell.transistors, shared.draw("t").transistors);
                assert_eq!(cell.transistors.len(), 4 * f as usize);
            }
        }
    }
}

#[test]
fn own_without_dummies_draws_the_shared_cell() {
    for f in 1..=FINGERS_MAX {
        let shared = pair(f, 0);
        assert_eq!(own(shared).draw("t"), shared.draw("t"));
        assert_eq!(own(shared).drains(), shared.drains());
    }
}

#[test]
fn odd_own_pair_ends_on_bare_drains() {
    let p = own(pair(1, 1));
    let end = LICON_GATE_SPACE + LICON + DIFF_LICON_END;
    for net in ["da", "db"] {
        // in each row the end strip beside the active finger
        let expected = DrainDiffusion {
            area: 2 * end * p.w,
            perimeter: 2 * (2 * end + p.w),
            dummy_gate_area: 0,
        };
        assert_eq!(drain(&p, net), expected, "{net}");
    }
}

/// The pair as a cell file writes it, the choice left out where it is shared.
fn pair_file(table: &str, p: &PairArray) -> String {
    let um = crate::geom::nm_to_um_string;
    let mut text = format!(
        "[{table}]\ndevice = \"{}\"\nw = {}\nl = {}\nfingers = {}\ndummies = {}\n",
        p.device.model(),
        um(p.w),
        um(p.l),
        p.fingers,
        p.dummies
    );
    if p.dummy_diffusion != DummyDiffusion::Shared {
        text += &format!("dummy_diffusion = \"{}\"\n", p.dummy_diffusion.name());
    }
    text
}

fn parse(text: &str) -> Result<crate::params::CellSpec, crate::params::Error> {
    crate::params::parse_cell("t", "tests/cases/pair/t.toml", text)
}

#[test]
fn pair_files_round_trip() {
    use crate::params::Primitive;
    for dummy_diffusion in DummyDiffusion::ALL {
        let p = PairArray {
            device: Device::Pfet01v8Lvt,
            w: 2000,
            l: 355,
            dummy_diffusion,
            ..pair(3, 2)
        };
        let text = pair_file("pair", &p);
        assert_eq!(parse(&text).unwrap().primitive, Primitive::Pair(p));
    }
    let shared = pair_file("pair", &pair(3, 1));
    let named = format!("{shared}dummy_diffusion = \"shared\"\n");
    assert_eq!(
        parse(&named).unwrap().primitive,
        Primitive::Pair(pair(3, 1))
    );
    let zero = format!(
        "{}dummy_diffusion = \"own\"\n",
        pair_file("pair", &pair(2, 0))
    );
    assert_eq!(
        parse(&zero).unwrap().primitive,
        Primitive::Pair(own(pair(2, 0)))
    );

    let mirror = |device: &str| {
        format!("device = \"{device}\"\nw = 4\nl = 1\nratio = [1, 1]\nfingers = 2\ndummies = 1\n")
    };
    let block = own(PairArray {
        device: Device::Nfet01v8,
        w: 5000,
        l: 1000,
        ..pair(1, 1)
    });
    let ota = format!(
        "{}\n[ota.load]\n{}\n[ota.tail]\n{}",
        pair_file("ota.pair", &block),
        mirror("sky130_fd_pr__pfet_01v8"),
        mirror("sky130_fd_pr__nfet_01v8")
    );
    let Primitive::Ota(read) = parse(&ota).unwrap().primitive else {
        panic!("no block read from {ota}")
    };
    assert_eq!(read.pair, block);
}

#[test]
fn bad_dummy_diffusion_names_the_file_and_the_field() {
    let shared = pair_file("pair", &pair(3, 1));
    for (value, says) in [
        (
            "\"owned\"",
            "unknown choice `owned`; expected one of shared, own",
        ),
        ("\"Own\"", "unknown choice `Own`"),
        ("\"\"", "unknown choice ``"),
        ("3", "invalid type: integer `3`, expected a string"),
        ("true", "invalid type: boolean `true`"),
    ] {
        let text = format!("{shared}dummy_diffusion = {value}\n");
        let e = parse(&text).unwrap_err();
        assert_eq!(e.field, "pair.dummy_diffusion", "{value}");
        assert!(e.message.contains(says), "{value}: {}", e.message);
        assert!(
            e.to_string()
                .starts_with("tests/cases/pair/t.toml: pair.dummy_diffusion: "),
            "{e}"
        );
    }

    let block = pair_file("ota.pair", &pair(1, 1)).replace("nfet_01v8_lvt", "nfet_01v8");
    let e = parse(&format!("{block}dummy_diffusion = \"owned\"\n")).unwrap_err();
    assert_eq!(e.field, "ota.pair.dummy_diffusion");

    // the finger array has no such choice
    let mos = pair_file("mos", &pair(3, 1));
    let e = parse(&format!("{mos}dummy_diffusion = \"own\"\n")).unwrap_err();
    assert_eq!(e.field, "mos.dummy_diffusion");
    assert!(e.message.contains("unknown field"), "{}", e.message);
}

#[test]
fn parameter_limits_each_side() {
    assert!(pair(1, 0).check().is_ok());
    assert_eq!(pair(0, 1).check().unwrap_err().field, "fingers");
    assert!(pair(FINGERS_MAX, DUMMIES_MAX).check().is_ok());
    assert_eq!(
        pair(FINGERS_MAX + 1, 1).check().unwrap_err().field,
        "fingers"
    );
    assert_eq!(
        pair(2, DUMMIES_MAX + 1).check().unwrap_err().field,
        "dummies"
    );
    for device in [Device::Nfet01v8Lvt, Device::Pfet01v8Lvt] {
        let mut p = PairArray {
            device,
            ..pair(2, 1)
        };
        p.w = 415;
        assert_eq!(p.check().unwrap_err().field, "w");
        p.w = W_MAX;
        assert!(p.check().is_ok());
        p.w = W_MAX + 5;
        assert_eq!(p.check().unwrap_err().field, "w");
        p.w = 420;
        p.l = 345;
        assert_eq!(p.check().unwrap_err().field, "l");
        p.l = L_MAX;
        assert!(p.check().is_ok());
        p.l = L_MAX + 5;
        assert_eq!(p.check().unwrap_err().field, "l");
    }
    let native = PairArray {
        device: Device::Nfet03v3Nvt,
        l: 500,
        ..pair(2, 1)
    };
    assert_eq!(native.check().unwrap_err().field, "device");
}
