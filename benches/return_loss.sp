* Differential return loss at the pad
.include circuits/wire_loads.spice

* blocks of the output stage
* signoff drops the files of a configuration's own cells and keeps the rest, so a configuration
* with drv_array as its only cell takes the other blocks from here.
.include circuits/bias.spice
.include circuits/drv_sources.spice
.include circuits/predrv.spice
.include circuits/drv_array.spice

* supplies and static levels through 200 ohm
vsup vdd 0 {vdd}
iref vdd iref 100u
ven enin 0 {vdd}
ren enin en 100
vhi hiin 0 {vdd}
rhi hiin hi 200
vlo loin 0 0
rlo loin lo 200

* hold the data at 1 on all four streams
rpre hiin dpre 200
rpreb loin dpreb 200
rmain hiin dmain 200
rmainb loin dmainb 200
rpost hiin dpost 200
rpostb loin dpostb 200
rpost2 hiin dpost2 200
rpost2b loin dpost2b 200
xwl_pre dpre dpreb 0 wl_mux2_fr
xwl_main dmain dmainb 0 wl_mux2_fr
xwl_post dpost dpostb 0 wl_mux2_fr
xwl_post2 dpost2 dpost2b 0 wl_mux2_fr

* long-route preset
* Cells 0 to 4 and 9 to 11 sit on main, 5 and 6 on post and 7 and 8 on pre, both with sign 1.
xpredrv0 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp0 gn0 cen0 vdd 0 predrv scale=1
xwl_predrv0 gp0 gn0 cen0 0 wl_predrv
xpredrv1 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp1 gn1 cen1 vdd 0 predrv scale=1
xwl_predrv1 gp1 gn1 cen1 0 wl_predrv
xpredrv2 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp2 gn2 cen2 vdd 0 predrv scale=1
xwl_predrv2 gp2 gn2 cen2 0 wl_predrv
xpredrv3 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp3 gn3 cen3 vdd 0 predrv scale=1
xwl_predrv3 gp3 gn3 cen3 0 wl_predrv
xpredrv4 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp4 gn4 cen4 vdd 0 predrv scale=1
xwl_predrv4 gp4 gn4 cen4 0 wl_predrv
xpredrv5 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo lo hi lo hi lo gp5 gn5 cen5 vdd 0 predrv scale=1
xwl_predrv5 gp5 gn5 cen5 0 wl_predrv
xpredrv6 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo lo hi lo hi lo gp6 gn6 cen6 vdd 0 predrv scale=1
xwl_predrv6 gp6 gn6 cen6 0 wl_predrv
xpredrv7 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b hi lo lo lo hi 0 gp7 gn7 cen7 vdd 0 predrv scale=0.5
xwl_predrv7 gp7 gn7 cen7 0 wl_predrv
xpredrv8 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b hi lo lo lo hi 0 gp8 gn8 cen8 vdd 0 predrv scale=0.25
xwl_predrv8 gp8 gn8 cen8 0 wl_predrv
xpredrv9 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo 0 gp9 gn9 cen9 vdd 0 predrv scale=0.125
xwl_predrv9 gp9 gn9 cen9 0 wl_predrv
xpredrv10 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo 0 gp10 gn10 cen10 vdd 0 predrv scale=0.0625
xwl_predrv10 gp10 gn10 cen10 0 wl_predrv
xpredrv11 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo 0 gp11 gn11 cen11 vdd 0 predrv scale=0.03125
xwl_predrv11 gp11 gn11 cen11 0 wl_predrv

* output stage at trim code 5 with trim off
xbias iref en vbn vbc vdd 0 bias
xwl_bias vbn vbc 0 wl_bias
xsources vbn src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref lo lo
+ hi hi hi hi hi lo lo lo lo lo
+ hi hi hi hi hi lo lo lo lo lo
+ hi hi hi hi hi lo lo lo lo lo
+ hi hi hi hi hi lo lo lo lo lo
+ hi hi hi hi hi lo lo lo lo lo
+ hi hi hi hi hi lo lo lo lo lo
+ hi hi hi hi hi lo lo lo lo lo
+ vdd 0 drv_sources
xwl_sources src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref 0 wl_drv_sources
xarray src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11
+ cen0 cen1 cen2 cen3 cen4 cen5 cen6 cen7 cen8 cen9 cen10 cen11
+ lo lo lo lo lo lo lo
+ lo vbc sns ref padp padn vdd 0 drv_array

* sense and reference loads, 300 ohm kit resistors at tt
xrsns vdd sns 0 sky130_fd_pr__res_high_po w=5.73 l=4.0
xrref vdd ref 0 sky130_fd_pr__res_high_po w=5.73 l=4.0

* pad and ESD
cpadp padp 0 200f
cpadn padn 0 200f

* KLU halves the time of the operating point
.options klu
.include benches/return_loss.inc

.control
rusage time
.endc

.include benches/cpu.inc

.end
