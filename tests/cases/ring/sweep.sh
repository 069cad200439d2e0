#!/bin/sh
set -eu
cd "$(dirname "$0")"
rm -f ring_*.toml

tag() {
  printf '%.3f' "$1" | sed 's/0$//; s/\./p/'
}

ring() {
  kind=$1 width=$2 height=$3 ring_width=$4
  cat > "ring_${kind}_x$(tag "$width")_y$(tag "$height")_w$(tag "$ring_width").toml" <<CELL
# written by tests/cases/ring/sweep.sh
[ring]
kind = "${kind}"
inner_width = ${width}
inner_height = ${height}
width = ${ring_width}
CELL
}

for kind in ptap nwell; do
  for ring_width in 0.5 1.0; do
    for box in "2.0 2.0" "5.0 3.0" "20.0 10.0"; do
      ring "$kind" $box "$ring_width"
    done
  done
  ring "$kind" 200.0 200.0 5.0
  ring "$kind" 2.005 2.005 0.505
done

# arrays in rings, the last three in the least inner box that wairn build accepts
for entry in \
    ptap:nfet_01v8_lvt:nlvt:0.35:6.0:5.5: \
    nwell:pfet_01v8_lvt:plvt:0.35:6.0:5.5: \
    ptap:nfet_03v3_nvt:nnvt:0.5:7.0:5.5: \
    ptap:nfet_01v8_lvt:nlvt:0.35:5.44:4.67:_least \
    nwell:pfet_01v8_lvt:plvt:0.35:5.44:4.945:_least \
    ptap:nfet_03v3_nvt:nnvt:0.5:6.35:4.73:_least; do
  kind=$(echo "$entry" | cut -d: -f1)
  device=$(echo "$entry" | cut -d: -f2)
  short=$(echo "$entry" | cut -d: -f3)
  length=$(echo "$entry" | cut -d: -f4)
  width=$(echo "$entry" | cut -d: -f5)
  height=$(echo "$entry" | cut -d: -f6)
  suffix=$(echo "$entry" | cut -d: -f7)
  cat > "ring_${kind}_${short}_w2p00_f4${suffix}.toml" <<CELL
# written by tests/cases/ring/sweep.sh
[mos]
device = "sky130_fd_pr__${device}"
w = 2.0
l = ${length}
fingers = 4
dummies = 1

[ring]
kind = "${kind}"
inner_width = ${width}
inner_height = ${height}
width = 0.5
CELL
done

# arrays wide enough to be ringed by their own tap inside the guard ring
for entry in ptap:nfet_01v8_lvt:nlvt nwell:pfet_01v8_lvt:plvt; do
  kind=${entry%%:*}
  device=$(echo "$entry" | cut -d: -f2)
  short=${entry##*:}
  cat > "ring_${kind}_${short}_w20p00_f4.toml" <<CELL
# written by tests/cases/ring/sweep.sh
[mos]
device = "sky130_fd_pr__${device}"
w = 20.0
l = 0.35
fingers = 4
dummies = 1

[ring]
kind = "${kind}"
inner_width = 8.0
inner_height = 25.0
width = 0.5
CELL
done
