/// A fit takes at least one point more than its four parameters.
pub const LEAST_POINTS: usize = 5;
/// The flicker exponents searched, in steps of `EXPONENT_STEP` before refining.
const EXPONENTS: (f64, f64) = (0.3, 2.5);
const EXPONENT_STEP: f64 = 0.01;
/// Halvings of the golden-section search around the best step.
const REFINEMENTS: usize = 60;
/// The flicker part must reach past a decade above the lowest frequency, and the
/// white floor must lead over a decade below the highest and below its rise.
const DECADE: f64 = 10.0;

/// A density modelled as `flicker / f^ef + white + rise f^2`, in the units of the
/// spectrum. The rise follows the simulated density at the top of the sweep, which
/// the hand formulas leave out.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Fitted {
    /// the flicker part at 1 Hz
    pub flicker: f64,
    pub ef: f64,
    pub white: f64,
    /// the rise's coefficient, per Hz^2
    pub rise: f64,
    /// the largest relative miss of the fit over the spectrum
    pub residual: f64,
}

impl Fitted {
    pub fn at(&self, frequency: f64) -> f64 {
        self.flicker * frequency.powf(-self.ef) + self.white + self.rise * frequency * frequency
    }

    /// Where the flicker part meets the white floor, in Hz.
    pub fn corner(&self) -> f64 {
        (self.flicker / self.white).powf(1.0 / self.ef)
    }

    /// Where the rise meets the white floor, in Hz, infinite without a rise.
    pub fn rise_corner(&self) -> f64 {
        if self.rise > 0.0 {
            (self.white / self.rise).sqrt()
        } else {
            f64::INFINITY
        }
    }

    /// The fit's relative miss of `density` at `frequency`.
    pub fn miss(&self, frequency: f64, density: f64) -> f64 {
        self.at(frequency) / density - 1.0
    }
}

/// Fits flicker, exponent, white floor and rise to a power spectral density by
/// least squares on the relative miss of every point.
pub fn fit(frequency: &[f64], density: &[f64]) -> Result<Fitted, String> {
    if frequency.len() != density.len() {
        return Err(format!(
            "the spectrum has {} frequencies and {} densities",
            frequency.len(),
            density.len()
        ));
    }
    if frequency.len() < LEAST_POINTS {
        return Err(format!(
            "a fit needs at least {LEAST_POINTS} points, and the spectrum has {}",
            frequency.len()
        ));
    }
    for (&f, &s) in frequency.iter().zip(density) {
        if !(f > 0.0 && f.is_finite() && s > 0.0 && s.is_finite()) {
            return Err(format!("the spectrum holds {s} at {f} Hz"));
        }
    }
    if frequency.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err("the spectrum's frequencies do not rise".to_string());
    }

    // densities scaled to their least keep the normal equations well inside f64
    let scale = density.iter().copied().fold(f64::INFINITY, f64::min);
    let scaled: Vec<f64> = density.iter().map(|s| s / scale).collect();
    let (lowest, highest) = (frequency[0], frequency[frequency.len() - 1]);
    let solve = |ef: f64| least_squares(frequency, &scaled, highest, ef);

    let steps = ((EXPONENTS.1 - EXPONENTS.0) / EXPONENT_STEP).round() as usize;
    let mut best = (EXPONENTS.0, solve(EXPONENTS.0));
    for step in 1..=steps {
        let ef = EXPONENTS.0 + step as f64 * EXPONENT_STEP;
        let candidate = solve(ef);
        if candidate.3 < best.1 .3 {
            best = (ef, candidate);
        }
    }
    let golden = (5f64.sqrt() - 1.0) / 2.0;
    let (mut low, mut high) = (best.0 - EXPONENT_STEP, best.0 + EXPONENT_STEP);
    for _ in 0..REFINEMENTS {
        let left = high - golden * (high - low);
        let right = low + golden * (high - low);
        if solve(left).3 < solve(right).3 {
            high = right;
        } else {
            low = left;
        }
    }
    let ef = 0.5 * (low + high);
    let (flicker, white, rise, _) = solve(ef);
    if flicker <= 0.0 {
        return Err("the spectrum has no flicker part".to_string());
    }
    if white <= 0.0 {
        return Err("the spectrum has no white floor".to_string());
    }
    let mut fitted = Fitted {
        flicker: flicker * scale,
        ef,
        white: white * scale,
        rise: rise * scale / (highest * highest),
        residual: 0.0,
    };
    let corner = fitted.corner();
    if corner < DECADE * lowest {
        return Err(format!(
            "the spectrum has no flicker part: it meets its white floor at {corner:.3e} Hz, \
             within a decade of its lowest frequency"
        ));
    }
    let top = highest.min(fitted.rise_corner());
    if corner > top / DECADE {
        return Err(format!(
            "the spectrum has no white floor: its flicker part reaches {corner:.3e} Hz, \
             within a decade of {top:.3e} Hz, where the sweep ends or the density rises again"
        ));
    }
    if best.0 <= EXPONENTS.0 || best.0 >= EXPONENTS.1 - 0.5 * EXPONENT_STEP {
        return Err(format!(
            "the best flicker exponent lies at the end of the search, {:.2}",
            best.0
        ));
    }

    fitted.residual = frequency
        .iter()
        .zip(density)
        .map(|(&f, &s)| fitted.miss(f, s).abs())
        .fold(0.0, f64::max);
    Ok(fitted)
}

/// Flicker at 1 Hz, white floor and rise (as a coefficient of (f / `highest`)^2)
/// for exponent `ef`, with the sum of the squared relative misses. A rise that
/// comes out negative is dropped and the other two fitted again.
fn least_squares(
    frequency: &[f64],
    density: &[f64],
    highest: f64,
    ef: f64,
) -> (f64, f64, f64, f64) {
    let columns = |f: f64, s: f64| [f.powf(-ef) / s, 1.0 / s, (f / highest).powi(2) / s];
    let mut normal = [[0.0; 3]; 3];
    let mut right = [0.0; 3];
    for (&f, &s) in frequency.iter().zip(density) {
        let row = columns(f, s);
        for i in 0..3 {
            right[i] += row[i];
            for j in 0..3 {
                normal[i][j] += row[i] * row[j];
            }
        }
    }
    let mut solution = solve(normal, right, 3);
    if solution.is_none() || solution.is_some_and(|[_, _, rise]| rise < 0.0) {
        solution = solve(normal, right, 2);
    }
    let Some([flicker, white, rise]) = solution else {
        return (0.0, 0.0, 0.0, f64::INFINITY);
    };
    let cost = frequency
        .iter()
        .zip(density)
        .map(|(&f, &s)| {
            let [x, y, z] = columns(f, s);
            let miss = flicker * x + white * y + rise * z - 1.0;
            miss * miss
        })
        .sum();
    (flicker, white, rise, cost)
}

/// Solves the first `size` normal equations by Gaussian elimination with partial
/// pivoting, leaving the other unknowns at zero. None when they are singular.
fn solve(mut normal: [[f64; 3]; 3], mut right: [f64; 3], size: usize) -> Option<[f64; 3]> {
    let largest = normal.iter().flatten().fold(0.0f64, |m, v| m.max(v.abs()));
    for column in 0..size {
        let pivot = (column..size)
            .max_by(|&a, &b| normal[a][column].abs().total_cmp(&normal[b][column].abs()))?;
        if normal[pivot][column].abs() <= 1e-14 * largest {
            return None;
        }
        normal.swap(column, pivot);
        right.swap(column, pivot);
        for row in column + 1..size {
            let factor = normal[row][column] / normal[column][column];
            for k in column..size {
                normal[row][k] -= factor * normal[column][k];
            }
            right[row] -= factor * right[column];
        }
    }
    let mut solution = [0.0; 3];
    for row in (0..size).rev() {
        let known: f64 = (row + 1..size).map(|k| normal[row][k] * solution[k]).sum();
        solution[row] = (right[row] - known) / normal[row][row];
    }
    Some(solution)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sweep() -> Vec<f64> {
        (0..=100).map(|i| 10f64.powf(i as f64 / 10.0)).collect()
    }

    fn spectrum(flicker: f64, ef: f64, white: f64) -> (Vec<f64>, Vec<f64>) {
        rising(flicker, ef, white, 0.0)
    }

    fn rising(flicker: f64, ef: f64, white: f64, rise: f64) -> (Vec<f64>, Vec<f64>) {
        let frequency = sweep();
        let density = frequency
            .iter()
            .map(|f| flicker * f.powf(-ef) + white + rise * f * f)
            .collect();
        (frequency, density)
    }

    #[test]
    fn known_parameters_come_back() {
        for (flicker, ef, white) in [
            (2.34e-21, 0.84, 5.73e-24),
            (1.0e-19, 1.2, 3.1e-23),
            (4.0e-22, 0.88, 9.0e-25),
            (1.0e-20, 1.0, 1.0e-22),
        ] {
            let (frequency, density) = spectrum(flicker, ef, white);
            let fitted = fit(&frequency, &density).unwrap();
            assert!((fitted.flicker / flicker - 1.0).abs() < 1e-6, "{fitted:?}");
            assert!((fitted.ef - ef).abs() < 1e-6, "{fitted:?}");
            assert!((fitted.white / white - 1.0).abs() < 1e-6, "{fitted:?}");
            assert!(fitted.residual < 1e-6, "{fitted:?}");
        }
    }

    #[test]
    fn rise_at_the_top_comes_back() {
        // the rise of an nfet_01v8 of 10/4 at 25 nA, which meets its floor near 2.3 GHz
        let (flicker, ef, white, rise) = (3.0e-24, 0.84, 1.3644e-26, 2.68e-45);
        let (frequency, density) = rising(flicker, ef, white, rise);
        let fitted = fit(&frequency, &density).unwrap();
        assert!((fitted.white / white - 1.0).abs() < 1e-6, "{fitted:?}");
        assert!((fitted.rise / rise - 1.0).abs() < 1e-6, "{fitted:?}");
        assert!(
            (fitted.rise_corner() / 2.2563e9 - 1.0).abs() < 1e-3,
            "{}",
            fitted.rise_corner()
        );
        let (frequency, density) = spectrum(flicker, ef, white);
        assert_eq!(fit(&frequency, &density).unwrap().rise, 0.0);
    }

    #[test]
    fn rise_that_hides_the_floor_fails() {
        // flicker corner at 1 MHz, rise corner at 8 and at 12 MHz
        let (white, flicker) = (1e-24, 1e-18);
        let (frequency, density) = rising(flicker, 1.0, white, white / 8e6f64.powi(2));
        assert!(fit(&frequency, &density)
            .unwrap_err()
            .contains("no white floor"));
        let (frequency, density) = rising(flicker, 1.0, white, white / 12e6f64.powi(2));
        assert!(fit(&frequency, &density).is_ok());
    }

    #[test]
    fn corner_of_the_fit() {
        let (frequency, density) = spectrum(1e-18, 1.0, 1e-24);
        let fitted = fit(&frequency, &density).unwrap();
        assert!(
            (fitted.corner() / 1e6 - 1.0).abs() < 1e-6,
            "{}",
            fitted.corner()
        );
    }

    #[test]
    fn residual_is_the_largest_miss_wherever_it_lies() {
        for bent in [0, 100] {
            let (frequency, mut density) = spectrum(2.34e-21, 0.84, 5.73e-24);
            density[bent] *= 1.3;
            density[50] *= 1.02;
            let fitted = fit(&frequency, &density).unwrap();
            let worst = fitted.miss(frequency[bent], density[bent]).abs();
            let other = fitted.miss(frequency[50], density[50]).abs();
            assert!(worst > other, "{worst} {other}");
            assert_eq!(fitted.residual, worst);
        }
    }

    #[test]
    fn white_spectrum_has_no_flicker_part() {
        let (frequency, density) = spectrum(0.0, 1.0, 5.73e-24);
        let error = fit(&frequency, &density).unwrap_err();
        assert!(error.contains("no flicker part"), "{error}");
    }

    #[test]
    fn flicker_too_near_the_bottom_of_the_sweep_fails() {
        // a corner at 5 Hz is inside the lowest decade of a sweep from 1 Hz
        let (frequency, density) = spectrum(5e-24, 1.0, 1e-24);
        let error = fit(&frequency, &density).unwrap_err();
        assert!(error.contains("no flicker part"), "{error}");
        let (frequency, density) = spectrum(20e-24, 1.0, 1e-24);
        assert!(fit(&frequency, &density).is_ok());
    }

    #[test]
    fn flicker_spectrum_without_floor_fails() {
        let (frequency, density) = spectrum(1e-18, 1.0, 0.0);
        let error = fit(&frequency, &density).unwrap_err();
        assert!(error.contains("no white floor"), "{error}");
        // a corner at 2 GHz is within the top decade of a sweep to 10 GHz
        let (frequency, density) = spectrum(2e-15, 1.0, 1e-24);
        let error = fit(&frequency, &density).unwrap_err();
        assert!(error.contains("no white floor"), "{error}");
        let (frequency, density) = spectrum(0.5e-15, 1.0, 1e-24);
        assert!(fit(&frequency, &density).is_ok());
    }

    #[test]
    fn short_or_garbled_spectra_fail() {
        assert!(fit(&[1e3], &[1e-20]).unwrap_err().contains("at least"));
        let (frequency, density) = spectrum(2.34e-21, 0.84, 5.73e-24);
        assert!(fit(&frequency[..4], &density[..4]).is_err());
        assert!(fit(&frequency, &density[1..]).is_err());
        let mut bad = density.clone();
        bad[10] = f64::NAN;
        assert!(fit(&frequency, &bad).is_err());
        bad[10] = -1e-20;
        assert!(fit(&frequency, &bad).is_err());
        let mut reversed = frequency.clone();
        reversed.swap(3, 4);
        assert!(fit(&reversed, &density).is_err());
    }

    #[test]
    fn exponent_outside_the_search_fails() {
        // corners at 10 kHz, with exponents of 2.4 and 2.7
        let (frequency, density) = spectrum(1e-24 * 1e4f64.powf(2.4), 2.4, 1e-24);
        assert!(fit(&frequency, &density).is_ok());
        let (frequency, density) = spectrum(1e-24 * 1e4f64.powf(2.7), 2.7, 1e-24);
        let error = fit(&frequency, &density).unwrap_err();
        assert!(error.contains("end of the search"), "{error}");
    }
}
