* Truce lane
.subckt lane vdd vss iref bias_en ck ckb div_rst rst short_mode
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ckpar
+ pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 pre8 pre9 pre10 pre11
+ main0 main1 main2 main3 main4 main5 main6 main7 main8 main9 main10 main11
+ post0 post1 post2 post3 post4 post5 post6 post7 post8 post9 post10 post11
+ post2_0 post2_1 post2_2 post2_3 post2_4 post2_5 post2_6 post2_7 post2_8 post2_9 post2_10 post2_11
+ sign0 sign1 sign2 sign3 sign4 sign5 sign6 sign7 sign8 sign9 sign10 sign11
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim0_7 trim0_8 trim0_9 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 trim1_7 trim1_8 trim1_9 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim2_7 trim2_8 trim2_9 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 trim3_7 trim3_8 trim3_9 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim4_6 trim4_7 trim4_8 trim4_9 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim5_6 trim5_7 trim5_8 trim5_9 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim6_6 trim6_7 trim6_8 trim6_9
+ sense0 sense1 sense2 sense3 sense4 sense5 sense6
+ trim_en cmp_ck ref_offset0 ref_offset1 cmp_done cmp_out padp padn

* clocks
xclkdiv ck ckb div_rst ck_b ckb_b ck750 ck750b ck375 ck375b ck187 ck187b ckpar vdd vss clkdiv
xwl_clkdiv ck_b ckb_b ck750 ck750b ck375 ck375b ck187 ck187b ckpar vss wl_clkdiv

* serialiser tree and latch bank
xser16 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck750 ck750b ck375 ck375b ck187 ck187b rst e o vdd vss ser16
xffe e o ck_b ckb_b rst short_mode spre spreb smain smainb spost spostb spost2 spost2b vdd vss ffe_streams

* predrivers, one per cell
xpredrv0 spre spreb smain smainb spost spostb spost2 spost2b pre0 main0 post0 post2_0 sign0 sense0 gp0 gn0 cen0 vdd vss predrv scale=1
xwl_predrv0 gp0 gn0 cen0 vss wl_predrv
xpredrv1 spre spreb smain smainb spost spostb spost2 spost2b pre1 main1 post1 post2_1 sign1 sense1 gp1 gn1 cen1 vdd vss predrv scale=1
xwl_predrv1 gp1 gn1 cen1 vss wl_predrv
xpredrv2 spre spreb smain smainb spost spostb spost2 spost2b pre2 main2 post2 post2_2 sign2 sense2 gp2 gn2 cen2 vdd vss predrv scale=1
xwl_predrv2 gp2 gn2 cen2 vss wl_predrv
xpredrv3 spre spreb smain smainb spost spostb spost2 spost2b pre3 main3 post3 post2_3 sign3 sense3 gp3 gn3 cen3 vdd vss predrv scale=1
xwl_predrv3 gp3 gn3 cen3 vss wl_predrv
xpredrv4 spre spreb smain smainb spost spostb spost2 spost2b pre4 main4 post4 post2_4 sign4 sense4 gp4 gn4 cen4 vdd vss predrv scale=1
xwl_predrv4 gp4 gn4 cen4 vss wl_predrv
xpredrv5 spre spreb smain smainb spost spostb spost2 spost2b pre5 main5 post5 post2_5 sign5 sense5 gp5 gn5 cen5 vdd vss predrv scale=1
xwl_predrv5 gp5 gn5 cen5 vss wl_predrv
xpredrv6 spre spreb smain smainb spost spostb spost2 spost2b pre6 main6 post6 post2_6 sign6 sense6 gp6 gn6 cen6 vdd vss predrv scale=1
xwl_predrv6 gp6 gn6 cen6 vss wl_predrv
xpredrv7 spre spreb smain smainb spost spostb spost2 spost2b pre7 main7 post7 post2_7 sign7 vss gp7 gn7 cen7 vdd vss predrv scale=0.5
xwl_predrv7 gp7 gn7 cen7 vss wl_predrv
xpredrv8 spre spreb smain smainb spost spostb spost2 spost2b pre8 main8 post8 post2_8 sign8 vss gp8 gn8 cen8 vdd vss predrv scale=0.25
xwl_predrv8 gp8 gn8 cen8 vss wl_predrv
xpredrv9 spre spreb smain smainb spost spostb spost2 spost2b pre9 main9 post9 post2_9 sign9 vss gp9 gn9 cen9 vdd vss predrv scale=0.125
xwl_predrv9 gp9 gn9 cen9 vss wl_predrv
xpredrv10 spre spreb smain smainb spost spostb spost2 spost2b pre10 main10 post10 post2_10 sign10 vss gp10 gn10 cen10 vdd vss predrv scale=0.0625
xwl_predrv10 gp10 gn10 cen10 vss wl_predrv
xpredrv11 spre spreb smain smainb spost spostb spost2 spost2b pre11 main11 post11 post2_11 sign11 vss gp11 gn11 cen11 vdd vss predrv scale=0.03125
xwl_predrv11 gp11 gn11 cen11 vss wl_predrv

* output stage
xbias iref bias_en vbn vbc vdd vss bias
xwl_bias vbn vbc vss wl_bias
xsources vbn src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref ref_offset0 ref_offset1
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim0_7 trim0_8 trim0_9 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 trim1_7 trim1_8 trim1_9 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim2_7 trim2_8 trim2_9 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 trim3_7 trim3_8 trim3_9 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim4_6 trim4_7 trim4_8 trim4_9 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim5_6 trim5_7 trim5_8 trim5_9 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim6_6 trim6_7 trim6_8 trim6_9 vdd vss drv_sources
xwl_sources src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref vss wl_drv_sources
xarray src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11
+ cen0 cen1 cen2 cen3 cen4 cen5 cen6 cen7 cen8 cen9 cen10 cen11
+ sense0 sense1 sense2 sense3 sense4 sense5 sense6 trim_en vbc sns ref padp padn vdd vss drv_array

* trim comparator
xcomp sns ref cmp_ck trim_en cmp_out cmp_done vdd vss trim_comp
xwl_comp cmp_out cmp_done vss wl_trim_comp
.ends lane
