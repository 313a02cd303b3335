# Small lane for the datasheet tests
include = "small.limits.toml"

[[cell]]
name = "arr"
schematic = "arr.spice"
layout = "arr.gds"
parasitics = "c"

[[bench]]
name = "model"
command = "model_bench"
cell = ["div", "arr"]

[[bench]]
name = "lane"
command = "lane_bench"
cell = ["div", "arr"]

[[bench]]
name = "return_loss"
deck = "rl.sp"
cell = ["arr"]

[[bench]]
name = "r5_divider"
deck = "r5.sp"
cell = ["div"]

[[bench]]
name = "logic"
command = "logic_bench"
no_corners = "RTL only"

[[spec]]
name = "r5_phase"
figure = "r5_divider.phase_ps"
max = 5
unit = "ps"
about = "phase error of the divider"

[[bench]]
name = "r6_mismatch"
deck = "r6.sp"
cell = ["div"]

[[spec]]
name = "r6_offset"
figure = "r6_mismatch.offset_mv"
max = 3
samples = 2
corners = ["tt"]
reason = "mismatch at the typical corner"
unit = "mV"
about = "offset over mismatch samples"
