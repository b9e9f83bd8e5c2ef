#!/usr/bin/env bash
# Stock ORFS flow on the wake sequencer, then the routed block timed at slow and at fast
set -euo pipefail

usage="usage: flow/run.sh WORK_FOLDER"
work=$(realpath -m "${1:?$usage}")
flow=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow")
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp

# The flow writes only under the work folder.
case $work/ in
    "$FLOW_HOME"/* | "$root"/*) echo "flow/run.sh: $work lies inside the flow or the repository" >&2; exit 2 ;;
esac
mkdir -p "$work"
cd "$work"

# Stock flow, then the kit's KLayout DRC of the final GDS
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work")
"${orfs[@]}"
"${orfs[@]}" drc

# Sign-off timing, one corner to a session
results=$work/results/ihp-sg13g2/bessel_ctrl/base
lib_dir=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
mkdir -p "$work/timing"
for corner in slow fast; do
    case $corner in
        slow) lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    rm -f "$work/timing/$corner.rpt"
    FLOW_CORNER=$corner FLOW_LIB=$lib FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
    FLOW_SDC=$flow/constraint.sdc FLOW_REPORT=$work/timing/$corner.rpt \
        openroad -exit -no_init -no_splash -threads 1 "$flow/sta.tcl" > "$work/timing/$corner.log" 2>&1 \
        || { tail -n 20 "$work/timing/$corner.log" >&2; exit 1; }
done
