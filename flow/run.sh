#!/usr/bin/env bash
# The counter through the stock OpenROAD flow (ORFS in $FLOW_HOME), then sign-off figures:
#   route_violations   detailed router's violations left after routing (5_route_drc.rpt)
#   slow_slack_ns      worst of setup, recovery, hold and removal, slow corner alone, 5% derate
#   fast_slack_ns      the same at the fast corner
#   counter_area_um2   standard-cell area of the finished block, fillers excluded
#   counter_uw         report_power at the typical corner, activity from a VCD of tb/logic_tb.sv
#                      at 20 MHz on the routed gates (the logic bench around the model is to replace it)
# Constraints (flow/counter.sdc): the counter clears guard, settled, ref_ok and valid from its own
# flop en_s (en_sync[1]), whose release comes at a clock edge: those clears are timed as recovery
# and removal like any flop-to-flop path, and sta_corner.tcl fails unless every one of their clear
# pins has both checks at each corner. rst_n's release is timed from the sequencer's budget; en,
# asynchronous, keeps only a 10 ns bound into its synchroniser. The RTL is as it stands.
# Run from anywhere; the work area is build/flow (emptied first), nothing is written in flow/.
# Exits non-zero when a step fails or a figure cannot be read. CORES (default 2) limits the tools.
set -euo pipefail

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
CORES=${CORES:-2}
: "${FLOW_HOME:?FLOW_HOME is not set}"
for tool in make openroad sta yosys iverilog vvp klayout python3; do
    command -v "$tool" >/dev/null || { echo "error: $tool not found" >&2; exit 1; }
done

rm -rf "$WORK"
mkdir -p "$WORK"
PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2
RESULTS=$WORK/results/ihp-sg13g2/counter/base
REPORTS=$WORK/reports/ihp-sg13g2/counter/base
LOGS=$WORK/logs/ihp-sg13g2/counter/base
metric() {  # file key: one number from the flow's metrics JSON, or a failure
    python3 -c 'import json, sys
v = json.load(open(sys.argv[1]))[sys.argv[2]]
if isinstance(v, bool) or not isinstance(v, (int, float)): sys.exit("not a number: %r" % (v,))
print(v)' "$1" "$2" || { echo "error: no $2 in $1" >&2; exit 1; }
}
start=$(date +%s)

# 1. RTL to GDS. The log is long; on failure its tail says which step stopped.
if ! make -C "$FLOW_HOME" -j 1 DESIGN_CONFIG="$ROOT/flow/config.mk" FLOW_ROOT="$ROOT" \
        WORK_HOME="$WORK" NUM_CORES="$CORES" finish > "$WORK/flow.log" 2>&1; then
    tail -n 40 "$WORK/flow.log" >&2
    echo "error: the flow stopped (build/flow/flow.log)" >&2
    exit 1
fi
for f in 5_route.odb 6_final.odb 6_final.v 6_final.spef 6_final.sdc; do
    [ -s "$RESULTS/$f" ] || { echo "error: the flow left no $f" >&2; exit 1; }
done
echo "flow: $(( $(date +%s) - start )) s"

# 2. Route violations after detailed routing: the router's metric, which must agree with its
#    report (one "violation type" line for each)
DRC=$REPORTS/5_route_drc.rpt
[ -f "$DRC" ] || { echo "error: no $DRC" >&2; exit 1; }
listed=$(grep -c '^ *violation type' "$DRC" || true)
counted=$(metric "$LOGS/5_2_route.json" detailedroute__route__drc_errors)
[ "$listed" = "$counted" ] || { echo "error: route report lists $listed violations, the metric says $counted" >&2; exit 1; }
echo "route_violations = $counted"

# 3. Slack, one corner in each OpenSTA session
run_sta() {  # corner lib [extra env]
    local corner=$1 lib=$2; shift 2
    env CORNER="$corner" LIB="$lib" NETLIST="$RESULTS/6_final.v" SPEF="$RESULTS/6_final.spef" \
        SDC="$RESULTS/6_final.sdc" "$@" \
        sta -no_splash -exit "$ROOT/flow/sta_corner.tcl" > "$WORK/sta_$corner.log" 2>&1 \
        || { tail -n 20 "$WORK/sta_$corner.log" >&2; echo "error: sta at $corner failed" >&2; exit 1; }
    if grep -q '^Error\|^\[ERROR' "$WORK/sta_$corner.log"; then
        grep '^Error\|^\[ERROR' "$WORK/sta_$corner.log" >&2; echo "error: sta at $corner" >&2; exit 1
    fi
    grep "^${corner}: " "$WORK/sta_$corner.log" || true
}
run_sta slow "$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
run_sta fast "$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"

# 4. Area: the finished block's standard cells, fillers excluded
AREA=$(metric "$LOGS/6_report.json" finish__design__instance__area__stdcell)

# 5. Activity: the logic bench (tb/logic_tb.sv, the counter around the real-number model, 20 MHz
#    clock, its stimulus parameters from tb/logic_params.txt) on the routed gates
#    (flow/counter_routed.sv around the netlist, the cells' Verilog models, no delays), dumped by
#    flow/counter_vcd.sv; then power at typical
sed 's/^module counter (/module counter_routed (/' "$RESULTS/6_final.v" > "$WORK/counter_routed.v"
grep -q '^module counter_routed (' "$WORK/counter_routed.v" || { echo "error: no module counter in 6_final.v" >&2; exit 1; }
iverilog -g2012 -s logic_tb -s counter_vcd -o "$WORK/counter_vcd.vvp" \
    "$PLATFORM_DIR/verilog/sg13g2_stdcell.v" "$WORK/counter_routed.v" "$ROOT/flow/counter_routed.sv" \
    "$ROOT/model/comparator.sv" "$ROOT/tb/logic_tb.sv" "$ROOT/flow/counter_vcd.sv" > "$WORK/iverilog.log" 2>&1 \
    || { cat "$WORK/iverilog.log" >&2; echo "error: iverilog" >&2; exit 1; }
(cd "$WORK" && vvp -n counter_vcd.vvp +params="$ROOT/tb/logic_params.txt" +activity="$WORK/counter.vcd") \
    > "$WORK/bench.log" 2>&1 \
    || { tail -n 20 "$WORK/bench.log" >&2; echo "error: the logic bench failed on the routed gates" >&2; exit 1; }
grep -q '^failures = 0$' "$WORK/bench.log" || { echo "error: the logic bench did not report failures = 0" >&2; exit 1; }
echo "gates: logic bench on the routed netlist, 0 failures"
run_sta typ "$PLATFORM_DIR/lib/sg13g2_stdcell_typ_1p20V_25C.lib" VCD="$WORK/counter.vcd" VCD_SCOPE=logic_tb/ctr/gates

# 6. The figures, each read back and checked to be a number
figures=$(grep -h -E '^(slow_slack_ns|fast_slack_ns|counter_uw) = ' "$WORK"/sta_slow.log "$WORK"/sta_fast.log "$WORK"/sta_typ.log || true)
figures="$figures
counter_area_um2 = $AREA"
status=0
for name in slow_slack_ns fast_slack_ns counter_area_um2 counter_uw; do
    value=$(printf '%s\n' "$figures" | sed -n "s/^$name = //p" | tail -n 1)
    if [[ "$value" =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]]; then
        echo "$name = $value"
    else
        echo "error: $name could not be read ('$value')" >&2
        status=1
    fi
done
echo "flow and figures: $(( $(date +%s) - start )) s"
exit $status
