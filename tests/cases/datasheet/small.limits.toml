# Small lane for the datasheet tests: corners and rows
kind = "models"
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

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "lane_errors"
figure = "lane.errors"
max = 0
unit = "bits"
about = "PRBS7 bit errors"

[[spec]]
name = "eye_slow"
figure = "lane.eye_height_mv"
min = 60
corners = ["ss"]
reason = "slow corner only"
unit = "mV"
about = "far-end eye height, slow corner"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 45
unit = "pJ/bit"
about = "energy per bit"

[[spec]]
name = "energy_stretch"
figure = "lane.energy_pj_per_bit"
max = 13
stretch = true
unit = "pJ/bit"
about = "energy per bit (stretch)"

[[spec]]
name = "model_agreement"
figure = "lane.model_error_pct"
max = 20
unit = "%"
about = "model against transistors"

[[spec]]
name = "model_eye"
figure = "model.eye_mv"
min = 25
unit = "mV"
about = "model eye at 1e-12"

[[spec]]
name = "rl"
figure = "return_loss.rl_min_db"
min = 12
at = { temp = [-40, 125] }
unit = "dB"
about = "return loss at the pad"

[[spec]]
name = "trim_error"
figure = "trim.error_pct"
max = 1.5
corners = ["tt", "ss", "ff"]
unit = "%"
about = "unit weight error after trim"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "RTL only"
unit = "checks"
about = "failed checks of the logic bench"
