#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# bench.sh  sequencer bench and reset test in Icarus
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
folder=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$folder"

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "bench.sh: $tool is not installed" >&2; exit 1; }
done

# Compile
outputs="$root/logic/sequencer_outputs.sv"
design="$root/rtl/sequencer.sv"

iverilog -g2012 -o "$folder/sequencer_bench.vvp" -s sequencer_bench \
    "$outputs" "$root/logic/sequencer_model.sv" "$root/logic/sequencer_bench.sv" "$design"
iverilog -g2012 -o "$folder/sequencer_reset_test.vvp" -s sequencer_reset_test \
    "$outputs" "$root/logic/sequencer_reset_test.sv" "$design"

# Run
vvp -n "$folder/sequencer_bench.vvp" > "$folder/sequencer_bench.log" 2>&1 \
    || { tail -20 "$folder/sequencer_bench.log" >&2; echo "bench.sh: the bench stopped" >&2; exit 1; }
vvp -n "$folder/sequencer_reset_test.vvp" > "$folder/sequencer_reset_test.log" 2>&1 \
    || { tail -20 "$folder/sequencer_reset_test.log" >&2; echo "bench.sh: the reset test stopped" >&2; exit 1; }

# Figures, each printed once as the last word of its line
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -cE "^$name = [0-9]+$" "$log" || true)
    if [ "$lines" != 1 ]; then
        echo "bench.sh: $log has $lines lines '$name = N', not one" >&2
        exit 1
    fi
    grep -E "^$name = [0-9]+$" "$log"
}

grep -v -E '^(failures|unknown_outputs) = |\$finish called' "$folder/sequencer_bench.log" "$folder/sequencer_reset_test.log" \
    --no-filename || true
figure failures "$folder/sequencer_bench.log"
figure unknown_outputs "$folder/sequencer_reset_test.log"
