#!/usr/bin/env bash
# pulvid sequencer flow run
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: scripts/flow.sh WORK_FOLDER" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "$1")
case "$work/" in
    "$root"/build/*) ;;
    "$root"/*) echo "flow: $work is inside the source tree; give a folder under build/ or outside" >&2; exit 2 ;;
esac
mkdir -p "$work"

# check the tools and the kit
for tool in openroad yosys klayout python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
stdcell_lib=$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
[ -f "$flow_home/Makefile" ] || { echo "flow: no OpenROAD-flow-scripts Makefile in $flow_home" >&2; exit 1; }
[ -d "$stdcell_lib" ] || { echo "flow: no sg13g2_stdcell Liberty in $stdcell_lib" >&2; exit 1; }

# start from an empty run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
rm -f "$work"/flow.log "$work"/timing_*.log "$work"/final_drc.rpt

# RTL to routed block
echo "flow: OpenROAD flow into $work, log in flow.log" >&2
start=$SECONDS
if ! make -C "$work" -f "$flow_home/Makefile" \
        DESIGN_CONFIG="$root/flow/pulvid_seq/config.mk" WORK_HOME="$work" \
        FLOW_HOME="$flow_home" PDK_ROOT="$pdk_root" > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow: the OpenROAD flow failed" >&2
    exit 1
fi
echo "flow: flow done in $((SECONDS - start)) s" >&2

results=$work/results/ihp-sg13g2/pulvid_seq/base
logs=$work/logs/ihp-sg13g2/pulvid_seq/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [ -s "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

# time each library corner alone
for corner in slow fast; do
    case $corner in
        slow) liberty=$stdcell_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$stdcell_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "flow: timing at $corner" >&2
    drc=()
    [ $corner = slow ] && drc=(FLOW_DRC_REPORT="$work/final_drc.rpt")
    if ! env FLOW_ODB="$results/6_final.odb" FLOW_SPEF="$results/6_final.spef" \
            FLOW_SDC="$root/flow/pulvid_seq/constraint.sdc" FLOW_LIBERTY="$liberty" \
            FLOW_CORNER=$corner "${drc[@]}" \
            openroad -no_init -no_splash -exit "$root/scripts/flow_timing.tcl" \
            > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "flow: timing at $corner failed" >&2
        exit 1
    fi
done

# the three figures
echo "flow: reading the reports" >&2
exec python3 "$root/scripts/flow_report.py" \
    --timing "$work/timing_slow.log" "$work/timing_fast.log" \
    --route-log "$logs/5_2_route.log" --drc-report "$work/final_drc.rpt"
