#!/usr/bin/env bash
# Return-loss measurement of the return_loss deck on known loads
set -euo pipefail
root="$(cd "$(dirname "$0")/../.." && pwd)"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
failures=0

# Run the measurement on one load, and keep the exit status
run_case() {
  local name="$1"
  {
    echo "* return_loss measurement, case $name"
    echo ".include $root/tests/cases/return_loss/$name.spice"
    echo ".include $root/benches/return_loss.inc"
    echo ".end"
  } > "$work/$name.sp"
  local status=0
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) || status=$?
  echo "$status" > "$work/$name.status"
}

# Read one figure, or nothing when it was not printed as a number
figure() {
  awk -v key="$2" '$1 == key && $2 == "=" && $3 ~ /^[-+0-9.]/ { value = $3 } END { if (value != "") print value }' "$work/$1.log"
}

# Exact answers for a load per side of r1 parallel c1, and a branch r2 + l2 + c2 when r2 > 0:
# the worst return loss in dB over 2001 points of the band, its frequency in MHz, and the
# return loss at 1.5 GHz
exact() {
  awk -v r1="$1" -v c1="$2" -v r2="$3" -v l2="$4" -v c2="$5" '
    function rl(f,   w, g, b, x, num, den) {
      w = 2 * 3.141592653589793 * f
      g = 1 / r1; b = w * c1
      if (r2 > 0) {
        x = w * l2 - (c2 > 0 ? 1 / (w * c2) : 0)
        g += r2 / (r2 * r2 + x * x); b -= x / (r2 * r2 + x * x)
      }
      # Zdiff is twice the side impedance, so gamma = (1 - 50 Y) / (1 + 50 Y)
      num = (1 - 50 * g) ^ 2 + (50 * b) ^ 2
      den = (1 + 50 * g) ^ 2 + (50 * b) ^ 2
      return -10 * log(num / den) / log(10)
    }
    BEGIN {
      for (k = 0; k <= 2000; k++) {
        f = 1e7 * 150 ^ (k / 2000)
        if (k == 0 || rl(f) < worst) { worst = rl(f); worst_mhz = f / 1e6 }
      }
      printf "%.6f %.4f %.6f\n", worst, worst_mhz, rl(1.5e9)
    }'
}

# Compare a figure with its known answer within a tolerance
expect() {
  local name="$1" key="$2" want="$3" tolerance="$4" got
  got="$(figure "$name" "$key")"
  if [ -z "$got" ]; then
    echo "return_loss test: $name: $key missing"
    failures=$((failures + 1))
  elif awk -v a="$got" -v b="$want" -v t="$tolerance" 'BEGIN { exit !(a - b > t || b - a > t) }'; then
    echo "return_loss test: $name: $key = $got, expected $want"
    failures=$((failures + 1))
  else
    echo "return_loss test: $name: $key = $got, expected $want"
  fi
}

# Check a load against its exact answer; the frequency may miss by one point of the sweep
check_load() {
  local name="$1"; shift
  local worst worst_mhz top
  read -r worst worst_mhz top <<< "$(exact "$@")"
  expect "$name" rl_min_db "$worst" 0.01
  expect "$name" rl_1g5_db "$top" 0.01
  expect "$name" rl_min_mhz "$worst_mhz" "$(awk -v m="$worst_mhz" 'BEGIN { print 0.05 * m }')"
}

for name in cap_1pf shunt_70ohm notch_316mhz half_25ohm no_pads; do
  echo "return_loss test: running $name"
  run_case "$name"
done

# Worst at the top, at the bottom and inside the band
check_load cap_1pf 50 1e-12 0 0 0
check_load shunt_70ohm 70 0.2e-12 175 0 5e-12
check_load notch_316mhz 50 0 100 10e-9 25.33e-12

# Half the reference reads 9.54 dB everywhere, so a doubled impedance or a swapped sign shows
read -r worst worst_mhz top <<< "$(exact 25 0 0 0 0)"
expect half_25ohm rl_min_db "$worst" 0.01
expect half_25ohm rl_1g5_db "$top" 0.01

# Every known load must have run cleanly
for name in cap_1pf shunt_70ohm notch_316mhz half_25ohm; do
  if [ "$(cat "$work/$name.status")" != 0 ] || grep -q "^Error" "$work/$name.log"; then
    echo "return_loss test: $name: ngspice reported an error"
    failures=$((failures + 1))
  fi
done

# A deck without pad nets must stop with an error and no figure
if [ -n "$(figure no_pads rl_min_db)" ] || { [ "$(cat "$work/no_pads.status")" = 0 ] && ! grep -q "^Error" "$work/no_pads.log"; }; then
  echo "return_loss test: no_pads: a figure was reported without an error"
  failures=$((failures + 1))
else
  echo "return_loss test: no_pads: stopped with status $(cat "$work/no_pads.status"), no figure"
fi

echo "return_loss test: $failures failures"
[ "$failures" -eq 0 ]
