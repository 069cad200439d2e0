#!/bin/sh
set -eu
cd "$(dirname "$0")"

cell() {
  cat > "$1.toml" <<CELL
# written by tests/cases/mim/sweep.sh
[mim]
w = $2
l = $3
rows = $4
columns = $5
dummy_ring = $6
CELL
}

for side in 5 10; do
  tag=$(printf %.2f "$side" | tr . p)
  for shape in 1x1 1x2 2x2 2x4; do
    cell "mim_w${tag}_${shape}" "$side" "$side" "${shape%x*}" "${shape#*x}" false
  done
done
cell mim_w10p00_4x4_ring 10 10 4 4 true

# range ends, the narrowest set by the coupling budget of the parameter check
cell mim_w4p23_1x1 4.23 4.23 1 1 false
cell mim_w3p365_l30p00_1x1 3.365 30 1 1 false
cell mim_w30p00_l2p00_1x1 30 2 1 1 false
cell mim_w30p00_1x1 30 30 1 1 false
cell mim_w7p475_1x1_ring 7.475 7.475 1 1 true
cell mim_w4p135_16x16_ring 4.135 4.135 16 16 true
