#!/usr/bin/env bash
# Trim logic bench and reset test
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
# TRIM_SAR_RTL may list several files (a netlist and its cell models), split at blanks.
read -r -a sources <<< "${TRIM_SAR_RTL:-$root/rtl/trim_sar.sv}"
mkdir -p "$work"

# Print one figure that a simulation log must hold
figure() {
  local log=$1 name=$2 value
  value=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -n 1)
  if [ -z "$value" ]; then
    echo "logic: no '$name' in $log" >&2
    exit 1
  fi
  echo "$name = $value"
}

# Compile and run one testbench
simulate() {
  local name=$1 bench=$2
  echo "logic: compiling $name" >&2
  iverilog -g2012 -Wall -o "$work/$name.vvp" "${sources[@]}" "$bench" > "$work/$name.compile.log" 2>&1 || {
    cat "$work/$name.compile.log" >&2
    echo "logic: $name does not compile" >&2
    exit 1
  }
  echo "logic: running $name" >&2
  timeout 300 vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || {
    tail -n 20 "$work/$name.log" >&2
    echo "logic: $name simulation failed" >&2
    exit 1
  }
  grep -q '\$finish called' "$work/$name.log" || {
    echo "logic: $name did not finish" >&2
    exit 1
  }
}

simulate search "$root/tests/logic/trim_sar_tb.sv"
simulate reset "$root/tests/logic/trim_sar_reset_tb.sv"

grep '^FAIL' "$work/search.log" | head -n 20 >&2 || true
figure "$work/search.log" failures
figure "$work/reset.log" reset_unknowns
