* Edges of the other direction late by 4 ps on cells with sign set, so the other two groups are worst
.param skew_scale=0 extra_sign=0 extra_mid=0 extra_rise=0 extra_fall=4p extra_post2=0 dead_below=0
