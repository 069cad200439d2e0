use std::fmt;
use std::path::Path;

use serde::{Deserialize, Serialize};

use crate::block::ota::Ota;
use crate::block::Assembled;
use crate::cell::Cell;
use crate::check::{ExpectedPair, ExpectedRing};
use crate::geom::um_to_nm;
use crate::prim::mim::MimArray;
use crate::prim::mirror::Mirror;
use crate::prim::mos::{MosArray, ParameterError};
use crate::prim::pair::{DummyDiffusion, PairArray};
use crate::prim::ring::{draw_ringed, GuardRing, RingKind};
use crate::sky130::Device;

/// A bad parameter file: the file, the field and what is wrong with it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Error {
    pub file: String,
    pub field: String,
    pub message: String,
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}: {}", self.file, self.field, self.message)
    }
}

impl std::error::Error for Error {}

/// The MOS finger array as written in a parameter file, lengths in micrometres.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MosFile {
    pub device: String,
    pub w: f64,
    pub l: f64,
    pub fingers: i64,
    pub dummies: i64,
}

/// The common-centroid pair as written in a parameter file, lengths in micrometres.
/// `fingers` counts each device in each row, and `dummy_diffusion` is `shared` where
/// the key is left out.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PairFile {
    pub device: String,
    pub w: f64,
    pub l: f64,
    pub fingers: i64,
    pub dummies: i64,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub dummy_diffusion: Option<String>,
}

/// The guard ring as written in a parameter file, lengths in micrometres.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RingFile {
    pub kind: String,
    pub inner_width: f64,
    pub inner_height: f64,
    pub width: f64,
}

/// The ratioed mirror as written in a parameter file, lengths in micrometres and
/// the ratio as input and output unit counts.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MirrorFile {
    pub device: String,
    pub w: f64,
    pub l: f64,
    pub ratio: [i64; 2],
    pub fingers: i64,
    pub dummies: i64,
}

/// The MIM array as written in a parameter file: the unit's sides in micrometres,
/// its rows and columns of active units, and whether a ring of dummy units surrounds
/// them.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MimFile {
    pub w: f64,
    pub l: f64,
    pub rows: i64,
    pub columns: i64,
    pub dummy_ring: bool,
}

/// The five-transistor OTA as written in a parameter file: its three primitives.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OtaFile {
    pub pair: Option<PairFile>,
    pub load: Option<MirrorFile>,
    pub tail: Option<MirrorFile>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellFile {
    pub mos: Option<MosFile>,
    pub ring: Option<RingFile>,
    pub pair: Option<PairFile>,
    pub mirror: Option<MirrorFile>,
    pub mim: Option<MimFile>,
    pub ota: Option<OtaFile>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Primitive {
    Mos(MosArray),
    Ring(GuardRing),
    /// An array placed inside a ring, drawn as one cell.
    RingedMos(MosArray, GuardRing),
    Pair(PairArray),
    Mirror(Mirror),
    Mim(MimArray),
    Ota(Ota),
}

/// A checked cell: its name, the file it came from and its primitive.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct CellSpec {
    pub name: String,
    pub file: String,
    pub primitive: Primitive,
}

impl CellSpec {
    pub fn draw(&self) -> Cell {
        let mut cell = match &self.primitive {
            Primitive::Mos(array) => array.draw(&self.name),
            Primitive::Ring(ring) => ring.draw(&self.name),
            Primitive::RingedMos(array, ring) => draw_ringed(array, ring, &self.name),
            Primitive::Pair(pair) => pair.draw(&self.name),
            Primitive::Mirror(mirror) => mirror.draw(&self.name),
            Primitive::Mim(array) => array.draw(&self.name),
            Primitive::Ota(ota) => self.assembled(ota).cell,
        };
        cell.source = self.file.clone();
        cell
    }

    /// A block drawn from parameters that its check accepted, which assembled then.
    fn assembled(&self, ota: &Ota) -> Assembled {
        ota.assemble(&self.name)
            .unwrap_or_else(|e| panic!("{}: the checked block no longer assembles: {e}", self.file))
    }

    /// Gates the cell draws, dummies included.
    pub fn gates(&self) -> usize {
        match &self.primitive {
            Primitive::Mos(array) | Primitive::RingedMos(array, _) => array.gates(),
            Primitive::Pair(pair) => pair.gates(),
            Primitive::Mirror(mirror) => mirror.gates(),
            Primitive::Ring(_) | Primitive::Mim(_) => 0,
            Primitive::Ota(ota) => ota.pair.gates() + ota.load.gates() + ota.tail.gates(),
        }
    }

    /// The rings and the pairs that the parameters place, from one assembly of a block.
    pub fn expected(&self) -> (Vec<ExpectedRing>, Vec<ExpectedPair>) {
        match &self.primitive {
            Primitive::Ota(ota) => {
                let assembled = self.assembled(ota);
                (assembled.rings, assembled.pairs)
            }
            _ => (self.rings(), self.pairs()),
        }
    }

    /// The rings the parameters place, and what each must hold.
    pub fn rings(&self) -> Vec<ExpectedRing> {
        match &self.primitive {
            Primitive::Mos(array) => array.rings(),
            Primitive::Mirror(mirror) => mirror.rings(),
            Primitive::Mim(_) => Vec::new(),
            Primitive::Pair(pair) => pair.rings(),
            Primitive::Ota(ota) => self.assembled(ota).rings,
            Primitive::Ring(ring) => vec![ring.expected("tie", 0)],
            Primitive::RingedMos(array, ring) => ring.rings_around(array),
        }
    }

    /// The common-centroid pairs the parameters place, and their gate counts.
    pub fn pairs(&self) -> Vec<ExpectedPair> {
        match &self.primitive {
            Primitive::Pair(pair) => pair.pairs(),
            Primitive::Mirror(mirror) => mirror.pairs(),
            Primitive::Ota(ota) => self.assembled(ota).pairs,
            Primitive::Mos(_)
            | Primitive::Ring(_)
            | Primitive::RingedMos(..)
            | Primitive::Mim(_) => Vec::new(),
        }
    }
}

/// The devices that the pair and the mirror draw.
const THIN: [Device; 4] = [
    Device::Nfet01v8Lvt,
    Device::Pfet01v8Lvt,
    Device::Nfet01v8,
    Device::Pfet01v8,
];

pub fn read_cell(path: &Path) -> Result<CellSpec, Error> {
    let file = path.display().to_string();
    let error = |field: &str, message: String| Error {
        file: file.clone(),
        field: field.to_string(),
        message,
    };
    let name = path
        .file_stem()
        .and_then(|s| s.to_str())
        .unwrap_or_default()
        .to_string();
    if !valid_name(&name) {
        return Err(error(
            "name",
            format!("cell name `{name}` (the file's name) must be lower-case letters, digits and _, starting with a letter"),
        ));
    }
    let text =
        std::fs::read_to_string(path).map_err(|e| error("file", format!("cannot read: {e}")))?;
    parse_cell(&name, &file, &text)
}

pub fn parse_cell(name: &str, file: &str, text: &str) -> Result<CellSpec, Error> {
    let error = |field: &str, message: String| Error {
        file: file.to_string(),
        field: field.to_string(),
        message,
    };
    let parsed: CellFile = toml::from_str(text).map_err(|e| {
        let mut field = e
            .span()
            .map(|span| field_at(text, span.start))
            .unwrap_or_else(|| "file".to_string());
        if let Some(rest) = e.message().strip_prefix("missing field `") {
            let key = rest.split('`').next().unwrap_or_default();
            field = format!("{field}.{key}");
        }
        let line = e
            .span()
            .map(|span| text[..span.start.min(text.len())].matches('\n').count() + 1)
            .unwrap_or(0);
        error(&field, format!("line {line}: {}", e.message()))
    })?;
    let length = |field: &str, value: f64| {
        um_to_nm(value).ok_or_else(|| error(field, format!("{value} um is not on the 5 nm grid")))
    };
    let count = |field: &str, value: i64| {
        u32::try_from(value).map_err(|_| error(field, format!("{value} is not a count")))
    };
    let rule = |table: &str, e: ParameterError| error(&format!("{table}.{}", e.field), e.message);

    let device = |field: &str, name: &str, allowed: &[Device]| {
        Device::from_model(name).ok_or_else(|| {
            let known: Vec<&str> = allowed.iter().map(|d| d.model()).collect();
            error(
                field,
                format!(
                    "unknown device `{name}`; expected one of {}",
                    known.join(", ")
                ),
            )
        })
    };

    let tables = [
        parsed.mos.is_some(),
        parsed.ring.is_some(),
        parsed.pair.is_some(),
        parsed.mirror.is_some(),
        parsed.mim.is_some(),
        parsed.ota.is_some(),
    ];
    let alone = |table: &str| {
        if tables.iter().filter(|present| **present).count() > 1 {
            return Err(error(
                table,
                format!("a [{table}] table stands alone in its cell file"),
            ));
        }
        Ok(())
    };
    let spec = |primitive| CellSpec {
        name: name.to_string(),
        file: file.to_string(),
        primitive,
    };

    let pair_of = |table: &str, file: &PairFile| -> Result<PairArray, Error> {
        let field = |key: &str| format!("{table}.{key}");
        let choice = |name: &Option<String>| match name {
            None => Ok(DummyDiffusion::Shared),
            Some(name) => DummyDiffusion::from_name(name).ok_or_else(|| {
                let known: Vec<&str> = DummyDiffusion::ALL.iter().map(|d| d.name()).collect();
                error(
                    &field("dummy_diffusion"),
                    format!(
                        "unknown choice `{name}`; expected one of {}",
                        known.join(", ")
                    ),
                )
            }),
        };
        Ok(PairArray {
            device: device(&field("device"), &file.device, &THIN)?,
            w: length(&field("w"), file.w)?,
            l: length(&field("l"), file.l)?,
            fingers: count(&field("fingers"), file.fingers)?,
            dummies: count(&field("dummies"), file.dummies)?,
            dummy_diffusion: choice(&file.dummy_diffusion)?,
        })
    };
    let mirror_of = |table: &str, file: &MirrorFile| -> Result<Mirror, Error> {
        let field = |key: &str| format!("{table}.{key}");
        Ok(Mirror {
            device: device(&field("device"), &file.device, &THIN)?,
            w: length(&field("w"), file.w)?,
            l: length(&field("l"), file.l)?,
            input: count(&field("ratio"), file.ratio[0])?,
            output: count(&field("ratio"), file.ratio[1])?,
            fingers: count(&field("fingers"), file.fingers)?,
            dummies: count(&field("dummies"), file.dummies)?,
        })
    };

    if let Some(pair) = &parsed.pair {
        alone("pair")?;
        let pair = pair_of("pair", pair)?;
        pair.check().map_err(|e| rule("pair", e))?;
        return Ok(spec(Primitive::Pair(pair)));
    }
    if let Some(ota) = &parsed.ota {
        alone("ota")?;
        let table = |name: &str| error(&format!("ota.{name}"), format!("no [ota.{name}] table"));
        let ota = Ota {
            pair: pair_of("ota.pair", ota.pair.as_ref().ok_or_else(|| table("pair"))?)?,
            load: mirror_of("ota.load", ota.load.as_ref().ok_or_else(|| table("load"))?)?,
            tail: mirror_of("ota.tail", ota.tail.as_ref().ok_or_else(|| table("tail"))?)?,
        };
        ota.check().map_err(|(table, e)| match table {
            "" => error("ota", e.message),
            table => rule(&format!("ota.{table}"), e),
        })?;
        return Ok(spec(Primitive::Ota(ota)));
    }
    if let Some(mim) = &parsed.mim {
        alone("mim")?;
        let array = MimArray {
            w: length("mim.w", mim.w)?,
            l: length("mim.l", mim.l)?,
            rows: count("mim.rows", mim.rows)?,
            columns: count("mim.columns", mim.columns)?,
            dummy_ring: mim.dummy_ring,
        };
        array.check().map_err(|e| rule("mim", e))?;
        return Ok(spec(Primitive::Mim(array)));
    }
    if let Some(mirror) = &parsed.mirror {
        alone("mirror")?;
        let mirror = mirror_of("mirror", mirror)?;
        mirror.check().map_err(|e| rule("mirror", e))?;
        return Ok(spec(Primitive::Mirror(mirror)));
    }

    let array = match &parsed.mos {
        Some(mos) => {
            let device = device("mos.device", &mos.device, &Device::ALL)?;
            let array = MosArray {
                device,
                w: length("mos.w", mos.w)?,
                l: length("mos.l", mos.l)?,
                fingers: count("mos.fingers", mos.fingers)?,
                dummies: count("mos.dummies", mos.dummies)?,
            };
            array.check().map_err(|e| rule("mos", e))?;
            Some(array)
        }
        None => None,
    };
    let ring = match &parsed.ring {
        Some(ring) => {
            let kind = RingKind::from_name(&ring.kind).ok_or_else(|| {
                let known: Vec<&str> = RingKind::ALL.iter().map(|k| k.name()).collect();
                error(
                    "ring.kind",
                    format!(
                        "unknown ring kind `{}`; expected one of {}",
                        ring.kind,
                        known.join(", ")
                    ),
                )
            })?;
            let ring = GuardRing {
                kind,
                inner_width: length("ring.inner_width", ring.inner_width)?,
                inner_height: length("ring.inner_height", ring.inner_height)?,
                width: length("ring.width", ring.width)?,
            };
            ring.check().map_err(|e| rule("ring", e))?;
            Some(ring)
        }
        None => None,
    };
    let primitive = match (array, ring) {
        (Some(array), None) => Primitive::Mos(array),
        (None, Some(ring)) => Primitive::Ring(ring),
        (Some(array), Some(ring)) => {
            ring.check_holds(&array).map_err(|e| rule("ring", e))?;
            Primitive::RingedMos(array, ring)
        }
        (None, None) => return Err(error(
            "mos",
            "no primitive table; expected [mos], [ring], both, [pair], [mirror], [mim] or [ota]"
                .to_string(),
        )),
    };
    Ok(spec(primitive))
}

fn valid_name(name: &str) -> bool {
    let mut chars = name.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_lowercase())
        && chars.all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_')
}

/// Reads and parses a TOML file. An error names the file and the field.
pub(crate) fn read_toml<T: serde::de::DeserializeOwned>(path: &Path) -> Result<T, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    toml::from_str(&text).map_err(|e| {
        let field = e
            .span()
            .map(|span| field_at(&text, span.start))
            .unwrap_or_else(|| "file".to_string());
        format!("{}: {field}: {}", path.display(), e.message())
    })
}

/// The key written on the line holding a byte offset, or the line itself.
pub(crate) fn field_at(text: &str, offset: usize) -> String {
    let offset = offset.min(text.len());
    let start = text[..offset].rfind('\n').map(|i| i + 1).unwrap_or(0);
    let end = text[offset..]
        .find('\n')
        .map(|i| offset + i)
        .unwrap_or(text.len());
    let line = text[start..end].trim();
    if line.starts_with('[') && line.ends_with(']') {
        return line
            .trim_matches(|c| c == '[' || c == ']')
            .trim()
            .to_string();
    }
    let table = text[..start]
        .lines()
        .rev()
        .map(str::trim)
        .find(|l| l.starts_with('[') && l.ends_with(']'))
        .map(|l| l.trim_matches(|c| c == '[' || c == ']').trim().to_string());
    match line.split_once('=') {
        Some((key, _)) => {
            let key = key.trim();
            match table {
                Some(t) => format!("{t}.{key}"),
                None => key.to_string(),
            }
        }
        None => format!("`{line}`"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "[mos]\ndevice = \"sky130_fd_pr__nfet_01v8_lvt\"\nw = 0.42\nl = 0.35\nfingers = 2\ndummies = 1\n";

    fn parse(text: &str) -> Result<CellSpec, Error> {
        parse_cell("t", "tests/cases/t.toml", text)
    }

    fn field(text: &str) -> String {
        let e = parse(text).unwrap_err();
        assert_eq!(e.file, "tests/cases/t.toml");
        e.field
    }

    #[test]
    fn good_file_reads() {
        let spec = parse(GOOD).unwrap();
        let Primitive::Mos(array) = spec.primitive else {
            panic!("{:?}", spec.primitive)
        };
        assert_eq!(array.w, 420);
        assert_eq!(array.l, 350);
        assert_eq!(array.fingers, 2);
    }

    #[test]
    fn unknown_kit_names_the_device() {
        let text = GOOD.replace("sky130_fd_pr__nfet_01v8_lvt", "nokit__nfet_01v8_lvt");
        assert_eq!(field(&text), "mos.device");
    }

    #[test]
    fn zero_fingers_names_the_field() {
        assert_eq!(
            field(&GOOD.replace("fingers = 2", "fingers = 0")),
            "mos.fingers"
        );
        assert_eq!(
            field(&GOOD.replace("fingers = 2", "fingers = -1")),
            "mos.fingers"
        );
    }

    #[test]
    fn width_and_length_floors() {
        assert!(parse(&GOOD.replace("w = 0.42", "w = 0.42")).is_ok());
        assert_eq!(field(&GOOD.replace("w = 0.42", "w = 0.415")), "mos.w");
        assert!(parse(&GOOD.replace("l = 0.35", "l = 0.35")).is_ok());
        assert_eq!(field(&GOOD.replace("l = 0.35", "l = 0.345")), "mos.l");
        assert_eq!(field(&GOOD.replace("l = 0.35", "l = 0.3501")), "mos.l");
    }

    #[test]
    fn garbled_files_name_the_field() {
        assert_eq!(
            field(&GOOD.replace("fingers = 2", "fingers = \"two\"")),
            "mos.fingers"
        );
        assert_eq!(
            field(&GOOD.replace("fingers = 2", "fingrs = 2")),
            "mos.fingrs"
        );
        let e = parse(&GOOD.replace("dummies = 1", "dummys = 1")).unwrap_err();
        assert!(
            e.message.starts_with("line 6: unknown field"),
            "{}",
            e.message
        );
        assert_eq!(field(&GOOD.replace("w = 0.42\n", "")), "mos.w");
        assert_eq!(field("[mos\ndevice = 1\n"), "`[mos`");
        assert_eq!(field(""), "mos");
    }

    const PAIR: &str = "[pair]\ndevice = \"sky130_fd_pr__pfet_01v8_lvt\"\nw = 2.0\nl = 0.35\nfingers = 3\ndummies = 1\n";
    const MIRROR: &str = "[mirror]\ndevice = \"sky130_fd_pr__nfet_01v8_lvt\"\nw = 0.42\nl = 0.35\nratio = [1, 4]\nfingers = 2\ndummies = 1\n";

    #[test]
    fn pair_and_mirror_files_read() {
        let Primitive::Pair(pair) = parse(PAIR).unwrap().primitive else {
            panic!()
        };
        assert_eq!((pair.w, pair.fingers, pair.dummies), (2000, 3, 1));
        assert_eq!(parse(PAIR).unwrap().pairs()[0].gates_each, 6);
        let Primitive::Mirror(mirror) = parse(MIRROR).unwrap().primitive else {
            panic!()
        };
        assert_eq!((mirror.input, mirror.output, mirror.fingers), (1, 4, 2));
        assert!(parse(MIRROR).unwrap().pairs().is_empty());
    }

    #[test]
    fn bad_pair_and_mirror_files_name_the_field() {
        assert_eq!(
            field(&PAIR.replace("fingers = 3", "fingers = 9")),
            "pair.fingers"
        );
        assert_eq!(
            field(&PAIR.replace("pfet_01v8_lvt", "nfet_03v3_nvt")),
            "pair.device"
        );
        assert_eq!(
            field(&PAIR.replace("pfet_01v8_lvt", "nokit")),
            "pair.device"
        );
        assert_eq!(field(&format!("{PAIR}{GOOD}")), "pair");
        assert_eq!(field(&MIRROR.replace("[1, 4]", "[1, 9]")), "mirror.ratio");
        assert_eq!(field(&MIRROR.replace("[1, 4]", "[1]")), "mirror.ratio");
        assert_eq!(field(&MIRROR.replace("[1, 4]", "\"1:4\"")), "mirror.ratio");
        assert_eq!(field(&MIRROR.replace("w = 0.42", "w = 10.005")), "mirror.w");
        assert_eq!(field(&format!("{MIRROR}{GOOD}")), "mirror");
    }

    const MIM: &str = "[mim]\nw = 10\nl = 10\nrows = 2\ncolumns = 4\ndummy_ring = true\n";

    #[test]
    fn mim_file_reads() {
        let spec = parse(MIM).unwrap();
        let Primitive::Mim(array) = spec.primitive else {
            panic!("{:?}", spec.primitive)
        };
        assert_eq!(
            (array.w, array.l, array.rows, array.columns),
            (10_000, 10_000, 2, 4)
        );
        assert!(array.dummy_ring);
        assert!(spec.rings().is_empty());
        assert!(spec.pairs().is_empty());
    }

    #[test]
    fn bad_mim_files_name_the_field() {
        assert_eq!(field(&MIM.replace("w = 10", "w = 10.002")), "mim.w");
        assert_eq!(field(&MIM.replace("l = 10", "l = 1.5")), "mim.l");
        assert_eq!(field(&MIM.replace("l = 10", "l = 30.005")), "mim.l");
        assert_eq!(field(&MIM.replace("w = 10", "w = 2")), "mim.w");
        assert_eq!(field(&MIM.replace("rows = 2", "rows = 0")), "mim.rows");
        assert_eq!(field(&MIM.replace("rows = 2", "rows = -1")), "mim.rows");
        assert_eq!(
            field(&MIM.replace("columns = 4", "columns = 0")),
            "mim.columns"
        );
        assert_eq!(
            field(&MIM.replace("columns = 4", "columns = \"four\"")),
            "mim.columns"
        );
        assert_eq!(
            field(&MIM.replace("dummy_ring = true", "dummy_ring = 1")),
            "mim.dummy_ring"
        );
        assert_eq!(
            field(&MIM.replace("dummy_ring = true\n", "")),
            "mim.dummy_ring"
        );
        assert_eq!(field(&MIM.replace("rows = 2", "rws = 2")), "mim.rws");
        assert_eq!(field(&format!("{MIM}{GOOD}")), "mim");
        assert_eq!(field(&format!("{MIM}{PAIR}")), "pair");
        assert_eq!(field(&format!("{MIRROR}{MIM}")), "mim");
    }

    #[test]
    fn bad_file_names() {
        let e = read_cell(Path::new("tests/cases/Bad-Name.toml")).unwrap_err();
        assert_eq!(e.field, "name");
        let e = read_cell(Path::new("tests/cases/no_such_file.toml")).unwrap_err();
        assert_eq!(e.field, "file");
    }
}
