#!/usr/bin/env bash
# Trim logic through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:?give a work folder or set SIGNOFF_DIR}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cores=${NUM_CORES:-2}
results=$work/results/ihp-sg13g2/trim_sar/base

# Yosys's abc needs a writable TMPDIR when TERM is unset.
export TMPDIR=${TMPDIR:-/tmp}

# Check the tools, the kit and the flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "flow: no Makefile in FLOW_HOME=$FLOW_HOME" >&2; exit 1; }
for tool in openroad yosys klayout iverilog python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for file in "$liberty/sg13g2_stdcell_slow_1p08V_125C.lib" "$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib" \
    "$models/sg13g2_stdcell.v" "$models/sg13g2_udp.v"; do
  test -f "$file" || { echo "flow: the kit has no $file" >&2; exit 1; }
done

# Start from an empty work folder
rm -rf "$work"/{objects,results,reports,logs,gate} "$work"/{flow,timing_slow,timing_fast,checks}.log

# Run the stock flow
echo "flow: running the stock flow in $work" >&2
start=$(date +%s)
( cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" ) > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
}
echo "flow: stock flow done in $(( $(date +%s) - start )) s" >&2
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.v 6_final.gds; do
  test -s "$results/$file" || { echo "flow: the flow wrote no $file" >&2; exit 1; }
done

# Time each corner in a session of its own
status=0
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: timing at the $corner corner" >&2
  FLOW_RESULTS=$results FLOW_LIBERTY=$lib openroad -no_init -exit "$root/flow/timing.tcl" \
    > "$work/timing_$corner.log" 2>&1 || { echo "flow: timing at $corner failed, see $work/timing_$corner.log" >&2; status=1; }
done

# Check antennas on the final design
echo "flow: checking antennas" >&2
FLOW_RESULTS=$results openroad -no_init -exit "$root/flow/checks.tcl" > "$work/checks.log" 2>&1 \
  || { echo "flow: the antenna check failed, see $work/checks.log" >&2; status=1; }

# Run the logic testbenches on the routed netlist
echo "flow: logic testbenches on the routed netlist" >&2
mkdir -p "$work/gate"
SIGNOFF_DIR=$work/gate TRIM_SAR_RTL="$results/6_final.v $models/sg13g2_stdcell.v $models/sg13g2_udp.v" \
  bash "$root/benches/logic.sh" > "$work/gate/figures.txt" 2> "$work/gate/bench.log" \
  || { cat "$work/gate/bench.log" >&2; echo "flow: the gate-level logic bench failed" >&2; status=1; }

# Report the size of the routed block
awk '/^Cell type report/,/^  Total/' "$work/logs/ihp-sg13g2/trim_sar/base/6_report.log" | grep -v '^ *Total' >&2 || true
grep -h '^Design area' "$work/logs/ihp-sg13g2/trim_sar/base/6_report.log" >&2 || true
grep -h '^\(core\|die\) box' "$work/checks.log" >&2 || true

# Print the figures
python3 "$root/benches/flow_post.py" "$work" || status=1
exit $status
