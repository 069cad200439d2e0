#!/bin/sh
set -eu
cd "$(dirname "$0")"
write() {
  cat > "$1.toml" <<CELL
# written by tests/cases/pair/sweep.sh
[pair]
device = "sky130_fd_pr__$2"
w = $3
l = $4
fingers = $5
dummies = $6
CELL
  if [ -n "${7:-}" ]; then
    echo "dummy_diffusion = \"$7\"" >> "$1.toml"
  fi
}
for entry in nfet_01v8_lvt:nlvt pfet_01v8_lvt:plvt; do
  device=${entry%%:*}
  short=${entry##*:}
  for width in 0.42 2.00; do
    tag=$(echo "$width" | tr . p)
    for fingers in 1 2 3 4 5 6 7 8; do
      write "pair_${short}_w${tag}_f${fingers}" "$device" "$width" 0.35 "$fingers" 1
    done
  done
  write "pair_${short}_least" "$device" 0.42 0.35 1 0
  write "pair_${short}_most" "$device" 10.0 4.0 8 4
  write "pair_${short}_w0p425_l0p355_f3" "$device" 0.425 0.355 3 1
done

for width in 0.42 5.00; do
  tag=$(echo "$width" | tr . p)
  for fingers in 1 2 4; do
    write "pair_nsvt_w${tag}_f${fingers}" nfet_01v8 "$width" 1.0 "$fingers" 1
  done
done
for entry in nfet_01v8:nsvt pfet_01v8:psvt; do
  device=${entry%%:*}
  short=${entry##*:}
  write "pair_${short}_least" "$device" 0.42 0.15 1 0
  write "pair_${short}_most" "$device" 10.0 4.0 8 4
  write "pair_${short}_w0p425_l0p155_f3" "$device" 0.425 0.155 3 1
done

# end dummies on their own diffusion
for entry in nfet_01v8_lvt:nlvt:0.35 pfet_01v8_lvt:plvt:0.35 nfet_01v8:nsvt:1.0; do
  device=${entry%%:*}
  rest=${entry#*:}
  short=${rest%%:*}
  length=${rest##*:}
  for size in 0.42:1 0.42:2 2.00:3 2.00:6; do
    width=${size%%:*}
    fingers=${size##*:}
    tag=$(echo "$width" | tr . p)
    write "pair_${short}_w${tag}_f${fingers}_own" "$device" "$width" "$length" "$fingers" 1 own
  done
  write "pair_${short}_most_own" "$device" 10.0 4.0 8 4 own
done
write pair_nsvt_w0p425_l0p155_f3_own nfet_01v8 0.425 0.155 3 1 own
