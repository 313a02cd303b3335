* Cells with sign set late by 6 ps, so only the long-preset window is skewed
.param skew_scale=0 extra_sign=6p extra_mid=0 extra_rise=0 extra_fall=0 extra_post2=0 dead_below=0
