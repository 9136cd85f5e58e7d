#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh  sequencer through the kit's OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
folder=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$folder"

: "${FLOW_HOME:?flow.sh: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow.sh: PDK_ROOT is not set}"
for tool in make yosys openroad; do
    command -v "$tool" >/dev/null || { echo "flow.sh: $tool is not installed" >&2; exit 1; }
done

platform="$FLOW_HOME/platforms/ihp-sg13g2"
for file in "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
            "$platform/rcx_patterns.rules"; do
    [ -f "$file" ] || { echo "flow.sh: $file: no such file" >&2; exit 1; }
done

# The flow's build folder lies outside the project. It is removed after a clean run and kept
# after a failed one, and its logs and reports are copied beside the figures either way.
work=$(mktemp -d "${TMPDIR:-/tmp}/sequencer_flow.XXXXXX")
keep() {
    local status=$?
    mkdir -p "$folder/orfs"
    cp -r "$work/logs" "$work/reports" "$folder/orfs/" 2>/dev/null || true
    if [ "$status" = 0 ]; then rm -rf "$work"; else echo "flow.sh: the flow's files stay in $work" >&2; fi
}
trap keep EXIT

# Stock flow up to the routed design, on two threads
export SEQUENCER_HOME="$root"
echo "flow.sh: the stock flow from synthesis to detailed routing, about a minute on two cores"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/logic/config.mk" WORK_HOME="$work" NUM_CORES=2 route \
    > "$folder/flow.log" 2>&1 \
    || { tail -30 "$folder/flow.log" >&2; echo "flow.sh: the flow failed, see $folder/flow.log" >&2; exit 1; }

results="$work/results/ihp-sg13g2/sequencer/base"
reports="$work/reports/ihp-sg13g2/sequencer/base"
[ -f "$results/5_route.odb" ] || { echo "flow.sh: the flow wrote no 5_route.odb" >&2; exit 1; }
[ -f "$reports/5_route_drc.rpt" ] || { echo "flow.sh: the flow wrote no 5_route_drc.rpt" >&2; exit 1; }

# Slack at both corners and antenna nets on the routed wires
ROUTED_ODB="$results/5_route.odb" SDC_FILE="$root/logic/constraint.sdc" \
SLOW_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
FAST_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
RCX_RULES="$platform/rcx_patterns.rules" SPEF_FILE="$work/sequencer.spef" \
    openroad -no_init -threads 2 -exit "$root/logic/flow_report.tcl" > "$folder/flow_report.log" 2>&1 \
    || { tail -30 "$folder/flow_report.log" >&2; echo "flow.sh: the report failed" >&2; exit 1; }

cd "$root"
python3 -m measure.flow_figures "$folder/flow_report.log" --drc "$reports/5_route_drc.rpt" \
    --route-log "$work/logs/ihp-sg13g2/sequencer/base/5_2_route.log"
