* Cells 7 and 8 late by 5 ps on the post2 stream, so only the post2 window is skewed
.param skew_scale=0 extra_sign=0 extra_mid=0 extra_rise=0 extra_fall=0 extra_post2=5p dead_below=0
