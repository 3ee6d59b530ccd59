#!/bin/sh
# ============================================================================
# supply.sh  VDD, IBIAS and VREF current of a study netlist
# ============================================================================
#
# sh studies/detect/rev3/supply.sh CORNER NETLIST PARAMS TAG [LEVEL]

set -e
corner=$1; netlist=$2; params=$3; tag=$4; level=${5:-0.6}
root=$(cd "$(dirname "$0")/../../.." && pwd)
deck=$root/build/detect_rev3/supply_$tag.sp
mkdir -p "$root/build/detect_rev3"
sed '/^\.control/,$d' "$root/benches/detect_sweep.sp" > "$deck"
cat >> "$deck" <<DECK
.control
set num_threads=1
alterparam level = $level
reset
tran 10p 24.4n 0 20p
meas tran supply avg i(vvdd) from=8.4n to=24.4n
meas tran ibias avg i(vibd) from=8.4n to=24.4n
meas tran vref avg i(vvref) from=8.4n to=24.4n
let total_ua = (ibias - supply) * 1e6
let vref_ua = -vref * 1e6
let ibias_ua = ibias * 1e6
print total_ua vref_ua ibias_ua
.endc
DECK
sh "$(dirname "$0")/run.sh" "$deck" "$corner" "$netlist" "$params" "$tag" | grep -E "^(total|vref|ibias)_ua"
