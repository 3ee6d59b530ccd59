#!/bin/sh
# ============================================================================
# run.sh  One deck of the assembled CM path on study cells at one corner
# ============================================================================
#
# sh studies/cm_path/run.sh DECK CORNER CELLS TAG [NAME=VALUE ...]
#
# DECK is a bench deck (benches/cm_path.sp or a study deck). CELLS is one
# file with every subcircuit the deck names (cells.sh writes one from the
# committed netlists and the extracted cm_adjust of a signoff run). Each
# NAME=VALUE replaces the deck's .param NAME. The log goes to
# build/cm_path_study/TAG_CORNER/run.log.

set -e
deck=$1; corner=$2; cells=$3; tag=$4; shift 4
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$root/build/cm_path_study/${tag}_${corner}
rm -rf "$work"; mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
. "$root/studies/corner.sh"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
: > "$work/params.sed"
for pair in "$@"; do echo "s|^\\.param ${pair%%=*} *=.*|.param ${pair%%=*} = ${pair#*=}|" >> "$work/params.sed"; done
{
  head -n 1 "$deck"
  echo ".lib $models/cornerMOSlv.lib mos_$mos"
  echo ".lib $models/cornerCAP.lib $cap"
  echo ".lib $models/cornerRES.lib $res"
  echo ".temp $temp"
  echo ".param vdd = 1.2"
  echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
  echo ".include $(cd "$(dirname "$cells")" && pwd)/$(basename "$cells")"
  tail -n +2 "$deck" | sed -e "s|\$ROOT|$root|g" -f "$work/params.sed"
} > "$work/deck.sp"
cd "$work"
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
grep -E "^[a-z_0-9]+ += " run.log || true
