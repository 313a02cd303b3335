* Edges of one direction late by 3 ps on cells with sign set, so two of the four edge groups are worst
.param skew_scale=0 extra_sign=0 extra_mid=0 extra_rise=3p extra_fall=0 extra_post2=0 dead_below=0
