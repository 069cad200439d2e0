#!/bin/sh
set -eu
cd "$(dirname "$0")"

# name, device suffix, pair w l fingers dummies, load w l fingers dummies,
# tail w l ratio fingers dummies
block() {
  cat > "$1.toml" <<CELL
# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8$2"
w = $3
l = $4
fingers = $5
dummies = $6

[ota.load]
device = "sky130_fd_pr__pfet_01v8$2"
w = $7
l = $8
ratio = [1, 1]
fingers = $9
dummies = ${10}

[ota.tail]
device = "sky130_fd_pr__nfet_01v8$2"
w = ${11}
l = ${12}
ratio = [${13}, ${14}]
fingers = ${15}
dummies = ${16}
CELL
}

# the lesson's pair of 20/2 with loads of 8/1 and 8/2
block ota_ref_p20x2_l8x1 "" 5.0 2.0 2 1 4.0 1.0 2 1 4.0 1.0 1 1 2 1
block ota_ref_p20x2_l8x2 "" 5.0 2.0 2 1 4.0 2.0 2 1 4.0 1.0 1 1 2 1

# the reference sizes on the LVT devices
block ota_ref_lvt _lvt 5.0 1.0 1 1 4.0 1.0 2 1 4.0 1.0 1 1 2 1

# the smallest and the largest primitives that the block routes
block ota_ref_w0p42_l0p50 "" 0.42 0.5 1 0 0.42 0.5 2 0 0.42 0.5 1 1 2 0
block ota_ref_w10p00_l4p00 "" 10.0 4.0 8 4 10.0 4.0 7 4 10.0 4.0 1 1 8 4
