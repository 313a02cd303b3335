#!/usr/bin/env bash
# Gate skew measurement of the l3_gate_skew deck on stand-ins with set delays
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
failures=0

# Build the deck from a case and run it
run_case() {
  local name="$1"
  {
    echo "* l3_gate_skew on stand-ins, case $name"
    echo ".param vdd=1.8"
    echo ".include $root/tests/cases/l3/$name.spice"
    echo ".include $root/tests/cases/l3/predrv_timed.spice"
    for cell in mux2_fr bias drv_sources drv_array; do
      echo ".include $root/benches/standins/$cell.spice"
    done
    tail -n +2 "$root/benches/l3_gate_skew.sp" | sed "s#^\.include circuits/#.include $root/circuits/#; s#^\.include benches/#.include $root/benches/#"
  } > "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) || {
    echo "l3 test: $name: ngspice failed"
    return 1
  }
}

# Read one figure, or nothing when it was not printed
figure() {
  awk -v key="$2" '$1 == key && $2 == "=" { value = $3 } END { if (value != "") print value }' "$work/$1.log"
}

# Compare a figure with its known answer within 0.2 ps
expect() {
  local name="$1" key="$2" want="$3" got
  got="$(figure "$name" "$key")"
  if [ -z "$got" ]; then
    echo "l3 test: $name: $key missing"
    failures=$((failures + 1))
  elif awk -v a="$got" -v b="$want" 'BEGIN { exit !(a - b > 0.2 || b - a > 0.2) }'; then
    echo "l3 test: $name: $key = $got, expected $want"
    failures=$((failures + 1))
  else
    echo "l3 test: $name: $key = $got"
  fi
}

for name in scale_4ps scale_8ps sign_6ps mid_5ps post2_5ps rise_3ps fall_4ps dead_cell; do
  echo "l3 test: running $name"
  run_case "$name" || failures=$((failures + 1))
done

# Known skews, each window worst in turn
expect scale_4ps gate_skew_ps 3.875
expect scale_8ps gate_skew_ps 7.75
expect sign_6ps gate_skew_long_ps 6
expect sign_6ps gate_skew_one_tap_ps 0
expect sign_6ps gate_skew_post2_ps 0
expect sign_6ps gate_skew_ps 6
expect mid_5ps gate_skew_long_ps 0
expect mid_5ps gate_skew_one_tap_ps 5
expect mid_5ps gate_skew_post2_ps 5
expect mid_5ps gate_skew_ps 5
expect post2_5ps gate_skew_long_ps 0
expect post2_5ps gate_skew_one_tap_ps 0
expect post2_5ps gate_skew_post2_ps 5
expect post2_5ps gate_skew_ps 5
expect rise_3ps gate_skew_ps 3
expect fall_4ps gate_skew_ps 4

# A cell that never switches must leave no figure
if [ -n "$(figure dead_cell gate_skew_ps)" ] || [ "$(figure dead_cell measure_failures)" = "0" ]; then
  echo "l3 test: dead_cell: a skew was reported for a cell with no edges"
  failures=$((failures + 1))
else
  echo "l3 test: dead_cell: no skew reported"
fi

echo "l3 test: $failures failures"
[ "$failures" -eq 0 ]
