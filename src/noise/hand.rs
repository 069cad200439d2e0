/// Boltzmann's constant, J/K. The published 14.49 nV/rtHz floor of OTA-A comes out
/// at 14.4863 with it and at 14.4829 with 1.38e-23, so it is written in full.
pub const BOLTZMANN: f64 = 1.380649e-23;
/// Temperature of the hand formulas and of the fit benches, K.
pub const TEMPERATURE: f64 = 300.0;
/// Thermal energy at `TEMPERATURE`, J.
pub const KT: f64 = BOLTZMANN * TEMPERATURE;

fn positive(name: &str, value: f64) -> Result<f64, String> {
    if value > 0.0 && value.is_finite() {
        Ok(value)
    } else {
        Err(format!("{name} must be a positive number, not {value}"))
    }
}

/// Gate-referred thermal noise of one transistor, 4kT gamma / gm, in V^2/Hz.
pub fn thermal(kt: f64, gamma: f64, gm: f64) -> Result<f64, String> {
    Ok(4.0 * positive("kT", kt)? * positive("gamma", gamma)? / positive("gm", gm)?)
}

/// Input-referred thermal floor of a five-transistor OTA in V^2/Hz, from both
/// devices of the pair (gm1) and both of the load (gm3).
pub fn ota_floor(kt: f64, gamma_n: f64, gamma_p: f64, gm1: f64, gm3: f64) -> Result<f64, String> {
    let gm1 = positive("gm1", gm1)?;
    let pair = thermal(kt, gamma_n, gm1)?;
    let load = thermal(kt, gamma_p, gm1)? * positive("gm3", gm3)? / gm1;
    Ok(2.0 * (pair + load))
}

/// Gate-referred flicker noise Kf / (Cox W L f^EF) in V^2/Hz, with Kf in V^2 F,
/// Cox in F/m^2 and W and L in m.
pub fn flicker(kf: f64, cox: f64, w: f64, l: f64, ef: f64, frequency: f64) -> Result<f64, String> {
    let area = positive("W", w)? * positive("L", l)?;
    let slope = positive("frequency", frequency)?.powf(positive("EF", ef)?);
    Ok(positive("Kf", kf)? / (positive("Cox", cox)? * area * slope))
}

/// The frequency at which a flicker density of `at_1hz` V^2/Hz at 1 Hz, falling
/// as 1/f^EF, meets a white floor of `white` V^2/Hz.
pub fn corner(at_1hz: f64, ef: f64, white: f64) -> Result<f64, String> {
    Ok(
        (positive("flicker at 1 Hz", at_1hz)? / positive("white floor", white)?)
            .powf(1.0 / positive("EF", ef)?),
    )
}

/// Mean square of a white floor plus a 1/f^EF flicker density from `f1` to `f2`,
/// in V^2.
pub fn band(white: f64, at_1hz: f64, ef: f64, f1: f64, f2: f64) -> Result<f64, String> {
    let white = positive("white floor", white)?;
    Ok(white * (f2 - f1) + flicker_band(at_1hz, ef, f1, f2)?)
}

/// Mean square of a flicker density of `at_1hz` V^2/Hz at 1 Hz, falling as 1/f^EF,
/// from `f1` to `f2`, in V^2.
pub fn flicker_band(at_1hz: f64, ef: f64, f1: f64, f2: f64) -> Result<f64, String> {
    let at_1hz = positive("flicker at 1 Hz", at_1hz)?;
    let (ef, f1, f2) = (
        positive("EF", ef)?,
        positive("f1", f1)?,
        positive("f2", f2)?,
    );
    if f2 <= f1 {
        return Err(format!("the band from {f1} to {f2} Hz is empty"));
    }
    Ok(if (ef - 1.0).abs() < 1e-9 {
        at_1hz * (f2 / f1).ln()
    } else {
        at_1hz * (f2.powf(1.0 - ef) - f1.powf(1.0 - ef)) / (1.0 - ef)
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Holds `value` within half a unit of the last digit of `published`, which is
    /// printed with `decimals` decimals.
    fn rounds_to(value: f64, published: f64, decimals: i32) -> bool {
        (value - published).abs() <= 0.5 * 10f64.powi(-decimals) + 1e-12
    }

    fn nano(value: f64) -> f64 {
        value.sqrt() * 1e9
    }

    // the lesson "Input-referred noise of an amplifier", the hand formula of the floor
    #[test]
    fn ota_a_floor_with_gamma_two_thirds() {
        let floor = ota_floor(KT, 2.0 / 3.0, 2.0 / 3.0, 165.0e-6, 93.63e-6).unwrap();
        assert!(rounds_to(nano(floor), 14.49, 2), "{}", nano(floor));
        assert!((nano(floor) - 14.4863).abs() < 5e-5, "{}", nano(floor));
    }

    #[test]
    fn rounded_boltzmann_constant_misses_the_floor() {
        let floor = ota_floor(
            1.38e-23 * TEMPERATURE,
            2.0 / 3.0,
            2.0 / 3.0,
            165.0e-6,
            93.63e-6,
        );
        let floor = nano(floor.unwrap());
        assert!((floor - 14.4829).abs() < 5e-5, "{floor}");
        assert!(!rounds_to(floor, 14.49, 2), "{floor}");
    }

    #[test]
    fn floor_keeps_both_terms() {
        let pair_only = 2.0 * thermal(KT, 2.0 / 3.0, 165.0e-6).unwrap();
        let floor = ota_floor(KT, 2.0 / 3.0, 2.0 / 3.0, 165.0e-6, 93.63e-6).unwrap();
        assert!((floor / pair_only - (1.0 + 93.63 / 165.0)).abs() < 1e-12);
        // gm3 is below gm1, so the load's gamma weighs less than the pair's
        let pair_heavy = ota_floor(KT, 2.0, 1.0, 165.0e-6, 93.63e-6).unwrap();
        let load_heavy = ota_floor(KT, 1.0, 2.0, 165.0e-6, 93.63e-6).unwrap();
        let expected =
            |n: f64, p: f64| 8.0 * KT * (n / 165.0e-6 + p * 93.63e-6 / 165.0e-6f64.powi(2));
        assert!((pair_heavy / expected(2.0, 1.0) - 1.0).abs() < 1e-12);
        assert!((load_heavy / expected(1.0, 2.0) - 1.0).abs() < 1e-12);
        assert!(pair_heavy > load_heavy);
    }

    // the lesson "Noise in devices", the first worked example
    #[test]
    fn mosfet_floor_at_one_millisiemens() {
        let density = nano(thermal(KT, 2.0 / 3.0, 1e-3).unwrap());
        assert!(rounds_to(density, 3.3, 1), "{density}");
        assert!(!rounds_to(
            nano(thermal(KT, 4.0 / 3.0, 1e-3).unwrap()),
            3.3,
            1
        ));
    }

    // the lesson "Noise in devices", the worked example of a 10/1 transistor
    #[test]
    fn flicker_corner_and_band_of_the_worked_example() {
        let (kf, cox, w, l) = (1e-25, 1.73e-2, 10e-6, 1e-6);
        let white = thermal(KT, 2.0 / 3.0, 1e-3).unwrap();
        let at_1hz = flicker(kf, cox, w, l, 1.0, 1.0).unwrap();
        assert!(rounds_to(at_1hz * 1e13, 5.8, 1), "{at_1hz}");

        let corner = corner(at_1hz, 1.0, white).unwrap();
        assert!(rounds_to(corner / 1e3, 52.0, 0), "{corner}");

        let rms = band(white, at_1hz, 1.0, 10.0, 10e3).unwrap().sqrt() * 1e6;
        assert!(rounds_to(rms, 2.0, 1), "{rms}");
        let white_only = (white * (10e3 - 10.0)).sqrt() * 1e6;
        assert!(!rounds_to(white_only, 2.0, 1), "{white_only}");
    }

    #[test]
    fn flicker_falls_with_its_exponent() {
        let at = |f| flicker(1e-25, 1.73e-2, 10e-6, 1e-6, 0.84, f).unwrap();
        assert!((at(1e3) / at(1.0) - 1e3f64.powf(-0.84)).abs() < 1e-15);
        assert!(at(10.0) > at(100.0));
        let corner = corner(at(1.0), 0.84, at(1e3)).unwrap();
        assert!((corner / 1e3 - 1.0).abs() < 1e-9, "{corner}");
    }

    #[test]
    fn band_of_another_exponent_matches_a_sum() {
        let (white, at_1hz, ef, f1, f2) = (1e-17, 5e-13, 0.84, 10.0, 1e4);
        let closed = band(white, at_1hz, ef, f1, f2).unwrap();
        let steps = 200_000;
        let ratio = (f2 / f1).powf(1.0 / steps as f64);
        let mut sum = 0.0;
        let mut f = f1;
        for _ in 0..steps {
            let next = f * ratio;
            let middle = (f * next).sqrt();
            sum += (white + at_1hz * middle.powf(-ef)) * (next - f);
            f = next;
        }
        assert!((closed / sum - 1.0).abs() < 1e-6, "{closed} {sum}");
        let flicker_only = flicker_band(at_1hz, ef, f1, f2).unwrap();
        assert!((closed - white * (f2 - f1) - flicker_only).abs() < 1e-12 * closed);
        let near_one = band(white, at_1hz, 1.0 + 1e-6, f1, f2).unwrap();
        let one = band(white, at_1hz, 1.0, f1, f2).unwrap();
        assert!((near_one / one - 1.0).abs() < 1e-4);
    }

    #[test]
    fn bad_arguments_fail() {
        assert!(thermal(KT, 2.0 / 3.0, 0.0).is_err());
        assert!(thermal(KT, -1.0, 1e-3).is_err());
        assert!(thermal(f64::NAN, 1.0, 1e-3).is_err());
        assert!(ota_floor(KT, 1.0, 1.0, 165e-6, -1.0).is_err());
        assert!(flicker(1e-25, 0.0, 1e-5, 1e-6, 1.0, 1e3).is_err());
        assert!(flicker(1e-25, 1e-2, 1e-5, 1e-6, 1.0, f64::INFINITY).is_err());
        assert!(corner(1e-13, 0.0, 1e-17).is_err());
        assert!(band(1e-17, 1e-13, 1.0, 1e4, 10.0).is_err());
        assert!(band(1e-17, 1e-13, 1.0, 10.0, 10.0).is_err());
        assert!(band(1e-17, 1e-13, 1.0, 0.0, 10.0).is_err());
        assert!(band(0.0, 1e-13, 1.0, 10.0, 1e4).is_err());
        assert!(flicker_band(1e-13, 0.84, 1e4, 10.0).is_err());
        assert!(flicker_band(-1e-13, 0.84, 10.0, 1e4).is_err());
    }
}
