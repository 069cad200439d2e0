# wairn

wairn draws analog blocks on SKY130 from typed primitives. Each primitive is a parameter struct that writes a cell's SPICE subcircuit, GDS and LEF from the same numbers, so the netlist and the layout cannot drift apart. Release 0.1 holds the primitives and the 1.8 V reference OTA. This tree has the first primitive, the MOS finger array.

## Setting up and running

On a fresh machine with the tools below, two commands build and test the project:

```
make
make check
```

`make` builds `target/release/wairn` and writes every cell's views into `build/` (`build/gds/NAME.gds`, `build/spice/NAME.spice`, `build/lef/NAME.lef`). `make check` is the test command. It runs the unit tests and then every `signoff run signoff/NAME.toml`, keeping each run's output and duration in `build/logs/`. `.ci/run` installs what it can, runs both commands and fails unless every sign-off run ends SIGNOFF PASS or SIGNOFF OPEN.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds one row, with its reason, for each item of the plan that is not built or not met yet.

## Tools

| tool | used for |
|---|---|
| Rust and cargo (edition 2021) | the crate and the `wairn` command |
| GNU make, bash, git, rsync, patch | the build and CI |
| `signoff` | DRC, LVS, extraction, LEF and specification checks of the built views, and the comparison with the locked specification |
| Magic 8.3, netgen, KLayout, ngspice 45 | run by `signoff` |
| `$PDK_ROOT/sky130A` | every process file |

The crate uses `gds21` 0.2.0 and `lef21` 0.2.0 from crates.io, both full releases. lef21 0.2.0 writes a semicolon after `MACRO name`, which its own reader refuses, so the LEF writer drops it.

## Cell files

A cell is one TOML file whose file name is the cell name. `cells/` is for block cells, and holds none yet. The finger-array sweep (both LVT devices at an L of 0.35 um and the native device at 0.5 um, each at W of 0.42 um and 2 um with 1 to 8 fingers) is in `tests/cases/mos/`, written by `tests/cases/mos/sweep.sh`.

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
| `device` | model name | `sky130_fd_pr__nfet_01v8_lvt`, `sky130_fd_pr__pfet_01v8_lvt`, and the native `sky130_fd_pr__nfet_03v3_nvt` with an L of 0.5 to 0.9 |
| `w` | width of one finger, um | 0.42 to 100, on the 5 nm grid |
| `l` | gate length, um | 0.35 to 100 for the LVT devices, on the 5 nm grid |
| `fingers` | active fingers | 1 to 64 |
| `dummies` | dummy fingers at each end | 0 to 4 |

A file that fails to parse, or a field outside its range, stops `wairn build` with a message giving the file and the field (for example `tests/cases/bad/narrow.toml: mos.w: 0.415 um is narrower than 0.42 um, the smallest finger with a model`), and the cell's views are removed from `build/`.

## The MOS finger array

The array is one diffusion row along x with the gates along y. Source and drain strips alternate, starting with a source. The gates are joined by a poly strap above the row, contacted to li1 and met1. Drains are joined on met2 and sources on a met1 bus below the row. A body tap row lies below the source bus, p-tap for the NMOS and n-tap in the device's own n-well for the PMOS, so no well is left floating.

| port | layer | net |
|---|---|---|
| `d` | met2 | drains |
| `g` | met1 | gates |
| `s` | met1 | sources |
| `b` | met1 | body tap |

The native device has a thick (3.3 V) gate oxide. Its diffusion carries nsdm, lvtn, lvid and hvntm, and one hvi shape covers both the diffusion and the tap row, so the tap is a thick-oxide tap at least 0.37 um from the diffusion. Its sizes are those of the kit's continuous models (`libs.tech/combined`), which bin it from 0.5 to 0.908 um in L and from 0.42 to 101 um in W. The older models under `libs.tech/ngspice` hold it at nine single sizes only, and ngspice finds no model there for most of the sweep (W of 2 um among them).

Each end dummy takes the net of the strip it shares on its gate, source and drain. It is then a shorted device, which LVS drops, and the schematic holds one transistor per active finger and no dummies. With an odd finger count the row ends on a drain strip, and the dummy at that end is tied to the drain.

## Benchmark

`make bench` builds every cell file in `tests/cases/mos/` with wairn in one process, draws the same finger arrays (GDS only) with Magic's own sky130 device generator in one Magic process, and prints both times and their ratio. It gates nothing, and neither `make check` nor CI runs it. `BENCH_CASES` names another folder of cell files, and `bench/test.sh` runs the benchmark's failure cases. Its output is kept in `build/bench/`.

```
make bench
```
