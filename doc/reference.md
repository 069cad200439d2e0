# OTA-A against the lesson's figures

Written by `wairn reference --extracted build/reference/extracted --doc doc/reference.md cells/ota_ref.toml tests/cases/ota_ref/ota_ref_p20x2_l8x1.toml tests/cases/ota_ref/ota_ref_p20x2_l8x2.toml` from 7 ngspice runs; do not edit.

The bench is the lesson's on input-referred noise. The supply is 1.8 V, 20 uA flows into nb, both inputs sit at 0.9 V, 1 pF loads out, and the loop is closed for DC from out to inn through 1 TOhm with 1 F from inn to ground. ngspice 45 runs `noise v(out) VIP dec 10 10 10meg 1` and `ac dec 100 1 1g` on the typical models, one run a column, each with one thread in its own folder under `build/reference/`. The published figures are the lesson's, made with ngspice 42, and the comparison gates nothing.

The gain is onoise over inoise at 1 kHz. The rms input noise integrates the output noise power over each interval of the sweep as a power law of frequency and divides it by the squared gain at the interval's upper end. ngspice's `inoise_total` does the same for each noise source on its own before adding them, so the two can part where the sources' slopes differ. Each row of the split is the root of the summed powers of its devices' sources, divided by the gain. The flicker rows take the `1overf` source and the thermal rows the `id` source of each pair and load device, and the tail and bias row takes every source of the tail and its bias diode. The row of other sources holds the remaining sources of the pair and load devices, the dummies, the wiring and the bench's 1 TOhm resistor. The lesson publishes no such row.

The DC loop's corner lies far below the sweep's first point at 1 Hz, so the ac analysis sees the open loop with inn at AC ground. The unity-gain frequency is where |v(out)| falls through 1, interpolated in log frequency and log magnitude between the two points around the crossing. The lesson publishes none.

The generated netlist of A differs from the lesson's deck only in its fingers. Each 10/1 input device is 2 fingers of 5/1, each 8/1 load device is 2 fingers of 4/1 and each 8/1 tail device is 2 fingers of 4/1. Since the two differ only there, the fingers alone move the gain at 1 kHz to 125.98 from the lesson deck's 136.67, and the input noise at 1 kHz to 419.15 from 412.60 nV/rtHz. The kit's models are binned by width, and a finger can fall in another bin than the whole device.

The extracted netlist adds the dummies, the junctions and the wiring's resistance and capacitance. Its gain at 1 kHz is -0.01% and its input noise at 1 kHz -0.02% from the generated netlist's, both within 5%. Its unity-gain frequency is 23.801 MHz, -3.93% from the generated netlist's 24.774 MHz.

## A: pair 10/1, load 8/1, tail 8/1

| figure | published | lesson deck | wairn netlist | extracted | lesson deck against published (%) |
|---|---:|---:|---:|---:|---:|
| gain at 1 kHz | 136.67 | 136.67 | 125.98 | 125.96 | 0.000 |
| unity-gain frequency (MHz) | not published | 25.524 | 24.774 | 23.801 | not published |
| input noise at 1 kHz (nV/rtHz) | 412.60 | 412.60 | 419.15 | 419.08 | 0.000 |
| input noise at 1 MHz (nV/rtHz) | 31.566 | 31.566 | 31.826 | 31.929 | 0.000 |
| input noise at 10 MHz (nV/rtHz) | 24.146 | 24.146 | 24.233 | 24.387 | 0.000 |
| input noise from 10 Hz to 100 kHz (uV rms) | 41.922 | 41.924 | 42.558 | 42.566 | +0.005 |

### A: input noise by device at 1 kHz (nV/rtHz)

| row | published | lesson deck | wairn netlist | extracted | lesson deck against published (%) |
|---|---:|---:|---:|---:|---:|
| pair flicker | 394.00 | 393.97 | 399.48 | 399.47 | -0.007 |
| pair thermal | 19.970 | 19.975 | 19.794 | 19.800 | +0.024 |
| load flicker | 120.30 | 120.34 | 124.73 | 124.54 | +0.031 |
| load thermal | 10.680 | 10.677 | 11.110 | 11.096 | -0.025 |
| tail and bias | 5.2170 | 5.2166 | 5.0761 | 5.0496 | -0.008 |
| other sources | not published | 0.25366 | 0.19460 | 2.5923 | not published |
| total | 412.60 | 412.60 | 419.15 | 419.08 | -0.001 |

### A: input noise by device at 10 MHz (nV/rtHz)

| row | published | lesson deck | wairn netlist | extracted | lesson deck against published (%) |
|---|---:|---:|---:|---:|---:|
| pair flicker | 8.2310 | 8.2308 | 8.3459 | 8.3456 | -0.003 |
| pair thermal | 19.970 | 19.974 | 19.793 | 19.800 | +0.018 |
| load flicker | 1.2040 | 1.2038 | 1.2478 | 1.2465 | -0.013 |
| load thermal | 10.680 | 10.682 | 11.114 | 11.106 | +0.015 |
| tail and bias | 0.85600 | 0.85619 | 0.84515 | 1.1889 | +0.022 |
| other sources | not published | 0.25385 | 0.19275 | 2.5951 | not published |
| total | 24.150 | 24.146 | 24.233 | 24.387 | -0.016 |

## B: pair 20/2, load 8/1, tail 8/1

| figure | published | lesson deck | wairn netlist | lesson deck against published (%) |
|---|---:|---:|---:|---:|
| gain at 1 kHz | not published | 139.12 | 141.78 | not published |
| unity-gain frequency (MHz) | not published | 26.340 | 26.101 | not published |
| input noise at 1 kHz (nV/rtHz) | 229.50 | 229.46 | 230.12 | -0.018 |
| input noise at 1 MHz (nV/rtHz) | 25.050 | 25.055 | 25.322 | +0.021 |
| input noise at 10 MHz (nV/rtHz) | 22.730 | 22.726 | 23.019 | -0.016 |
| input noise from 10 Hz to 100 kHz (uV rms) | not published | 23.803 | 23.889 | not published |

### B: input noise by device at 1 kHz (nV/rtHz)

| row | published | lesson deck | wairn netlist | lesson deck against published (%) |
|---|---:|---:|---:|---:|
| pair flicker | not published | 196.12 | 195.76 | not published |
| pair thermal | not published | 19.769 | 20.002 | not published |
| load flicker | not published | 116.91 | 118.75 | not published |
| load thermal | not published | 10.342 | 10.544 | not published |
| tail and bias | not published | 4.7983 | 4.3128 | not published |
| other sources | not published | 0.24753 | 0.15601 | not published |
| total | not published | 229.46 | 230.12 | not published |

### B: input noise by device at 10 MHz (nV/rtHz)

| row | published | lesson deck | wairn netlist | lesson deck against published (%) |
|---|---:|---:|---:|---:|
| pair flicker | not published | 4.0959 | 4.0884 | not published |
| pair thermal | not published | 19.762 | 19.995 | not published |
| load flicker | not published | 1.1692 | 1.1877 | not published |
| load thermal | not published | 10.343 | 10.546 | not published |
| tail and bias | not published | 0.87727 | 0.84572 | not published |
| other sources | not published | 0.24730 | 0.15600 | not published |
| total | not published | 22.726 | 23.019 | not published |

## C: pair 20/2, load 8/2, tail 8/1

| figure | published | lesson deck | wairn netlist | lesson deck against published (%) |
|---|---:|---:|---:|---:|
| gain at 1 kHz | 160.90 | 160.91 | 155.79 | +0.006 |
| unity-gain frequency (MHz) | not published | 25.193 | 24.950 | not published |
| input noise at 1 kHz (nV/rtHz) | 209.60 | 209.61 | 209.40 | +0.005 |
| input noise at 1 MHz (nV/rtHz) | 24.250 | 24.251 | 24.472 | +0.006 |
| input noise at 10 MHz (nV/rtHz) | 22.140 | 22.138 | 22.382 | -0.011 |
| input noise from 10 Hz to 100 kHz (uV rms) | not published | 21.997 | 21.996 | not published |

### C: input noise by device at 1 kHz (nV/rtHz)

| row | published | lesson deck | wairn netlist | lesson deck against published (%) |
|---|---:|---:|---:|---:|
| pair flicker | not published | 195.17 | 194.85 | not published |
| pair thermal | not published | 19.749 | 19.984 | not published |
| load flicker | not published | 73.005 | 73.216 | not published |
| load thermal | not published | 8.7946 | 8.8991 | not published |
| tail and bias | not published | 6.9573 | 6.3701 | not published |
| other sources | not published | 0.22182 | 0.13056 | not published |
| total | not published | 209.61 | 209.40 | not published |

### C: input noise by device at 10 MHz (nV/rtHz)

| row | published | lesson deck | wairn netlist | lesson deck against published (%) |
|---|---:|---:|---:|---:|
| pair flicker | not published | 4.0761 | 4.0695 | not published |
| pair thermal | not published | 19.744 | 19.978 | not published |
| load flicker | not published | 0.73234 | 0.73452 | not published |
| load thermal | not published | 8.8233 | 8.9288 | not published |
| tail and bias | not published | 2.2809 | 2.2334 | not published |
| other sources | not published | 0.22202 | 0.13033 | not published |
| total | not published | 22.138 | 22.382 | not published |
