#!/usr/bin/env bash
# Datasheet generator on small runs with known tables
set -euo pipefail
tool="$1"
root="$(cd "$(dirname "$0")/../.." && pwd)"
cases="$root/tests/cases/datasheet"
work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT
failures=0

# Generate from a run of the small lane, and keep the exit status
generate() {
  local name="$1" readme="$2"; shift 2
  local status=0
  "$tool" --root "$cases" --sheet "$cases/sheet.toml" --readme "$readme" "$@" \
    > "$work/$name.out" 2> "$work/$name.err" || status=$?
  echo "$status"
}

# Compare a written file with its known answer
same() {
  local name="$1" got="$2" want="$3"
  if diff -u "$want" "$got" > "$work/$name.diff"; then
    echo "datasheet test: $name: matches $(basename "$want")"
  else
    echo "datasheet test: $name: differs from $(basename "$want")"
    cat "$work/$name.diff"
    failures=$((failures + 1))
  fi
}

# A good run and the drawn array's run
echo "datasheet test: running the small runs"
cp "$cases/readme.md" "$work/readme.md"
status="$(generate good "$work/readme.md" \
  --run small.toml "$cases/run" "the small run" \
  --run array.toml "$cases/array_run" "the small array run" \
  --plot-data "$work/corners.csv")"
if [ "$status" != 0 ]; then
  echo "datasheet test: good: exit status $status"
  cat "$work/good.err"
  failures=$((failures + 1))
else
  same readme "$work/readme.md" "$cases/expected_readme.md"
  same plot "$work/corners.csv" "$cases/expected_corners.csv"
fi

# A second pass over its own output must change nothing
cp "$work/readme.md" "$work/again.md"
generate again "$work/again.md" --run small.toml "$cases/run" "the small run" \
  --run array.toml "$cases/array_run" "the small array run" > /dev/null
same again "$work/again.md" "$work/readme.md"

# Broken runs must fail and leave the README as it was
refuse() {
  local name="$1" readme="$2"; shift 2
  cp "$readme" "$work/$name.md"
  local status
  status="$(generate "$name" "$work/$name.md" "$@")"
  if [ "$status" = 0 ]; then
    echo "datasheet test: $name: exit status 0, expected a failure"
    failures=$((failures + 1))
  elif ! cmp -s "$readme" "$work/$name.md"; then
    echo "datasheet test: $name: failed but changed the README"
    failures=$((failures + 1))
  else
    echo "datasheet test: $name: refused with status $status: $(tail -n 1 "$work/$name.err")"
  fi
}

for name in missing_table missing_netlist_column missing_status_column garbled_number garbled_log unknown_row; do
  refuse "$name" "$cases/readme.md" --run small.toml "$cases/$name" "the broken run"
done
refuse missing_config "$cases/readme.md" --run absent.toml "$cases/run" "the small run"
refuse no_markers "$cases/no_markers.md" --run small.toml "$cases/run" "the small run"
refuse unnamed_run "$cases/readme.md" --run small.toml "$cases/run" ""

# A model figure that names no bench must fail
sed 's/^model = .*/model = ["eye_1e12_mv"]/' "$cases/sheet.toml" > "$work/bad_model_sheet.toml"
cp "$cases/readme.md" "$work/bad_model.md"
if "$tool" --root "$cases" --sheet "$work/bad_model_sheet.toml" --readme "$work/bad_model.md" \
    --run small.toml "$cases/run" "the small run" > /dev/null 2>&1; then
  echo "datasheet test: bad_model: exit status 0, expected a failure"
  failures=$((failures + 1))
else
  echo "datasheet test: bad_model: refused"
fi

echo "datasheet test: $failures failures"
[ "$failures" -eq 0 ]
