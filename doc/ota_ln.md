# ota_ln

The low-noise OTA is a five-transistor OTA on `sky130_fd_pr__nfet_01v8_lvt` and `sky130_fd_pr__pfet_01v8_lvt` devices at 1.2 V. An NMOS common-centroid pair drives a 1:1 PMOS mirror as its load, and an NMOS mirror copies the 20 uA that enters `nb` into the tail. The sizes come from `cells/ota_ln.toml`, which `wairn size ota_ln` writes, and `doc/sizing.md` gives the trade table they were chosen from and their figures at the corners and crossings on the generated netlist. The block is drawn whole by the assembly of `src/block/`, with the same floorplan and routes as `ota_ref` (`doc/blocks.rst`).

| part | primitive | devices | drawn as |
|---|---|---|---|
| `pair` | common-centroid pair | M1 and M2, 80/4 each | two rows of 4 fingers of 10/4 for each device, AABBAABB over BBAABBAA, one dummy at each row end on the tail strip |
| `load` | ratioed mirror 1:1 | M3 (diode) and M4, 9/2 each | one finger a unit, one dummy at each end |
| `tail` | ratioed mirror 1:1 | bias diode and tail, 7/0.35 each | one finger a unit, one dummy at each end |

Each pair device has an even finger count in each row, so every end dummy of the pair shares the tail strip and no dummy gate loads x or out.

Every row of the specification is measured at 27 C with both inputs at half the supply, and every binding row is met there. The input common-mode range is narrow. The pair's drains sit one VSG of the load below `vdd`, so a higher common mode pushes the pair toward triode and lowers the gain. The tail is already near the edge of saturation with the inputs at half the supply, so a lower common mode starves the tail and the pair's gm. At 1.14 V, moving both inputs together a few tens of millivolts from half the supply fails the gain row at sf_1v14 when they move up and the unity-gain-frequency row at fs_1v14 when they move down. The runs that show this moved both inputs together on the specification's bench with the extracted netlist, and they are not kept in the project. The block is therefore meant for a loop that holds its inputs at half the supply.

## Floorplan

![ota_ln as drawn](ota_ln.png)

The picture is drawn by `doc/render_layout.py` from `build/gds/ota_ln.gds` (`make picture`). The block measures 47.97 by 52.15 um (2501.6 um2). The load sits at the top in an n-well ring tied to `vdd`, turned so that its gate bar faces the channel below it. The pair and, below it, the tail sit in a p-tap ring tied to `vss`, and the pair's own p-tap ring lies inside that ring. `vss` is the only net that taps the substrate. Node x and `out` leave the load's two drains and run on two tracks of the channel between the rings, as mirror images about the block's axis, down to the pair's drains. The tail node runs on the channel between the pair and the tail. `inp` and `inn` leave the pair's gate straps at its two ends and run down to the bottom edge as mirror images, and `nb` runs from the bias diode to the bottom edge.

| port | layer | net |
|---|---|---|
| `inp` | met3 | gate of M1, labelled at the bottom edge |
| `inn` | met3 | gate of M2, labelled at the bottom edge |
| `out` | met2 | drains of M2 and M4, labelled on its channel track |
| `vdd` | met2 | the n-well ring and the load's sources and body, labelled on the ring's top side |
| `vss` | met2 | the p-tap rings and the tail's sources and body, labelled on the ring's bottom side |
| `nb` | met3 | gate and drain of the bias diode, labelled at the bottom edge |

The inner nets x and `tail` carry a text label on their channel tracks, which is neither a pin nor a port. The extracted netlist names them from the labels. signoff documents that a bench can probe an inner net under a layout fault only where the top cell labels it. No fault of this configuration breaks the match with the schematic, so that case has not been run.

`wairn check cells/ota_ln.toml` proves the geometry from the GDS. The n-well ring and both p-tap rings are closed loops with licon on every side, tied to their labels, around the gates placed inside them. The 8 gates of `inp` and the 8 of `inn` have their centroids at the same point, (23.985, 23.645) um, and the 4 dummies have gate, source and drain on one net.

## Node capacitance

`wairn balance cells/ota_ln.toml` reads the capacitance of x and `out` at 1 MHz with every other net held at its bias. `make test-drain-capacitance` reads the generated netlist the same way and holds both against a hand estimate from the model parameters, the drawn diffusion and the wiring traced in the GDS (README, The drain balance). On the tree of commit 675169f:

| node | extracted (fF) | generated (fF) | added by the layout (fF) | hand junctions and wiring (fF) |
|---|---|---|---|---|
| x | 190.30 | 146.33 | 43.97 | 42.47 |
| `out` | 76.77 | 35.00 | 41.77 | 41.09 |

The extracted netlist loses 7.6% of the unity-gain frequency at fs_1v14, the corner where that frequency is lowest (22.18 MHz generated, 20.50 MHz extracted). Added to the generated netlist as capacitors to `vss`, the 41.77 fF of `out` alone takes it to 21.33 MHz and the 43.97 fF of x alone to 21.29 MHz, and both together to 20.52 MHz, within 0.1% of the extracted figure. These four runs of the ac deck at fs_1v14 were made once for this document and are not kept as a script. The drop is therefore the drain junctions and wiring of the two nodes, about half from the capacitance added to the 1 pF on `out` and half from the mirror pole at x. Its margin on the 15 MHz row is 36.6%, and the layout was not changed for it.

## Sign-off

`signoff/ota_ln.toml` holds the block to the kit's DRC decks in KLayout and Magic, LVS against the generated netlist with its pins and device sizes, extraction with wire resistance and LEF, and to every row of the locked specification on the extracted netlist at the eleven corners. The README gives its benches, their known answers and its faults (Sign-off of the low-noise OTA). `signoff run signoff/ota_ln.toml` on the tree of commit 675169f passed DRC, LVS, extraction and LEF, met every binding row at every corner and ended SIGNOFF OPEN. Its one open item is the fault `ota_ln_pair_eighth`, listed in `signoff/pending`.

| fault | result |
|---|---|
| `ota_ln_pair_eighth` | survives, at most 68.88 nV/rtHz at 1 kHz (sf_1v14) against 150 nV/rtHz |
| `ota_ln_pair_eighth_gain` | caught, 36.97 dB at sf_1v14 |
| `ota_ln_tail_doubled` | caught, 52.91 uA at sf_1v26 |
| `ota_ln_ring_edge_deleted` | caught, `fail ota_ln: ring vdd: closed` |
| `ota_ln_pair_rows_abab` | caught, `fail ota_ln: pair inp inn: centroid`, the centroids 4.28 um apart in x |

The eighth pair survives the 1 kHz row because the load carries most of the 1 kHz noise. The gain row catches the same patch, and the design is not made weaker to catch it on the noise row.

## Rows at every corner

The tables below were written by `doc/corner_table.py` (`make corner-table`) from the values of the run above and of `signoff sim signoff/ota_ln.toml op ac noise offset area --schematic` on the same tree, which runs the same benches on the generated netlist. The margin is the share of the limit by which the extracted figure clears it, negative where it misses.

### noise_1k

Input-referred noise density at 1 kHz, at most 150 nV/rtHz.

| corner | schematic | extracted | margin |
|---|---|---|---|
| tt_1v20 | 46.54 | 46.58 | 68.9% |
| tt_1v14 | 46.79 | 46.86 | 68.8% |
| tt_1v26 | 46.42 | 46.45 | 69.0% |
| ss_1v14 | 49.05 | 49.15 | 67.2% |
| ss_1v26 | 48.39 | 48.43 | 67.7% |
| ff_1v14 | 44.64 | 44.68 | 70.2% |
| ff_1v26 | 44.43 | 44.46 | 70.4% |
| sf_1v14 | 49.66 | 49.71 | 66.9% |
| sf_1v26 | 49.20 | 49.22 | 67.2% |
| fs_1v14 | 44.11 | 44.21 | 70.5% |
| fs_1v26 | 43.44 | 43.47 | 71.0% |

### noise_1m

Input-referred noise density at 1 MHz, at most 25 nV/rtHz.

| corner | schematic | extracted | margin |
|---|---|---|---|
| tt_1v20 | 19.21 | 19.30 | 22.8% |
| tt_1v14 | 19.58 | 19.70 | 21.2% |
| tt_1v26 | 18.97 | 19.05 | 23.8% |
| ss_1v14 | 20.09 | 20.24 | 19.0% |
| ss_1v26 | 19.23 | 19.32 | 22.7% |
| ff_1v14 | 19.19 | 19.28 | 22.9% |
| ff_1v26 | 18.72 | 18.79 | 24.8% |
| sf_1v14 | 19.22 | 19.32 | 22.7% |
| sf_1v26 | 18.78 | 18.86 | 24.6% |
| fs_1v14 | 20.09 | 20.24 | 19.1% |
| fs_1v26 | 19.13 | 19.21 | 23.1% |

### noise_rms

Input-referred rms noise from 10 Hz to 100 kHz, at most 25 uV.

| corner | schematic | extracted | margin |
|---|---|---|---|
| tt_1v20 | 7.372 | 7.396 | 70.4% |
| tt_1v14 | 7.476 | 7.508 | 70.0% |
| tt_1v26 | 7.309 | 7.330 | 70.7% |
| ss_1v14 | 7.731 | 7.771 | 68.9% |
| ss_1v26 | 7.489 | 7.513 | 69.9% |
| ff_1v14 | 7.254 | 7.280 | 70.9% |
| ff_1v26 | 7.131 | 7.151 | 71.4% |
| sf_1v14 | 7.565 | 7.592 | 69.6% |
| sf_1v26 | 7.436 | 7.456 | 70.2% |
| fs_1v14 | 7.441 | 7.484 | 70.1% |
| fs_1v26 | 7.171 | 7.194 | 71.2% |

### gain

DC gain into 1 pF, read at 10 Hz, at least 40 dB.

| corner | schematic | extracted | margin |
|---|---|---|---|
| tt_1v20 | 41.70 | 41.68 | 4.2% |
| tt_1v14 | 41.45 | 41.43 | 3.6% |
| tt_1v26 | 41.90 | 41.89 | 4.7% |
| ss_1v14 | 41.44 | 41.42 | 3.6% |
| ss_1v26 | 41.88 | 41.87 | 4.7% |
| ff_1v14 | 41.41 | 41.38 | 3.5% |
| ff_1v26 | 41.90 | 41.88 | 4.7% |
| sf_1v14 | 41.30 | 41.28 | 3.2% |
| sf_1v26 | 41.77 | 41.76 | 4.4% |
| fs_1v14 | 41.47 | 41.45 | 3.6% |
| fs_1v26 | 41.98 | 41.96 | 4.9% |

### ugf

Unity-gain frequency into 1 pF, at least 15 MHz.

| corner | schematic | extracted | margin |
|---|---|---|---|
| tt_1v20 | 25.38 | 23.73 | 58.2% |
| tt_1v14 | 24.15 | 22.50 | 50.0% |
| tt_1v26 | 26.20 | 24.53 | 63.6% |
| ss_1v14 | 22.84 | 21.18 | 41.2% |
| ss_1v26 | 25.68 | 23.97 | 59.8% |
| ff_1v14 | 24.99 | 23.38 | 55.9% |
| ff_1v26 | 26.56 | 24.93 | 66.2% |
| sf_1v14 | 23.17 | 21.82 | 45.4% |
| sf_1v26 | 26.49 | 24.92 | 66.1% |
| fs_1v14 | 22.18 | 20.50 | 36.6% |
| fs_1v26 | 24.93 | 23.23 | 54.9% |

### supply

Current out of the supply, the 20 uA reference included, at most 40 uA.

| corner | schematic | extracted | margin |
|---|---|---|---|
| tt_1v20 | 35.95 | 35.87 | 10.3% |
| tt_1v14 | 35.18 | 35.06 | 12.4% |
| tt_1v26 | 36.47 | 36.42 | 9.0% |
| ss_1v14 | 34.36 | 34.20 | 14.5% |
| ss_1v26 | 36.07 | 36.01 | 10.0% |
| ff_1v14 | 35.80 | 35.71 | 10.7% |
| ff_1v26 | 36.82 | 36.78 | 8.1% |
| sf_1v14 | 36.02 | 35.94 | 10.2% |
| sf_1v26 | 37.00 | 36.95 | 7.6% |
| fs_1v14 | 34.03 | 33.86 | 15.4% |
| fs_1v26 | 35.87 | 35.79 | 10.5% |

### Stretch rows

| row | limit | where | schematic | extracted | margin |
|---|---|---|---|---|---|
| offset | at most 2 mV | tt_1v20, sigma of 40 samples | 1.399 | 0.9631 | 51.8% |
| gate_area | at most 500 um2 | every corner | 680.9 | 680.9 | -36.2%, missed |

The gate area of 680.9 um2 misses the 500 um2 stretch row. It is the least gate area of the sizing's simulated points that holds every binding row with the budget's margins at the hot crossing (`doc/sizing.md`), and it stays in `signoff/pending`. The offset sigma parts between the two netlists because the same seeds fall on differently numbered devices, and with 40 samples a sigma is known to about 11%.
