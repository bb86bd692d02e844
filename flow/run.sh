#!/usr/bin/env bash
# usage: flow/run.sh [WORK_FOLDER]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
mkdir -p "$work"

orfs() {
  make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" XO16M_ROOT="$root" NUM_CORES=2 "$@"
}
setting() { orfs "print-$1" | sed -n "s/^$1: //p"; }

# stock flow to the routed, extracted database
rm -rf "$work/objects" "$work/logs" "$work/reports" "$work/results"
start=$SECONDS
if ! orfs finish >"$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log" >&2
  echo "run.sh: the flow stopped, see $work/flow.log" >&2
  exit 1
fi
echo "run.sh: flow took $((SECONDS - start)) s" >&2

# slack at both corners
export RESULTS_DIR=$work/results/sky130hd/clkready/base
export SDC_FILE=$root/flow/clkready.sdc
SLOW_LIB_FILES=$(setting SLOW_LIB_FILES)
FAST_LIB_FILES=$(setting FAST_LIB_FILES)
if [ -z "$SLOW_LIB_FILES" ] || [ -z "$FAST_LIB_FILES" ]; then
  echo "run.sh: flow/config.mk names no slow or fast Liberty" >&2
  exit 1
fi
export SLOW_LIB_FILES FAST_LIB_FILES
if ! openroad -no_init -no_splash -exit "$root/flow/report.tcl" >"$work/report.log" 2>&1; then
  cat "$work/report.log" >&2
  exit 1
fi
slacks=$(grep -E '^(setup|hold)_slack_(slow|fast)_ns = -?[0-9.]+$' "$work/report.log" || true)
if [ "$(wc -l <<<"$slacks")" -ne 4 ]; then
  cat "$work/report.log" >&2
  echo "run.sh: report.tcl did not give four slacks" >&2
  exit 1
fi
echo "$slacks"

# violations left by the detailed router
python3 - "$work/logs/sky130hd/clkready/base/5_2_route.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(f"route_violations = {int(metrics['detailedroute__route__drc_errors'])}")
PY
