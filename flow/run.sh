#!/usr/bin/env bash
# The logic's flow bench: the kit's stock OpenROAD flow on rtl/ for ASAP7 (flow/config.mk), then one timing
# session at the slow corner and one at the fast on the routed layout (flow/sta.tcl). Prints the route
# violations, the worst setup and hold slack over both corners (ps), the cell count and area, and the time.
# Everything the flow writes stays in the run's folder ($SIGNOFF_DIR, else build/flow).
set -euo pipefail

start=$(date +%s)
root=$PWD
scratch=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$scratch"
scratch=$(cd "$scratch" && pwd)
work=$scratch/orfs
cores=${FLOW_CORES:-2}

: "${FLOW_HOME:?flow: FLOW_HOME names no OpenROAD-flow-scripts}"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$cores")

# The flow, from synthesis to the final layout
rm -rf "$work"
echo "flow: running the stock flow on $cores cores in $work" >&2
if ! "${orfs[@]}" > "$scratch/flow.log" 2>&1; then
  tail -n 40 "$scratch/flow.log" >&2
  echo "flow: the stock flow failed" >&2
  exit 1
fi
results=$work/results/asap7/nsk_logic/base
logs=$work/logs/asap7/nsk_logic/base
reports=$work/reports/asap7/nsk_logic/base
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || { echo "flow: the flow left no $file" >&2; exit 1; }
done

# Route violations: the detailed router's last count in its log, and the entries of its final report
route_log=$logs/5_2_route.log
[ -s "$route_log" ] || { echo "flow: no detailed routing log" >&2; exit 1; }
logged=$(sed -n 's/^.*DRT-0199\].*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$route_log" | tail -n 1)
[ -n "$logged" ] || { echo "flow: no violation count in the detailed routing log" >&2; exit 1; }
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || { echo "flow: no detailed routing report" >&2; exit 1; }
reported=$(grep -c '^violation type' "$drc_report" || true)
if [ "$reported" != "$logged" ]; then
  echo "flow: the router's log counts $logged violations and its report $reported" >&2
  exit 1
fi

# Timing, one corner a session
read -r -a slow_libs <<< "$("${orfs[@]}" -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p')"
read -r -a fast_libs <<< "$("${orfs[@]}" -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p')"
[ "${#slow_libs[@]}" -gt 0 ] && [ "${#fast_libs[@]}" -gt 0 ] || { echo "flow: no corner libraries" >&2; exit 1; }
setup=""
hold=""
for corner in slow fast; do
  if [ "$corner" = slow ]; then libs="${slow_libs[*]}"; else libs="${fast_libs[*]}"; fi
  if ! NSK_CORNER=$corner NSK_LIBS="$libs" NSK_RESULTS="$results" NSK_LOGIC_SDC="$root/flow/nsk_logic.sdc" \
       openroad -no_init -exit "$root/flow/sta.tcl" > "$scratch/sta_$corner.log" 2>&1; then
    tail -n 20 "$scratch/sta_$corner.log" >&2
    echo "flow: timing at $corner failed" >&2
    exit 1
  fi
  for figure in setup hold; do
    value=$(sed -n "s/^${corner}_${figure}_slack_ps = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p" "$scratch/sta_$corner.log")
    [ -n "$value" ] || { echo "flow: no $figure slack at $corner" >&2; exit 1; }
    echo "flow: $corner $figure slack $value ps" >&2
    if [ "$figure" = setup ]; then
      setup=$(awk -v a="$setup" -v b="$value" 'BEGIN { print (a == "" || b + 0 < a + 0) ? b : a }')
    else
      hold=$(awk -v a="$hold" -v b="$value" 'BEGIN { print (a == "" || b + 0 < a + 0) ? b : a }')
    fi
  done
done

# Cells and their area, fill, tap and decap cells left out
if ! NSK_RESULTS="$results" openroad -no_init -exit "$root/flow/cells.tcl" > "$scratch/cells.log" 2>&1; then
  tail -n 20 "$scratch/cells.log" >&2
  echo "flow: counting cells failed" >&2
  exit 1
fi
cells=$(sed -n 's/^cells = \([0-9][0-9]*\)$/\1/p' "$scratch/cells.log")
area=$(sed -n 's/^area_um2 = \([0-9][0-9.]*\)$/\1/p' "$scratch/cells.log")
[ -n "$cells" ] && [ -n "$area" ] || { echo "flow: no cell count or area" >&2; exit 1; }

echo "route_violations = $logged"
echo "setup_slack_ps = $setup"
echo "hold_slack_ps = $hold"
echo "cells = $cells"
echo "area_um2 = $area"
awk -v s="$(( $(date +%s) - start ))" 'BEGIN { printf "flow_minutes = %.2f\n", s / 60 }'
