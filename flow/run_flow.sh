#!/usr/bin/env bash
# The logic's flow: rtl/iris_cal.sv through the stock OpenROAD-flow-scripts on IHP SG13G2
# (synthesis to routing and the final report), then OpenSTA on the routed, extracted design at the
# slow and the fast corner, each with its own Liberty alone. Run from the project's root:
#     flow/run_flow.sh
# Prints:
#     violations = N        routing DRC and antenna violations left after detailed routing
#     slack_slow_ns = X     worst setup/recovery or hold/removal slack, slow corner, 5% derate
#     slack_fast_ns = X     the same at the fast corner
# Exits non-zero if a step fails or a figure can't be read.
set -euo pipefail

[[ -f rtl/iris_cal.sv && -f flow/config.mk ]] || { echo "run_flow.sh: run from the project's root" >&2; exit 1; }
: "${FLOW_HOME:?FLOW_HOME is not set}"
ROOT=$PWD
WORK=$ROOT/build/flow/work
RES=$WORK/results/ihp-sg13g2/iris_cal/base
LOGS=$WORK/logs/ihp-sg13g2/iris_cal/base
REPS=$WORK/reports/ihp-sg13g2/iris_cal/base
PLATFORM_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib

# At most 2 cores; Yosys's abc hangs on a long TMPDIR.
cores=$(nproc)
(( cores > 2 )) && cores=2
export TMPDIR=/tmp

rm -rf "$WORK"
mkdir -p "$WORK"
start=$(date +%s)
if ! (cd "$WORK" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" NUM_CORES="$cores" finish) > "$WORK/flow.log" 2>&1; then
    tail -n 30 "$WORK/flow.log" >&2
    echo "run_flow.sh: the flow failed (build/flow/work/flow.log)" >&2
    exit 1
fi
echo "flow: $(( $(date +%s) - start )) s on $cores cores" >&2

# Violations from the flow's own records of detailed routing.
metric() {  # metric FILE KEY: an integer from the flow's metrics JSON, or fail
    python3 - "$1" "$2" <<'PY'
import json, sys
value = json.load(open(sys.argv[1])).get(sys.argv[2])
if not isinstance(value, int) or value < 0:
    sys.exit(f"run_flow.sh: {sys.argv[2]} not found in {sys.argv[1]}")
print(value)
PY
}
drc=$(metric "$LOGS/5_2_route.json" detailedroute__route__drc_errors)
ant=$(metric "$LOGS/5_2_route.json" detailedroute__antenna__violating__nets)
# The router's own DRC report must agree (one 'violation type' block per violation).
[[ -f "$REPS/5_route_drc.rpt" ]] || { echo "run_flow.sh: no 5_route_drc.rpt" >&2; exit 1; }
drc_rpt=$(grep -c 'violation type' "$REPS/5_route_drc.rpt" || true)
(( drc_rpt == drc )) || { echo "run_flow.sh: DRC count $drc in metrics, $drc_rpt in 5_route_drc.rpt" >&2; exit 1; }

# OpenSTA on the routed netlist and the flow's extraction, one corner at a time.
slack() {  # slack CORNER LIB: min(setup, hold) in ns
    local out
    out=$(STA_LIB=$2 STA_NETLIST=$RES/6_final.v STA_SPEF=$RES/6_final.spef \
          STA_SDC=$ROOT/flow/constraint.sdc STA_REPORT=$WORK/sta_$1.rpt \
          sta -no_init -no_splash -exit "$ROOT/flow/sta.tcl" 2>&1) \
        || { echo "$out" >&2; echo "run_flow.sh: STA failed at the $1 corner" >&2; return 1; }
    echo "$out" > "$WORK/sta_$1.log"
    python3 - "$1" <<PY
import re, sys
text = """$out"""
got = {k: float(v) for k, v in re.findall(r"^(setup|hold)_slack_ns = (\S+)$", text, re.M)}
if set(got) != {"setup", "hold"}:
    sys.exit(f"run_flow.sh: no slack from STA at the {sys.argv[1]} corner")
print(f"{min(got.values()):.4f}", file=sys.stdout)
print(f"{sys.argv[1]}: setup {got['setup']:.4f} ns, hold {got['hold']:.4f} ns", file=sys.stderr)
PY
}
slow=$(slack slow "$PLATFORM_LIB/sg13g2_stdcell_slow_1p08V_125C.lib")
fast=$(slack fast "$PLATFORM_LIB/sg13g2_stdcell_fast_1p32V_m40C.lib")

echo "violations = $(( drc + ant ))"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
