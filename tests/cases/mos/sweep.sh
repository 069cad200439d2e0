#!/bin/sh
set -eu
cd "$(dirname "$0")"

cell() {
  cat > "$1.toml" <<CELL
# written by tests/cases/mos/sweep.sh
[mos]
device = "sky130_fd_pr__$2"
w = $3
l = $4
fingers = $5
dummies = $6
CELL
}

for entry in nfet_01v8_lvt:nlvt:0.35:0.355:100 pfet_01v8_lvt:plvt:0.35:0.355:100 nfet_03v3_nvt:nnvt:0.5:0.505:0.9; do
  device=${entry%%:*}
  short=$(echo "$entry" | cut -d: -f2)
  length=$(echo "$entry" | cut -d: -f3)
  odd_length=$(echo "$entry" | cut -d: -f4)
  longest=$(echo "$entry" | cut -d: -f5)
  for width in 0.42 2.00; do
    tag=$(echo "$width" | tr . p)
    for fingers in 1 2 3 4 5 6 7 8; do
      cell "mos_${short}_w${tag}_f${fingers}" "$device" "$width" "$length" "$fingers" 1
    done
  done

  # range ends
  cell "mos_${short}_w100p00_f1" "$device" 100 "$length" 1 1
  cell "mos_${short}_w100p00_f2_d4" "$device" 100 "$length" 2 4
  cell "mos_${short}_l$(printf %.2f "$longest" | tr . p)_f1" "$device" 0.42 "$longest" 1 1
  cell "mos_${short}_w0p42_f64_d4" "$device" 0.42 "$length" 64 4
  cell "mos_${short}_w0p425_l$(echo "$odd_length" | tr . p)_f3" "$device" 0.425 "$odd_length" 3 1

  # each way the body tap is drawn
  cell "mos_${short}_w20p00_f4" "$device" 20 "$length" 4 1
  cell "mos_${short}_w28p00_f64_d4" "$device" 28 "$length" 64 4
done

for entry in nfet_01v8:nsvt pfet_01v8:psvt; do
  device=${entry%%:*}
  short=${entry##*:}
  for width in 0.42 5.00; do
    tag=$(echo "$width" | tr . p)
    for fingers in 1 2 4; do
      cell "mos_${short}_w${tag}_f${fingers}" "$device" "$width" 1.0 "$fingers" 1
    done
  done

  # range ends
  cell "mos_${short}_w100p00_f1" "$device" 100 1.0 1 1
  cell "mos_${short}_w100p00_f2_d4" "$device" 100 1.0 2 4
  cell "mos_${short}_l20p00_f1" "$device" 0.42 20 1 1
  cell "mos_${short}_w0p42_f64_d4" "$device" 0.42 1.0 64 4
  cell "mos_${short}_w0p425_l0p155_f3" "$device" 0.425 0.155 3 1

  # each way the body tap is drawn
  cell "mos_${short}_w20p00_f4" "$device" 20 1.0 4 1
  cell "mos_${short}_w28p00_f64_d4" "$device" 28 1.0 64 4
  cell "mos_${short}_w28p00_l15p00_f1" "$device" 28 15 1 1
done

# a tap column beside each gate, which parts the dummies from the active strips
cell mos_nlvt_w28p00_l15p00_f1 nfet_01v8_lvt 28 15 1 1
cell mos_plvt_w28p00_l15p00_f1 pfet_01v8_lvt 28 15 1 1
