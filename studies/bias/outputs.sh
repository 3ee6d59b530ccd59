#!/usr/bin/env bash
# ============================================================================
# outputs.sh  Bias output currents into cm_adjust at the five corners
# ============================================================================
#
# studies/bias/outputs.sh TAG [NETLIST]: runs outputs.sp on netlist/bias.spice
# (or NETLIST) at the corners of signoff/cm_control.limits.toml and prints
# IBDAC, IBOUT, the supply of cm_adjust and of the bias, in uA, the drains
# of IBDAC and IBOUT and VFF, in V, and IBEA and IBDET, in uA.

set -euo pipefail
cd "$(dirname "$0")/../.."
. studies/detect/deck.sh
tag=$1
netlist=${2:-netlist/bias.spice}
run=build/studies/bias
mkdir -p $run
cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $run/
export PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk}
echo "corner   IBDAC  IBOUT  cm_adjust  bias   V(IBDAC) V(IBOUT) VFF    IBEA   IBDET"
for corner in tt:tt:27 ss_cold:ss:-40 ss_hot:ss:125 ff_cold:ff:-40 ff_hot:ff:125; do
    IFS=: read -r name process temp <<< "$corner"
    study_deck "bias_outputs $name" studies/bias/outputs.sp $process $temp $netlist "$PWD" > $run/outputs_${tag}_$name.sp
    (cd $run && ngspice -b outputs_${tag}_$name.sp > outputs_${tag}_$name.log 2>&1) || { echo "$name: ngspice failed, see $run/outputs_${tag}_$name.log"; exit 1; }
    awk -v n=$name '/^[a-z_]+ += /{v[$1]=$3} END{if (length(v) != 9) {print n ": not measured"; exit 1}
      printf "%-8s %-6.2f %-6.2f %-10.1f %-6.2f %-8.3f %-8.3f %-6.3f %-6.2f %.2f\n", n, v["ibdac_ua"], v["ibout_ua"], v["cm_ua"], v["bias_ua"], v["vibdac"], v["vibout"], v["vff"], v["ibea_ua"], v["ibdet_ua"]}' $run/outputs_${tag}_$name.log
done
