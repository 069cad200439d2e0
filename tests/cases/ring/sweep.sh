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

# one finger array in each kind of ring
for pair in ptap:nfet_01v8_lvt nwell:pfet_01v8_lvt; do
  kind=${pair%%:*}
  device=${pair#*:}
  short=$(echo "$device" | cut -c1)lvt
  cat > "ring_${kind}_${short}_w2p00_f4.toml" <<CELL
# written by tests/cases/ring/sweep.sh
[mos]
device = "sky130_fd_pr__${device}"
w = 2.0
l = 0.35
fingers = 4
dummies = 1

[ring]
kind = "${kind}"
inner_width = 6.0
inner_height = 5.5
width = 0.5
CELL
done
