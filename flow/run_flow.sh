#!/usr/bin/env bash
# run_flow.sh: the stock OpenROAD-flow-scripts flow on puf_seq (sky130hd, 20 ns), then a
# re-timing of the routed database at each corner alone, with the SDC's 5 % derate.
# Prints: violations (routing DRC markers), period_ns, setup/hold slack at slow and fast.
# Builds in build/flow. Exits non-zero only if a tool fails or a report is missing.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK="$ROOT/build/flow"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow directory}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
export TMPDIR=/tmp                     # yosys-abc writes its scratch files there
export FLOW_ROOT="$ROOT"
NUM_CORES=$(nproc)
mkdir -p "$WORK"
LOG="$WORK/flow.log"

make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
     FLOW_ROOT="$ROOT" NUM_CORES="$NUM_CORES" > "$LOG" 2>&1 || {
  echo "flow: ORFS failed, see $LOG" >&2; tail -20 "$LOG" >&2; exit 1; }

RES="$WORK/results/sky130hd/puf_seq/base"
REP="$WORK/reports/sky130hd/puf_seq/base"
ODB="$RES/6_final.odb"
SDC="$RES/6_final.sdc"
DRC="$REP/5_route_drc.rpt"
for f in "$ODB" "$SDC"; do
  [ -s "$f" ] || { echo "flow: missing $f" >&2; exit 1; }
done
# The detailed router writes its marker report; no file means the route step did not run.
[ -e "$DRC" ] || { echo "flow: missing $DRC" >&2; exit 1; }
violations=$(grep -c '^violation type' "$DRC" || true)

LIBDIR="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
SPEF="$RES/6_final.spef"
retime() {  # corner liberty -> "setup hold"
  local lib=$1 out="$WORK/retime_$2.log"
  cat > "$WORK/retime_$2.tcl" <<TCL
read_liberty $lib
read_db $ODB
read_sdc $SDC
if {[file exists $SPEF]} { read_spef $SPEF } else { estimate_parasitics -global_routing }
set_propagated_clock [all_clocks]
# worst slacks in ns (the command works in seconds)
puts "SETUP [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "HOLD [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
exit
TCL
  openroad -no_init -exit "$WORK/retime_$2.tcl" > "$out" 2>&1 || {
    echo "flow: re-timing at $2 failed, see $out" >&2; exit 1; }
  local s h
  s=$(awk '/^SETUP /{print $2}' "$out"); h=$(awk '/^HOLD /{print $2}' "$out")
  [ -n "$s" ] && [ -n "$h" ] || { echo "flow: no slack in $out" >&2; exit 1; }
  echo "$s $h"
}
read -r ss sh < <(retime "$LIBDIR/sky130_fd_sc_hd__ss_100C_1v60.lib" slow)
read -r fs fh < <(retime "$LIBDIR/sky130_fd_sc_hd__ff_n40C_1v95.lib" fast)
period=$(awk '/^set clk_period/{print $3; exit}' "$ROOT/flow/puf_seq.sdc")

echo "violations = $violations"
echo "period_ns = $period"
printf 'setup_slack_slow_ns = %.3f\n' "$ss"
printf 'hold_slack_slow_ns = %.3f\n' "$sh"
printf 'setup_slack_fast_ns = %.3f\n' "$fs"
printf 'hold_slack_fast_ns = %.3f\n' "$fh"
