* Cells 7 and 8 late by 5 ps once on main or post2, so only the two one-tap windows are skewed
.param skew_scale=0 extra_sign=0 extra_mid=5p extra_rise=0 extra_fall=0 extra_post2=0 dead_below=0
