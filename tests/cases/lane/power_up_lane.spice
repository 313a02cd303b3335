* Small lane for the power-up deck tests
.subckt lane vdd vss iref bias_en ck main0 main3 trim0_0 sense0 trim_en cmp_ck ref_offset0 ref_offset1 cmp_done cmp_out
+ padp padn
xclkdiv ck ckpar vdd vss clkdiv
xpredrv0 main0 gp0 gn0 cen0 vdd vss predrv scale=1
xpredrv3 main3 gp3 gn3 cen3 vdd vss predrv scale=1

* output stage
xbias iref bias_en vbn vbc vdd vss bias
xwl_bias vbn vbc vss wl_bias
xsources vbn src0 src3 srcref ref_offset0 ref_offset1
+ trim0_0 vdd vss drv_sources
xwl_sources src0 src3 srcref vss wl_drv_sources
xarray src0 src3 srcref gp0 gp3 gp7 gn0 gn3 gn7 cen0 cen3 cen7 sense0 trim_en vbc sns ref padp padn vdd vss drv_array
xcomp sns ref cmp_ck trim_en cmp_out cmp_done vdd vss trim_comp
xwl_comp cmp_out cmp_done vss wl_trim_comp m=1
.ends lane
