#!/usr/bin/env python3
# Bias wait of the sequencer against the settling rows and the logic bench
import pathlib
import re
import sys
import tomllib

root = pathlib.Path(__file__).resolve().parents[2]
failures = 0


def fail(message):
    global failures
    print(f"bias wait test: {message}")
    failures += 1


# read the wait from the sequencer
# The rows are compared with the module's default, so no instance may override it.
sequencer = (root / "rtl/truce_seq.sv").read_text()
found = re.findall(r"parameter\s+int\s+BIAS_WAIT\s*=\s*(\d+)", sequencer)
if len(found) != 1:
    sys.exit(f"bias wait test: expected one BIAS_WAIT in rtl/truce_seq.sv, found {len(found)}")
bias_wait = int(found[0])
print(f"bias wait test: BIAS_WAIT = {bias_wait} cycles in rtl/truce_seq.sv")
for source in sorted((root / "rtl").glob("*.sv")):
    if re.search(r"^\s*truce_seq\s*#", source.read_text(), re.M):
        fail(f"{source.name} overrides the parameters of truce_seq")

# compare every settling row of the enable-step deck
config = tomllib.loads((root / "signoff/truce.toml").read_text())
rows = [row for row in config.get("spec", []) if row.get("figure", "").startswith("r11_enable_step.settle_")]
if len(rows) != 2:
    fail(f"expected two settling rows on r11_enable_step, found {len(rows)}")
for row in rows:
    print(f"bias wait test: {row['name']} max = {row.get('max')} {row.get('unit')}")
    if not row["figure"].endswith("_cycles") or row.get("unit") != "cycles":
        fail(f"{row['name']} does not judge logic cycles")
    if row.get("max") != bias_wait:
        fail(f"{row['name']} has max {row.get('max')}, the sequencer waits {bias_wait} cycles")

# compare the wait that the logic bench's monitor holds rst for
header = (root / "src/logic/cases.hpp").read_text()
found = re.findall(r"bias_wait_cycles\s*=\s*(\d+)", header)
if len(found) != 1:
    fail(f"expected one default bias_wait_cycles in src/logic/cases.hpp, found {len(found)}")
elif int(found[0]) != bias_wait:
    fail(f"the logic bench holds rst for {found[0]} cycles by default, the sequencer waits {bias_wait}")
else:
    print(f"bias wait test: logic bench default {found[0]} cycles")
for case in sorted((root / "tests/cases/logic").glob("*.case")):
    for line in case.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "bias_wait_cycles":
            print(f"bias wait test: {case.name} holds {words[1]} cycles")
            if int(words[1]) != bias_wait:
                fail(f"{case.name} holds rst for {words[1]} cycles, the sequencer waits {bias_wait}")

print(f"bias wait test: {failures} failures")
sys.exit(1 if failures else 0)
