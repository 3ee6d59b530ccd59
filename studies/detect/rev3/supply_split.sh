#!/bin/sh
# ============================================================================
# supply_split.sh  VDD current of a detect netlist by group, one corner
# ============================================================================
#
# sh studies/detect/rev3/supply_split.sh CORNER NETLIST PARAMS TAG
#
# Prints the average currents in uA over two P1 periods at 0.6 V, e = 0:
# all of VDD, the current into IBIAS, then the groups of split.py.

set -e
corner=$1; netlist=$2; params=$3; tag=$4
root=$(cd "$(dirname "$0")/../../.." && pwd)
work=$root/build/detect_rev3
mkdir -p "$work"
python3 "$root/studies/detect/rev3/split.py" "$netlist" "$work/split_$tag.spice"
deck=$work/split_$tag.sp
sed '/^\.control/,$d' "$root/benches/detect_sweep.sp" > "$deck"
cat >> "$deck" <<DECK
.control
set num_threads=1
tran 10p 24.4n 0 20p
meas tran all avg i(vvdd) from=8.4n to=24.4n
meas tran ibias avg i(vibd) from=8.4n to=24.4n
DECK
for group in s cp cl pr p1 o; do
  echo "meas tran $group avg i(v.xdut.vm$group) from=8.4n to=24.4n" >> "$deck"
done
echo ".endc" >> "$deck"
sh "$root/studies/detect/rev3/run.sh" "$deck" "$corner" "$work/split_$tag.spice" "$params" "$tag" \
  | awk '$1 ~ /^(all|ibias|s|cp|cl|pr|p1|o)$/ {v = $3 * 1e6; if (v < 0) v = -v; printf "%s %.2f\n", $1, v}'
