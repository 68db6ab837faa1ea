#!/usr/bin/env bash
# ht_counter through the stock OpenROAD flow (sky130hd)
# usage: flow/run.sh [cores]; builds in build/flow, prints violations, slacks and area as name = number
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$ROOT/build/flow
CORES=${1:-$(nproc)}
: "${FLOW_HOME:?FLOW_HOME is not set (the OpenROAD flow scripts)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for t in openroad yosys klayout python3; do
  command -v $t > /dev/null || { echo "error: $t is not on PATH" >&2; exit 1; }
done
RES=$WORK/results/sky130hd/ht_counter/base
REP=$WORK/reports/sky130hd/ht_counter/base
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__

# the flow to a routed, filled block, then KLayout's DRC of its GDS
rm -rf "$WORK"; mkdir -p "$WORK"
if ! make -C "$WORK" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" HT_ROOT="$ROOT" \
     WORK_HOME="$WORK" NUM_CORES="$CORES" finish drc > "$WORK/flow.log" 2>&1; then
  tail -30 "$WORK/flow.log" >&2; echo "error: the flow failed (build/flow/flow.log)" >&2; exit 1
fi
LOG=$WORK/logs/sky130hd/ht_counter/base
for f in "$RES/6_final.odb" "$RES/6_final.spef" "$REP/5_route_drc.rpt" "$LOG/5_2_route.json" "$REP/6_drc_count.rpt"; do
  test -f "$f" || { echo "error: the flow wrote no $f" >&2; exit 1; }
done

# sign-off's view of the final database: OpenSTA at each corner with the SDC's 5 % derate
cat > "$WORK/report.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow ${LIB}ss_100C_1v60.lib
read_liberty -corner fast ${LIB}ff_n40C_1v95.lib
read_db $RES/6_final.odb
read_spef $RES/6_final.spef
read_sdc $ROOT/flow/ht_counter.sdc
set_propagated_clock [all_clocks]
foreach c {slow fast} {
  report_checks -path_delay max -corner \$c -format end -group_path_count 3
  report_checks -path_delay min -corner \$c -format end -group_path_count 3
}
set block [ord::get_db_block]
set um [\$block getDbUnitsPerMicron]
set die [\$block getDieArea]
puts "REPORT setup [sta::worst_slack_cmd max]"
puts "REPORT hold [sta::worst_slack_cmd min]"
puts "REPORT area [expr {double([\$die dx]) * [\$die dy] / \$um / \$um}]"
TCL
openroad -exit -no_init "$WORK/report.tcl" > "$WORK/report.log" 2>&1 \
  || { tail -20 "$WORK/report.log" >&2; echo "error: the report failed" >&2; exit 1; }

# figures; an unparsed number fails
num='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
# detailed route's markers (its report no more than its metric), its antenna nets, KLayout's DRC
markers=$(grep -c 'violation type' "$REP/5_route_drc.rpt" || true)
route=$(python3 -c 'import json, sys; m = json.load(open(sys.argv[1]))
print(m["detailedroute__route__drc_errors"] + m["detailedroute__antenna__violating__nets"])' "$LOG/5_2_route.json")
[[ $markers =~ $num && $route =~ $num ]] || { echo "error: unparsed route figures" >&2; exit 1; }
(( markers <= route )) || { echo "error: $markers route markers against the metric's $route" >&2; exit 1; }
drc=$(tr -d ' \n' < "$REP/6_drc_count.rpt")
setup=$(awk '$1 == "REPORT" && $2 == "setup" {print $3}' "$WORK/report.log")
hold=$(awk '$1 == "REPORT" && $2 == "hold" {print $3}' "$WORK/report.log")
area=$(awk '$1 == "REPORT" && $2 == "area" {print $3}' "$WORK/report.log")
for v in "$route" "$drc" "$setup" "$hold" "$area"; do
  [[ $v =~ $num ]] || { echo "error: unparsed figure '$v' (build/flow: report.log and the flow's reports)" >&2; exit 1; }
done
# a slack above a microsecond means the timer found no constrained path
awk -v s="$setup" -v h="$hold" 'BEGIN { exit !(s < 1e-6 && h < 1e-6) }' \
  || { echo "error: no constrained path (setup $setup s, hold $hold s)" >&2; exit 1; }
echo "violations = $((route + drc))"
awk -v s="$setup" -v h="$hold" -v a="$area" 'BEGIN {
  printf "setup_slack_ns = %.3f\nhold_slack_ns = %.3f\narea_um2 = %.1f\n", s * 1e9, h * 1e9, a }'
