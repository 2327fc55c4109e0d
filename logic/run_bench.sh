#!/usr/bin/env bash
# Controller bench and reset test
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
run_dir="${SIGNOFF_DIR:-$root/build/logic}"
iverilog="${IVERILOG:-iverilog}"
vvp="${VVP:-vvp}"
rtl="$root/logic/figduo_ctrl.sv"

# Check the tools
for tool in "$iverilog" "$vvp"; do
  command -v "$tool" >/dev/null || { echo "ERROR: $tool not found"; exit 1; }
done
mkdir -p "$run_dir"
cd "$run_dir"

# Read one RESULT line of a log, or stop
result() {
  local value
  value="$(awk -v key="$2" '$1 == "RESULT" && $2 == key { print $3 }' "$1")"
  if ! [[ "$value" =~ ^[0-9]+$ ]]; then
    echo "ERROR: no RESULT $2 in $1" >&2
    exit 1
  fi
  echo "$value"
}

# Compile and run one bench
run() {
  local name="$1" bench="$2"
  echo "== compile $name"
  rm -f "$name.vvp" "$name.log"
  if ! "$iverilog" -g2012 -Wall -o "$name.vvp" "$rtl" "$bench" 2>&1 | tee "$name.compile.log"; then
    echo "ERROR: $name did not compile"
    exit 1
  fi
  echo "== run $name"
  if ! "$vvp" -n "$name.vvp" 2>&1 | tee "$name.log"; then
    echo "ERROR: $name simulation failed"
    exit 1
  fi
}

run bench "$root/logic/figduo_ctrl_tb.sv"
run reset "$root/logic/figduo_ctrl_reset_tb.sv"

bench_failures="$(result bench.log failures)"
reset_failures="$(result reset.log reset_failures)"
reset_unknowns="$(result reset.log reset_unknowns)"

echo "== results in $run_dir"
echo "bench failures $bench_failures, reset test failures $reset_failures"
echo "failures = $((bench_failures + reset_failures))"
echo "reset_unknowns = $reset_unknowns"
