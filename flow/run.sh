#!/bin/sh
# Row sequencer through the stock ORFS flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
folder=${1:-${SIGNOFF_DIR:-build/flow}}
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
library="$FLOW_HOME/platforms/ihp-sg13g2/lib"
rules="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/librelane/openrcx"
run="ihp-sg13g2/kc_sequencer/base"
cd "$root"
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)

# Start from an empty run, because ORFS does not rebuild on a changed setting
rm -rf "$folder/logs" "$folder/objects" "$folder/reports" "$folder/results"

# Run the flow on two cores
# Pass -j1 so that a parallel make of the project adds no steps beside it.
echo "flow: running ORFS into $folder" >&2
start=$(date +%s)
if ! make -j1 -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$folder" NUM_CORES=2 >&2; then
    echo "flow: ORFS failed, its logs are in $folder/logs/$run" >&2
    exit 1
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s" >&2

# Time the result at each corner alone, the slow cells with the kit's maximum RC and the fast
# cells with its minimum, each from its own extraction
results="$folder/results/$run"
for corner in slow fast; do
    case $corner in
        slow) liberty="$library/sg13g2_stdcell_slow_1p08V_125C.lib"; extraction="$rules/ihp-sg13g2.max.magic.rules" ;;
        fast) liberty="$library/sg13g2_stdcell_fast_1p32V_m40C.lib"; extraction="$rules/ihp-sg13g2.min.magic.rules" ;;
    esac
    spef="$results/6_final_$corner.spef"
    echo "flow: extracting the $corner corner's wires with $extraction into $spef" >&2
    [ -f "$extraction" ] || { echo "flow: no extraction rules at $extraction" >&2; exit 1; }
    if ! EXTRACT_ODB="$results/6_final.odb" EXTRACT_RULES="$extraction" EXTRACT_SPEF="$spef" \
        openroad -no_init -no_splash -exit -threads 2 "$root/flow/extract.tcl" > "$folder/logs/$run/extract_$corner.log" 2>&1 \
        || [ ! -s "$spef" ]; then
        echo "flow: extracting the $corner corner failed, see $folder/logs/$run/extract_$corner.log" >&2
        exit 1
    fi
    report="$folder/reports/$run/timing_$corner.rpt"
    echo "flow: timing the $corner corner into $report" >&2
    if ! TIMING_LIBERTY="$liberty" TIMING_ODB="$results/6_final.odb" TIMING_SPEF="$spef" \
        TIMING_SDC="$root/flow/kc_sequencer.sdc" \
        openroad -no_init -no_splash -exit -threads 2 "$root/flow/slack.tcl" > "$report"; then
        echo "flow: timing the $corner corner failed" >&2
        exit 1
    fi
done

# Read the figures
python3 -m measure.flow "$folder"
