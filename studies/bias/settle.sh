#!/usr/bin/env bash
# ============================================================================
# settle.sh  Bias core settling at the five corners
# ============================================================================
#
# studies/bias/settle.sh [NETLIST]: runs settle.sp on build/netlist/bias.spice
# (or NETLIST) at the corners of signoff/cm_control.limits.toml and prints
# the time from the end of the kick until IBDET stays within 1 %.

set -euo pipefail
cd "$(dirname "$0")/../.."
. studies/detect/deck.sh
netlist=${1:-build/netlist/bias.spice}
run=build/studies/bias
mkdir -p $run
cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $run/
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for corner in tt:tt:27 ss_cold:ss:-40 ss_hot:ss:125 ff_cold:ff:-40 ff_hot:ff:125; do
    IFS=: read -r name process temp <<< "$corner"
    study_deck "bias_settle $name" studies/bias/settle.sp $process $temp $netlist "$PWD" > $run/settle_$name.sp
    (cd $run && ngspice -b settle_$name.sp > settle_$name.log 2>&1) || { echo "$name: ngspice failed, see $run/settle_$name.log"; exit 1; }
    echo "$name $(grep '^settle_ns = ' $run/settle_$name.log || echo 'settle_ns = not measured')"
done
