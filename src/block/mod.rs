use std::collections::BTreeMap;

use crate::cell::{Cell, Instance, Shape};
use crate::check::{ExpectedPair, ExpectedRing};
use crate::geom::{snap_down, Orientation, Point, Rect, Transform, GRID};
use crate::prim::ring::{GuardRing, RingKind, ARRAY_CLEARANCE, WIDTH_MIN};
use crate::sky130::rule::*;
use crate::sky130::Layer;

pub mod ota;
mod verify;

pub use verify::{reached, verify};

/// Width of a met3 wire between a pin and its track, ring or edge. It holds a
/// via2 with more than the 65 nm of met3 that the cut needs on each side.
pub const WIRE: i64 = 400;
const _: () = assert!(WIRE >= MET3_WIDTH && WIRE >= VIA2 + 2 * MET3_VIA2_ENCLOSURE);
/// Height of a met2 track in a channel. It holds a via2 with 85 nm of met2 on
/// every side.
pub const TRACK: i64 = 370;
/// Pitch of the tracks in a channel.
pub const TRACK_PITCH: i64 = TRACK + MET2_SPACE + 2 * GRID;
/// Space between a channel's outer tracks and the rows or rings beside it.
pub const CHANNEL_MARGIN: i64 = 600;
/// Width of a ring the block draws around a group of rows.
pub const RING_WIDTH: i64 = WIDTH_MIN;

/// Sides of the met1 pad under a via: 55 nm of met1 across the pin and 85 nm along it.
const MET1_PAD: (i64, i64) = (VIA + 2 * MET_VIA_ENCLOSURE, VIA + 2 * MET_VIA_END);
/// Sides of the met2 pad of a stack: 40 nm around via2 across the pin and 85 nm
/// along it, which also covers via.
const MET2_PAD: (i64, i64) = (VIA2 + 2 * MET2_VIA2_ENCLOSURE, VIA2 + 2 * MET_VIA_END);
/// The block's axis, about which mirrored nets are drawn.
const AXIS: i64 = 0;
/// Side of the met2 pad on a ring, and the track's margin past its last via2.
const LANDING: i64 = VIA2 + 2 * MET_VIA_END;

/// How a net's wires run.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Route {
    /// Pins in two neighbouring rows, joined on a track of the channel between them.
    Channel,
    /// Each pin straight to the nearer side of the ring of its group, which carries the net.
    Ring,
    /// Each pin straight down to the bottom edge of the block, where the port is labelled.
    Bottom,
}

/// Where among the places a pin can be reached the wire should leave.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Prefer {
    Left,
    Centre,
    Right,
}

/// One net of the block: its pins as instance and port, and how it is routed.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Net {
    pub name: String,
    pub route: Route,
    pub pins: Vec<(String, String, Prefer)>,
    /// A net whose wires this one mirrors about the block's axis, pin for pin.
    pub mirrors: Option<String>,
    /// The channel track, counted from the top, where the floorplan fixes it.
    pub track: Option<usize>,
}

impl Net {
    pub fn new(name: &str, route: Route, pins: &[(&str, &str, Prefer)]) -> Net {
        Net {
            name: name.to_string(),
            route,
            pins: pins
                .iter()
                .map(|(instance, port, prefer)| (instance.to_string(), port.to_string(), *prefer))
                .collect(),
            mirrors: None,
            track: None,
        }
    }
}

/// One primitive cell placed in a row, with the block's net on each of its ports
/// and what the geometry checker must find in it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Member {
    pub name: String,
    pub cell: Cell,
    pub orientation: Orientation,
    pub nets: Vec<String>,
    /// Gates the cell draws, dummies included.
    pub gates: usize,
    /// The rings and pairs of the cell as its own parameters place them.
    pub rings: Vec<ExpectedRing>,
    pub pairs: Vec<ExpectedPair>,
}

/// A guard ring that the block draws around a run of rows, tied to a net.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Group {
    pub first: usize,
    pub last: usize,
    pub kind: RingKind,
    pub net: String,
}

/// The floorplan and net list of a block. Rows run from the top down, each
/// centred on the block's axis with its members side by side.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Block {
    pub name: String,
    pub ports: Vec<String>,
    pub rows: Vec<Vec<Member>>,
    pub groups: Vec<Group>,
    pub nets: Vec<Net>,
}

/// A block drawn, with what the geometry checker must find in it.
#[derive(Clone, Debug)]
pub struct Assembled {
    pub cell: Cell,
    pub rings: Vec<ExpectedRing>,
    pub pairs: Vec<ExpectedPair>,
}

/// Space between members of one row.
const MEMBER_GAP: i64 = 2_000;

impl Block {
    /// Places the members, draws the rings and routes every net. The result is
    /// checked for shorts and opens before it is returned.
    pub fn assemble(&self) -> Result<Assembled, String> {
        let mut board = Board::new(self)?;
        board.place()?;
        board.route()?;
        let assembled = board.finish()?;
        verify(self, &assembled.cell)?;
        Ok(assembled)
    }

    fn member(&self, name: &str) -> Option<(usize, &Member)> {
        self.rows
            .iter()
            .enumerate()
            .flat_map(|(r, row)| row.iter().map(move |m| (r, m)))
            .find(|(_, m)| m.name == name)
    }

    fn group_of(&self, row: usize) -> Option<usize> {
        self.groups
            .iter()
            .position(|g| g.first <= row && row <= g.last)
    }

    /// The channel (counted as the row above it) that each channel net uses, and
    /// its track there.
    fn tracks(&self) -> Result<BTreeMap<String, (usize, usize)>, String> {
        let mut placed: BTreeMap<String, (usize, usize)> = BTreeMap::new();
        let mut next: BTreeMap<usize, usize> = BTreeMap::new();
        for net in self.nets.iter().filter(|n| n.route == Route::Channel) {
            let mut rows = Vec::new();
            for (instance, _, _) in &net.pins {
                let (row, _) = self
                    .member(instance)
                    .ok_or_else(|| format!("net {}: no member named {instance}", net.name))?;
                if !rows.contains(&row) {
                    rows.push(row);
                }
            }
            rows.sort_unstable();
            if rows.len() != 2 || rows[1] != rows[0] + 1 {
                return Err(format!(
                    "net {}: a channel net joins pins in two neighbouring rows, not rows {rows:?}",
                    net.name
                ));
            }
            let channel = rows[0];
            let track = match net.track {
                Some(track) => track,
                None => {
                    let counter = next.entry(channel).or_insert(0);
                    while placed.values().any(|&(c, t)| c == channel && t == *counter) {
                        *counter += 1;
                    }
                    *counter
                }
            };
            if let Some((other, _)) = placed
                .iter()
                .find(|(_, &(c, t))| c == channel && t == track)
            {
                return Err(format!(
                    "nets {other} and {} are both on track {track} of the channel below row {channel}; \
                     a track carries one net",
                    net.name
                ));
            }
            placed.insert(net.name.clone(), (channel, track));
        }
        Ok(placed)
    }
}

/// Side of the squares by which the obstacles are filed.
const BUCKET: i64 = 2_000;

/// The wiring shapes to keep clear of, filed by layer and by the squares of a
/// coarse grid that they cover.
#[derive(Default)]
struct Obstacles {
    shapes: Vec<Shape>,
    buckets: BTreeMap<(Layer, i64, i64), Vec<usize>>,
}

impl Obstacles {
    fn add(&mut self, shape: Shape) {
        if !WIRING.contains(&shape.layer) && !WIRING_CUTS.iter().any(|c| c.0 == shape.layer) {
            return;
        }
        let index = self.shapes.len();
        let r = shape.rect.grow(MET3_SPACE);
        for bx in r.x0.div_euclid(BUCKET)..=r.x1.div_euclid(BUCKET) {
            for by in r.y0.div_euclid(BUCKET)..=r.y1.div_euclid(BUCKET) {
                self.buckets
                    .entry((shape.layer, bx, by))
                    .or_default()
                    .push(index);
            }
        }
        self.shapes.push(shape);
    }

    /// The shapes on `layer` that may lie within a spacing of `rect`, some more
    /// than once.
    fn near<'o>(&'o self, layer: Layer, rect: &Rect) -> impl Iterator<Item = &'o Shape> + 'o {
        let (x0, x1) = (rect.x0.div_euclid(BUCKET), rect.x1.div_euclid(BUCKET));
        let (y0, y1) = (rect.y0.div_euclid(BUCKET), rect.y1.div_euclid(BUCKET));
        (x0..=x1)
            .flat_map(move |bx| (y0..=y1).map(move |by| (layer, bx, by)))
            .filter_map(|key| self.buckets.get(&key))
            .flatten()
            .map(|&index| &self.shapes[index])
    }
}

/// A port of an instance to be reached, and where its wire ends.
struct Pin<'p> {
    position: usize,
    port: &'p str,
    net: &'p str,
    route: Route,
    end: i64,
    prefer: Prefer,
}

/// A via stack from a pin up to met3, with the met3 wire to its end. The wire
/// leaves the stack straight, or jogs across to `drop` at the height `bend` first.
#[derive(Clone, Debug)]
struct Access {
    shapes: Vec<(Layer, Rect)>,
    x: i64,
    y: i64,
    drop: i64,
    bend: i64,
}

/// Where the mirror of a routed pin's access lies: its stack and its drop.
#[derive(Clone, Copy, Debug)]
struct Target {
    point: (i64, i64),
    drop: i64,
}

/// Step between the drops that a jog tries.
const JOG_STEP: i64 = 250;
/// Step between the heights at which a bent jog runs.
const BEND_STEP: i64 = 500;
/// Stacks on one pin from which jogs are tried, best first.
const JOG_STARTS: usize = 80;

struct Board<'a> {
    block: &'a Block,
    tracks: BTreeMap<String, (usize, usize)>,
    instances: Vec<Instance>,
    /// Row of each instance.
    row_of: Vec<usize>,
    /// The wiring of the placed members and of the block so far, to keep clear of.
    obstacles: Obstacles,
    /// The met1 and met2 of each instance's nets, in block coordinates.
    metal: Vec<BTreeMap<String, Vec<(Layer, Rect)>>>,
    /// The shapes the block draws itself.
    drawn: Vec<Shape>,
    pins: Vec<(String, Layer, Rect)>,
    /// Text labels of the nets inside the block.
    labels: Vec<(String, Layer, Rect)>,
    /// Top and bottom of each row's members.
    row_span: Vec<(i64, i64)>,
    /// Top of each channel, below the row of the same index.
    channel_top: Vec<i64>,
    /// Rings drawn, by group.
    rings: Vec<(GuardRing, Point)>,
    bottom: i64,
}

impl<'a> Board<'a> {
    fn new(block: &'a Block) -> Result<Board<'a>, String> {
        let tracks = block.tracks()?;
        for (index, group) in block.groups.iter().enumerate() {
            if block.groups[..index]
                .iter()
                .any(|other| other.first <= group.last && group.first <= other.last)
            {
                return Err(format!(
                    "the ring on {} shares rows with another ring",
                    group.net
                ));
            }
            if group.first > group.last || group.last >= block.rows.len() {
                return Err(format!(
                    "the ring on {} spans rows {} to {}, and the block has {}",
                    group.net,
                    group.first,
                    group.last,
                    block.rows.len()
                ));
            }
        }
        Ok(Board {
            block,
            tracks,
            instances: Vec::new(),
            row_of: Vec::new(),
            obstacles: Obstacles::default(),
            metal: Vec::new(),
            drawn: Vec::new(),
            pins: Vec::new(),
            labels: Vec::new(),
            row_span: Vec::new(),
            channel_top: Vec::new(),
            rings: Vec::new(),
            bottom: 0,
        })
    }

    fn tracks_in(&self, channel: usize) -> usize {
        self.tracks
            .values()
            .filter(|(c, _)| *c == channel)
            .map(|(_, t)| t + 1)
            .max()
            .unwrap_or(0)
    }

    /// Stacks the rows from the top down, leaving room for the rings and channels.
    fn place(&mut self) -> Result<(), String> {
        let block = self.block;
        let ring_band = RING_WIDTH + ARRAY_CLEARANCE;
        let mut y = 0;
        for (r, row) in block.rows.iter().enumerate() {
            if row.is_empty() {
                return Err(format!("row {r} holds no member"));
            }
            let group = block.group_of(r);
            if group.is_some_and(|g| block.groups[g].first == r) {
                y -= ring_band;
            }

            // members side by side, centred on the axis
            let boxes: Vec<Rect> = row
                .iter()
                .map(|m| {
                    m.cell
                        .bbox()
                        .map(|b| b.transform(&Transform::new(m.orientation, 0, 0)))
                        .ok_or_else(|| format!("member {} draws nothing", m.name))
                })
                .collect::<Result<_, _>>()?;
            let width: i64 =
                boxes.iter().map(|b| b.width()).sum::<i64>() + MEMBER_GAP * (row.len() as i64 - 1);
            let height = boxes.iter().map(|b| b.height()).max().unwrap_or(0);
            let mut x = AXIS - snap_down(width / 2);
            let top = y;
            for (member, size) in row.iter().zip(&boxes) {
                let y0 = top - height + snap_down((height - size.height()) / 2);
                let place = Transform::new(member.orientation, x - size.x0, y0 - size.y0);
                if member.nets.len() != member.cell.ports.len() {
                    return Err(format!(
                        "member {} gives {} nets for the {} ports of {}",
                        member.name,
                        member.nets.len(),
                        member.cell.ports.len(),
                        member.cell.name
                    ));
                }
                let instance = Instance {
                    name: member.name.clone(),
                    cell: member.cell.clone(),
                    place,
                    nets: member.nets.clone(),
                };
                let mut metal: BTreeMap<String, Vec<(Layer, Rect)>> = BTreeMap::new();
                for shape in instance.cell.flat_shapes() {
                    if let (Layer::Met1 | Layer::Met2, Some(net)) = (shape.layer, &shape.net) {
                        let rect = shape.rect.transform(&instance.place);
                        metal
                            .entry(net.clone())
                            .or_default()
                            .push((shape.layer, rect));
                    }
                }
                self.metal.push(metal);
                for shape in instance.shapes() {
                    self.obstacles.add(shape);
                }
                self.instances.push(instance);
                self.row_of.push(r);
                x += size.width() + MEMBER_GAP;
            }
            y -= height;
            self.row_span.push((top, y));

            // the channel below, with the ring sides it passes
            let closes = group.is_some_and(|g| block.groups[g].last == r);
            if closes {
                y -= ring_band;
            }
            if r + 1 < block.rows.len() {
                let tracks = self.tracks_in(r) as i64;
                self.channel_top.push(y);
                y -= 2 * CHANNEL_MARGIN + tracks * TRACK_PITCH;
            }
        }

        // rings around their groups
        for group in &block.groups {
            let members: Vec<Rect> = self
                .instances
                .iter()
                .zip(&self.row_of)
                .filter(|(_, r)| (group.first..=group.last).contains(*r))
                .filter_map(|(i, _)| i.bbox())
                .collect();
            let extent = members.iter().skip(1).fold(members[0], |a, b| a.union(b));
            let left = extent.x0.min(2 * AXIS - extent.x1);
            let right = 2 * AXIS - left;
            let inner = Rect::new(
                left - ARRAY_CLEARANCE,
                self.row_span[group.last].1 - ARRAY_CLEARANCE,
                right + ARRAY_CLEARANCE,
                self.row_span[group.first].0 + ARRAY_CLEARANCE,
            );
            let ring = GuardRing {
                kind: group.kind,
                inner_width: inner.width(),
                inner_height: inner.height(),
                width: RING_WIDTH,
            };
            ring.check()
                .map_err(|e| format!("the ring on {}: {}: {}", group.net, e.field, e.message))?;
            let mut scratch = Cell::new("ring", &[]);
            ring.draw_into(&mut scratch, &group.net, group.kind == RingKind::Nwell);
            for shape in scratch.shapes {
                self.draw(Shape {
                    rect: shape.rect.translate(inner.x0, inner.y0),
                    ..shape
                });
            }
            self.rings.push((ring, Point::new(inner.x0, inner.y0)));
        }

        self.bottom = self
            .instances
            .iter()
            .filter_map(|i| i.bbox())
            .chain(self.drawn.iter().map(|s| s.rect))
            .map(|r| r.y0)
            .min()
            .unwrap_or(0);
        Ok(())
    }

    /// Y of the centre of a channel's track.
    fn track_y(&self, channel: usize, track: usize) -> i64 {
        self.channel_top[channel] - CHANNEL_MARGIN - track as i64 * TRACK_PITCH - TRACK / 2
    }

    fn route(&mut self) -> Result<(), String> {
        let block = self.block;
        let mut done: BTreeMap<&str, Vec<(i64, i64, i64)>> = BTreeMap::new();
        for net in &block.nets {
            let partner = match &net.mirrors {
                Some(other) => {
                    let points = done.get(other.as_str()).ok_or_else(|| {
                        format!(
                            "net {} mirrors {other}, which must be routed before it",
                            net.name
                        )
                    })?;
                    if points.len() != net.pins.len() {
                        return Err(format!(
                            "net {} mirrors {other}, which has another number of pins",
                            net.name
                        ));
                    }
                    Some(points.clone())
                }
                None => None,
            };
            // the pin with the fewest places goes first, except on mirrored nets,
            // whose pins answer each other in the order given
            let mirrored = net.mirrors.is_some()
                || block
                    .nets
                    .iter()
                    .any(|n| n.mirrors.as_ref() == Some(&net.name));
            let mut order: Vec<usize> = (0..net.pins.len()).collect();
            if !mirrored {
                order.sort_by_cached_key(|&index| self.places(net, index));
            }
            let mut accesses: Vec<Option<Access>> = vec![None; net.pins.len()];
            for index in order {
                let (instance, port, prefer) = &net.pins[index];
                let position = self
                    .instances
                    .iter()
                    .position(|i| &i.name == instance)
                    .ok_or_else(|| format!("net {}: no member named {instance}", net.name))?;
                let member = &self.instances[position];
                let Some(slot) = member.cell.ports.iter().position(|p| p == port) else {
                    return Err(format!(
                        "net {}: {} has no port {port}",
                        net.name, member.cell.name
                    ));
                };
                if member.nets[slot] != net.name {
                    return Err(format!(
                        "net {}: port {port} of {instance} is on net {}",
                        net.name, member.nets[slot]
                    ));
                }
                let target = partner.as_ref().map(|points| {
                    let (x, y, drop) = points[index];
                    Target {
                        point: (2 * AXIS - x, y),
                        drop: 2 * AXIS - drop,
                    }
                });
                let mirror = block
                    .nets
                    .iter()
                    .find(|n| n.mirrors.as_ref() == Some(&net.name));
                let twin = match mirror {
                    Some(other) => Some((other, self.twin(other, index)?)),
                    None => None,
                };
                let mut found = None;
                for end in self.ends(net, self.row_of[position])? {
                    let pin = Pin {
                        position,
                        port,
                        net: &net.name,
                        route: net.route,
                        end,
                        prefer: *prefer,
                    };
                    let twin = twin.as_ref().map(|(other, (position, port, end))| Pin {
                        position: *position,
                        port,
                        net: &other.name,
                        route: other.route,
                        end: *end,
                        prefer: *prefer,
                    });
                    found = self.access(&pin, target, twin.as_ref());
                    if found.is_some() {
                        break;
                    }
                }
                let access = found.ok_or_else(|| {
                    let target = match net.route {
                        Route::Channel => "its track",
                        Route::Ring => "its ring",
                        Route::Bottom => "the bottom edge",
                    };
                    let mut text = format!(
                        "net {}: no place on port {port} of {instance} where a via stack and \
                         a met3 wire to {target}, straight or with a jog, clear every other net",
                        net.name
                    );
                    if let Some((other, (position, twin_port, _))) = &twin {
                        text.push_str(&format!(
                            " with its mirror image on port {twin_port} of {} clear as well, so \
                             {} and {} cannot be routed as mirror images",
                            self.instances[*position].name, net.name, other.name
                        ));
                    }
                    text
                })?;
                for (layer, rect) in &access.shapes {
                    self.draw(Shape {
                        layer: *layer,
                        rect: *rect,
                        net: Some(net.name.clone()),
                    });
                }
                accesses[index] = Some(access);
            }
            let accesses: Vec<Access> = accesses.into_iter().flatten().collect();

            match net.route {
                Route::Channel => self.track(net, &accesses),
                Route::Ring if block.ports.contains(&net.name) => {
                    let landing = self
                        .drawn
                        .iter()
                        .rev()
                        .find(|s| s.layer == Layer::Met2 && s.net.as_deref() == Some(&net.name))
                        .map(|s| s.rect)
                        .ok_or_else(|| format!("net {} reaches no ring", net.name))?;
                    self.pins.push((net.name.clone(), Layer::Met2, landing));
                }
                Route::Bottom if block.ports.contains(&net.name) => {
                    let x = accesses[0].drop;
                    self.pins.push((
                        net.name.clone(),
                        Layer::Met3,
                        Rect::new(x - WIRE / 2, self.bottom, x + WIRE / 2, self.bottom + WIRE),
                    ));
                }
                _ => {}
            }
            done.insert(
                &net.name,
                accesses.iter().map(|a| (a.x, a.y, a.drop)).collect(),
            );
        }
        Ok(())
    }

    /// How many places the pin `index` of a net offers for a via stack, counted
    /// before any wire is drawn.
    fn places(&self, net: &Net, index: usize) -> usize {
        let (instance, port, prefer) = &net.pins[index];
        let Some(position) = self.instances.iter().position(|i| &i.name == instance) else {
            return 0;
        };
        let pin = Pin {
            position,
            port,
            net: &net.name,
            route: net.route,
            end: 0,
            prefer: *prefer,
        };
        self.candidates(&pin, None).len()
    }

    /// The pin of a mirroring net that answers pin `index` of the net it mirrors,
    /// and the nearest end of its wire.
    fn twin(&self, net: &Net, index: usize) -> Result<(usize, String, i64), String> {
        let (instance, port, _) = net.pins.get(index).ok_or_else(|| {
            format!(
                "net {} mirrors {}, which has another number of pins",
                net.name,
                net.mirrors.as_deref().unwrap_or_default()
            )
        })?;
        let position = self
            .instances
            .iter()
            .position(|i| &i.name == instance)
            .ok_or_else(|| format!("net {}: no member named {instance}", net.name))?;
        let end = self.ends(net, self.row_of[position])?[0];
        Ok((position, port.clone(), end))
    }

    /// Where the wires from a pin in `row` may end, nearest first.
    fn ends(&self, net: &Net, row: usize) -> Result<Vec<i64>, String> {
        match net.route {
            Route::Channel => {
                let (channel, track) = self.tracks[&net.name];
                Ok(vec![self.track_y(channel, track)])
            }
            Route::Bottom => Ok(vec![self.bottom + WIRE / 2]),
            Route::Ring => {
                let group = self.block.group_of(row).ok_or_else(|| {
                    format!("net {}: a pin in row {row} has no ring around it", net.name)
                })?;
                let g = &self.block.groups[group];
                if g.net != net.name {
                    return Err(format!(
                        "net {}: the ring around row {row} carries {}",
                        net.name, g.net
                    ));
                }
                let (ring, at) = &self.rings[group];
                let bottom = at.y - ring.width / 2;
                let top = at.y + ring.inner_height + ring.width / 2;
                let (row_top, row_bottom) = self.row_span[row];
                let mut sides = vec![top, bottom];
                sides.sort_by_key(|&side| (side - (row_top + row_bottom) / 2).abs());
                Ok(sides)
            }
        }
    }

    /// The places on a port of an instance where a cut to the layer above fits
    /// wholly on the port's metal, best first: nearest to `end`, then by `prefer`.
    fn candidates(&self, pin: &Pin, exact: Option<(i64, i64)>) -> Vec<(Layer, bool, i64, i64)> {
        let instance = &self.instances[pin.position];
        let Some(bbox) = instance.bbox() else {
            return Vec::new();
        };
        let mut candidates = Vec::new();
        let metal = self.metal[pin.position]
            .get(pin.port)
            .map(Vec::as_slice)
            .unwrap_or(&[]);
        for &(layer, r) in metal {
            let cut = if layer == Layer::Met1 { VIA } else { VIA2 };
            let upright = r.height() > r.width();
            let inside = r.grow(-cut / 2);
            match exact {
                Some((x, y)) => {
                    if (inside.x0..=inside.x1).contains(&x) && (inside.y0..=inside.y1).contains(&y)
                    {
                        candidates.push((layer, upright, x, y));
                    }
                }
                None => {
                    for x in steps(inside.x0, inside.x1) {
                        for y in steps(inside.y0, inside.y1) {
                            candidates.push((layer, upright, x, y));
                        }
                    }
                }
            }
        }
        let lean = |x: i64| match pin.prefer {
            Prefer::Left => x - bbox.x0,
            Prefer::Right => bbox.x1 - x,
            Prefer::Centre => (x - AXIS).abs(),
        };
        candidates.sort_by_key(|&(layer, upright, x, y)| {
            ((y - pin.end).abs(), lean(x), layer, upright, x)
        });
        candidates.dedup();
        candidates
    }

    /// The best via stack on a pin whose met3 wire reaches its end without coming
    /// near another net. A straight wire is tried first, and a jog along the stack's
    /// row where none fits. With `target`, the pin mirrors one routed before it: its
    /// stack lies at the target's point, or else its drop at the target's drop. With
    /// `twin`, a mirror image on the twin's pin must fit as well, beside it, at the
    /// mirrored point, else from the same height, else from anywhere on the pin.
    fn access(&self, pin: &Pin, target: Option<Target>, twin: Option<&Pin>) -> Option<Access> {
        let mut cache = BTreeMap::new();
        let straight = self
            .candidates(pin, target.map(|t| t.point))
            .into_iter()
            .filter_map(|(layer, upright, x, y)| {
                stack(layer, upright, (x, y), (x, y), pin.end, pin.route)
            })
            .filter(|access| self.fits(access, pin.net, None))
            .find(|access| {
                twin.is_none_or(|twin| {
                    let mirrored = (2 * AXIS - access.x, access.y);
                    self.candidates(twin, Some(mirrored))
                        .into_iter()
                        .filter_map(|(layer, upright, x, y)| {
                            stack(layer, upright, (x, y), (x, y), twin.end, twin.route)
                        })
                        .any(|other| self.fits(&other, twin.net, Some((access, pin.net))))
                })
            });
        if straight.is_some() {
            return straight;
        }
        let twin_starts = twin.map(|twin| self.starts(twin, None)).unwrap_or_default();
        let phases: &[(bool, bool)] = if target.is_none() && twin.is_none() {
            &[(false, false), (false, true)]
        } else {
            &[(true, false), (false, false), (true, true), (false, true)]
        };
        for &(level, bent) in phases {
            let heights: Option<Vec<i64>> = match (level, target, twin) {
                (true, Some(t), _) => Some(vec![t.point.1]),
                (true, None, Some(_)) => Some(twin_starts.iter().map(|s| s.3).collect()),
                _ => None,
            };
            let starts = self.starts(pin, heights.as_deref());
            let found = self
                .jogs(pin, &starts, target.map(|t| t.drop), bent)
                .find(|access| {
                    twin.is_none_or(|twin| {
                        let drop = 2 * AXIS - access.drop;
                        let options = cache.entry((drop, bent)).or_insert_with(|| {
                            self.jogs(twin, &twin_starts, Some(drop), bent)
                                .collect::<Vec<_>>()
                        });
                        options.iter().any(|other| {
                            (!level || (other.y, other.bend) == (access.y, access.bend))
                                && self.beside(other, twin.net, access, pin.net)
                        })
                    })
                });
            if found.is_some() {
                return found;
            }
        }
        None
    }

    /// The stacks on a pin from which jogs are tried, at `heights` where given: the
    /// best of each square of a jog step whose cuts and pads clear every drawn net.
    fn starts(&self, pin: &Pin, heights: Option<&[i64]>) -> Vec<(Layer, bool, i64, i64)> {
        let mut seen = Vec::new();
        self.candidates(pin, None)
            .into_iter()
            .filter(|&(_, _, _, y)| heights.is_none_or(|heights| heights.contains(&y)))
            .filter(|&(layer, _, x, y)| {
                let key = (layer, x.div_euclid(JOG_STEP), y.div_euclid(JOG_STEP));
                !seen.contains(&key) && {
                    seen.push(key);
                    true
                }
            })
            .filter(|&(layer, upright, x, y)| {
                stack(layer, upright, (x, y), (x, y), y, Route::Bottom).is_some_and(|access| {
                    access
                        .shapes
                        .iter()
                        .filter(|(layer, _)| *layer != Layer::Met3)
                        .all(|(layer, rect)| self.clear(*layer, rect, pin.net))
                })
            })
            .take(JOG_STARTS)
            .collect()
    }

    /// Accesses from `starts` on a pin that clear every drawn net, with their drop
    /// at `drop` or, without one, at steps across, nearest first. The jog runs at the
    /// stack's height or, when `bent`, at steps from there towards the wire's end.
    fn jogs<'s>(
        &'s self,
        pin: &'s Pin,
        starts: &'s [(Layer, bool, i64, i64)],
        drop: Option<i64>,
        bent: bool,
    ) -> impl Iterator<Item = Access> + 's {
        let reach = self.reach();
        starts.iter().flat_map(move |&(layer, upright, x, y)| {
            let bends: Vec<i64> = if bent {
                let toward = (pin.end - y).signum();
                (1..)
                    .map(|k| y + toward * k * BEND_STEP)
                    .take_while(|bend| (bend - y).abs() < (pin.end - y).abs())
                    .collect()
            } else {
                vec![y]
            };
            let drops: Vec<i64> = match drop {
                Some(drop) => vec![drop],
                None => (0..=reach / JOG_STEP)
                    .flat_map(|k| [x - k * JOG_STEP, x + k * JOG_STEP])
                    .skip(1)
                    .collect(),
            };
            bends.into_iter().flat_map(move |bend| {
                drops.clone().into_iter().filter_map(move |drop| {
                    let access = stack(layer, upright, (x, y), (drop, bend), pin.end, pin.route)?;
                    self.fits(&access, pin.net, None).then_some(access)
                })
            })
        })
    }

    /// How far a jog may run: the width of the widest row.
    fn reach(&self) -> i64 {
        self.instances
            .iter()
            .filter_map(|i| i.bbox())
            .fold(None, |all: Option<Rect>, b| {
                Some(all.map_or(b, |a| a.union(&b)))
            })
            .map_or(0, |all| all.width())
    }

    /// Whether an access keeps the spacing of every layer to another net's access.
    fn beside(&self, access: &Access, net: &str, other: &Access, other_net: &str) -> bool {
        access.shapes.iter().all(|(layer, rect)| {
            other
                .shapes
                .iter()
                .all(|(l, r)| *l != *layer || spaced(*layer, rect, net, r, Some(other_net)))
        })
    }

    fn fits(&self, access: &Access, net: &str, beside: Option<(&Access, &str)>) -> bool {
        access.shapes.iter().all(|(layer, rect)| {
            self.clear(*layer, rect, net)
                && beside.is_none_or(|(other, other_net)| {
                    other
                        .shapes
                        .iter()
                        .all(|(l, r)| *l != *layer || spaced(*layer, rect, net, r, Some(other_net)))
                })
        })
    }

    /// Whether a new shape of `net` keeps the spacing of its layer to every shape
    /// drawn so far.
    fn clear(&self, layer: Layer, rect: &Rect, net: &str) -> bool {
        self.obstacles
            .near(layer, rect)
            .all(|other| spaced(layer, rect, net, &other.rect, other.net.as_deref()))
    }

    fn draw(&mut self, shape: Shape) {
        self.obstacles.add(shape.clone());
        self.drawn.push(shape);
    }

    /// The met2 track of a channel net, with a via2 under each of its wires.
    fn track(&mut self, net: &Net, accesses: &[Access]) {
        let (channel, track) = self.tracks[&net.name];
        let y = self.track_y(channel, track);
        let left = accesses.iter().map(|a| a.drop).min().unwrap_or(0);
        let right = accesses.iter().map(|a| a.drop).max().unwrap_or(0);
        let segment = Rect::new(
            left - LANDING / 2,
            y - TRACK / 2,
            right + LANDING / 2,
            y + TRACK / 2,
        );
        self.draw(Shape {
            layer: Layer::Met2,
            rect: segment,
            net: Some(net.name.clone()),
        });
        if self.block.ports.contains(&net.name) {
            self.pins.push((net.name.clone(), Layer::Met2, segment));
        } else {
            self.labels.push((net.name.clone(), Layer::Met2, segment));
        }
    }

    /// A text label for every net inside the block, so that the extracted netlist
    /// names it even where the layout no longer matches the schematic. A net off
    /// the channels is labelled on the first met2 or met3 the block draws for it.
    fn inner_labels(&self) -> Result<Vec<(String, Layer, Rect)>, String> {
        let mut labels = self.labels.clone();
        for net in &self.block.nets {
            let name = net.name.as_str();
            if self.block.ports.contains(&net.name) || labels.iter().any(|l| l.0 == name) {
                continue;
            }
            let shape = self
                .drawn
                .iter()
                .find(|s| {
                    matches!(s.layer, Layer::Met2 | Layer::Met3) && s.net.as_deref() == Some(name)
                })
                .ok_or_else(|| {
                    format!(
                        "net {name} has no met2 or met3 in the block's own cell to carry its label"
                    )
                })?;
            labels.push((net.name.clone(), shape.layer, shape.rect));
        }
        Ok(labels)
    }

    fn finish(self) -> Result<Assembled, String> {
        let block = self.block;
        let labels = self.inner_labels()?;
        let ports: Vec<&str> = block.ports.iter().map(String::as_str).collect();
        let mut cell = Cell::new(&block.name, &ports);
        cell.shapes = self.drawn;
        cell.instances = self.instances;
        for (name, layer, rect) in self.pins {
            cell.add_pin(&name, layer, rect);
        }
        for (name, layer, rect) in labels {
            cell.add_label(&name, layer, rect);
        }
        for port in &block.ports {
            if !cell.pins.iter().any(|p| &p.name == port) {
                return Err(format!("port {port} is on no net the block routes"));
            }
        }
        cell.move_to_origin();

        // what the checker must find
        let mut rings = Vec::new();
        let mut pairs = Vec::new();
        for (group, (ring, _)) in block.groups.iter().zip(&self.rings) {
            let gates = block.rows[group.first..=group.last]
                .iter()
                .flatten()
                .map(|m| m.gates)
                .sum();
            rings.push(ExpectedRing {
                tie: group.net.clone(),
                inner_width: ring.inner_width,
                inner_height: ring.inner_height,
                gates_inside: gates,
            });
        }
        for instance in &cell.instances {
            let (_, member) = block
                .member(&instance.name)
                .expect("every instance is a member");
            for ring in &member.rings {
                rings.push(ExpectedRing {
                    tie: instance.outer_net(&ring.tie),
                    ..ring.clone()
                });
            }
            for pair in &member.pairs {
                pairs.push(ExpectedPair {
                    a: instance.outer_net(&pair.a),
                    b: instance.outer_net(&pair.b),
                    region: instance.bbox(),
                    ..pair.clone()
                });
            }
        }
        Ok(Assembled { cell, rings, pairs })
    }
}

/// Centres from `from` to `to` on the grid, 10 nm apart.
fn steps(from: i64, to: i64) -> Vec<i64> {
    let first = from.div_euclid(GRID) * GRID + if from.rem_euclid(GRID) == 0 { 0 } else { GRID };
    let mut values = Vec::new();
    let mut value = first;
    while value <= to {
        values.push(value);
        value += 2 * GRID;
    }
    values
}

fn square(x: i64, y: i64, side: i64) -> Rect {
    Rect::new(x - side / 2, y - side / 2, x + side / 2, y + side / 2)
}

/// The cuts and pads from a pin's layer to met3 at `at`, the met3 wire from there
/// to `end`, running across to x = `drop` at the height `bend` where `drop` is not
/// the stack's x, and the via2 at its end, with a stack down to met1 on a ring. None
/// where the two ends are too close for two via2 and too far apart for one.
fn stack(
    layer: Layer,
    upright: bool,
    at: (i64, i64),
    (drop, bend): (i64, i64),
    end: i64,
    route: Route,
) -> Option<Access> {
    let (x, y) = at;
    let bend = if drop == x { y } else { bend };
    let pad = |(across, along): (i64, i64)| {
        let (width, height) = if upright {
            (across, along)
        } else {
            (along, across)
        };
        Rect::new(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    };
    let mut shapes = Vec::new();
    if layer == Layer::Met1 {
        shapes.push((Layer::Met1, pad(MET1_PAD)));
        shapes.push((Layer::Via, square(x, y, VIA)));
    }
    shapes.push((Layer::Met2, pad(MET2_PAD)));
    shapes.push((Layer::Via2, square(x, y, VIA2)));
    if route != Route::Bottom {
        let apart = (y - end).abs().max((x - drop).abs());
        if apart > 0 && apart < VIA2 + VIA2_SPACE.max(LANDING - VIA2 + MET2_SPACE) {
            return None;
        }
        if apart > 0 {
            shapes.push((Layer::Via2, square(drop, end, VIA2)));
        }
        if route == Route::Ring {
            shapes.push((Layer::Met2, square(drop, end, LANDING)));
            shapes.push((Layer::Via, square(drop, end, VIA)));
        }
    }
    let upright_wire = |x: i64, from: i64, to: i64| {
        Rect::new(
            x - WIRE / 2,
            from.min(to) - WIRE / 2,
            x + WIRE / 2,
            from.max(to) + WIRE / 2,
        )
    };
    if drop != x {
        if bend != y {
            shapes.push((Layer::Met3, upright_wire(x, y, bend)));
        }
        shapes.push((
            Layer::Met3,
            Rect::new(
                x.min(drop) - WIRE / 2,
                bend - WIRE / 2,
                x.max(drop) + WIRE / 2,
                bend + WIRE / 2,
            ),
        ));
        shapes.push((Layer::Met3, upright_wire(drop, bend, end)));
        return Some(Access {
            shapes,
            x,
            y,
            drop,
            bend,
        });
    }
    let (low, high) = (y.min(end) - WIRE / 2, y.max(end) + WIRE / 2);
    let short = (MET3_AREA / WIRE - (high - low)).max(0);
    let grow = snap_down(short / 2) + GRID;
    let (low, high) = if short > 0 {
        (low - grow, high + grow)
    } else {
        (low, high)
    };
    shapes.push((
        Layer::Met3,
        Rect::new(x - WIRE / 2, low, x + WIRE / 2, high),
    ));
    Some(Access {
        shapes,
        x,
        y,
        drop,
        bend,
    })
}

/// Whether two shapes on one layer keep its spacing. Metal of one net may touch
/// instead, cuts never.
fn spaced(layer: Layer, rect: &Rect, net: &str, other: &Rect, other_net: Option<&str>) -> bool {
    let space = match layer {
        Layer::Met1 => MET1_SPACE,
        Layer::Met2 => MET2_SPACE,
        Layer::Met3 => MET3_SPACE,
        Layer::Via => VIA_SPACE,
        Layer::Via2 => VIA2_SPACE,
        _ => return true,
    };
    let cut = matches!(layer, Layer::Via | Layer::Via2);
    let (gap, touching) = separation(rect, other);
    if touching {
        return !cut && other_net == Some(net);
    }
    gap >= space
}

/// The larger of the x and y gaps between two rectangles, and whether they touch.
pub(crate) fn separation(a: &Rect, b: &Rect) -> (i64, bool) {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1);
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1);
    (dx.max(dy).max(0), dx <= 0 && dy <= 0)
}

/// Conductors that the block's own check joins, and the cuts between them.
pub(crate) const WIRING: [Layer; 3] = [Layer::Met1, Layer::Met2, Layer::Met3];
pub(crate) const WIRING_CUTS: [(Layer, Layer, Layer); 2] = [
    (Layer::Via, Layer::Met1, Layer::Met2),
    (Layer::Via2, Layer::Met2, Layer::Met3),
];

#[cfg(test)]
mod tests;
