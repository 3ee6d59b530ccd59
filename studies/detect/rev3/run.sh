#!/bin/sh
# ============================================================================
# run.sh  One detect bench on a study netlist at one corner
# ============================================================================
#
# sh studies/detect/rev3/run.sh BENCH CORNER NETLIST PARAMS TAG
#
# BENCH is a name in benches/ or the path of a deck. CORNER is a name of signoff/cm_control.limits.toml. The deck takes the
# committed bias, error_amp and track_hold netlists and the study netlist
# with its parameter file; the log goes to build/detect_rev3/TAG_BENCH_CORNER.

set -e
deck=$1; bench=$(basename "$1" .sp); corner=$2; netlist=$3; params=$4; tag=$5
root=$(cd "$(dirname "$0")/../../.." && pwd)
[ -f "$deck" ] || deck=$root/benches/$bench.sp
work=$root/build/detect_rev3/${tag}_${bench}_${corner}
rm -rf "$work"; mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
. "$root/studies/corner.sh"
{
  head -n 1 "$deck"
  echo ".lib cornerMOSlv.lib mos_$mos"
  echo ".lib cornerCAP.lib $cap"
  echo ".lib cornerRES.lib $res"
  echo ".temp $temp"
  echo ".param vdd = 1.2"
  echo ".include $(cd "$(dirname "$params")" && pwd)/$(basename "$params")"
  echo ".include $(cd "$(dirname "$netlist")" && pwd)/$(basename "$netlist")"
  for cell in bias error_amp track_hold; do echo ".include $root/netlist/$cell.spice"; done
  tail -n +2 "$deck" | sed "s|\$ROOT|$root|g; s|^\.include .*detect_bench.sp|* bench levels in PARAMS|"
} > "$work/deck.sp"
cd "$work"
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
grep -aE "^[a-z_0-9]+ += " run.log
