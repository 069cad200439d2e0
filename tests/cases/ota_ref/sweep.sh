#!/bin/sh
set -eu
cd "$(dirname "$0")"

# name, device suffix, pair w l fingers dummies, load w l fingers dummies,
# tail w l ratio fingers dummies, and where the pair's dummies stand if not shared
block() {
  cat > "$1.toml" <<CELL
# written by tests/cases/ota_ref/sweep.sh
[ota.pair]
device = "sky130_fd_pr__nfet_01v8$2"
w = $3
l = $4
fingers = $5
dummies = $6
${17:+dummy_diffusion = \"${17}\"
}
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

# sizings a designer might pick, odd and round, on both device families; each
# needs a jog somewhere, and one is refused (tests/cases/bad/ota_unroutable.toml)
block ota_ref_size_01_svt "" 1.0 0.15 3 1 8.0 4.0 5 1 0.65 4.0 2 1 2 2
block ota_ref_size_02_lvt "_lvt" 4.0 0.5 6 2 0.5 1.0 6 1 0.65 1.5 1 1 2 2
block ota_ref_size_03_lvt "_lvt" 0.65 0.8 4 0 10.0 1.0 8 0 2.0 0.35 1 1 1 0
block ota_ref_size_04_lvt "_lvt" 1.5 4.0 6 1 3.0 0.8 4 0 4.0 1.0 2 1 4 0
block ota_ref_size_05_lvt "_lvt" 3.0 3.0 6 0 0.65 2.0 8 1 6.0 4.0 1 4 4 0
block ota_ref_size_06_svt "" 1.0 0.8 3 2 3.0 3.0 4 1 2.0 3.0 1 4 2 1
block ota_ref_size_07_svt "" 7.0 2.0 1 1 6.0 0.5 4 1 3.0 4.0 1 2 1 1
block ota_ref_size_08_lvt "_lvt" 2.5 4.0 4 0 3.3 3.0 3 2 3.0 0.5 2 1 1 2
block ota_ref_size_09_lvt "_lvt" 2.0 0.8 5 0 9.0 0.35 3 0 8.0 0.35 2 1 1 2
block ota_ref_size_10_lvt "_lvt" 7.0 0.8 4 1 1.0 1.5 6 1 3.3 2.0 1 1 2 1
block ota_ref_size_11_svt "" 1.0 0.8 3 1 0.42 0.18 4 1 0.42 0.15 2 1 3 2
block ota_ref_size_12_svt "" 4.0 2.0 6 1 0.5 0.5 8 0 1.5 0.5 1 2 4 2
block ota_ref_size_13_svt "" 10.0 0.5 5 2 3.3 3.0 8 1 0.65 1.5 4 3 3 1
block ota_ref_size_14_svt "" 1.0 0.15 6 0 0.5 0.15 8 1 6.0 3.0 1 4 1 0
block ota_ref_size_15_lvt "_lvt" 6.0 0.5 1 0 4.0 3.0 4 1 6.0 0.5 1 2 2 0
block ota_ref_size_16_lvt "_lvt" 8.0 3.0 3 2 7.0 0.8 4 2 4.0 0.35 2 1 1 2
block ota_ref_size_17_lvt "_lvt" 8.0 2.0 2 1 0.65 0.35 4 2 1.5 0.5 1 1 3 2
block ota_ref_size_18_lvt "_lvt" 0.42 0.5 2 2 9.0 0.8 6 1 3.3 1.5 1 4 4 0
block ota_ref_size_19_svt "" 0.65 0.18 3 0 0.42 0.8 3 1 2.0 0.15 1 4 4 1
block ota_ref_size_20_lvt "_lvt" 1.0 0.35 2 2 2.0 0.35 3 2 3.3 0.35 1 4 3 2
block ota_ref_size_21_lvt "_lvt" 7.5 1.5 3 0 9.0 4.0 8 1 3.3 0.5 1 4 3 2
block ota_ref_size_22_svt "" 8.0 1.0 3 1 4.0 1.0 1 2 7.5 0.25 1 1 2 1

# the reference with a load of four fingers a side, whose drains do not lie at
# mirror images, so x and out jog
block ota_ref_load_f4 "" 5.0 1.0 1 1 4.0 1.0 4 1 4.0 1.0 1 1 2 1

# a pair of 70/2 in seven fingers of 10 um a row, whose shared end dummies sit on
# x and out, beside the same pair with its dummies on their own diffusion
block ota_ref_p70x2_f7_shared _lvt 10.0 2.0 7 1 10.0 2.0 1 1 7.0 0.5 1 1 1 1
block ota_ref_p70x2_f7_own _lvt 10.0 2.0 7 1 10.0 2.0 1 1 7.0 0.5 1 1 1 1 own
