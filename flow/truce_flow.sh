#!/usr/bin/env bash
# Logic flow on sky130hd
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
work="$(mkdir -p "$work" && cd "$work" && pwd)"
base=sky130hd/truce_top/base
reports="$work/reports/$base"
export TRUCE_ROOT="$root"
export NUM_CORES="${NUM_CORES:-2}"
orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")
cd "$work"
start=$(date +%s)

# Run the tools on jemalloc, because pin access spends about a third of its CPU in glibc's malloc
# and free
allocator=$(/sbin/ldconfig -p | awk '$1 == "libjemalloc.so.2" { print $NF; exit }')
if [[ -z "$allocator" ]]; then
  echo "logic flow: libjemalloc.so.2 not found"
  exit 1
fi
export LD_PRELOAD="$allocator"

# Start from the sources, as ORFS does not follow changes of its settings
rm -rf logs objects reports results

# Run ORFS up to its final report, without the GDS merge
echo "logic flow: running ORFS in $work on $NUM_CORES cores"
"${orfs[@]}" "$work/logs/$base/6_report.log" > flow.log 2>&1 || {
  tail -n 40 flow.log
  echo "logic flow: ORFS failed, see $work/flow.log"
  exit 1
}
echo "logic flow: ORFS finished after $(( $(date +%s) - start )) s"

# Time the routed logic with one corner loaded at a time
for corner in slow fast; do
  echo "logic flow: timing the routed logic at the $corner corner"
  "${orfs[@]}" run RUN_SCRIPT="$root/flow/corner_slack.tcl" RUN_LOG_NAME_STEM="7_slack_$corner" \
    SLACK_CORNER="$corner" > "slack_$corner.log" 2>&1 || {
    tail -n 20 "slack_$corner.log"
    echo "logic flow: OpenSTA failed at the $corner corner"
    exit 1
  }
done

# Sum the CPU of every child from the second line of times
times > times.txt
awk 'NR == 2 {
  split($1, user, /[ms]/); split($2, kernel, /[ms]/)
  printf "flow_cpu_s = %.0f\n", 60 * (user[1] + kernel[1]) + user[2] + kernel[2] }' times.txt
echo "flow_wall_s = $(( $(date +%s) - start ))"

# Read the figures from the reports
python3 "$root/flow/read_reports.py" \
  --drc "$reports/5_route_drc.rpt" --route-log "$work/logs/$base/5_2_route.log" \
  --slow "$reports/7_slack_slow.rpt" --fast "$reports/7_slack_fast.rpt"
