#!/usr/bin/env bash
# Logic through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/flow}}
python=${PYTHON:-python3}
cores=$(nproc)
cores=$(( cores > 2 ? 2 : cores ))
for tool in make openroad yosys iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
test -f "$FLOW_HOME/Makefile" || { echo "missing the stock flow under FLOW_HOME"; exit 1; }
mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/flow" && mkdir -p "$out/flow"
cd "$root"

# Run the stock flow
echo "running the stock flow on $cores cores in $out/flow"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/rtl/flow/config.mk" \
        DUNMERGE_ROOT="$root" WORK_HOME="$out/flow" NUM_CORES="$cores" \
        > "$out/flow.log" 2>&1; then
    tail -30 "$out/flow.log"
    echo "the stock flow failed"
    exit 1
fi
echo "stock flow took $(( $(date +%s) - start )) s"

# Time the routed design
results=$out/flow/results/sky130hd/dunmerge_logic/base
export RESULTS=$results SDF=$out/routed_slow.sdf NETLIST=$out/routed.v
echo "timing the routed design"
STEP=slack openroad -no_splash -exit rtl/flow/report.tcl > "$out/flow/timing_slack.log" 2>&1 \
    || { tail -20 "$out/flow/timing_slack.log"; exit 1; }
STEP=rails openroad -no_splash -exit rtl/flow/report.tcl > "$out/flow/timing_rails.log" 2>&1 \
    || { tail -20 "$out/flow/timing_rails.log"; exit 1; }
for corner in slow fast; do
    STEP=window CORNER=$corner openroad -no_splash -exit rtl/flow/report.tcl \
        > "$out/flow/timing_window_$corner.log" 2>&1 \
        || { tail -20 "$out/flow/timing_window_$corner.log"; exit 1; }
done
"$python" -m dunmerge.flow_report "$out/flow"

# Run the logic bench on the routed netlist with its slow-corner delays
echo "running the logic bench on the routed netlist"
"$python" -m dunmerge.logic_bench --netlist "$NETLIST" --sdf "$SDF" --prefix routed_ \
    --folder "$out/routed_bench" > "$out/routed_bench.out" 2> "$out/routed_bench.log" \
    || { tail -5 "$out/routed_bench.log"; exit 1; }
grep -v '^FAIL ' "$out/routed_bench.out"
failed=$(grep -c '^FAIL ' "$out/routed_bench.out" || true)
if [ "$failed" -gt 0 ]; then
    echo "first failures of $failed, all in $out/routed_bench.out:"
    grep -m 10 '^FAIL ' "$out/routed_bench.out"
fi
