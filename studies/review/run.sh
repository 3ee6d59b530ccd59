#!/bin/sh
# ============================================================================
# run.sh  run one review deck at one corner in build/review
# ============================================================================
#
# sh studies/review/run.sh case1_kickback.cir tt 27

set -e
deck=$1
corner=${2:-tt}
temp=${3:-27}
here=$(cd "$(dirname "$0")" && pwd)
work=$here/../../build/review/${deck%.cir}_${corner}_${temp}

mkdir -p "$work"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
sed -e "s/mos_tt/mos_$corner/" -e "s/^\.temp 27/.temp $temp/" \
    "$here/$deck" > "$work/$deck"

cd "$work"
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b "$deck" > run.log 2>&1
grep -E '^[a-z0-9_]+ = ' run.log
