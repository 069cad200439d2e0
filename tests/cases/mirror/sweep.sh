#!/bin/sh
set -eu
cd "$(dirname "$0")"

cell() {
  cat > "$1.toml" <<CELL
# written by tests/cases/mirror/sweep.sh
[mirror]
device = "sky130_fd_pr__$2"
w = $3
l = $4
ratio = [$5, $6]
fingers = $7
dummies = $8
CELL
}

for entry in nfet_01v8_lvt:nlvt pfet_01v8_lvt:plvt; do
  device=${entry%%:*}
  short=${entry##*:}
  for width in 0.42 2.00; do
    tag=$(echo "$width" | tr . p)
    for output in 1 2 4; do
      for fingers in 1 2 3 4 5 6 7 8; do
        cell "mirror_${short}_w${tag}_r1x${output}_f${fingers}" "$device" "$width" 0.35 1 "$output" "$fingers" 1
      done
    done
  done

  # ends of the accepted ranges and an odd size
  cell "mirror_${short}_w0p42_r1x1_f1_d0" "$device" 0.42 0.35 1 1 1 0
  cell "mirror_${short}_w10p00_l4p00_r4x8_f8_d4" "$device" 10.0 4.0 4 8 8 4
  cell "mirror_${short}_w0p425_l0p355_r1x4_f3" "$device" 0.425 0.355 1 4 3 1
done

for entry in nfet_01v8:nsvt pfet_01v8:psvt; do
  device=${entry%%:*}
  short=${entry##*:}
  for width in 0.42 5.00; do
    tag=$(echo "$width" | tr . p)
    for fingers in 1 2 4; do
      cell "mirror_${short}_w${tag}_r1x1_f${fingers}" "$device" "$width" 1.0 1 1 "$fingers" 1
    done
  done

  # the unit of the reference OTA
  cell "mirror_${short}_w4p00_r1x1_f2" "$device" 4.0 1.0 1 1 2 1

  # ends of the accepted ranges and an odd size
  cell "mirror_${short}_w0p42_l0p15_r1x1_f1_d0" "$device" 0.42 0.15 1 1 1 0
  cell "mirror_${short}_w10p00_l4p00_r4x8_f8_d4" "$device" 10.0 4.0 4 8 8 4
  cell "mirror_${short}_w0p425_l0p155_r1x4_f3" "$device" 0.425 0.155 1 4 3 1
done
