# wairn

wairn draws analog blocks on SKY130 from typed primitives. Each primitive is a parameter struct that writes a cell's SPICE subcircuit, GDS and LEF from the same numbers, so the netlist and the layout cannot drift apart. Release 0.1 holds the primitives and the 1.8 V reference OTA. This tree has the MOS finger array, the guard ring, the common-centroid pair, the ratioed mirror, the MIM array, the block assembly with the reference OTA's layout, the geometry checker, the drain-balance measurement and the comparison of the reference OTA with its published noise figures. Release 0.2 holds the noise study (the hand formulas, the fit of each transistor's noise and the operating-point tables), the sizing of the low-noise OTA and its layout, drawn whole from the cell file that the sizing writes and signed off on its extracted netlist (`doc/ota_ln.md`). Its LEF for the digital flow, Verilog-A model and datasheet are not built yet.

## Setting up and running

On a fresh machine with the tools below, two commands build and test the project:

```
make
make check
```

`make` builds `target/release/wairn` and writes every cell's views into `build/` (`build/gds/NAME.gds`, `build/spice/NAME.spice`, `build/lef/NAME.lef`). `make check` is the test command. It runs the unit tests, `wairn check` on every cell (`make check-geometry`), the drain balance of every listed pair and mirror (`make balance`), the known answers of the benches (`make test-benches`), the comparison of OTA-A with its published figures (`make reference`), a new noise fit compared with the committed one (`make fit`), new operating-point tables compared with the committed ones (`make table`), a new sizing of the low-noise OTA compared with the committed cell file and document (`make size`) and then every `signoff run signoff/NAME.toml`, keeping each run's output and duration in `build/logs/`. `.ci/run` installs what it can, runs both commands and fails unless every sign-off run ends SIGNOFF PASS or SIGNOFF OPEN.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds one row, with its reason, for each item of the plan that is not built or not met yet.

## Tools

| tool | used for |
|---|---|
| Rust and cargo (edition 2021) | the crate and the `wairn` command |
| GNU make, bash, git, rsync, patch | the build and CI |
| `signoff` | DRC, LVS, extraction, LEF and specification checks of the built views, and the comparison with the locked specification |
| Magic 8.3, netgen, KLayout, ngspice 45 | run by `signoff`, and ngspice also by `wairn balance`, `wairn reference`, `wairn fit`, `wairn table`, `wairn size` and `make test-benches` |
| `$PDK_ROOT/sky130A` | every process file |

The crate uses `gds21` 0.2.0 and `lef21` 0.2.0 from crates.io, both full releases. lef21 0.2.0 writes a semicolon after `MACRO name`, which its own reader refuses, so the LEF writer drops it.

## Cell files

A cell is one TOML file whose file name is the cell name. It holds a `[mos]` table for a finger array, a `[ring]` table for a guard ring, or both for an array drawn inside a ring, a `[pair]` table for a common-centroid pair, a `[mirror]` table for a ratioed mirror, a `[mim]` table for a MIM array and an `[ota]` table for a five-transistor OTA. A `[pair]`, `[mirror]`, `[mim]` or `[ota]` table stands alone in its file. `cells/` holds the block cells, `cells/ota_ref.toml` and `cells/ota_ln.toml`, which `wairn size ota_ln` writes. The finger-array sweep is in `tests/cases/mos/`, written by `tests/cases/mos/sweep.sh`. It holds both LVT devices at an L of 0.35 um and the native device at 0.5 um, each at W of 0.42 um and 2 um with 1 to 8 fingers. For each device it also holds the ends of every range (W of 100 um with 1 finger and with 2 fingers and 4 dummies, the longest L with 1 finger, 64 fingers with 4 dummies at 0.42 um, and 3 fingers at 5 nm above the least W and L) and one cell for each way the body tap is drawn (W of 20 um, W of 28 um with 64 fingers and 4 dummies, and for the LVT devices a column beside every gate at W 28 um and L 15 um). The native device's least L is 0.5 um, so its odd size has an L of 0.505 um. The standard-threshold devices are swept at an L of 1 um and W of 0.42 um and 5 um with 1, 2 and 4 fingers. They have the range ends and tap cells of the LVT devices, also at an L of 1 um, except that the longest L is 20 um, the odd size has W 0.425 um and L 0.155 um, and the column beside every gate has W 28 um and L 15 um.

```
[mos]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 0.42
l = 0.35
fingers = 3
dummies = 1
```

| field | meaning | allowed |
|---|---|---|
| `device` | model name | `sky130_fd_pr__nfet_01v8_lvt`, `sky130_fd_pr__pfet_01v8_lvt`, the standard-threshold `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8`, and the native `sky130_fd_pr__nfet_03v3_nvt` with an L of 0.5 to 0.9 |
| `w` | width of one finger, um | 0.42 to 100, on the 5 nm grid |
| `l` | gate length, um | 0.35 to 100 for the LVT devices and 0.15 to 20 for the standard-threshold devices, on the 5 nm grid |
| `fingers` | active fingers | 1 to 64 |
| `dummies` | dummy fingers at each end | 0 to 4 |

The ring sweep (both kinds, inner boxes of 2 x 2, 5 x 3 and 20 x 10 um at ring widths of 0.5 and 1 um, the ends of each range and one odd size, three arrays of 4 fingers of 2 um in rings, each also in the least inner box that `wairn build` accepts for it, and two arrays of 4 fingers of 20 um in rings) is in `tests/cases/ring/`, written by `tests/cases/ring/sweep.sh`.

```
[ring]
kind = "ptap"
inner_width = 5.0
inner_height = 3.0
width = 0.5
```

| field | meaning | allowed |
|---|---|---|
| `kind` | `ptap` (p+ tap in the substrate) or `nwell` (n+ tap in an n-well annulus) | `ptap`, `nwell` |
| `inner_width`, `inner_height` | the hole of the tap annulus, um | 2 to 200, on the 5 nm grid |
| `width` | width of the tap annulus, um | 0.5 to 5, on the 5 nm grid |

The pair sweep (both LVT devices at an L of 0.35 um, W of 0.42 um and 2 um, 1 to 8 fingers of each device in each row, one dummy at each end, and for each device the least and the most that `wairn build` accepts and one odd size) is in `tests/cases/pair/`, written by `tests/cases/pair/sweep.sh`. It also holds the standard-threshold NMOS pair at an L of 1 um and W of 0.42 um and 5 um with 1, 2 and 4 fingers of each device in each row and one dummy at each end. For both standard-threshold devices it holds the least pair (W 0.42 um, L 0.15 um, one finger, no dummy), the most (W 10 um, L 4 um, 8 fingers, 4 dummies) and an odd size (W 0.425 um, L 0.155 um, 3 fingers). The cells whose names end in `_own` draw their end dummies on a diffusion of their own: the NMOS LVT, PMOS LVT and NMOS standard-threshold pairs at W 0.42 um with 1 and 2 fingers and at W 2 um with 3 and 6 fingers, the most of each of the three, and the standard-threshold odd size.

```
[pair]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 2.0
l = 0.35
fingers = 3
dummies = 1
```

| field | meaning | allowed |
|---|---|---|
| `device` | model name | `sky130_fd_pr__nfet_01v8_lvt`, `sky130_fd_pr__pfet_01v8_lvt`, `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` |
| `w` | width of one finger, um | 0.42 to 10, on the 5 nm grid |
| `l` | gate length, um | 0.35 to 4 for the LVT devices and 0.15 to 4 for the standard-threshold devices, on the 5 nm grid |
| `fingers` | fingers of each device in each row | 1 to 8 |
| `dummies` | dummy fingers at each end of each row | 0 to 4 |
| `dummy_diffusion` | where the end dummies stand | `shared` (the default) or `own` |

The mirror sweep (both LVT devices at an L of 0.35 um and W of 0.42 um and 2 um, ratios of 1:1, 1:2 and 1:4 with 1 to 8 fingers a unit and one dummy at each end, and for each device the smallest and the largest mirror accepted and one odd size) is in `tests/cases/mirror/`, written by `tests/cases/mirror/sweep.sh`. It also holds both standard-threshold devices at an L of 1 um and W of 0.42 um and 5 um, at 1:1 with 1, 2 and 4 fingers a unit and one dummy at each end, and the unit of the reference OTA (W 4 um, L 1 um, 1:1, 2 fingers, one dummy). Their smallest, largest and odd mirrors are those of the LVT devices with an L of 0.15 um and 0.155 um in place of 0.35 um and 0.355 um.

```
[mirror]
device = "sky130_fd_pr__nfet_01v8_lvt"
w = 0.42
l = 0.35
ratio = [1, 4]
fingers = 3
dummies = 1
```

| field | meaning | allowed |
|---|---|---|
| `device` | model name | `sky130_fd_pr__nfet_01v8_lvt`, `sky130_fd_pr__pfet_01v8_lvt`, `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` |
| `w` | width of one finger, um | 0.42 to 10, on the 5 nm grid |
| `l` | gate length, um | 0.35 to 4 for the LVT devices and 0.15 to 4 for the standard-threshold devices, on the 5 nm grid |
| `ratio` | units of the input and of the output | 1 to 4 input units, 1 to 8 output units |
| `fingers` | fingers in one unit | 1 to 8 |
| `dummies` | dummy fingers at each end of the row | 0 to 4 |

The MIM sweep is in `tests/cases/mim/`, written by `tests/cases/mim/sweep.sh`. It holds units of 5 x 5 um and 10 x 10 um in arrays of 1 x 1, 1 x 2, 2 x 2 and 2 x 4, a 4 x 4 array of 10 x 10 um units in a dummy ring, and the ends of the ranges. These are the narrowest square unit of a single-unit array (4.23 um), the narrowest unit at the longest side (3.365 x 30 um), the shortest side at the widest unit (30 x 2 um), the largest unit (30 x 30 um), the narrowest square unit of a single unit in a dummy ring (7.475 um) and the most units (16 x 16 units of 4.135 um in a dummy ring).

```
[mim]
w = 10
l = 10
rows = 4
columns = 4
dummy_ring = true
```

| field | meaning | allowed |
|---|---|---|
| `w`, `l` | sides of one unit along x and y, um | 2 to 30, on the 5 nm grid, and within the coupling budget of the array |
| `rows`, `columns` | active units | 1 to 16 each |
| `dummy_ring` | a ring of dummy units around the active ones | `true`, `false` |

The `[ota]` table describes a five-transistor OTA. It serves the reference OTA (`cells/ota_ref.toml`, standard-threshold devices at 1.8 V) and the low-noise OTA (`cells/ota_ln.toml`, LVT devices at 1.2 V). It has one sub-table for each primitive (`[ota.pair]`, `[ota.load]` and `[ota.tail]`), each with the fields and ranges of that primitive's own table. The pair and the tail must be NMOS and the load PMOS and 1:1, while the tail takes any ratio that the mirror accepts. The pair's `dummy_diffusion` choice applies in `[ota.pair]` as well. The block must assemble. Wires jog where no straight one fits, and `wairn build` refuses the rare plan that still cannot be routed, naming the net, the port and the table whose finger count or width to change (`tests/cases/bad/ota_unroutable.toml`, a pair of one 0.5 um finger under a tail of 28 fingers). The block's ports are `inp`, `inn`, `out`, `vdd`, `vss` and `nb`, each labelled in the top cell by a pin shape and a text on met2 or met3. The inner nets `x` (the drain of the pair's device A and the load's diode) and `tail` (the pair's common source) carry a text alone on their met2 channel tracks, and are neither pins of the LEF nor ports of the subcircuit. The text names them in the extracted netlist from the layout itself, because signoff lets a bench probe an inner net under a layout fault only where the top cell labels it, and the op bench of `ota_ln` reads both. The reference OTA's sweep is in `tests/cases/ota_ref/`, written by `tests/cases/ota_ref/sweep.sh`. Beside the lesson's sizings and the range ends it holds 22 sizings a designer might pick, odd and round, 13 on the LVT devices and 9 on the standard-threshold ones, each of which needs a jog somewhere, the reference with a load of four fingers a unit, and a pair of 70/2 in seven fingers a row with shared and with own-diffusion dummies. `doc/blocks.rst` describes the assembly, the floorplan, the ports and the sweep.

```
[ota.pair]
device = "sky130_fd_pr__nfet_01v8"
w = 5.0
l = 1.0
fingers = 1
dummies = 1

[ota.load]
device = "sky130_fd_pr__pfet_01v8"
w = 4.0
l = 1.0
ratio = [1, 1]
fingers = 2
dummies = 1

[ota.tail]
device = "sky130_fd_pr__nfet_01v8"
w = 4.0
l = 1.0
ratio = [1, 1]
fingers = 2
dummies = 1
```

A file that fails to parse, or a field outside its range, stops `wairn build` with a message giving the file and the field (for example `tests/cases/bad/narrow.toml: mos.w: 0.415 um is narrower than 0.42 um, the smallest finger with a model`), and the cell's views are removed from `build/`.

## The MOS finger array

The array is one diffusion row along x with the gates along y. Source and drain strips alternate, starting with a source. The gates are joined by a poly strap above the row, contacted to li1 and met1. A gate shorter than 0.33 um cannot enclose its contact by 0.08 um in x, so the strap then reaches 0.05 um past the end contacts and encloses every contact by 0.08 um in y, and the tie contacts of the dummies share a poly bar with the same enclosures. Drains are joined on met2 and sources on a met1 bus below the row. A body tap row lies below the source bus, p-tap for the NMOS and n-tap in the device's own n-well for the PMOS, so no well is left floating.

| port | layer | net |
|---|---|---|
| `d` | met2 | drains |
| `g` | met1 | gates |
| `s` | met1 | sources |
| `b` | met1 | body tap |

The native device has a thick (3.3 V) gate oxide. Its diffusion carries nsdm, lvtn, lvid and hvntm, and one hvi shape covers both the diffusion and the tap row, so the tap is a thick-oxide tap at least 0.37 um from the diffusion. Its sizes are those of the kit's continuous models (`libs.tech/combined`), which bin it from 0.5 to 0.908 um in L and from 0.42 to 101 um in W. The older models under `libs.tech/ngspice` hold it at nine single sizes only, and ngspice finds no model there for most of the sweep (W of 2 um among them).

No diffusion lies more than 14.5 um from a tap contact, inside the 15 um of the latch-up rules LU.2 and LU.3. The tap follows the width in three ways.

| W of an NMOS array (um) | W of a PMOS array (um) | body tap |
|---|---|---|
| up to 13.675 | up to 13.63 | the tap row below the source bus |
| up to 27.5 | up to 27.41 | a tap ring, with a second row above the gate strap and a column at each end of the row |
| above 27.5 | above 27.41 | the ring, with tap columns that break the row into diffusions no more than 14.5 um from a column |

The columns inside the ring rise from the bottom row and stop below the gate strap, which passes over them. The gates are shared out as evenly as the count allows, so a gate longer than about 14 um has a diffusion to itself. The row's dummies stay at its two ends, and none is added beside an inner column. A strip of dummies that a column parts from the active strips gets its own contacts to the source or drain bus. Where the tap rings the row, `wairn check` judges that ring as it judges a guard ring. The third way costs area, since each column takes 0.87 um of row (1.07 um for the native device).

Each end dummy takes the net of the strip it shares on its gate, source and drain. It is then a shorted device, which LVS drops, and the schematic holds one transistor per active finger and no dummies. With an odd finger count the row ends on a drain strip, and the dummy at that end is tied to the drain.

## The guard ring

The ring is a closed tap annulus around its inner box, drawn as four strips. The bottom and top strips span the full width and the left and right strips lie between them. Licon runs along every strip, and li1 and met1 cover the annulus with mcon along it. A `ptap` ring is p+ tap in the substrate. An `nwell` ring is n+ tap in an n-well annulus that overlaps the tap by 0.18 um on each side, so a ring narrower than 0.5 um would leave the well under its 0.84 um width. The ring's one port is `tie`, labelled on the met1 of the bottom strip. Its schematic is an empty subcircuit with that port. signoff's LVS fails every cell whose schematic holds no device, so the bare rings stand in `signoff/pending` under a `tool:` row, and the checker's `tie` rule stands in for their LVS. The rings drawn around arrays pass LVS.

A file with both tables draws the array centred in the ring as one cell, with the ports `d`, `g`, `s` and `b`. A `ptap` ring holds NMOS arrays and an `nwell` ring holds PMOS arrays. Around a PMOS array the n-well fills the ring, so the array's own well merges with it. Everything the array draws, implants and wells included, must clear the tap's inner edge by 0.505 um, which keeps the ring's implant 0.38 um from the array's, and a smaller inner box is refused with the size the array needs. The array keeps its own body tap row, which a 1 um met1 strap joins to the bottom of the ring, and `b` is labelled on the ring.

## The common-centroid pair

The pair is two diffusion rows inside one guard ring. The second row is the first turned by 180 degrees about the centre of the cell, each finger keeping its device, so the A and B gate centroids coincide for any finger count. Strips alternate between the tail `s` and a drain, so the two fingers beside a drain strip belong to one device. With an even count of fingers per device a row runs in twos from tail to tail (AABB, AABBAABB). With an odd count it runs from A's drain to B's (AB, ABBAAB), and the second row from B's drain to A's. Each end dummy takes the net of the strip it shares, so each drain carries the same number of dummies (none at an even count, and twice the dummies per end at an odd count) and LVS drops them all.

A's gates are contacted on the outer side of each row and B's on the side facing the other row. On a gate shorter than 0.33 um each contact gets a poly head that encloses it by 0.05 um in x and 0.08 um in y, and the heads of neighbouring gates on one net are joined, because the gap between them would be under the poly space. The drains and the tail are joined on three met2 buses over each row, which run the full width of the cell, and met1 straps at both ends join the buses of the two rows and the two `ga` bars. The ring is a `ptap` ring around the NMOS pair and an `nwell` ring filled with n-well around the PMOS pair, 0.5 um wide and 0.505 um clear of everything inside.

With `dummy_diffusion = "own"` each row's diffusion ends on its end strips, and its end dummies stand on a diffusion island of their own 0.27 um beyond each end. Every gate and strip of an island is on `b`, joined by an li1 bar under the end straps to the ring. No dummy gate then loads a drain or the tail, which matters at an odd finger count, where shared dummies sit on `da` and `db`. The table gives the drain capacitance that `wairn balance` read on the extracted netlists of the change that added the choice. One dummy at L 0.35 um fits under the end straps, so the cell keeps its size, while at L 1 um (standard threshold, W 0.42 um, one finger) the cell grows from 8.32 to 9.04 um wide and the most pair (4 dummies at L 4 um) from 105.63 to 106.75 um. Every `_own` cell meets the 2% balance.

| pair | `da` shared (fF) | `da` own (fF) |
|---|---|---|
| NMOS LVT, W 0.42 um, 1 finger | 5.655 | 3.711 |
| NMOS LVT, W 0.42 um, 2 fingers | 4.557 | 4.610 |
| NMOS LVT, W 2 um, 3 fingers | 20.580 | 13.127 |
| NMOS LVT, W 2 um, 6 fingers | 21.439 | 21.546 |
| PMOS LVT, W 2 um, 3 fingers | 19.199 | 10.725 |
| NMOS standard threshold, W 0.42 um, 1 finger | 7.836 | 4.268 |

Of the 7.45 fF that the islands save on `da` of the W 2 um pair with 3 fingers, about 3.1 fF is an artefact of extraction. Magic gives a shorted dummy the whole diffusion of its node as source area (`as=3.38` on one dummy of `da`, where the drawn share is about 0.57 um2), so the extracted drains of an odd shared pair read high. `tests/dummy_cost.sh` (`make test-dummy-cost`) holds the saving of the W 2 um pair against a hand estimate of the dummies' gate, gate-edge and strip capacitance from the kit's model parameters plus that repeated area, within 30%. The same estimate for the W 0.42 um pair is a listed miss, because it leaves out the wiring, which puts 0.73 fF more on `da` of the shared cell.

| port | layer | net |
|---|---|---|
| `da`, `db` | met2 | drains of A and B |
| `ga` | met1 | gates of A, along the outer side of each row |
| `gb` | met1 | gates of B, between the rows |
| `s` | met2 | the tail |
| `b` | met1 | body, on the ring |

## The ratioed mirror

The mirror is one diffusion row of equal fingers, drawn like the finger array. The input side has `ratio[0]` times `fingers` fingers and the output side `ratio[1]` times `fingers`. Every gate is on `in`, and the input drains rise on met1 to the gate bar above the row, which makes the input diode connected. The output drains are joined on met2 and the sources on the met1 bus below the row, and the body tap row is that of the finger array.

| port | layer | net |
|---|---|---|
| `in` | met1 | gates and input drains |
| `out` | met2 | output drains |
| `s` | met1 | sources |
| `b` | met1 | body tap |

Source and drain strips alternate, so the two fingers beside a drain strip are on one side. The input pairs are spread evenly among the output pairs and mirrored about the row centre, and the two gate centroids coincide when both sides have an even finger count, except at 1:1 with 2 or 6 fingers a unit. A side with an odd count keeps one finger on an end drain strip, the input at the left end and the output at the right, and the centroids are then as close as such a row allows. A single input finger is therefore at the row end, 1, 1.5 and 2.5 gate pitches from the output centroid at 1:1, 1:2 and 1:4.

A row whose two counts are even ends on the source at both ends, and its end dummies share the source strips. A row that ends on a drain (the input drain at the left, the output drain at the right, or both) has the dummies of that end drawn on a diffusion of their own, 0.27 um away, with every terminal on `s`. Sharing the drain strip would balance the dummy count but not the load, because a dummy tied to `in` sits beside the gate wiring: `make balance` on an earlier build of the generator, whose dummies shared the drain strips, read 0.72 fF of dummy load on `in` and 0.64 fF on `out` for the 1:1 NMOS mirror of one 0.42 um finger a unit, a difference of 6.5% of the output's capacitance, and 15 of the 102 mirrors missed 2%. The schematic holds one transistor per active finger.

## The MIM array

The array is a grid of `sky130_fd_pr__cap_mim_m3_1` units on one met3 bottom plate, 0.84 um apart and 0.5 um inside the plate's edge. Each unit's top plate (capm) is reached by one column of via3 cuts at its centre, 0.4 um apart, under a met4 strap 0.33 um wide. One strap runs up each column of units and over the plate's top edge to a 1 um met4 bus, which joins the straps 0.5 um beyond the plate. The schematic holds one capacitor per active unit, top plate first, and no dummies.

| port | layer | net |
|---|---|---|
| `top` | met4 | the bus and the straps |
| `bot` | met3 | the plate, labelled along its bottom margin |

A dummy ring surrounds the active units with one row and one column of dummy units on each side. Each dummy's top plate is reached by its own column of via3 at its left edge, and its strap drops through a via3 to the plate just below the unit, so the dummy is a shorted capacitor that LVS drops. The straps of the active columns cross the top row of dummies on their way to the bus.

The model of the kit's combined library, which ngspice and signoff simulate, gives a unit 2 fF/um2 over its sides each grown by 0.15 um, with no perimeter term, so a 10 x 10 um unit is 206.0 fF. The model file of the device itself instead shrinks each side by 25 nm and adds 0.19 fF/um of perimeter, 206.6 fF for the same unit. The two agree within 0.3% at 10 um but part by 0.7% at 30 x 2 um. `wairn build` prints each array's capacitance from the combined library's model.

Magic's extraction lets met4 couple to the met3 plate as though the capacitor were not between them (84.03 aF/um2 of area and 70.52 aF/um along each edge), and it couples met4 beyond the plate to the substrate (8.42 aF/um2 and 36.68 aF/um). The bench holds the substrate and `bot` at ground, so all of it adds to the capacitance between the plates, about 0.17 fF for each um of strap over the plate. A met4 plate over every unit would add 4.2% of the capacitor's 2 fF/um2 on its own, which is why each unit has a narrow strap instead.

The parameter check draws the array, estimates what its top-plate met4 adds from those four figures, and refuses an array whose estimate exceeds 2.5% of the model's capacitance, half the 5% of the `mim_cap` row. Its message names the narrowest unit that the array allows at its `l`, and `wairn build` prints the estimate of every array it draws. The budget sets the smallest unit at 4.23 um square for one unit, 4.135 um for 16 x 16 units in a ring and 7.475 um for one unit in a ring, whose strap also crosses a dummy row. The sides must also lie between 2 and 30 um, the range of the kit's device generator for the capacitor in Magic.

For every array but the largest the estimate runs below the extracted figure, by up to 0.45 of a point, because it leaves out the fringe of the bus beyond the straps and the coupling of the straps to the dummies' met4. For the 16 x 16 array it runs 0.07 of a point above. The table compares it with `cap_error_pct` of the mim bench, which is the whole of what extraction adds, for the swept arrays in `signoff run signoff/primitives.toml` at tt_1v20 for this change. The figure is the same at ss_1v14 and ff_1v26, because the kit's capacitor and Magic's parasitics do not change with the process corner.

| cell | units, array | Cnominal (fF) | estimate | `cap_error_pct` |
|---|---|---|---|---|
| `mim_w5p00_1x1` | 5 x 5 um, 1 x 1 | 53.0 | 2.06% | 2.35% |
| `mim_w5p00_1x2` | 5 x 5 um, 1 x 2 | 106.1 | 2.41% | 2.63% |
| `mim_w5p00_2x2` | 5 x 5 um, 2 x 2 | 212.2 | 2.13% | 2.31% |
| `mim_w5p00_2x4` | 5 x 5 um, 2 x 4 | 424.4 | 2.22% | 2.31% |
| `mim_w10p00_1x1` | 10 x 10 um, 1 x 1 | 206.0 | 0.93% | 1.06% |
| `mim_w10p00_1x2` | 10 x 10 um, 1 x 2 | 412.1 | 1.12% | 1.32% |
| `mim_w10p00_2x2` | 10 x 10 um, 2 x 2 | 824.2 | 1.00% | 1.17% |
| `mim_w10p00_2x4` | 10 x 10 um, 2 x 4 | 1648.4 | 1.05% | 1.23% |
| `mim_w10p00_4x4_ring` | 10 x 10 um, 4 x 4 in a ring | 3296.7 | 1.19% | 1.37% |
| `mim_w4p23_1x1` | 4.23 x 4.23 um, 1 x 1 | 38.4 | 2.50% | 2.84% |
| `mim_w3p365_l30p00_1x1` | 3.365 x 30 um, 1 x 1 | 212.0 | 2.50% | 2.95% |
| `mim_w30p00_l2p00_1x1` | 30 x 2 um, 1 x 1 | 129.6 | 0.44% | 0.46% |
| `mim_w30p00_1x1` | 30 x 30 um, 1 x 1 | 1818.0 | 0.29% | 0.33% |
| `mim_w7p475_1x1_ring` | 7.475 x 7.475 um, 1 x 1 in a ring | 116.3 | 2.50% | 2.85% |
| `mim_w4p135_16x16_ring` | 4.135 x 4.135 um, 16 x 16 in a ring | 9400.9 | 2.50% | 2.43% |

## The geometry checker

`wairn check [--gds DIR] FILE...` reads each cell's built GDS (`build/gds/NAME.gds` by default) and proves its rings and its common-centroid pairs from the layout alone. A folder argument stands for every cell file in it. The parameters only tell how many rings the cell must hold, the label each must reach, its inner box and how many gates (poly over diffusion, dummies included) must lie inside, and for each pair the labels of its two devices and how many gates and dummies it places. For each ring and each pair it prints a `pass` or `fail` line naming the cell, the ring's tie or the pair's labels, and the rule (for example `pass NAME: pair ga gb: centroid: ...`). It exits non-zero on any failure, an unreadable file or a missing layout. The last line counts the cells, the rings and pairs they place, and the failed lines (`wairn check: N cells, R rings, P pairs, F failed`).

| rule | a ring passes when |
|---|---|
| `closed` | its merged tap is one piece with exactly one hole, and the layout holds as many rings as the parameters place |
| `licon` | each of its four sides holds at least one licon lying wholly on tap |
| `tie` | its tap reaches the label of its tie through licon, li1, mcon and the metals and vias up to met4, and no other port's label |
| `inside` | its hole holds the inner box, and exactly the gates that the parameters place inside it lie wholly in the hole |

A pair's gates are traced from their poly through licon, li1, mcon and the metals and vias up to met4, to the labels `ga` (device A) and `gb` (device B). The poly cuts the diffusion, so the source and drain of a gate are the diffusion pieces on either side of it. A gate that reaches neither label is a dummy, and is left out of the centroids, only when its gate, source and drain are one net.

| rule | a pair passes when |
|---|---|
| `traced` | every gate reaches `ga` or `gb`, or is a shorted dummy |
| `both` | no gate reaches both labels |
| `count` | both labels are ports of the cell, and the gates that reach each label alone and the shorted dummies are exactly as many as the parameters place |
| `centroid` | the area-weighted centroids of the A gates and of the B gates lie less than 5 nm apart in x and in y, so one grid step apart fails |

The `centroid` line gives both centroids and their offsets in nm. A cell that places more than one pair also gets a `pairs: centroid` line with the worst offset. Pairs are told apart by their labels only, so two pairs placed with the same labels fail `count`, and a gate that reaches no label is counted with the nearest pair.

Shapes on one layer join where they overlap or share an edge, not where they meet at a corner. `make check-geometry` runs the checker on every cell file.

In a block the checker reads the flattened layout. It judges the rings the block draws around its rows, and each instance's own rings and pairs, with their ties and labels read through the block's nets (`vss` for the pair's `b`, `inp` and `inn` for its `ga` and `gb` in `ota_ref`). A pair is judged on the gates lying wholly inside its instance.

## The drain balance

`wairn balance [--extracted DIR] [--out DIR] [--pending FILE] [--jobs N] FILE...` compares the capacitance of the two drains of each common-centroid pair and ratioed mirror on its extracted netlist, and prints the drain capacitance and input coupling of each block. A folder argument stands for every cell file in it, and any other primitive is skipped with a `skip` line. For each cell the tool reads `build/extracted/NAME.spice`, which `signoff extract signoff/primitives.toml NAME` writes, and writes a deck into `build/balance/NAME/`, where ngspice runs in batch mode with one thread. The deck holds one instance of the cell for each node that is read. Every port is held by a voltage source, and only the node being read carries an ac source of 1 V. The capacitance of the node is Im(I) / (2 pi f V) of that source at 1 MHz, so it includes the dummies, the junctions and the extracted wiring.

The bias is set on the kit's tt models (`libs.tech/combined/sky130.lib.spice`) at 27 C.

| port | NMOS cell | PMOS cell |
|---|---|---|
| `s`, `b` | 0 V | 1.2 V |
| gates (`ga`, `gb`) | 0.6 V | 0.6 V |
| drains (`da`, `db`, `in`, `out`) | 0.6 V | 0.6 V |

For a pair the figure is 100 (larger / smaller - 1) of C(da) and C(db). A mirror's `in` also carries every gate, so its raw drain capacitances cannot be compared. Each drain of a mirror is therefore read again on a copy of the netlist without its shorted dummies (the MOS lines whose drain, gate and source are one net). The difference is the drain's dummy load dC, and the figure is 100 |dC(in) - dC(out)| / min(C(in), C(out)). A mirror whose file places dummies but whose netlist holds no shorted device fails.

A block cell (an `[ota]` file) is measured too, and its figures are printed without a verdict, because the drains of the OTA are unequal by design (`x` also carries the load's gates). `x` is not a port of the block's subcircuit, so the deck holds one flat copy of the extracted body for each of the pair's drains, `x` and `out`. The drain being read keeps its wire resistors, and every other net is joined into one node held by a source, `vdd` at 1.2 V, `vss` and `tail` at 0 V and every other net at 0.6 V, so the pair sees the bias of a lone NMOS pair. The coupling of each input to its own drain is the sum of the capacitors between a node of `inp` and a node of `x`, and between `inn` and `out`, read from the netlist text, where a node's net is the part of its name before `__`. The coupling difference is 100 (larger / smaller - 1) of the two. The source drives the node that the extracted netlist names `x` or `out`, which is where the top cell labels the net. The load's diode conducts at this bias, so the wire resistance between that node and the diode lowers the reading of `x`. When the block gained its label of `x`, the node named `x` moved to the channel track, and the reading of `x` moved by -1.8% on `ota_ln` and by -0.9% to +28% over the 31 blocks of the primitives run (`ota_ref_size_09_lvt` from 82.3 to 105.1 fF), while `out` and the couplings kept their values.

A figure above 2% is a miss. A miss must be listed in `signoff/pending` (or the file given by `--pending`) as a row `primitives-balance:NAME` whose reason gives the figure, as printed or rounded to one decimal. A row names one cell, and a wildcard is refused. A row for a cell that was not measured gets a `note` line and does not fail, so that a few cells can be measured on their own.

```
primitives-balance:pair_nlvt_w0p42_f3   2.40% more on da than on db
```

| line | meaning | exit |
|---|---|---|
| `balance NAME: da 1.234 fF, db 1.240 fF, difference 0.49%` | met | 0 |
| `balance NAME: ..., listed miss in signoff/pending` | a miss, listed with its figure | 0 |
| `balance NAME: ..., miss: above 2% and not listed ...` | a miss that is not listed | 1 |
| `balance NAME: ..., met, but signoff/pending still lists ...` | the row must be removed | 1 |
| `balance NAME: ..., listed miss, but the reason ... does not give F%` | the row gives another figure, or none | 1 |
| `fail NAME: ...` | the cell could not be measured | 1 |
| `balance NAME: x 11.150 fF, out 8.640 fF, inp to x 2.750 fF, inn to out 0.840 fF, coupling difference 227.38%` | a block, printed without a verdict | 0 |
| `skip NAME: ...` | not a pair, a mirror or a block | 0 |

A mirror's line gives `in` and `out`, and then the dummy load on each. A cell cannot be measured when its netlist is missing or unreadable, lacks the cell's subcircuit, its `.ends` or either drain port, when ngspice is missing or reports an error, and when a value it prints is not a number or not a positive capacitance. A block also fails when its netlist has no node named `x` or `out`, when a node of either net is joined to the node of that name by no wire resistor, when a line of its subcircuit cannot be read as an element or a capacitor's value is not a number, and when no capacitor joins `inp` to `x` or `inn` to `out`. A pending row for a block fails, because a block gets no verdict. A missing or unreadable pending file also fails. The last line counts the cells, the pairs and mirrors, the blocks and the failures. `--jobs` sets how many ngspice runs go at once, by default one for each core.

`make balance` runs `signoff extract` on every pair, mirror and block cell that `signoff/primitives.toml` lists, and then `wairn balance` on their cell files, `BALANCE_JOBS` runs at a time (by default one for each core). While the run lists no pair, mirror or block, it prints that nothing was measured. A listed cell with no cell file among those that `make` builds stops it, because that cell could be a pair that is never measured. The written netlists and pending files of the tests are in `tests/cases/balance/`.

`make test-drain-capacitance` runs `tests/drain_capacitance.sh`, which holds the readings of `ota_ln` against a hand estimate worked from the drawn layout and the parameters of the kit's model bins (`nlowvt_model.2` for the 10/4 pair and `plowvt_model.3` for the 9/2 load). The drain junctions take the drawn strips at 0.6 V of reverse bias, each gate whose drain is on the node adds its overlap, and the load's gates on x are taken as Meyer's 2/3 Cox W L with their source overlaps. `tests/net_wiring.py` traces each net through the flattened GDS from poly to met3 with KLayout and multiplies each layer's area and edge length by the capacitance to substrate that Magic's extraction uses. The sum of the extracted Cw capacitors on each net is printed beside it and is not judged.

The script also reads the generated netlist of the block with the same command. It holds no junction and no wiring, so the extracted reading less the generated one is what the layout adds to each drain, and the overlaps and gates drop out of it. That difference is held against the hand junctions and wiring alone. The balance reader refuses a block with no capacitor from `inp` to `x` or from `inn` to `out`, so the script gives its copy of the generated netlist 1 zF on each. Each of the four readings must lie within 30% of its hand value, relative to the hand value. The figures below are from `make test-drain-capacitance` on the tree of commit 675169f, whose blocks label x in the top cell.

| term (fF) | x | out |
|---|---|---|
| pair drain junctions (area, sidewall and gate edge) | 19.81 | 19.81 |
| pair gate-drain overlap | 19.14 | 19.14 |
| load drain junction | 3.91 | 3.91 |
| load gate-drain overlap | 0.18 | 0.18 |
| load gates (Meyer) | 196.28 | |
| wiring to substrate | 18.76 | 17.38 |
| hand total | 258.08 | 60.42 |
| extracted Cw, not judged | 31.57 | 28.73 |
| `wairn balance`, extracted | 190.30 | 76.77 |
| reading against the hand total | -26.3% | +27.1% |
| hand junctions and wiring | 42.47 | 41.09 |
| `wairn balance`, generated | 146.33 | 35.00 |
| added by the layout | 43.97 | 41.77 |
| added against the hand junctions and wiring | +3.5% | +1.6% |

The two totals miss in opposite directions. Meyer's value holds in strong inversion, while the load at VSG = 0.6 V lies about 0.13 V above its threshold, so the gate term runs high and x's total lands inside the tolerance only because that outweighs what the estimate leaves out. The added capacitance does not depend on the gate terms, and both drains' agree with the hand value within 4%. The wiring term counts every shape over bare substrate. It leaves out the coupling to neighbours at close spacing and to the lower conductors of other nets, which Magic counts (the Cw capacitors join out to the tail by 12.5 fF and to inn by 8.2 fF), and the shielding of fringe by upper metals. The estimate also leaves out the intrinsic drain charge of the saturated pair, the bias-dependent overlap `cgdl` and the temperature terms of the junctions.

## The reference comparison

`wairn reference [--published FILE] [--extracted DIR] [--out DIR] [--doc FILE] [--jobs N] FILE...` simulates OTA-A of the lesson on input-referred noise and prints its figures beside the lesson's published ngspice 42 figures. They are compared and gate nothing. The cell files must be reference OTAs on `nfet_01v8` and `pfet_01v8` whose sizes, summed over the fingers of each side, are those of the lesson's sizings A, B and C, each given once. The published figures are read from `tests/fixtures/ota_a_published.toml`, which `tests/fixtures/ota_a_published.py` writes from the lesson's text. CI does not run that script.

The bench is the lesson's. The supply is 1.8 V, 20 uA flows into `nb`, both inputs sit at 0.9 V, 1 pF loads `out`, and the loop is closed for DC from `out` to `inn` through 1 TOhm with 1 F from `inn` to ground. ngspice runs `noise v(out) VIP dec 10 10 10meg 1` and then `ac dec 100 1 1g` on the kit's tt models, and each run has one thread and its own folder under `build/reference/` (or `--out`).

| column | netlist | sizings |
|---|---|---|
| lesson deck | single devices as the lesson draws them, written from the fixture's sizes | A, B and C |
| wairn netlist | what `wairn build` writes for each cell file | A, B and C |
| extracted | `build/extracted/NAME.spice` of the cell with the sizes of A, which `signoff extract signoff/primitives.toml NAME` writes | A |

| figure | how it is read |
|---|---|
| gain at 1 kHz | onoise over inoise |
| unity-gain frequency | where the ac sweep's magnitude of `v(out)` falls through 1, interpolated as a power law of frequency between the two points around it; no column is published |
| input noise at 1 kHz, 1 MHz and 10 MHz | inoise |
| input noise from 10 Hz to 100 kHz | the output noise power integrated as a power law over each interval and divided by the squared gain at the interval's upper end, as ngspice's `inoise_total` does for each source on its own |
| split at 1 kHz and 10 MHz | pair flicker and thermal, load flicker and thermal, tail and bias, and other sources, each the root of its summed powers divided by the gain |

The rows of the split are found by connectivity in the flattened netlist. NMOS with a gate on `inp` or `inn` form the pair, PMOS on `vdd` the load, and NMOS with a gate on `nb` the tail and the bias diode. A device whose drain, gate and source are one net is a dummy. The flicker rows take the `1overf` source and the thermal rows the `id` source of each pair and load device. The row of other sources holds their remaining sources, the dummies, the wiring resistors and the bench's 1 TOhm resistor.

All inputs are read before any run, and every run must succeed, so a column is never left blank. A missing extracted netlist names the `signoff extract` command that writes it. A missing ngspice, an ngspice error, a spectrum that is cut off, garbled or short of a column, a noise source that belongs to no device, or sources that do not add up to the output noise within 0.5% fails the command with a message naming the column. The table is printed and written to `build/reference/reference.md`. `make reference` extracts `ota_ref` and runs the command on the three cells, and `make check` runs it. `make reference-doc` writes the same table to `doc/reference.md`, which holds the figures of the committed tree. The test `the_lesson_deck_gives_every_published_figure` in `tests/reference_command.rs` runs the lesson's deck of A, B and C through the same code and holds each of the 24 published figures within 0.2%. The test `the_unity_gain_frequency_of_a_is_gm_over_the_load` runs the lesson's deck of A and holds its unity-gain frequency within 10% of gm1 / (2 pi C), with gm1 from the same run's operating point and C the 1 pF load plus the devices' capacitance at `out` (25.52 MHz against 26.11 MHz by hand when it was added). The other tests there run the command without ngspice, with a stand-in that cuts the spectrum short, without the extracted netlist, with cells of no lesson sizing, with a garbled published file and with a missing, garbled or never-crossing ac response, and each must fail with a message.

## The noise study

`src/noise/` holds the hand formulas, the fit of each transistor's noise, the operating-point tables and the sizing code of the low-noise OTA. The formulas use k = 1.380649e-23 J/K and T = 300 K.

| formula | function in `noise::hand` |
|---|---|
| gate-referred thermal noise, 4kT gamma / gm | `thermal` |
| thermal floor of a five-transistor OTA, 2 4kT (gamma_n / gm1 + gamma_p gm3 / gm1^2) | `ota_floor` |
| gate-referred flicker noise, Kf / (Cox W L f^EF) | `flicker` |
| flicker corner, where the flicker density meets the white floor | `corner` |
| mean square of a white floor and a flicker density over a band | `band` |

The unit tests hold the published values within half a unit of their last printed digit: 14.49 nV/rtHz for OTA-A's floor with gm1 = 165.0 uS, gm3 = 93.63 uS and gamma = 2/3, 3.3 nV/rtHz at gm = 1 mS, and a corner of 52 kHz and 2.0 uV rms from 10 Hz to 10 kHz for W/L = 10/1, Cox = 1.73e-2 F/m2, Kf = 1e-25 V2F and gm = 1 mS. With k rounded to 1.38e-23 the floor comes out at 14.4829 nV/rtHz and misses, which a test shows.

`wairn fit [--out DIR] [--file FILE] [--doc FILE] [--published FILE] [--jobs N]` runs one single-transistor noise bench for each length and current of each device, fits gamma, Kf and EF from its drain current noise and writes `models/noise_fit.toml` (or `--file`). Every transistor is 10 um wide.

| device | supply | lengths (um) |
|---|---|---|
| `nfet_01v8_lvt`, `pfet_01v8_lvt` | 1.2 V | 0.35, 0.5, 1, 2, 4 |
| `nfet_03v3_nvt` | 1.2 V | 0.5, 0.9 |
| `nfet_01v8`, `pfet_01v8` | 1.8 V | 0.35, 0.5, 1, 2, 4 |

Each length runs at drain currents of 10 nA, 100 nA, 1 uA and 10 uA per square (ID L / W). Two more runs put the pair (10/1) and load (8/1) devices of OTA-A at 10 uA on the same bench. `doc/noise_fit.md` describes the bench and the fit and holds the fitted values, the misfits and the comparison with OTA-A. Each run has one thread and its own folder under `build/fit/` (or `--out`), and `--jobs` sets how many run at once.

All inputs are read before any run. A missing ngspice or model library, an ngspice error, an op search that misses its drain current by more than 0.01%, a drain in triode, a gain from gate to drain current at 1 kHz more than 5% from the op's gm, a spectrum that is garbled or not of 101 rows, and a fit with no flicker part, no white floor or a flicker exponent outside 0.3 to 2.5 fail the command, which then writes nothing. A point whose fit misses its own power density by more than 10% at 1 kHz or 1 MHz is printed and listed under `misfits` in the file, and does not fail the command. `make fit` runs the fit into `build/fit/` and fails unless it writes the committed `models/noise_fit.toml` and `doc/noise_fit.md` again to the byte, and `make check` runs it. `make fit-doc` writes both and draws `doc/noise_fit.svg` with `doc/plot_noise_fit.py`. The tests in `tests/fit_command.rs` run the command with a stand-in ngspice that writes a known spectrum, and without ngspice or with a garbled spectrum, a one-row spectrum, a missed drain current, a gain unlike the op's gm or a garbled published file, each of which must fail.

### Operating-point tables

`wairn table [--out DIR] [--file FILE] [--jobs N]` sweeps single transistors of both LVT devices and writes `models/op_table.toml` (or `--file`), which the sizing code reads with `noise::table::read`. Every transistor is 10 um wide, at the lengths of the noise fit (0.35, 0.5, 1, 2 and 4 um). One ngspice run is made for each condition, with one thread and its own folder under `build/table/` (or `--out`), and `--jobs` sets how many run at once. The process is a section of the kit's combined library.

| condition | process | supply (V) | temperature (C) |
|---|---|---|---|
| `tt_1v20` | tt | 1.20 | 27 |
| `fs_1v14` | fs | 1.14 | 27 |
| `sf_1v14` | sf | 1.14 | 27 |
| `ss_1v14` | ss | 1.14 | 27 |
| `ff_1v26` | ff | 1.26 | 27 |
| `ff_1v14` | ff | 1.14 | 27 |
| `ss_1v14_cold` | ss | 1.14 | -40 |
| `ss_1v26_cold` | ss | 1.26 | -40 |
| `fs_1v14_hot` | fs | 1.14 | 100 |
| `ff_1v14_hot` | ff | 1.14 | 100 |

Each run holds copies of the transistor for each device and length, all driven by one `dc` sweep of the magnitude of VGS in 1 mV steps. The PMOS source and body sit on the supply. The sweep runs from -0.2 V to 0.2 V above the supply, because the PMOS at L 0.35 um leaks more than 1e-8 A per square at VGS = 0 in the hot corners and the slow PMOS needs up to 1.21 V for 1e-5 A per square at 1.14 V.

| copy | bias |
|---|---|
| main | source on the body, \|VDS\| of half the supply |
| body | source 0.1 V from the body in the reverse direction, the same \|VGS\| and \|VDS\| as the main copy |
| diode | drain on the gate |
| triode | source on the body, \|VDS\| of 0.025, 0.05, 0.075, 0.1, 0.15 and 0.2 V |
| area, perimeter | at L 1 um only, as the main copy with ad = as = 10 um^2, or with pd = ps = 20 um |

A curve is kept for each device, length and condition. It has a row for each drain current per square (ID L / W) of the main copy from 1e-8 to 1e-5 A in 1-2-5 steps. The row's gate voltage is found where the main copy carries that current, linear in log current between the points of the sweep, and every column is interpolated linearly at that voltage.

| column | meaning | unit |
|---|---|---|
| `vgs` | \|VGS\| of the main copy | V |
| `gm_id`, `gds_id` | gm / ID and gds / ID of the main copy | 1/V |
| `vdsat` | vdsat of the main copy | V |
| `cgg` | cgg of the main copy per metre of W, intrinsic and without the overlap capacitances | F/m |
| `cdd` | cdd plus capbd of the main copy per metre of W | F/m |
| `vgs_body` | \|VGS\| at which the body copy carries the same current | V |
| `diode` | drain current of the diode copy over that of the main copy | |
| `triode` | drain current of each triode copy over that of the main copy, six values | |

The kit's models hold no junction in ngspice's cdd, so capbd is added to it. With ad = pd = 0 that is the gate-edge sidewall, which the models add at every W. At the lowest densities of the hot PMOS at L 0.35 um and 0.5 um, `vgs` and `vgs_body` are negative and the diode copy carries current the other way, which makes `diode` negative.

The junction entry of each device and condition gives the drain capacitance (cdd plus capbd) that the area and perimeter copies add to the main copy at VGS = 0. `area` is divided by the 10 um^2 of drain area (F/m^2) and `perimeter` by the 10 um of drain perimeter beyond the gate edge (F/m). The models count the gate edge in pd (permod = 1), so a pd of W or less adds nothing, and the perimeter copy takes a pd of 20 um.

`Curve::at` interpolates every column linearly in log density and fails for a density outside the rows. `Point::triode_factor` gives the drain current at a |VDS| over that of the main copy. It is interpolated linearly between the triode points and 1 at half the supply, rises as 1 + gds_id (|VDS| - supply / 2) above half the supply and falls linearly to 0 below the first triode point.

A missing ngspice or model library, an ngspice error, a sweep column that is missing or holds a value that is not a finite number, a sweep that does not cover its range, a drain current that falls above the lowest row or never reaches a row, and a junction copy that adds no capacitance fail the command, which then writes nothing. The reader fails on a missing file, a garbled value, a missing or unknown key, a column of the wrong length, a value that is not a positive number where one is required, a missing condition or length and densities that do not rise, and names the file and the field (for example `models/op_table.toml: curve sky130_fd_pr__nfet_01v8_lvt l 4 fs_1v14_hot: gm_id: holds 9 values, and there are 10 densities`). `make table` runs the command into `build/table/` and fails unless it writes the committed `models/op_table.toml` again to the byte, and `make check` runs it. `make table-file` writes `models/op_table.toml`. The tests in `tests/table_command.rs` run the command without ngspice and with a stand-in ngspice that garbles a column or leaves one out, each of which must fail. They also run `tt_1v20` on the kit's models. There the row of `nfet_01v8_lvt` at L 1 um and 1e-6 A per square must lie within 1 mV of the VGS and within 1% of the vdsat and gm of the noise fit's point `nfet_01v8_lvt_w10_l1_d1e-6`, and the NMOS junction within 2% of the kit's cjs and cjsws at the drain's 0.6 V of reverse bias.

### Sizing the low-noise OTA

`wairn size ota_ln [--fit FILE] [--table FILE] [--limits FILE] [--out DIR] [--file FILE] [--doc FILE] [--jobs N]` chooses the pair, load, bias diode and tail of the low-noise OTA and writes `cells/ota_ln.toml` (or `--file`), from which `make` builds `ota_ln`'s GDS, SPICE and LEF, and `doc/sizing.md` (or `--doc`). It reads `models/noise_fit.toml`, `models/op_table.toml` and the corners and rows of `signoff/ota_ln.limits.toml`. The document holds the trade table, the simulated rows, the figures of the point written at every condition and the comparison of its predictions with its simulation.

A candidate is a five-transistor OTA that the primitives can draw. The pair of `nfet_01v8_lvt` has an even count of fingers of each device in each row (2 to 8), so that every end dummy sits on the tail strip. The load of `pfet_01v8_lvt` is a 1:1 mirror of one or two fingers a unit. The bias diode and tail of `nfet_01v8_lvt` are a mirror of 1:1 or 4:3 (input to output units) with one or two fingers a unit. Every length is one of the fit's and every finger lies in the kit's model bin in which the fit measured its device, from 7 um to the primitives' 10 um, in steps of 0.5 um for the pair and 1 um otherwise. A finger outside that bin is refused with a message, because the fit must first be extended to its bin.

Each candidate is predicted at the ten conditions of the tables. The bias diode carries the 20 uA reference, the tail copies its current density as far as its drain allows (the triode columns), and the tail node is where the pair's VGS at half the tail current, raised by its body effect, meets the inputs at half the supply. The gain is gm1 / (gds of the pair + gds of the load). The unity-gain frequency is gm1 into 1 pF and the drain capacitance on out, with the mirror's pole and its zero at twice the pole, once on the schematic and once with the drain diffusion and dummy gates that the drawn pair and load put on x and out. The input noise is 2 (S_pair + S_load (gm3/gm1)^2) with each device's 4kT gamma / gm and Kf / (Cox W L f^EF) from the fit at its length and current density, and T the condition's temperature. The offset sigma is the threshold mismatch of the pair and of the load, referred through gm3/gm1, from the kit's `sw_mm_vth0` coefficients. The gate area sums W L of the active devices.

The predictions only rank. The binding rows are held with the margins of the budget:

| row | at the corners | at the hot crossing | at the other crossings |
|---|---|---|---|
| input noise at 1 kHz, 1 MHz and over the band | the limit | 5% under the limit at 1 MHz | the limit |
| gain | 1 dB over the limit | 0.5 dB over | the limit |
| unity-gain frequency | the limit after the drawn drain capacitance | the same | the same |
| supply current | 1.5 uA under the limit | the limit | the limit |
| node x less the tail node | 0.15 V at sf_1v14 | | |

For each pair and tail ratio the trade table keeps the twelve best candidates, and a row that is walked or shown takes the first of them that the block assembles. The rows are then walked in order of gate area. From the smallest row that holds every predicted row, each row is simulated upward until one holds every simulated row, then the next smaller row is simulated while it holds and its predicted misses all lie within 5% of their bounds, and last the next larger row and the same pair at the other ratio are simulated. At most twelve candidates are simulated. A simulation runs the bench of the specification (20 uA into nb, inputs at half the supply, 1 pF on out, 1 TOhm from out to inn and 1 F from inn to ground) on the netlist that `wairn build` writes for the candidate, at the eleven corners of the limits and the six crossings. The runs that hold the hot crossing go first, and a candidate that misses a row there is not run at the other conditions. The conditions that share a section of the kit's library share one ngspice run with one thread in its own folder under `build/size/` (or `--out`), and ff with high R and C and ss with low R and C take their section with the resistor and capacitor files of that corner. Each run reads the supply current, the tail current and node, node x, gm1 and gm3 from the op, the gain at 10 Hz and the unity-gain frequency from an ac run, the densities at 1 kHz and 1 MHz from single-point noise runs and the rms from `inoise_total` over 10 Hz to 100 kHz. The run at tt_1v20 also writes the per-device noise from 10 Hz to 10 MHz, whose 1 kHz split holds the predicted shares.

All inputs are read before any run. A missing ngspice, a missing, garbled or incomplete fit, table or limits file (naming the file and the field), a run that fails or prints no figure, and a walk that ends without a point fail the command, which then writes nothing. `make size` runs the sizing into `build/size/` and fails unless it writes the committed `cells/ota_ln.toml` and `doc/sizing.md` again to the byte, and `make check` runs it. `make size-file` writes both. The tests in `tests/size_command.rs` run the command with missing and garbled inputs and without ngspice, each of which must fail, and simulate the committed point at tt_1v20, fs_1v14 and the hot and the cold crossing, where the predicted gm1, tail current and node, gain, unity-gain frequency, densities, rms noise and 1 kHz shares must lie within 10% of the simulation. The unit test `offset_sigma_against_a_hand_calculation` holds the offset sigma against Pelgrom's rule worked by hand. A comparison that misses stays in the test's list of misses with its figures, and none is listed.

## Benches

The benches of `signoff/primitives.toml` and `signoff/ota_ln.toml` are plain ngspice decks in `benches/`. Each is fed from `{vdd}`, runs on one thread and prints `name = value` lines, which signoff judges against the locked limits at every corner.

The mirror bench (`benches/mirror.sp`) holds every cell of `tests/cases/mirror/`. It is written by `benches/mirror_deck.sh` from the cell files, and must be written again after they change (`benches/mirror_deck.sh -o benches/mirror.sp`). A reference current is driven into `in`, from `vdd` for an NMOS mirror and to ground for a PMOS mirror, with `s` and `b` on the rail. A voltage-controlled source holds `out` at the voltage of `in` through a 0 V meter. At the DC operating point the bench prints `iin_CELL` and `iout_CELL` and then `ratio_error_pct`, which is 100 |Iout / (ratio Iin) - 1| with the ratio taken as output units over input units, never as a finger count.

The reference current is the current per unit finger times the input fingers. Each current per finger was found by simulating one diode-connected finger on the kit's models at tt and 27 C, of L 0.35 um for the LVT devices and 1 um for the standard-threshold devices, and the inversion coefficient follows from its gm/Id and the weak-inversion gm/Id of the same finger at a drain of 0.6 V.

| device | W (um) | current per finger | gm/Id (1/V) | inversion coefficient |
|---|---|---|---|---|
| `sky130_fd_pr__nfet_01v8_lvt` | 0.42 | 0.7 uA | 18.2 | 1.0 |
| `sky130_fd_pr__nfet_01v8_lvt` | 2 | 5 uA | 17.6 | 0.9 |
| `sky130_fd_pr__pfet_01v8_lvt` | 0.42 | 35 nA | 16.7 | 1.0 |
| `sky130_fd_pr__pfet_01v8_lvt` | 2 | 0.4 uA | 15.2 | 1.0 |
| `sky130_fd_pr__nfet_01v8` | 0.42 | 0.45 uA | 16.2 | 0.9 |
| `sky130_fd_pr__nfet_01v8` | 5 | 5 uA | 16.8 | 1.0 |
| `sky130_fd_pr__pfet_01v8` | 0.42 | 0.3 nA | 18.4 | 1.1 |
| `sky130_fd_pr__pfet_01v8` | 5 | 30 nA | 18.7 | 1.0 |

Other sizes keep the current per square of the nearer of the two widths and scale with W/L, which gave inversion coefficients of 0.8 to 1.7 at the ends of the W and L ranges of the LVT mirror. For the standard-threshold devices the nearer width is taken on a log scale, so a finger of 1.45 um or more takes the current per square of the 5 um finger. The ends of their W and L ranges then read 0.5 (PMOS, W 0.42 um, L 4 um) to 2.4 (NMOS, W 10 um, L 0.15 um), and the swept ends 0.8 to 2.1. The narrow NMOS finger runs at 0.45 uA rather than the 0.51 uA of an inversion coefficient of 1, which would put the odd size at 2.3.

The kit's narrow standard-threshold PMOS has a nearly flat gm/Id from 1 nA to 60 nA, where it reads an inversion coefficient of 1.5 to 1.6, so a coefficient near 1 needs a current as low as 0.3 nA. The mirrors keep room at ss_1v14. The PMOS mirror with the largest drop (W 10 um, L 4 um) still holds `in` 0.26 V above ground, and the NMOS mirrors at L 0.15 um hold it 0.29 V below the supply.

`make test-benches` runs `benches/test_mirror.sh`, and `make check` runs it ahead of the sign-off runs. It runs ngspice directly on decks written by the same generator, with the controlled-source stand-ins of `tests/cases/standin/` in place of the cells, and reads the limit from `signoff/primitives.limits.toml`.

| stand-in | ratio | gain | must read | limit |
|---|---|---|---|---|
| `standin_n_gain4` | 1:4, 3 fingers a unit | 4 | 0 % within 0.01 | met |
| `standin_p_gain4` (PMOS) | 1:4 | 4 | 0 % within 0.01 | met |
| `standin_n_r2x8_gain4` | 2:8 | 4 | 0 % within 0.01 | met |
| `standin_n_gain4p078` | 1:4 | 4.078 | 1.94 to 1.96 % | met |
| `standin_n_gain4p1` | 1:4 | 4.1 | 2.475 to 2.525 % | fails |
| `standin_n_gain3p9` | 1:4 | 3.9 | 2.475 to 2.525 % | fails |
| `standin_n_gain_minus4` | 1:4 | -4 | 200 % | fails |
| `standin_n_gain8` | 1:4 | 8 | 100 % | fails |

`benches/mirror_hand.sh LOG CELL_FILE...` recomputes each mirror's figure with awk from the printed currents and the ratio in the cell file, and fails unless the two agree within the rounding of the printed numbers. The test runs it on the stand-ins, and on the schematic of `mirror_nlvt_w0p42_r1x4_f3` at tt_1v20 on the kit's models, where the printed 1.188827e-10 % and the recomputed 1.19027e-10 % agree within that rounding. The test also fails on a missing ngspice, a failed or erroring simulation, a missing or garbled figure, a garbled cell file and a committed deck that the generator would not write. It reads the current that the deck drives for standard-threshold mirrors of both polarities on both sides of 1.45 um, and fails unless the generator refuses the native device and the made-up `sky130_fd_pr__nfet_01v8_svt`.

Identical fingers at equal drain voltages carry exactly the ratio at DC, so the bench checks the drawn unit counts and wiring. A C-only extraction adds no resistance, and the source wiring would be seen only with `parasitics = "rc"`. In `signoff run signoff/primitives.toml` on the extracted netlists of the 122 swept mirrors, run for the change that added the reference OTA, the worst `ratio_error_pct` was 6.74e-6 % (`mirror_psvt_w0p425_l0p155_r1x4_f3`, at ss_1v14), and the `mirror_ratio` row held at tt_1v20, ss_1v14 and ff_1v26.

The MIM bench (`benches/mim.sp`) holds every cell of `tests/cases/mim/`. It is written by `benches/mim_deck.sh` from the schematic netlists in `build/spice/`, and must be written again after `make` when a MIM cell changes (`benches/mim_deck.sh -o benches/mim.sp`). For each array it drives `top` with 1 V at 1 MHz on a DC level of `{vdd}`, holds `bot` at ground and reads C from the current into `top` as -Im(I) / (2 pi 1 MHz). The same source drives a copy of the array's schematic subcircuit, renamed `nominal_CELL`, so the nominal comes from the same run, models and corner as the extracted netlist that signoff supplies for the cell. The bench prints `c_CELL` and `cnominal_CELL` and then `cap_error_pct`, which is 100 |C / Cnominal - 1|. signoff notes that the deck holds kit devices that are in no layout, which are these copies.

`make test-benches` also runs `benches/test_mim.sh`. It runs ngspice on decks written by the same generator, with the ideal stand-ins of `tests/cases/standin/mim/` in place of the cells, each read against an ideal 1 pF nominal.

| stand-in | cell | must read C | must read | limit |
|---|---|---|---|---|
| `standin_mim_1p` | 1 pF | 1 pF within 0.1% | 0 % within 0.01 | met |
| `standin_mim_1p049` | 1.049 pF | 1.049 pF within 0.1% | 4.89 to 4.91 % | met |
| `standin_mim_1p051` | 1.051 pF | 1.051 pF within 0.1% | 5.09 to 5.11 % | fails |
| `standin_mim_1p06` | 1.06 pF | 1.06 pF within 0.1% | 5.9 to 6.1 % | fails |
| `standin_mim_0p94` | 0.94 pF | 0.94 pF within 0.1% | 5.9 to 6.1 % | fails |
| `standin_mim_2p` | 2 pF | 2 pF within 0.1% | 100 % | fails |
| `standin_mim_minus1p` | a 1 pF current drawn backwards | -1 pF within 0.1% | 200 % | fails |
| `standin_mim_rc` | 1 pF behind 159.155 kOhm, a corner at 1 MHz | 0.5 pF within 0.1% | 50 % | fails |

The RC stand-in reads half its capacitance only at 1 MHz, so a bench run at another frequency fails it. The test then builds every swept array and runs the deck on its schematic at tt and 27 C on the kit's models, where each C must lie within 0.05% of the combined library's hand value and `cap_error_pct` must read 0. The 10 x 10 um unit and its 2 x 2 array must also lie within 0.5% of the model file's 206.6 fF and 826.3 fF, and read 206.0 fF and 824.2 fF. `benches/mim_read.sh LOG CELL_FILE...` recomputes each figure from the printed capacitances, and the test fails on a missing ngspice, an erroring simulation, a missing, garbled or misplaced figure, a garbled cell file, a missing or wrong schematic, a cell given twice and a committed deck that the generator would not write.

## Sign-off of the low-noise OTA

`signoff/ota_ln.toml` includes the locked `signoff/ota_ln.limits.toml`, which gives the eleven corners and the rows, and adds the cell `ota_ln` (the GDS, SPICE and LEF that `make` builds from `cells/ota_ln.toml`), extracted with wire resistance, its five benches and five faults. `make check` runs it beside the primitives run, as every `signoff/NAME.toml` is run, and `.ci/run` fails unless its last line is SIGNOFF PASS or SIGNOFF OPEN.

Each deck feeds the cell from `{vdd}`, drives 20 uA into `nb`, holds `inp` at vdd/2 through the source `vip`, loads `out` with 1 pF and closes the loop for DC through 1 TOhm from `out` to `inn`, with 1 F from `inn` to ground.

| bench | source | prints | row |
|---|---|---|---|
| `op` | `benches/op.sp` | `idd_ua`, the current out of the supply with the reference, and `tail_v`, `x_v` and `out_v` | `supply` |
| `ac` | `benches/ac.sp` | `gain_db` at 10 Hz and `ugf_mhz` at the 0 dB crossing, 100 points a decade from 1 Hz to 1 GHz | `gain`, `ugf` |
| `noise` | `benches/noise.sp` | `vin_1k_nv` and `vin_1m_nv` from single-point noise runs, and `vin_rms_uv` from `inoise_total` over 10 Hz to 100 kHz | `noise_1k`, `noise_1m`, `noise_rms` |
| `offset` | `benches/offset.sp` | `vos_mv`, v(inp) less v(inn) at the operating point, in each of 40 mismatch samples | `offset` (stretch, a sigma) |
| `area` | `wairn area ota_ln` | `gate_um2` of the netlist under test, shorted dummies left out, and `dummy_um2` | `gate_area` (stretch) |

The gain is signed by the real part of v(out) at 10 Hz, so a stage that inverts from `inp` reads a negative gain and fails its row. ngspice's `inoise_total` divides each step's output noise by the gain at the step's upper end, so where the gain falls as 1/f it reads about 1.1% high at 100 points a decade, and the noise bench integrates at 1000 points a decade, where it reads 0.1% high.

`wairn area CELL [--netlist FILE]` reads the subcircuit `CELL` of `FILE`, or of the file that `$SIGNOFF_NETLIST` names when signoff runs the bench, expanding the subcircuits it calls. It sums W L in um2 over the kit's transistors. A transistor whose drain, gate and source are one net is a shorted dummy and is summed apart. A multiplier (`m`, `mult` or `nf`) other than 1, a W or L that is not a plain number of um (a suffix, an exponent, or a value under 0.01 um, which would be metres) and any element other than a call, a resistor or a capacitor fail the command, naming the file and the line. The extracted `ota_ln` holds 680.9 um2 of active gate and 200.9 um2 of dummies (four pair dummies of 10/4, two load dummies of 9/2 and two tail dummies of 7/0.35). Each sum is printed rounded to 1e-6 um2.

### Known answers

`make test-benches` runs `benches/test_noise.sh` and `benches/test_ota_benches.sh`, which put ideal stand-ins from `tests/cases/benches/` in place of the cell and run the decks with ngspice directly, at 1.2 V with no models (the noise stand-ins at 1.8 V). The hand value of each is worked out in the script from the stand-in's element values, and every reading must lie within 1% of it. The limits are read from `signoff/ota_ln.limits.toml`.

| bench | stand-in | hand value | reads |
|---|---|---|---|
| noise | 10 Ohm of noisy input resistance, a gain of 100, a quiet pole at 3.0 kHz (10 kOhm and 5.3 nF) and 100 kOhm of noisy output resistance | 0.5915 nV/rtHz at 1 kHz, 135.58 nV/rtHz at 1 MHz, 2.482 uV | 0.5915, 135.58, 2.485 |
| noise | OTA-A of the lesson at 1.8 V on the tt models | 412.60 nV/rtHz, 31.566 nV/rtHz, 41.922 uV (the lesson's ngspice 42 figures) | 412.60, 31.566, 41.804 |
| op | a resistor chain from `vdd` through `x`, `out` and `tail` carrying 15 uA, and 10 kOhm from `nb` to ground | 35 uA, 0.15 V, 0.9 V, 0.6 V | the same |
| ac | 200 uS into 1 MOhm and 1.6 pF, buffered to `out` | 46.02 dB, 19.894 MHz | 46.02, 19.895 |
| ac | the same, driven from `inn` | -46.02 dB | -46.02 |
| offset | a gain of 1e4 behind a source of 0.9401 mV, and of the other sign | 1.000 mV and -1.000 mV | the same |

The input-referred noise power of the noise stand-in, per hertz, is 4kT (Rin + Rout (1 + (f/fp)^2) / 100^2). The bench's 1 pF forms the same pole with the output resistance for the signal and for that resistance's noise, so it cancels. The 1 MHz figure is about 230 times the 1 kHz figure, so a bench that ran its 1 MHz point at 1 kHz, or doubled the gain, would fall outside 1%, and the scripts check both. OTA-A's band figure reads 0.28% under the lesson's, which the lesson measured at 10 points a decade.

Each row also has a stand-in about 1% past its limit, which must read past it, and one about 1% inside, which must read inside: 151.5 and 148.5 nV/rtHz at 1 kHz, 25.25 and 24.75 nV/rtHz at 1 MHz, 25.25 and 24.75 uV, 40.41 and 39.61 uA, 39.60 and 40.40 dB, 14.85 and 15.15 MHz, and 2.02 and 1.98 mV. A missing ngspice, a stand-in without the subcircuit or without an inner net that the bench reads, a missing or repeated figure, a figure that is not a number and a garbled limits file make the scripts fail.

`benches/test_ota_benches.sh` also runs the op, ac and noise decks on the block's generated netlist at tt_1v20 and fs_1v14 on the kit's models, and holds each figure within 3% of what `wairn size` simulated for the same netlist (the table of the point written in `doc/sizing.md`). The tail current is the supply current less the reference. The sizing integrates the band at 10 points a decade, so its rms reads about 1% higher.

| figure | tt_1v20, bench | tt_1v20, sizing | fs_1v14, bench | fs_1v14, sizing |
|---|---|---|---|---|
| supply current (uA) | 35.95 | 36.0 | 34.03 | 34.0 |
| tail node (V) | 0.1233 | 0.123 | 0.0812 | 0.081 |
| x (V) | 0.4658 | 0.466 | 0.5498 | 0.550 |
| gain (dB) | 41.70 | 41.70 | 41.47 | 41.47 |
| unity-gain frequency (MHz) | 25.38 | 25.4 | 22.18 | 22.2 |
| 1 kHz (nV/rtHz) | 46.54 | 46.5 | 44.11 | 44.1 |
| 1 MHz (nV/rtHz) | 19.21 | 19.2 | 20.09 | 20.1 |
| rms (uV) | 7.37 | 7.4 | 7.44 | 7.5 |

`tests/area_command.rs` sums W L from `cells/ota_ln.toml` by hand (two rows of `fingers` fingers for each pair device, and `fingers` fingers for every unit of each mirror's ratio, 680.9 um2) and holds `wairn area` on the generated and the extracted netlist within 0.1% of it. It also runs the command on netlists of known sizes in `tests/cases/area/`, among them one 0.001 um2 past 500 um2 and one 0.001 um2 inside, and on missing and garbled ones.

### Faults

Each fault rebuilds only the binary and the block's views (`make target/release/wairn build/gds/ota_ln.gds`) in signoff's copy of the project. The first three patch `cells/ota_ln.toml`, and signoff simulates the named row on the extracted netlist of the rebuilt block. The last two are the generator faults that every design carries. They patch the primitives' code, and `wairn check` of the copy must print the named failure on the rebuilt block.

| fault | patch | must fail |
|---|---|---|
| `ota_ln_pair_eighth` | `tests/faults/ota_ln_pair_eighth.patch`: each pair finger 3.535/1.415 um in place of 10/4 um, an eighth of the W L with the same W/L | `spec:noise_1k` |
| `ota_ln_pair_eighth_gain` | the same patch | `spec:gain` |
| `ota_ln_tail_doubled` | `tests/faults/ota_ln_tail_doubled.patch`: the tail mirror's ratio 1:2 in place of 1:1 | `spec:supply` |
| `ota_ln_ring_edge_deleted` | `tests/faults/ring_edge_deleted.patch`: the right side of every guard ring left out | `fail ota_ln: ring vdd: closed` |
| `ota_ln_pair_rows_abab` | `tests/faults/pair_rows_abab.patch`: both rows of the pair ordered ABAB | `fail ota_ln: pair inp inn: centroid` |

The eighth pair is expected to survive the 1 kHz row, because the load carries most of the 1 kHz noise. It stays in the configuration, and while it survives it is listed in `signoff/pending` with its figure. The gain row catches the same patch.

### Results

`doc/ota_ln.md` describes the drawn block and the input common mode at which its rows hold, and gives the results of its sign-off run, each binding row at each corner on the generated and the extracted netlist with its margin, and each fault's result. Every binding row is met after extraction at the eleven corners, four of the five faults are caught, and the gate area misses its stretch row.

## Benchmark

`make bench` runs `perf/run.sh`, which builds every cell file in `tests/cases/mos/` with wairn in one process, draws the same finger arrays (GDS only) with Magic's own sky130 device generator in one Magic process, and prints both times and their ratio. It gates nothing, and neither `make check` nor CI runs it. `BENCH_CASES` names another folder of cell files, and `perf/test.sh` runs the benchmark's failure cases. Its output is kept in `build/bench/`.

```
make bench
```
