use std::collections::{BTreeMap, BTreeSet};

use crate::block::{Block, WIRING, WIRING_CUTS};
use crate::cell::{Cell, Shape};
use crate::check::{meeting_pairs, Forest};
use crate::geom::Rect;

/// The primitive pins, as instance and port, that each port label of a block
/// reaches through the block's wiring and the metal of its members. A member's port
/// counts as joined inside the member. Two nets that meet are an error.
pub fn reached(cell: &Cell) -> Result<BTreeMap<String, BTreeSet<(String, String)>>, String> {
    let wiring =
        |s: &Shape| WIRING.contains(&s.layer) || WIRING_CUTS.iter().any(|c| c.0 == s.layer);
    let mut shapes: Vec<Shape> = cell.shapes.iter().filter(|s| wiring(s)).cloned().collect();
    let mut inner: Vec<Option<(usize, String)>> = vec![None; shapes.len()];
    for (index, instance) in cell.instances.iter().enumerate() {
        for shape in instance
            .cell
            .flat_shapes()
            .into_iter()
            .filter(|s| wiring(s))
        {
            inner.push(shape.net.clone().map(|net| (index, net)));
            shapes.push(Shape {
                layer: shape.layer,
                rect: shape.rect.transform(&instance.place),
                net: shape.net.map(|net| instance.outer_net(&net)),
            });
        }
    }

    let mut forest = Forest::new(shapes.len());
    let rects: Vec<Rect> = shapes.iter().map(|s| s.rect).collect();
    meeting_pairs(&rects, None, |i, j| {
        let (a, b) = (&shapes[i], &shapes[j]);
        let through = |cut: &Shape, metal: &Shape| {
            WIRING_CUTS.iter().any(|(layer, below, above)| {
                cut.layer == *layer && (metal.layer == *below || metal.layer == *above)
            }) && cut.rect.intersection(&metal.rect).is_some()
        };
        let same = a.layer == b.layer && WIRING.contains(&a.layer);
        if same || through(a, b) || through(b, a) {
            forest.join(i, j);
        }
    });

    // a member's net is joined inside the member
    let mut first: BTreeMap<&(usize, String), usize> = BTreeMap::new();
    for (i, key) in inner.iter().enumerate() {
        let Some(key) = key else { continue };
        match first.get(key) {
            Some(&j) => forest.join(i, j),
            None => {
                first.insert(key, i);
            }
        }
    }

    let mut piece_net: BTreeMap<usize, &str> = BTreeMap::new();
    for (i, shape) in shapes.iter().enumerate() {
        let Some(net) = shape.net.as_deref() else {
            continue;
        };
        let root = forest.find(i);
        match piece_net.get(&root) {
            Some(&other) if other != net => {
                return Err(format!(
                    "nets {other} and {net} meet on {:?} at {:?}",
                    shape.layer, shape.rect
                ));
            }
            Some(_) => {}
            None => {
                piece_net.insert(root, net);
            }
        }
    }

    let mut found = BTreeMap::new();
    for pin in &cell.pins {
        let index = (0..shapes.len())
            .find(|&i| {
                shapes[i].layer == pin.layer && shapes[i].rect.intersection(&pin.rect).is_some()
            })
            .ok_or_else(|| format!("port {} is labelled where no wire lies", pin.name))?;
        let root = forest.find(index);
        let mut pins = BTreeSet::new();
        for (i, key) in inner.iter().enumerate() {
            let Some((member, net)) = key else { continue };
            let instance = &cell.instances[*member];
            if instance.cell.ports.contains(net) && forest.find(i) == root {
                pins.insert((instance.name.clone(), net.clone()));
            }
        }
        found.insert(pin.name.clone(), pins);
    }
    Ok(found)
}

/// Fails unless each port label of the block reaches exactly the primitive pins
/// that the net list puts on its net, and each net of the members is one piece.
pub fn verify(block: &Block, cell: &Cell) -> Result<(), String> {
    reaches_own_pins(cell, &block.ports)?;

    // a net inside the block, such as x, is checked through a stand-in label
    for net in block.nets.iter().filter(|n| !block.ports.contains(&n.name)) {
        let shape = cell
            .shapes
            .iter()
            .find(|s| WIRING.contains(&s.layer) && s.net.as_deref() == Some(net.name.as_str()))
            .ok_or_else(|| format!("net {} has no wire", net.name))?;
        let mut probe = cell.clone();
        probe.pins = vec![crate::cell::Pin {
            name: net.name.clone(),
            layer: shape.layer,
            rect: shape.rect,
        }];
        reaches_own_pins(&probe, std::slice::from_ref(&net.name))?;
    }
    Ok(())
}

fn reaches_own_pins(cell: &Cell, ports: &[String]) -> Result<(), String> {
    let found = reached(cell)?;
    for port in ports {
        let want: BTreeSet<(String, String)> = cell
            .instances
            .iter()
            .flat_map(|i| {
                i.cell
                    .ports
                    .iter()
                    .zip(&i.nets)
                    .filter(|(_, net)| *net == port)
                    .map(|(inner, _)| (i.name.clone(), inner.clone()))
            })
            .collect();
        let got = found
            .get(port)
            .ok_or_else(|| format!("port {port} has no label"))?;
        if *got != want {
            let missing: Vec<String> = want
                .difference(got)
                .map(|(i, p)| format!("{i}.{p}"))
                .collect();
            let extra: Vec<String> = got
                .difference(&want)
                .map(|(i, p)| format!("{i}.{p}"))
                .collect();
            return Err(format!(
                "port {port} does not reach {} and reaches {}",
                list(&missing),
                list(&extra)
            ));
        }
    }

    Ok(())
}

fn list(items: &[String]) -> String {
    if items.is_empty() {
        "nothing else".to_string()
    } else {
        items.join(", ")
    }
}
