* The 1/32 cell never moves its gates, so no skew may be reported
.param skew_scale=0 extra_sign=0 extra_mid=0 extra_rise=0 extra_fall=0 extra_post2=0 dead_below=0.05
