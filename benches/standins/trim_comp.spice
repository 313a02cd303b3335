* Trim comparator stand-in
.subckt trim_comp sns ref cmp_ck trim_en cmp_out cmp_done vdd vss
rsns vdd sns 300
rref vdd ref 300

* decide while enabled and clocked
bout out_set vss v = (v(trim_en, vss) > 0.9 && v(ref, vss) > v(sns, vss)) ? v(vdd, vss) : 0
bdone done_set vss v = (v(trim_en, vss) > 0.9 && v(cmp_ck, vss) > 0.9) ? v(vdd, vss) : 0
rout out_set cmp_out 1k
rdone done_set cmp_done 1k
cout cmp_out vss 10f
cdone cmp_done vss 10f
.ends trim_comp
