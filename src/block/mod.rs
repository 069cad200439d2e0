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

/// A via stack from a pin up to met3, with the met3 wire to its end.
#[derive(Clone, Debug)]
struct Access {
    shapes: Vec<(Layer, Rect)>,
    x: i64,
    y: i64,
}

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
        let mut done: BTreeMap<&str, Vec<(i64, i64)>> = BTreeMap::new();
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
                let exact = partner
                    .as_ref()
                    .map(|points| (2 * AXIS - points[index].0, points[index].1));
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
                    found = self.access(&pin, exact, twin.as_ref());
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
                         a met3 wire to {target} clear every other net",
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
                    let x = accesses[0].x;
                    self.pins.push((
                        net.name.clone(),
                        Layer::Met3,
                        Rect::new(x - WIRE / 2, self.bottom, x + WIRE / 2, self.bottom + WIRE),
                    ));
                }
                _ => {}
            }
            done.insert(&net.name, accesses.iter().map(|a| (a.x, a.y)).collect());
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
    /// near another net. With `exact`, only the stack at that point (the mirror of
    /// another) is tried. With `twin`, the mirror of the stack on the twin's pin
    /// must fit as well, beside it.
    fn access(&self, pin: &Pin, exact: Option<(i64, i64)>, twin: Option<&Pin>) -> Option<Access> {
        self.candidates(pin, exact)
            .into_iter()
            .find_map(|(layer, upright, x, y)| {
                let access = stack(layer, upright, x, y, pin.end, pin.route)?;
                if !self.fits(&access, pin.net, None) {
                    return None;
                }
                if let Some(twin) = twin {
                    let mirrored = (2 * AXIS - x, y);
                    let fits = self
                        .candidates(twin, Some(mirrored))
                        .into_iter()
                        .filter_map(|(layer, upright, x, y)| {
                            stack(layer, upright, x, y, twin.end, twin.route)
                        })
                        .any(|other| self.fits(&other, twin.net, Some((&access, pin.net))));
                    if !fits {
                        return None;
                    }
                }
                Some(access)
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
        let left = accesses.iter().map(|a| a.x).min().unwrap_or(0);
        let right = accesses.iter().map(|a| a.x).max().unwrap_or(0);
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
        }
    }

    fn finish(self) -> Result<Assembled, String> {
        let block = self.block;
        let ports: Vec<&str> = block.ports.iter().map(String::as_str).collect();
        let mut cell = Cell::new(&block.name, &ports);
        cell.shapes = self.drawn;
        cell.instances = self.instances;
        for (name, layer, rect) in self.pins {
            cell.add_pin(&name, layer, rect);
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

/// The cuts and pads from a pin's layer to met3 at (x, y), the met3 wire from
/// there to `end`, and the via2 at its end, with a stack down to met1 on a ring.
/// None where the two ends are too close for two via2 and too far apart for one.
fn stack(layer: Layer, upright: bool, x: i64, y: i64, end: i64, route: Route) -> Option<Access> {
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
        let apart = (y - end).abs();
        if apart > 0 && apart < VIA2 + VIA2_SPACE.max(LANDING - VIA2 + MET2_SPACE) {
            return None;
        }
        if apart > 0 {
            shapes.push((Layer::Via2, square(x, end, VIA2)));
        }
        if route == Route::Ring {
            shapes.push((Layer::Met2, square(x, end, LANDING)));
            shapes.push((Layer::Via, square(x, end, VIA)));
        }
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
    Some(Access { shapes, x, y })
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
mod tests {
    use std::collections::BTreeSet;

    use super::*;
    use crate::block::ota::reference;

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
                    s.layer == Layer::Met2
                        && s.net.as_deref() == Some(net)
                        && s.rect.height() == TRACK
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

    #[test]
    fn the_branches_are_mirror_images() {
        let cell = reference().block("t").assemble().unwrap().cell;
        let axis = 2 * cell.instances[1].bbox().unwrap().centre().x;
        let wires = |net: &str| -> Vec<(i64, i64, i64)> {
            let mut found: Vec<(i64, i64, i64)> = cell
                .shapes
                .iter()
                .filter(|s| s.layer == Layer::Met3 && s.net.as_deref() == Some(net))
                .map(|s| (s.rect.x0, s.rect.x1, s.rect.height()))
                .collect();
            found.sort_unstable();
            found
        };
        let x = wires("x");
        let mut mirrored: Vec<(i64, i64, i64)> = wires("out")
            .iter()
            .map(|&(a, b, h)| (axis - b, axis - a, h))
            .collect();
        mirrored.sort_unstable();
        assert_eq!(x.len(), 2);
        assert_eq!(
            x.iter().map(|w| (w.0, w.1)).collect::<Vec<_>>(),
            mirrored.iter().map(|w| (w.0, w.1)).collect::<Vec<_>>()
        );

        // one track apart, so one wire is longer by what the other is shorter
        let length = |wires: &[(i64, i64, i64)]| wires.iter().map(|w| w.2).sum::<i64>();
        assert_eq!(length(&x), length(&mirrored));
        assert_ne!(x[0].2, mirrored[0].2);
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
        let mut ota = reference();
        ota.load.fingers = 4;
        let error = ota.block("t").assemble().unwrap_err();
        assert!(
            error.contains("net x: no place on port in of load"),
            "{error}"
        );
        assert!(error.contains("mirror images"), "{error}");

        let mut block = reference().block("t");
        block.nets[2].pins[1].0 = "nothing".to_string();
        let error = block.assemble().unwrap_err();
        assert!(error.contains("no member named nothing"), "{error}");
    }
}
