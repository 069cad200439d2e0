#!/bin/sh
set -eu
cd "$(dirname "$0")"
for entry in nfet_01v8_lvt:nlvt:0.35 pfet_01v8_lvt:plvt:0.35 nfet_03v3_nvt:nnvt:0.5; do
  device=${entry%%:*}
  short=$(echo "$entry" | cut -d: -f2)
  length=${entry##*:}
  for width in 0.42 2.00; do
    tag=$(echo "$width" | tr . p)
    for fingers in 1 2 3 4 5 6 7 8; do
      cat > "mos_${short}_w${tag}_f${fingers}.toml" <<CELL
# written by tests/cases/mos/sweep.sh
[mos]
device = "sky130_fd_pr__${device}"
w = ${width}
l = ${length}
fingers = ${fingers}
dummies = 1
CELL
    done
  done
done
