# Small drawn array for the datasheet tests
include = "array.limits.toml"

[[cell]]
name = "arr"
schematic = "arr.spice"
layout = "arr.gds"
parasitics = "c"

[[bench]]
name = "return_loss"
deck = "rl.sp"
