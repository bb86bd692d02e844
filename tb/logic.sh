#!/usr/bin/env bash
# usage: tb/logic.sh [WORK_FOLDER]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/logic}}")
mkdir -p "$work"

simulate() {
  local name=$1 top=$2
  shift 2
  iverilog -g2012 -s "$top" -o "$work/$name.vvp" "$@"
  vvp -n "$work/$name.vvp" >"$work/$name.log"
  grep -v '\$finish called' "$work/$name.log" || true
}

cd "$root"
simulate reset clkready_reset rtl/clkready.sv tb/clkready_reset.sv
simulate bench clkready_tb rtl/clkready.sv model/xo16m_model.sv tb/clkready_tb.sv

for figure in reset:unknown_outputs bench:failures; do
  if [ "$(grep -cE "^${figure#*:} = [0-9]+$" "$work/${figure%%:*}.log")" -ne 1 ]; then
    echo "logic.sh: the ${figure%%:*} run printed no ${figure#*:}" >&2
    exit 1
  fi
done
