#!/bin/sh
# Crossed corners sweep

config=benches/crossed/crossed.toml
out=build/crossed
runs=${CROSSED_RUNS:-$(grep -v '^#' benches/crossed/runs.txt)}

mkdir -p "$out"
failed=0
missed=0
total=0

# run each bench at its crossings, one ngspice at a time
set -- $runs
while [ $# -ge 2 ]; do
  bench=$1
  corner=$2
  shift 2
  total=$((total + 1))
  log="$out/$bench.$corner.log"
  echo "crossed: $bench at $corner"

  # signoff exits 1 on a missed row too, so a run counts as done once it has printed its figures
  /usr/bin/time -q -f "cpu_s = %U user %S system" -o "$out/$bench.$corner.cpu" \
    signoff sim "$config" "$bench" --corner "$corner" > "$log" 2>&1
  if grep -q "^$bench $corner: " "$log" && ! grep -q "^row .*, not measured" "$log"; then
    grep "^$bench $corner: " "$log"
    grep "^row " "$log"
    if grep "^row " "$log" | grep -v ", met on" > /dev/null; then
      missed=$((missed + 1))
    fi

    # keep every figure, since the next run of the bench empties its folder
    cp "build/signoff/crossed.sim.$bench/spec/values.csv" "$out/$bench.$corner.csv"
  else
    echo "crossed: $bench at $corner did not run, see $log"
    grep "^row " "$log"
    failed=$((failed + 1))
  fi
  cat "$out/$bench.$corner.cpu"
done

# sum up
if [ $# -ne 0 ]; then
  echo "crossed: a bench was given without its corner"
  failed=$((failed + 1))
fi
echo "crossed: $total runs, $missed with a missed row, $failed that did not run"
[ "$failed" -eq 0 ]
