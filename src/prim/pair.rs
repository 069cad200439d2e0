use crate::cell::Cell;
use crate::prim::mos::ParameterError;
use crate::sky130::Device;

/// Most fingers of each device in one row.
pub const FINGERS_MAX: u32 = 8;
/// Most dummy fingers at each end of a row.
pub const DUMMIES_MAX: u32 = 4;
/// Widest finger the pair draws, in nanometres.
pub const W_MAX: i64 = 10_000;
/// Longest gate the pair draws, in nanometres.
pub const L_MAX: i64 = 4_000;

/// Two rows of shared-diffusion fingers, the second the 180 degree rotation of the
/// first, so that the A and B centroids coincide.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PairArray {
    pub device: Device,
    /// Width of one finger in nanometres.
    pub w: i64,
    /// Gate length in nanometres.
    pub l: i64,
    /// Fingers of each device in each row.
    pub fingers: u32,
    /// Dummy fingers at each end of each row.
    pub dummies: u32,
}

impl PairArray {
    pub fn check(&self) -> Result<(), ParameterError> {
        check_sizes(self.device, self.w, self.l, "the pair")?;
        check_count(
            "fingers",
            self.fingers,
            1,
            FINGERS_MAX,
            "fingers of each device in a row",
        )?;
        check_count(
            "dummies",
            self.dummies,
            0,
            DUMMIES_MAX,
            "dummies at each end of a row",
        )
    }

    pub fn draw(&self, name: &str) -> Cell {
        Cell::new(name, &["da", "db", "ga", "gb", "s", "b"])
    }
}

/// The device, width and length rules that the pair and the mirror share.
pub(crate) fn check_sizes(
    device: Device,
    w: i64,
    l: i64,
    what: &str,
) -> Result<(), ParameterError> {
    let fail = |field, message: String| Err(ParameterError { field, message });
    if !matches!(device, Device::Nfet01v8Lvt | Device::Pfet01v8Lvt) {
        return fail(
            "device",
            format!(
                "{what} is drawn in {} or {} only",
                Device::Nfet01v8Lvt.model(),
                Device::Pfet01v8Lvt.model()
            ),
        );
    }
    if w < device.w_min() {
        return fail(
            "w",
            format!(
                "{} um is narrower than {} um, the smallest finger with a model",
                um(w),
                um(device.w_min())
            ),
        );
    }
    if w > W_MAX {
        return fail(
            "w",
            format!(
                "{} um is wider than the {} um that {what} draws",
                um(w),
                um(W_MAX)
            ),
        );
    }
    if l < device.l_min() {
        return fail(
            "l",
            format!(
                "{} um is shorter than {} um, the shortest gate allowed for {}",
                um(l),
                um(device.l_min()),
                device.model()
            ),
        );
    }
    if l > L_MAX {
        return fail(
            "l",
            format!(
                "{} um is longer than the {} um that {what} draws",
                um(l),
                um(L_MAX)
            ),
        );
    }
    Ok(())
}

pub(crate) fn check_count(
    field: &'static str,
    value: u32,
    least: u32,
    most: u32,
    what: &str,
) -> Result<(), ParameterError> {
    if value < least || value > most {
        return Err(ParameterError {
            field,
            message: format!("{value} {what} is outside {least} to {most}"),
        });
    }
    Ok(())
}

fn um(nm: i64) -> String {
    crate::geom::nm_to_um_string(nm)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pair(fingers: u32, dummies: u32) -> PairArray {
        PairArray {
            device: Device::Nfet01v8Lvt,
            w: 420,
            l: 350,
            fingers,
            dummies,
        }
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
}
