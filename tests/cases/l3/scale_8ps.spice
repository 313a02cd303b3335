* Small cells late by up to 7.75 ps in every window
.param skew_scale=8p extra_sign=0 extra_mid=0 extra_rise=0 extra_fall=0 extra_post2=0 dead_below=0
