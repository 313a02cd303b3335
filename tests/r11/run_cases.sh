#!/usr/bin/env bash
# Settling measurement of the r11_enable_step deck on currents with known answers
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
failures=0

# Build the deck from a case and run it
# Each case gives its cells' currents as node voltages n0, n1 and so on, and their final values.
run_case() {
  local name="$1"
  {
    echo "* settling measurement, case $name"
    cat "$root/tests/cases/r11/$name.spice"
    cat <<DECK
.control
set bench = settle_test
set settle_case = $name
let settle_step = 100n
let settle_cycle = 1/187.5e6

* operating-point currents in a plot of their own
setplot new
set settle_dc = \$curplot
let k = 0
foreach c \$settle_cells
  let k = k + 1
  let cell{\$c} = \$settle_finals[\$&k]
end

tran 0.5n 1u 0 0.5n
foreach c \$settle_cells
  let cell{\$c} = v(n{\$c})
end
.endc
.include $root/benches/settle.inc
.end
DECK
  } > "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) || {
    echo "r11 test: $name: ngspice failed"
    return 1
  }
}

# Read one figure, or nothing when it was not printed
figure() {
  awk -v key="$2" '$1 == key && $2 == "=" { value = $3 } END { if (value != "") print value }' "$work/$1.log"
}

# Compare a figure with its known answer within a tolerance
expect() {
  local name="$1" key="$2" want="$3" tolerance="$4" got
  got="$(figure "$name" "$key")"
  if [ -z "$got" ]; then
    echo "r11 test: $name: $key missing"
    failures=$((failures + 1))
  elif awk -v a="$got" -v b="$want" -v t="$tolerance" 'BEGIN { exit !(a - b > t || b - a > t) }'; then
    echo "r11 test: $name: $key = $got, expected $want"
    failures=$((failures + 1))
  else
    echo "r11 test: $name: $key = $got"
  fi
}

# A refused case must leave no settling time and count its refused cells
refused() {
  local name="$1" cells="$2"
  if [ -n "$(figure "$name" "settle_${name}_ns")" ] || [ -n "$(figure "$name" "settle_${name}_cycles")" ]; then
    echo "r11 test: $name: a settling time was reported"
    failures=$((failures + 1))
  elif [ "$(figure "$name" "settle_${name}_refused")" != "$cells" ]; then
    echo "r11 test: $name: $(figure "$name" "settle_${name}_refused") cells refused, expected $cells"
    failures=$((failures + 1))
  else
    echo "r11 test: $name: refused"
  fi
}

cases="rise_20ns fall_20ns negative_20ns slow_first slow_last late_bump earlier_change ends_off still_moving missing_cell"
for name in $cases; do
  echo "r11 test: running $name"
  run_case "$name" || failures=$((failures + 1))
done

# Only the case with a missing cell may log an ngspice error
for name in $cases; do
  if [ "$name" != missing_cell ] && grep -q '^Error' "$work/$name.log"; then
    echo "r11 test: $name: ngspice reported an error"
    failures=$((failures + 1))
  fi
done

# Known settling times, within one 0.5 ns step, and the worst cell in either order
expect rise_20ns settle_rise_20ns_ns 92.10 0.6
expect rise_20ns settle_rise_20ns_cycles 18 0
expect fall_20ns settle_fall_20ns_ns 105.97 0.6
expect fall_20ns settle_fall_20ns_cycles 20 0
expect negative_20ns settle_negative_20ns_ns 92.10 0.6
expect slow_first settle_slow_first_ns 138.16 0.6
expect slow_first settle_slow_first_cell 0 0
expect slow_last settle_slow_last_ns 138.16 0.6
expect slow_last settle_slow_last_cell 1 0
expect late_bump settle_late_bump_ns 420 0.6
expect late_bump settle_late_bump_cycles 79 0
expect earlier_change settle_earlier_change_ns 92.10 0.6

# Cells that end off, are still moving or are missing give no figure
refused ends_off 1
refused still_moving 1
refused missing_cell 1

echo "r11 test: $failures failures"
[ "$failures" -eq 0 ]
