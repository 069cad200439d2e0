#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li1,
    Mcon,
    Met1,
    Via,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Capm,
    Npc,
    Nsdm,
    Psdm,
    Lvtn,
    Hvi,
    Lvid,
    Hvntm,
}

/// GDS datatype of a pin shape on a routing layer.
pub const PIN_DATATYPE: i16 = 16;
/// GDS texttype of a label on a routing layer.
pub const LABEL_DATATYPE: i16 = 5;

impl Layer {
    pub const ALL: [Layer; 22] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Li1,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via,
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Via3,
        Layer::Met4,
        Layer::Capm,
        Layer::Npc,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Lvtn,
        Layer::Hvi,
        Layer::Lvid,
        Layer::Hvntm,
    ];

    /// GDS layer and datatype of the drawn shape, as in Magic's sky130A tables.
    pub fn gds(&self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li1 => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Capm => (89, 44),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Lvtn => (125, 44),
            Layer::Hvi => (75, 20),
            Layer::Lvid => (81, 60),
            Layer::Hvntm => (125, 20),
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL
            .iter()
            .copied()
            .find(|l| l.gds() == (layer, datatype))
    }

    /// Name in the technology LEF, for the layers that a LEF abstract shows.
    pub fn lef_name(&self) -> Option<&'static str> {
        match self {
            Layer::Li1 => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            _ => None,
        }
    }

    /// Routing layers that carry labels and pins.
    pub fn is_metal(&self) -> bool {
        matches!(
            self,
            Layer::Li1 | Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4
        )
    }
}

/// Design rules used by the generators, in nanometres (areas in square nanometres).
pub mod rule {
    pub const DIFF_WIDTH: i64 = 150;
    pub const DIFFTAP_SPACE: i64 = 270;
    pub const DIFF_PAST_POLY: i64 = 250;
    pub const POLY_WIDTH: i64 = 150;
    pub const POLY_SPACE: i64 = 210;
    pub const POLY_PAST_DIFF: i64 = 130;
    pub const POLY_TAP_SPACE: i64 = 55;
    pub const LICON: i64 = 170;
    pub const LICON_SPACE: i64 = 170;
    pub const LICON_GATE_SPACE: i64 = 55;
    pub const DIFF_LICON_ENCLOSURE: i64 = 40;
    pub const DIFF_LICON_END: i64 = 60;
    pub const TAP_LICON_END: i64 = 120;
    pub const POLY_LICON_ENCLOSURE: i64 = 50;
    pub const POLY_LICON_END: i64 = 80;
    pub const POLY_LICON_DIFF_SPACE: i64 = 190;
    /// licon.9 with psdm.5a: a poly contact clears the p+ implant around p diffusion.
    pub const POLY_LICON_PDIFF_SPACE: i64 = 235;
    pub const NPC_LICON_ENCLOSURE: i64 = 100;
    pub const NPC_WIDTH: i64 = 270;
    pub const LI_WIDTH: i64 = 170;
    pub const LI_SPACE: i64 = 170;
    pub const LI_LICON_END: i64 = 80;
    pub const LI_AREA: i64 = 56_100;
    pub const MCON: i64 = 170;
    pub const MCON_SPACE: i64 = 190;
    pub const MET1_MCON_ENCLOSURE: i64 = 30;
    pub const MET1_MCON_END: i64 = 60;
    pub const MET1_WIDTH: i64 = 140;
    pub const MET1_SPACE: i64 = 140;
    pub const MET1_AREA: i64 = 83_000;
    pub const VIA: i64 = 150;
    pub const VIA_SPACE: i64 = 170;
    pub const MET_VIA_ENCLOSURE: i64 = 55;
    pub const MET_VIA_END: i64 = 85;
    pub const MET2_WIDTH: i64 = 140;
    pub const MET2_SPACE: i64 = 140;
    pub const MET2_AREA: i64 = 67_600;
    pub const IMPLANT_ENCLOSURE: i64 = 125;
    pub const IMPLANT_WIDTH: i64 = 380;
    pub const IMPLANT_SPACE: i64 = 380;
    pub const NWELL_ENCLOSURE: i64 = 180;
    pub const NWELL_WIDTH: i64 = 840;
    /// diff/tap.10: n-well around an n+ tap.
    pub const NWELL_TAP_ENCLOSURE: i64 = 180;
    pub const LVTN_ENCLOSURE: i64 = 180;

    // via2 and met3
    pub const VIA2: i64 = 200;
    pub const VIA2_SPACE: i64 = 200;
    pub const MET2_VIA2_ENCLOSURE: i64 = 40;
    pub const MET3_VIA2_ENCLOSURE: i64 = 65;
    pub const MET3_WIDTH: i64 = 300;
    pub const MET3_SPACE: i64 = 300;
    pub const MET3_AREA: i64 = 240_000;

    // mim capacitor, via3 and met4
    pub const CAPM_WIDTH: i64 = 1_000;
    pub const CAPM_SPACE: i64 = 840;
    pub const MET3_CAPM_ENCLOSURE: i64 = 140;
    pub const CAPM_VIA3_ENCLOSURE: i64 = 140;
    pub const CAPM_VIA3_SPACE: i64 = 140;
    pub const VIA3: i64 = 200;
    pub const VIA3_SPACE: i64 = 200;
    pub const MET3_VIA3_ENCLOSURE: i64 = 60;
    pub const MET3_VIA3_END: i64 = 90;
    pub const MET4_VIA3_ENCLOSURE: i64 = 65;
    pub const MET4_WIDTH: i64 = 300;
    pub const MET4_SPACE: i64 = 300;

    // thick oxide
    pub const HVI_ENCLOSURE: i64 = 185;
    /// Magic writes hvntm around every thick-oxide n diffusion but ignores it on input,
    /// and neither deck asks for it, so it is drawn to match Magic's own output.
    pub const HVNTM_ENCLOSURE: i64 = 185;
    pub const LVID_ENCLOSURE: i64 = 100;
    /// diff/tap.15b: n diffusion in hvi to a p tap in hvi.
    pub const MV_NDIFF_PTAP_SPACE: i64 = 370;
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Oxide {
    /// 1.8 V gate oxide
    Thin,
    /// 3.3 V gate oxide under hvi
    Thick,
}

/// The transistors that the primitives draw.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Device {
    Nfet01v8Lvt,
    Pfet01v8Lvt,
    Nfet03v3Nvt,
    Nfet01v8,
    Pfet01v8,
}

impl Device {
    pub const ALL: [Device; 5] = [
        Device::Nfet01v8Lvt,
        Device::Pfet01v8Lvt,
        Device::Nfet03v3Nvt,
        Device::Nfet01v8,
        Device::Pfet01v8,
    ];

    pub fn model(&self) -> &'static str {
        match self {
            Device::Nfet01v8Lvt => "sky130_fd_pr__nfet_01v8_lvt",
            Device::Pfet01v8Lvt => "sky130_fd_pr__pfet_01v8_lvt",
            Device::Nfet03v3Nvt => "sky130_fd_pr__nfet_03v3_nvt",
            Device::Nfet01v8 => "sky130_fd_pr__nfet_01v8",
            Device::Pfet01v8 => "sky130_fd_pr__pfet_01v8",
        }
    }

    pub fn from_model(name: &str) -> Option<Device> {
        Device::ALL.iter().copied().find(|d| d.model() == name)
    }

    pub fn polarity(&self) -> Polarity {
        match self {
            Device::Nfet01v8Lvt | Device::Nfet03v3Nvt | Device::Nfet01v8 => Polarity::N,
            Device::Pfet01v8Lvt | Device::Pfet01v8 => Polarity::P,
        }
    }

    pub fn oxide(&self) -> Oxide {
        match self {
            Device::Nfet03v3Nvt => Oxide::Thick,
            _ => Oxide::Thin,
        }
    }

    /// Smallest finger width with a model, in nanometres.
    pub fn w_min(&self) -> i64 {
        420
    }

    /// Widest finger in the model bins, in nanometres.
    pub fn w_max(&self) -> i64 {
        100_000
    }

    /// Shortest gate allowed, in nanometres. The nfet_01v8_lvt bins reach 0.15 um,
    /// the 0.35 um floor is the specification's. The standard-threshold devices keep
    /// their models' 0.15 um.
    pub fn l_min(&self) -> i64 {
        match self {
            Device::Nfet01v8Lvt | Device::Pfet01v8Lvt => 350,
            Device::Nfet03v3Nvt => 500,
            Device::Nfet01v8 | Device::Pfet01v8 => 150,
        }
    }

    /// Longest gate allowed, in nanometres. The native device's bins in the kit's
    /// continuous models end at 0.908 um, and those of the standard-threshold devices
    /// at 20.2 um.
    pub fn l_max(&self) -> i64 {
        match self {
            Device::Nfet01v8Lvt | Device::Pfet01v8Lvt => 100_000,
            Device::Nfet03v3Nvt => 900,
            Device::Nfet01v8 | Device::Pfet01v8 => 20_000,
        }
    }

    /// Marker layers drawn over the diffusion besides the implant, each with its
    /// enclosure of the diffusion.
    pub fn markers(&self) -> &'static [(Layer, i64)] {
        match self {
            Device::Nfet01v8Lvt | Device::Pfet01v8Lvt => &[(Layer::Lvtn, rule::LVTN_ENCLOSURE)],
            Device::Nfet03v3Nvt => &[
                (Layer::Lvtn, rule::LVTN_ENCLOSURE),
                (Layer::Lvid, rule::LVID_ENCLOSURE),
                (Layer::Hvntm, rule::HVNTM_ENCLOSURE),
            ],
            Device::Nfet01v8 | Device::Pfet01v8 => &[],
        }
    }

    /// Enclosure of every diffusion and tap of the cell by hvi, where the oxide is thick.
    pub fn hvi_enclosure(&self) -> Option<i64> {
        match self.oxide() {
            Oxide::Thin => None,
            Oxide::Thick => Some(rule::HVI_ENCLOSURE),
        }
    }

    /// Least space from the device's diffusion to its body tap.
    pub fn diff_tap_space(&self) -> i64 {
        match self.oxide() {
            Oxide::Thin => rule::DIFFTAP_SPACE,
            Oxide::Thick => rule::MV_NDIFF_PTAP_SPACE,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn layer_numbers_round_trip() {
        for layer in Layer::ALL {
            let (number, datatype) = layer.gds();
            assert_eq!(Layer::from_gds(number, datatype), Some(layer));
        }
        assert_eq!(Layer::Met1.gds(), (68, 20));
        assert_eq!(Layer::Lvtn.gds(), (125, 44));
        assert_eq!(Layer::from_gds(68, PIN_DATATYPE), None);
    }

    #[test]
    fn device_names() {
        assert_eq!(
            Device::from_model("sky130_fd_pr__pfet_01v8_lvt"),
            Some(Device::Pfet01v8Lvt)
        );
        assert_eq!(Device::from_model("nokit__nfet"), None);
        assert_eq!(Device::Nfet01v8Lvt.polarity(), Polarity::N);
        assert_eq!(
            Device::from_model("sky130_fd_pr__nfet_03v3_nvt"),
            Some(Device::Nfet03v3Nvt)
        );
        assert_eq!(Device::Nfet03v3Nvt.polarity(), Polarity::N);
        assert_eq!(Device::Nfet03v3Nvt.oxide(), Oxide::Thick);
        assert_eq!(Device::Pfet01v8Lvt.hvi_enclosure(), None);
    }

    #[test]
    fn standard_threshold_devices() {
        for (name, device, polarity) in [
            ("sky130_fd_pr__nfet_01v8", Device::Nfet01v8, Polarity::N),
            ("sky130_fd_pr__pfet_01v8", Device::Pfet01v8, Polarity::P),
        ] {
            assert_eq!(Device::from_model(name), Some(device));
            assert_eq!(device.model(), name);
            assert_eq!(device.polarity(), polarity);
            assert_eq!(device.oxide(), Oxide::Thin);
            assert_eq!(device.hvi_enclosure(), None);
            assert_eq!(device.markers(), &[]);
            assert_eq!((device.w_min(), device.w_max()), (420, 100_000));
            assert_eq!((device.l_min(), device.l_max()), (150, 20_000));
        }
        assert_eq!(
            Device::from_model("sky130_fd_pr__nfet_01v8_lvt"),
            Some(Device::Nfet01v8Lvt)
        );
        assert_eq!(Device::from_model("sky130_fd_pr__nfet_01v8 "), None);
        assert_eq!(Device::from_model("nokit__nfet_01v8"), None);
    }
}
