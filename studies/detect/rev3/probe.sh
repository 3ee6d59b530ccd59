#!/bin/sh
# ============================================================================
# probe.sh  Node voltages of detect_sweep at one level and corner
# ============================================================================
#
# sh studies/detect/rev3/probe.sh CORNER NETLIST PARAMS TAG LEVEL [NODES]
#
# Runs detect_sweep's circuit once (arrival 0, e = 0) and prints the nodes
# at fixed times of the second and third period.

set -e
corner=$1; netlist=$2; params=$3; tag=$4; level=$5
nodes=${6:-"inp barep xdut.plp xdut.plrp xdut.gc xdut.gr xdut.sc xdut.sr xp xn vcma"}
root=$(cd "$(dirname "$0")/../../.." && pwd)
deck=$root/build/detect_rev3/probe_$tag.sp
mkdir -p "$root/build/detect_rev3"
sed '/^\.control/,$d' "$root/benches/detect_sweep.sp" > "$deck"
{
  echo ".control"
  echo "set num_threads=1"
  echo "alterparam level = $level"
  echo "reset"
  echo "tran 10p 19n 0 20p"
  for t in 9.35 9.4 9.45 9.5 9.8 10.0 10.2 10.4 10.6 11.0 11.35 11.6 12.1 18.35; do
    for n in $nodes; do echo "meas tran p find v($n) at=${t}n"; echo "echo probe $t $n \$&p"; done
  done
  echo ".endc"
} >> "$deck"
sh "$(dirname "$0")/run.sh" "$deck" "$corner" "$netlist" "$params" "$tag" > /dev/null || true
grep -a "^probe" "$root/build/detect_rev3/${tag}_probe_${tag}_${corner}/run.log" | awk '{t[$3]=t[$3] sprintf(" %8.4f", $4); if (!($2 in seen)) {seen[$2]=1; order[++n]=$2}} END {printf "%-12s", "t(ns)"; for (i=1;i<=n;i++) printf " %8s", order[i]; print ""} {}' 
grep -a "^probe" "$root/build/detect_rev3/${tag}_probe_${tag}_${corner}/run.log" | awk '{v[$2]=v[$2] sprintf(" %8.4f", $4)} END {for (k in v) print k, v[k]}' | sort
