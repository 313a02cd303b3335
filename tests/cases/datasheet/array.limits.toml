# Small drawn array for the datasheet tests: corners and its row
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "rl_array"
figure = "return_loss.rl_min_db"
min = 12
at = { temp = [-40, 125] }
unit = "dB"
about = "return loss at the pad, drawn array"
