use crate::block::{Assembled, Block, Group, Member, Net, Prefer, Route};
use crate::cell::Cell;
use crate::check::{ExpectedPair, ExpectedRing};
use crate::geom::Orientation;
use crate::prim::mirror::Mirror;
use crate::prim::mos::ParameterError;
use crate::prim::pair::PairArray;
use crate::prim::ring::RingKind;
use crate::sky130::Polarity;

/// The block's ports, in the order of its subcircuit.
pub const PORTS: [&str; 6] = ["inp", "inn", "out", "vdd", "vss", "nb"];

/// The five-transistor OTA: an NMOS common-centroid pair loaded by a 1:1 PMOS
/// mirror, with an NMOS mirror as tail and bias diode.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Ota {
    pub pair: PairArray,
    pub load: Mirror,
    pub tail: Mirror,
}

impl Ota {
    /// Checks each primitive and the roles the floorplan gives them, then assembles
    /// the block once, so that a plan that cannot be routed is refused here.
    pub fn check(&self) -> Result<(), (&'static str, ParameterError)> {
        self.pair.check().map_err(|e| ("pair", e))?;
        self.load.check().map_err(|e| ("load", e))?;
        self.tail.check().map_err(|e| ("tail", e))?;
        let role = |table, device: crate::sky130::Device, want: Polarity, what: &str| {
            if device.polarity() == want {
                return Ok(());
            }
            Err((
                table,
                ParameterError {
                    field: "device",
                    message: format!("{} cannot serve as {what}", device.model()),
                },
            ))
        };
        role("pair", self.pair.device, Polarity::N, "the NMOS input pair")?;
        role("load", self.load.device, Polarity::P, "the PMOS load")?;
        role("tail", self.tail.device, Polarity::N, "the NMOS tail")?;
        if self.load.input != 1 || self.load.output != 1 {
            return Err((
                "load",
                ParameterError {
                    field: "ratio",
                    message: format!(
                        "the load mirror is 1:1, not {}:{}, or the branches carry unequal currents",
                        self.load.input, self.load.output
                    ),
                },
            ));
        }
        self.block("ota").assemble().map(|_| ()).map_err(|message| {
            let member = ["load", "pair", "tail"]
                .into_iter()
                .filter_map(|member| Some((message.find(&format!(" of {member} "))?, member)))
                .min();
            let advice = member.map_or(String::new(), |(_, member)| {
                format!("; other fingers or w of [ota.{member}] leave the wires other room")
            });
            (
                "",
                ParameterError {
                    field: "",
                    message: format!("the block cannot be assembled: {message}{advice}"),
                },
            )
        })
    }

    /// The floorplan and net list. The load sits at the top in an n-well ring on
    /// vdd, turned so that its gates face the channel below it, and the pair and the
    /// tail sit in a p-tap ring on vss.
    pub fn block(&self, name: &str) -> Block {
        let cell_name = |part: &str| format!("{name}_{part}");
        let member = |part: &str,
                      mut cell: Cell,
                      placed: (usize, Vec<ExpectedRing>, Vec<ExpectedPair>),
                      orientation,
                      nets: &[&str]| {
            cell.source = format!("the {part} of {name}");
            let (gates, rings, pairs) = placed;
            Member {
                name: part.to_string(),
                cell,
                orientation,
                nets: nets.iter().map(|n| n.to_string()).collect(),
                gates,
                rings,
                pairs,
            }
        };
        let (load, pair, tail) = (&self.load, &self.pair, &self.tail);
        let load = member(
            "load",
            load.draw(&cell_name("load")),
            (load.gates(), load.rings(), load.pairs()),
            Orientation::MX,
            &["x", "out", "vdd", "vdd"],
        );
        let pair = member(
            "pair",
            pair.draw(&cell_name("pair")),
            (pair.gates(), pair.rings(), pair.pairs()),
            Orientation::R0,
            &["x", "out", "inp", "inn", "tail", "vss"],
        );
        let tail = member(
            "tail",
            tail.draw(&cell_name("tail")),
            (tail.gates(), tail.rings(), tail.pairs()),
            Orientation::R0,
            &["nb", "tail", "vss", "vss"],
        );

        use Prefer::*;
        let mut out = Net::new(
            "out",
            Route::Channel,
            &[("load", "out", Centre), ("pair", "db", Right)],
        );
        out.mirrors = Some("x".to_string());
        let mut inn = Net::new("inn", Route::Bottom, &[("pair", "gb", Centre)]);
        inn.mirrors = Some("inp".to_string());
        let nets = vec![
            Net::new(
                "x",
                Route::Channel,
                &[("load", "in", Centre), ("pair", "da", Left)],
            ),
            out,
            Net::new(
                "tail",
                Route::Channel,
                &[("pair", "s", Right), ("tail", "out", Centre)],
            ),
            Net::new(
                "vdd",
                Route::Ring,
                &[("load", "s", Centre), ("load", "b", Centre)],
            ),
            Net::new(
                "vss",
                Route::Ring,
                &[
                    ("pair", "b", Centre),
                    ("tail", "s", Centre),
                    ("tail", "b", Centre),
                ],
            ),
            Net::new("inp", Route::Bottom, &[("pair", "ga", Left)]),
            inn,
            Net::new("nb", Route::Bottom, &[("tail", "in", Left)]),
        ];
        Block {
            name: name.to_string(),
            ports: PORTS.iter().map(|p| p.to_string()).collect(),
            rows: vec![vec![load], vec![pair], vec![tail]],
            groups: vec![
                Group {
                    first: 0,
                    last: 0,
                    kind: RingKind::Nwell,
                    net: "vdd".to_string(),
                },
                Group {
                    first: 1,
                    last: 2,
                    kind: RingKind::Ptap,
                    net: "vss".to_string(),
                },
            ],
            nets,
        }
    }

    pub fn assemble(&self, name: &str) -> Result<Assembled, String> {
        self.block(name).assemble()
    }
}

/// The sizes of `cells/ota_ref.toml`, for the tests.
#[cfg(test)]
pub(crate) fn reference() -> Ota {
    use crate::sky130::Device;
    let mirror = |device| Mirror {
        device,
        w: 4_000,
        l: 1_000,
        input: 1,
        output: 1,
        fingers: 2,
        dummies: 1,
    };
    Ota {
        pair: PairArray {
            device: Device::Nfet01v8,
            w: 5_000,
            l: 1_000,
            fingers: 1,
            dummies: 1,
            dummy_diffusion: crate::prim::pair::DummyDiffusion::Shared,
        },
        load: mirror(Device::Pfet01v8),
        tail: mirror(Device::Nfet01v8),
    }
}

/// A pair of one 0.5 um finger under a tail of 28 fingers, which leaves no room
/// for the tail's wire, for the tests.
#[cfg(test)]
pub(crate) fn unroutable() -> Ota {
    use crate::sky130::Device;
    let mirror = |device, w, l, input, output, fingers, dummies| Mirror {
        device,
        w,
        l,
        input,
        output,
        fingers,
        dummies,
    };
    Ota {
        pair: PairArray {
            device: Device::Nfet01v8,
            w: 500,
            l: 250,
            fingers: 1,
            dummies: 0,
            dummy_diffusion: crate::prim::pair::DummyDiffusion::Shared,
        },
        load: mirror(Device::Pfet01v8, 8_000, 2_000, 1, 1, 1, 0),
        tail: mirror(Device::Nfet01v8, 650, 2_000, 4, 3, 4, 2),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sky130::Device;

    #[test]
    fn the_reference_assembles_with_its_subcircuits_first() {
        let ota = reference();
        assert_eq!(ota.check(), Ok(()));
        let cell = ota.assemble("ota_ref").unwrap().cell;
        let text = cell.to_spice();
        let subcircuits: Vec<&str> = text.lines().filter(|l| l.starts_with(".subckt")).collect();
        assert_eq!(
            subcircuits,
            vec![
                ".subckt ota_ref_load in out s b",
                ".subckt ota_ref_pair da db ga gb s b",
                ".subckt ota_ref_tail in out s b",
                ".subckt ota_ref inp inn out vdd vss nb",
            ]
        );
        assert!(text.contains("Xpair x out inp inn tail vss ota_ref_pair\n"));
        assert_eq!(cell.ports, PORTS);
    }

    #[test]
    fn roles_and_the_load_ratio_are_checked() {
        let mut ota = reference();
        ota.pair.device = Device::Pfet01v8;
        assert_eq!(ota.check().unwrap_err().0, "pair");
        let mut ota = reference();
        ota.load.device = Device::Nfet01v8;
        assert_eq!(ota.check().unwrap_err().0, "load");
        let mut ota = reference();
        ota.tail.device = Device::Pfet01v8Lvt;
        assert_eq!(ota.check().unwrap_err().0, "tail");
        for (input, output) in [(1, 2), (2, 1)] {
            let mut ota = reference();
            (ota.load.input, ota.load.output) = (input, output);
            let (table, error) = ota.check().unwrap_err();
            assert_eq!((table, error.field), ("load", "ratio"));
        }
    }

    #[test]
    fn the_tail_takes_other_ratios() {
        for (input, output) in [(1, 2), (1, 4), (2, 1)] {
            let mut ota = reference();
            (ota.tail.input, ota.tail.output) = (input, output);
            assert_eq!(ota.check(), Ok(()), "{input}:{output}");
        }
    }

    /// The load's input and output drains lie at mirror images of each other only
    /// for some finger counts, and the wires of x and out jog on the others.
    #[test]
    fn every_load_finger_count_assembles() {
        for fingers in 1..=8 {
            let mut ota = reference();
            ota.load.fingers = fingers;
            assert_eq!(ota.check(), Ok(()), "{fingers} fingers");
        }
    }

    #[test]
    fn a_sizing_that_cannot_be_routed_names_the_sizes_to_change() {
        let (table, error) = unroutable().check().unwrap_err();
        assert_eq!((table, error.field), ("", ""));
        assert!(
            error
                .message
                .contains("net tail: no place on port s of pair"),
            "{}",
            error.message
        );
        assert!(
            error
                .message
                .ends_with("other fingers or w of [ota.pair] leave the wires other room"),
            "{}",
            error.message
        );
    }
}
