use crate::cell::Cell;
use crate::prim::mos::ParameterError;
use crate::prim::pair::{check_count, check_sizes};
use crate::sky130::Device;

/// Most fingers in one unit.
pub const FINGERS_MAX: u32 = 8;
/// Most units on the input side.
pub const INPUT_MAX: u32 = 4;
/// Most units on the output side.
pub const OUTPUT_MAX: u32 = 8;
/// Most dummy fingers at each end of the row.
pub const DUMMIES_MAX: u32 = 4;

/// A current mirror of equal unit fingers in one row, the input units spread
/// symmetrically among the output units.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Mirror {
    pub device: Device,
    /// Width of one finger in nanometres.
    pub w: i64,
    /// Gate length in nanometres.
    pub l: i64,
    /// Units on the input side, the first term of the ratio.
    pub input: u32,
    /// Units on the output side, the second term of the ratio.
    pub output: u32,
    /// Fingers in one unit.
    pub fingers: u32,
    /// Dummy fingers at each end of the row.
    pub dummies: u32,
}

impl Mirror {
    pub fn check(&self) -> Result<(), ParameterError> {
        check_sizes(self.device, self.w, self.l, "the mirror")?;
        check_count("ratio", self.input, 1, INPUT_MAX, "input units")?;
        check_count("ratio", self.output, 1, OUTPUT_MAX, "output units")?;
        check_count("fingers", self.fingers, 1, FINGERS_MAX, "fingers in a unit")?;
        check_count(
            "dummies",
            self.dummies,
            0,
            DUMMIES_MAX,
            "dummies at each end of the row",
        )
    }

    /// Fingers of the input side.
    pub fn input_fingers(&self) -> u32 {
        self.input * self.fingers
    }

    /// Fingers of the output side.
    pub fn output_fingers(&self) -> u32 {
        self.output * self.fingers
    }

    pub fn draw(&self, name: &str) -> Cell {
        Cell::new(name, &["in", "out", "s", "b"])
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn mirror(input: u32, output: u32, fingers: u32) -> Mirror {
        Mirror {
            device: Device::Nfet01v8Lvt,
            w: 420,
            l: 350,
            input,
            output,
            fingers,
            dummies: 1,
        }
    }

    #[test]
    fn parameter_limits_each_side() {
        assert!(mirror(1, 1, 1).check().is_ok());
        assert!(mirror(INPUT_MAX, OUTPUT_MAX, FINGERS_MAX).check().is_ok());
        assert_eq!(mirror(0, 1, 1).check().unwrap_err().field, "ratio");
        assert_eq!(mirror(1, 0, 1).check().unwrap_err().field, "ratio");
        assert_eq!(
            mirror(INPUT_MAX + 1, 1, 1).check().unwrap_err().field,
            "ratio"
        );
        assert_eq!(
            mirror(1, OUTPUT_MAX + 1, 1).check().unwrap_err().field,
            "ratio"
        );
        assert_eq!(mirror(1, 1, 0).check().unwrap_err().field, "fingers");
        assert_eq!(
            mirror(1, 1, FINGERS_MAX + 1).check().unwrap_err().field,
            "fingers"
        );
        let mut m = mirror(1, 4, 2);
        m.dummies = DUMMIES_MAX + 1;
        assert_eq!(m.check().unwrap_err().field, "dummies");
        assert_eq!(m.input_fingers(), 2);
        assert_eq!(m.output_fingers(), 8);
    }
}
