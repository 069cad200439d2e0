# Noise fit of the transistors

Written by `wairn fit` (`make fit-doc`) from 90 ngspice runs, with `models/noise_fit.toml`; do not edit. The plot is drawn by `doc/plot_noise_fit.py` from the same runs.

Each run holds one transistor of W 10 um on the kit's typical models at 26.85 C (300 K). Its source and body sit on ground for an NMOS and on the supply for a PMOS, and its drain sits at half the supply through a zero-volt source. A current-controlled voltage source of 1 V/A turns the current of that source into the output of `noise v(out) VG dec 10 1 10g` (101 points). Before the noise run, an op search of Newton steps on the logarithm of the drain current sets the gate voltage for the drain current of the point. The run fails unless the drain is in saturation and the gain from the gate to the drain current at 1 kHz (onoise over inoise, `gain_1k` in the file) is the op's gm within 5%. The op's gm is the intrinsic one, and the source's diffusion resistance lowers the gain below it, most at the shortest devices and highest currents. The standard-threshold devices run at a supply of 1.8 V, the LVT and native devices at 1.2 V. The drain currents per square (ID L / W) are 10, 100, 1000, 10000 nA, from weak to strong inversion. Every run uses one thread in its own folder under `build/fit/`.

The drain current noise S_id is fitted as S_1 / f^EF + S_w + S_2 f^2 over the whole sweep, by least squares on the relative miss of every point. The last term follows a rise of the simulated density with the square of frequency above about 1 GHz, which would otherwise raise S_w for the quietest points. gamma is S_w / (4 k T gm) and Kf is S_1 Cox W L / gm^2, so Kf is referred to 1 Hz where EF is not 1. gm comes from the op, and Cox from the toxe and epsrox of the device's bins in the kit's continuous models. The residual is the largest relative miss of the fitted power density over the sweep. A point whose fit misses its power density by more than 10% at 1 kHz or 1 MHz is listed as a misfit in the file and below. The fitted EF of every point lies within 0.001 of the `ef` of its device's bins, which the unit test `committed_exponents_match_the_kit` compares.

## Comparison with OTA-A

The lesson on input-referred noise reports the gamma that OTA-A's split implies for its pair and its load, and the pair's flicker at 1 kHz. Two more runs set the pair device (10/1) and the load device (8/1) of OTA-A at 10 uA each on the bench above at 1.8 V. Their gm is 171.88 and 97.13 uS, against the 165.00 and 93.63 uS of the lesson's run, in which the pair's source sits on the tail node above its body. The pair's flicker is sqrt(2 Kf / (Cox W L f^EF)) at 1 kHz from the pair run's own fit. Each figure must come within 10% of the lesson's. The two runs are `build/fit/ota_a_pair_nfet_01v8_w10_l1_d1e-6` and `build/fit/ota_a_load_pfet_01v8_w8_l1_d1e-6`.

| figure | published | fit | difference (%) | within 10% |
|---|---:|---:|---:|---|
| gamma of the pair | 1.99 | 2.00 | +0.73 | yes |
| gamma of the load | 1.00 | 1.00 | -0.26 | yes |
| pair flicker at 1 kHz (nV/rtHz) | 394.0 | 397.9 | +0.99 | yes |

## Misfits

Every fit meets its own simulated power density within 10% at 1 kHz and at 1 MHz.

## Fitted values

### nfet_01v8_lvt at 1.2 V

| L (um) | ID/(W/L) (nA) | ID (uA) | VGS (V) | gm/ID (1/V) | gamma | Kf (V^2 F) | EF | corner (kHz) | residual (%) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.35 | 10 | 0.286 | 0.3832 | 25.94 | 1.226 | 5.038e-25 | 1.200 | 1.47 | 0.00 |
| 0.35 | 100 | 2.86 | 0.4766 | 23.24 | 1.252 | 6.030e-25 | 1.200 | 10.4 | 0.00 |
| 0.35 | 1000 | 28.6 | 0.5877 | 17.50 | 1.628 | 9.930e-25 | 1.200 | 68.2 | 0.00 |
| 0.35 | 10000 | 286 | 0.7959 | 6.64 | 1.666 | 7.236e-24 | 1.200 | 1063 | 0.00 |
| 0.5 | 10 | 0.200 | 0.3670 | 26.13 | 1.227 | 6.851e-25 | 1.200 | 1.05 | 0.00 |
| 0.5 | 100 | 2.00 | 0.4599 | 23.34 | 1.262 | 8.259e-25 | 1.200 | 7.45 | 0.00 |
| 0.5 | 1000 | 20.0 | 0.5708 | 17.47 | 1.666 | 1.377e-24 | 1.200 | 48.4 | 0.00 |
| 0.5 | 10000 | 200 | 0.7766 | 6.84 | 1.781 | 9.161e-24 | 1.200 | 693 | 0.00 |
| 1 | 10 | 0.100 | 0.3412 | 27.16 | 1.190 | 9.347e-25 | 1.200 | 0.455 | 0.00 |
| 1 | 100 | 1.00 | 0.4313 | 23.82 | 1.228 | 1.176e-24 | 1.200 | 3.28 | 0.00 |
| 1 | 1000 | 10.0 | 0.5417 | 17.26 | 1.639 | 2.128e-24 | 1.200 | 22.0 | 0.00 |
| 1 | 10000 | 100 | 0.7496 | 6.88 | 1.989 | 1.348e-23 | 1.200 | 276 | 0.00 |
| 2 | 10 | 0.0500 | 0.3192 | 28.17 | 1.178 | 1.041e-24 | 1.200 | 0.163 | 0.05 |
| 2 | 100 | 0.500 | 0.4069 | 24.26 | 1.210 | 1.365e-24 | 1.200 | 1.20 | 0.01 |
| 2 | 1000 | 5.00 | 0.5166 | 17.14 | 1.615 | 2.611e-24 | 1.200 | 8.27 | 0.00 |
| 2 | 10000 | 50.0 | 0.7265 | 6.85 | 2.178 | 1.630e-23 | 1.200 | 94.1 | 0.00 |
| 4 | 10 | 0.0250 | 0.3026 | 28.64 | 1.214 | 1.114e-24 | 1.200 | 0.0537 | 0.55 |
| 4 | 100 | 0.250 | 0.3892 | 24.49 | 1.268 | 1.482e-24 | 1.200 | 0.393 | 0.29 |
| 4 | 1000 | 2.50 | 0.4990 | 16.90 | 1.671 | 2.965e-24 | 1.200 | 2.78 | 0.07 |
| 4 | 10000 | 25.0 | 0.7143 | 6.69 | 1.739 | 1.856e-23 | 1.200 | 39.0 | 0.03 |

### pfet_01v8_lvt at 1.2 V

| L (um) | ID/(W/L) (nA) | ID (uA) | VGS (V) | gm/ID (1/V) | gamma | Kf (V^2 F) | EF | corner (kHz) | residual (%) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.35 | 10 | 0.286 | -0.1749 | 21.19 | 0.547 | 2.548e-25 | 0.880 | 19.5 | 0.00 |
| 0.35 | 100 | 2.86 | -0.3019 | 15.34 | 0.564 | 3.689e-25 | 0.880 | 272 | 0.00 |
| 0.35 | 1000 | 28.6 | -0.4957 | 8.82 | 0.818 | 3.896e-25 | 0.880 | 1384 | 0.00 |
| 0.35 | 10000 | 286 | -0.9436 | 3.18 | 0.879 | 3.161e-25 | 0.880 | 4315 | 0.00 |
| 0.5 | 10 | 0.200 | -0.2752 | 20.42 | 0.553 | 3.472e-25 | 0.880 | 11.7 | 0.00 |
| 0.5 | 100 | 2.00 | -0.4045 | 15.53 | 0.635 | 3.998e-25 | 0.880 | 117 | 0.00 |
| 0.5 | 1000 | 20.0 | -0.5914 | 9.24 | 0.891 | 3.437e-25 | 0.880 | 510 | 0.00 |
| 0.5 | 10000 | 200 | -1.0072 | 3.47 | 0.883 | 2.920e-25 | 0.880 | 1926 | 0.00 |
| 1 | 10 | 0.100 | -0.3351 | 19.15 | 0.508 | 5.024e-25 | 0.880 | 3.76 | 0.00 |
| 1 | 100 | 1.00 | -0.4672 | 15.82 | 0.671 | 4.377e-25 | 0.880 | 25.8 | 0.00 |
| 1 | 1000 | 10.0 | -0.6492 | 9.48 | 0.916 | 3.532e-25 | 0.880 | 109 | 0.00 |
| 1 | 10000 | 100 | -1.0450 | 3.70 | 0.914 | 2.993e-25 | 0.880 | 424 | 0.00 |
| 2 | 10 | 0.0500 | -0.3554 | 19.88 | 0.539 | 4.854e-25 | 0.880 | 0.730 | 0.03 |
| 2 | 100 | 0.500 | -0.4823 | 16.23 | 0.734 | 4.000e-25 | 0.880 | 4.49 | 0.02 |
| 2 | 1000 | 5.00 | -0.6655 | 9.19 | 0.949 | 3.377e-25 | 0.880 | 19.8 | 0.03 |
| 2 | 10000 | 50.0 | -1.0710 | 3.66 | 0.911 | 2.920e-25 | 0.880 | 84.5 | 0.04 |
| 4 | 10 | 0.0250 | -0.3492 | 19.65 | 0.477 | 4.906e-25 | 0.880 | 0.174 | 0.34 |
| 4 | 100 | 0.250 | -0.4775 | 15.90 | 0.676 | 3.747e-25 | 0.880 | 0.924 | 0.36 |
| 4 | 1000 | 2.50 | -0.6685 | 8.73 | 0.848 | 3.109e-25 | 0.880 | 4.00 | 0.82 |
| 4 | 10000 | 25.0 | -1.0851 | 3.67 | 0.822 | 2.647e-25 | 0.880 | 17.6 | 0.83 |

### nfet_03v3_nvt at 1.2 V

| L (um) | ID/(W/L) (nA) | ID (uA) | VGS (V) | gm/ID (1/V) | gamma | Kf (V^2 F) | EF | corner (kHz) | residual (%) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.5 | 10 | 0.200 | -0.3600 | 24.80 | 1.083 | 5.731e-25 | 1.000 | 10.6 | 0.00 |
| 0.5 | 100 | 2.00 | -0.2643 | 23.00 | 1.002 | 6.632e-25 | 1.000 | 123 | 0.00 |
| 0.5 | 1000 | 20.0 | -0.1519 | 17.24 | 0.903 | 1.108e-24 | 1.000 | 1716 | 0.00 |
| 0.5 | 10000 | 200 | 0.0501 | 7.38 | 1.208 | 1.584e-24 | 1.000 | 7845 | 0.00 |
| 0.9 | 10 | 0.111 | -0.1459 | 30.38 | 1.498 | 3.531e-25 | 1.000 | 1.79 | 0.00 |
| 0.9 | 100 | 1.11 | -0.0629 | 24.72 | 1.332 | 5.136e-25 | 1.000 | 23.9 | 0.00 |
| 0.9 | 1000 | 11.1 | 0.0501 | 16.36 | 1.438 | 8.914e-25 | 1.000 | 254 | 0.00 |
| 0.9 | 10000 | 111 | 0.2740 | 6.07 | 1.640 | 1.647e-24 | 1.000 | 1526 | 0.00 |

### nfet_01v8 at 1.8 V

| L (um) | ID/(W/L) (nA) | ID (uA) | VGS (V) | gm/ID (1/V) | gamma | Kf (V^2 F) | EF | corner (kHz) | residual (%) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.35 | 10 | 0.286 | 0.4814 | 24.56 | 1.304 | 1.918e-24 | 0.840 | 143 | 0.00 |
| 0.35 | 100 | 2.86 | 0.5794 | 22.34 | 1.366 | 1.951e-24 | 0.840 | 1912 | 0.00 |
| 0.35 | 1000 | 28.6 | 0.6940 | 17.04 | 1.819 | 1.709e-24 | 0.840 | 13036 | 0.00 |
| 0.35 | 10000 | 286 | 0.9068 | 6.52 | 1.785 | 1.799e-24 | 0.840 | 70060 | 0.00 |
| 0.5 | 10 | 0.200 | 0.4684 | 24.55 | 1.269 | 2.169e-24 | 0.840 | 73.0 | 0.00 |
| 0.5 | 100 | 2.00 | 0.5667 | 22.25 | 1.332 | 2.219e-24 | 0.840 | 977 | 0.00 |
| 0.5 | 1000 | 20.0 | 0.6819 | 16.92 | 1.805 | 1.959e-24 | 0.840 | 6563 | 0.00 |
| 0.5 | 10000 | 200 | 0.8931 | 6.69 | 1.884 | 2.238e-24 | 0.840 | 37561 | 0.00 |
| 1 | 10 | 0.100 | 0.4421 | 25.00 | 1.368 | 2.457e-24 | 0.840 | 15.2 | 0.01 |
| 1 | 100 | 1.00 | 0.5385 | 22.70 | 1.454 | 2.498e-24 | 0.840 | 199 | 0.00 |
| 1 | 1000 | 10.0 | 0.6516 | 17.19 | 2.005 | 2.182e-24 | 0.840 | 1288 | 0.00 |
| 1 | 10000 | 100 | 0.8587 | 6.86 | 2.129 | 2.983e-24 | 0.840 | 9034 | 0.00 |
| 2 | 10 | 0.0500 | 0.4201 | 24.86 | 1.317 | 2.654e-24 | 0.840 | 3.32 | 0.10 |
| 2 | 100 | 0.500 | 0.5164 | 22.89 | 1.428 | 2.617e-24 | 0.840 | 41.7 | 0.03 |
| 2 | 1000 | 5.00 | 0.6274 | 17.64 | 2.037 | 2.152e-24 | 0.840 | 246 | 0.00 |
| 2 | 10000 | 50.0 | 0.8300 | 6.91 | 2.190 | 3.279e-24 | 0.840 | 1895 | 0.00 |
| 4 | 10 | 0.0250 | 0.4089 | 25.02 | 1.316 | 2.792e-24 | 0.840 | 0.683 | 0.83 |
| 4 | 100 | 0.250 | 0.5046 | 23.08 | 1.446 | 2.720e-24 | 0.840 | 8.34 | 0.48 |
| 4 | 1000 | 2.50 | 0.6151 | 17.59 | 2.064 | 2.214e-24 | 0.840 | 48.0 | 0.12 |
| 4 | 10000 | 25.0 | 0.8196 | 6.84 | 2.182 | 3.511e-24 | 0.840 | 392 | 0.04 |

### pfet_01v8 at 1.8 V

| L (um) | ID/(W/L) (nA) | ID (uA) | VGS (V) | gm/ID (1/V) | gamma | Kf (V^2 F) | EF | corner (kHz) | residual (%) |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 0.35 | 10 | 0.286 | -0.7962 | 17.14 | 0.508 | 1.254e-24 | 1.000 | 25.6 | 0.00 |
| 0.35 | 100 | 2.86 | -0.9345 | 16.22 | 0.694 | 8.763e-25 | 1.000 | 124 | 0.00 |
| 0.35 | 1000 | 28.6 | -1.1034 | 10.40 | 1.009 | 7.840e-25 | 1.000 | 488 | 0.00 |
| 0.35 | 10000 | 286 | -1.5076 | 3.30 | 1.068 | 1.054e-24 | 1.000 | 1965 | 0.00 |
| 0.5 | 10 | 0.200 | -0.8334 | 17.78 | 0.502 | 1.642e-24 | 1.000 | 17.2 | 0.00 |
| 0.5 | 100 | 2.00 | -0.9664 | 16.82 | 0.700 | 1.107e-24 | 1.000 | 78.6 | 0.00 |
| 0.5 | 1000 | 20.0 | -1.1314 | 10.52 | 0.996 | 9.981e-25 | 1.000 | 312 | 0.00 |
| 0.5 | 10000 | 200 | -1.5282 | 3.38 | 1.043 | 1.474e-24 | 1.000 | 1412 | 0.00 |
| 1 | 10 | 0.100 | -0.8729 | 17.94 | 0.494 | 2.284e-24 | 1.000 | 6.14 | 0.02 |
| 1 | 100 | 1.00 | -1.0051 | 16.89 | 0.688 | 1.592e-24 | 1.000 | 28.9 | 0.01 |
| 1 | 1000 | 10.0 | -1.1691 | 10.58 | 0.986 | 1.398e-24 | 1.000 | 111 | 0.00 |
| 1 | 10000 | 100 | -1.5570 | 3.49 | 1.030 | 2.401e-24 | 1.000 | 602 | 0.00 |
| 2 | 10 | 0.0500 | -0.8942 | 17.73 | 0.462 | 2.841e-24 | 1.000 | 2.01 | 0.13 |
| 2 | 100 | 0.500 | -1.0258 | 17.08 | 0.664 | 1.918e-24 | 1.000 | 9.12 | 0.09 |
| 2 | 1000 | 5.00 | -1.1890 | 10.54 | 0.947 | 1.672e-24 | 1.000 | 34.4 | 0.04 |
| 2 | 10000 | 50.0 | -1.5764 | 3.51 | 0.992 | 2.857e-24 | 1.000 | 187 | 0.03 |
| 4 | 10 | 0.0250 | -0.9012 | 17.49 | 0.450 | 3.230e-24 | 1.000 | 0.580 | 0.87 |
| 4 | 100 | 0.250 | -1.0337 | 17.02 | 0.653 | 2.166e-24 | 1.000 | 2.61 | 1.03 |
| 4 | 1000 | 2.50 | -1.1972 | 10.53 | 0.930 | 1.813e-24 | 1.000 | 9.48 | 0.72 |
| 4 | 10000 | 25.0 | -1.5846 | 3.51 | 0.940 | 3.080e-24 | 1.000 | 53.1 | 0.51 |

## Measured and fitted density

The plot shows the drain current noise of each run divided by its gm (dots) and the fit (lines) at an L of 1 um, 0.9 um for the native device, at each drain current.

![gate-referred noise density, measured and fitted](noise_fit.svg)
