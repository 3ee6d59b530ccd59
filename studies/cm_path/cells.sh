#!/bin/sh
# ============================================================================
# cells.sh  One cells file for run.sh: committed schematics and extracted cm_adjust
# ============================================================================
#
# sh studies/cm_path/cells.sh SIGNOFF_CELLS OUT [CELL=FILE ...]
#
# SIGNOFF_CELLS is the cells.spice of a signoff run of cm_path, from which
# cm_adjust (extracted) is taken. bias, detect, error_amp and track_hold come
# from netlist/, or from FILE where CELL=FILE names one.

set -e
from=$1; out=$2; shift 2
root=$(cd "$(dirname "$0")/../.." && pwd)
awk '/^\.subckt cm_adjust /,/^\.ends cm_adjust/' "$from" > "$out"
for cell in bias detect error_amp track_hold; do
  file=$root/netlist/$cell.spice
  for pair in "$@"; do [ "${pair%%=*}" = "$cell" ] && file=${pair#*=}; done
  cat "$file" >> "$out"
done
