* Cells 7 and 8 late by 5 ps once on main, so only the one-tap window is skewed
.param skew_scale=0 extra_sign=0 extra_mid=5p extra_rise=0 extra_fall=0 dead_below=0
