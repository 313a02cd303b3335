* Driver headroom at full scale on one side
.include circuits/wire_loads.spice

* feed the array from its own supply
vsup vdd 0 {vdd}
varr vdda 0 {vdd}
iref vdd iref 100u
ven enin 0 {vdd}
ren enin en 100

* set trim code 5, with unit 0 on its own lines
vthi thi 0 {vdd}
vtlo tlo 0 0
vt0hi t0hi 0 {vdd}
vt0lo t0lo 0 0

* steer every cell into padn
vgp gpin 0 0
vgn gnin 0 {vdd}
rgp0 gpin gp0 200
rgn0 gnin gn0 200
rgp1 gpin gp1 200
rgn1 gnin gn1 200
rgp2 gpin gp2 200
rgn2 gnin gn2 200
rgp3 gpin gp3 200
rgn3 gnin gn3 200
rgp4 gpin gp4 200
rgn4 gnin gn4 200
rgp5 gpin gp5 200
rgn5 gnin gn5 200
rgp6 gpin gp6 200
rgn6 gnin gn6 200
rgp7 gpin gp7 200
rgn7 gnin gn7 200
rgp8 gpin gp8 200
rgn8 gnin gn8 200
rgp9 gpin gp9 200
rgn9 gnin gn9 200
rgp10 gpin gp10 200
rgn10 gnin gn10 200
rgp11 gpin gp11 200
rgn11 gnin gn11 200
vcen0 cenin0 0 {vdd}
rcen0 cenin0 cen0 200
vcen1 cenin1 0 {vdd}
rcen1 cenin1 cen1 200
vcen2 cenin2 0 {vdd}
rcen2 cenin2 cen2 200
vcen3 cenin3 0 {vdd}
rcen3 cenin3 cen3 200
vcen4 cenin4 0 {vdd}
rcen4 cenin4 cen4 200
vcen5 cenin5 0 {vdd}
rcen5 cenin5 cen5 200
vcen6 cenin6 0 {vdd}
rcen6 cenin6 cen6 200
vcen7 cenin7 0 {vdd}
rcen7 cenin7 cen7 200
vcen8 cenin8 0 {vdd}
rcen8 cenin8 cen8 200
vcen9 cenin9 0 {vdd}
rcen9 cenin9 cen9 200
vcen10 cenin10 0 {vdd}
rcen10 cenin10 cen10 200
vcen11 cenin11 0 {vdd}
rcen11 cenin11 cen11 200
vsense sensein 0 0
rsense sensein sense0 200
rtrimen vss0 trim_en 200
vss0 vss0 0 0

* load sns and ref with kit resistors, 300 ohm at tt
xrsns vdd sns 0 sky130_fd_pr__res_high_po w=5.73 l=4.0
xrref vdd ref 0 sky130_fd_pr__res_high_po w=5.73 l=4.0

* add the pads, the far end and a source to force padn
cpadp padp 0 200f
cpadn padn 0 200f
rfar padp padn 100
vforce force 0 1.0
rforce force padn 1e12

* place the blocks and their wire loads
xbias iref en vbn vbc vdd 0 bias
xwl_bias vbn vbc 0 wl_bias
xsources vbn src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref
+ t0hi t0hi t0hi t0hi t0hi t0lo t0lo t0lo t0lo t0lo
+ thi thi thi thi thi tlo tlo tlo tlo tlo
+ thi thi thi thi thi tlo tlo tlo tlo tlo
+ thi thi thi thi thi tlo tlo tlo tlo tlo
+ thi thi thi thi thi tlo tlo tlo tlo tlo
+ thi thi thi thi thi tlo tlo tlo tlo tlo
+ thi thi thi thi thi tlo tlo tlo tlo tlo
+ vdd 0 drv_sources
xwl_sources src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref 0 wl_drv_sources
xarray src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11
+ cen0 cen1 cen2 cen3 cen4 cen5 cen6 cen7 cen8 cen9 cen10 cen11
+ sense0 0 0 0 0 0 0
+ trim_en vbc sns ref padp padn vdda 0 drv_array
xwl_array padp padn sns ref 0 wl_drv_array

.control
set num_threads=1

* measure full scale on padn
echo "r8_headroom: all cells on, full scale into padn"
op
let vh = v(vdd)
set vhigh = "$&vh"
let pad_mv = 1000 * v(padn)
let i_total_ma = -1000 * i(varr)
echo "pad_mv = $&pad_mv"
echo "i_total_ma = $&i_total_ma"

* compute margins above VDSsat on every cell
let src_mv = vector(12)
let cas_mv = vector(12)
let sw_mv = vector(12)
let src_mv[0] = 1000 * (v(src0) - @m.xsources.xunit0.msky130_fd_pr__nfet_01v8[vdsat])
let cas_mv[0] = 1000 * (v(xarray.com0) - v(src0) - @m.xarray.xcas0.msky130_fd_pr__nfet_01v8[vdsat])
let sw_mv[0] = 1000 * (v(padn) - v(xarray.com0) - @m.xarray.xswn0.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let src_mv[1] = 1000 * (v(src1) - @m.xsources.xunit1.msky130_fd_pr__nfet_01v8[vdsat])
let cas_mv[1] = 1000 * (v(xarray.com1) - v(src1) - @m.xarray.xcas1.msky130_fd_pr__nfet_01v8[vdsat])
let sw_mv[1] = 1000 * (v(padn) - v(xarray.com1) - @m.xarray.xswn1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let src_mv[2] = 1000 * (v(src2) - @m.xsources.xunit2.msky130_fd_pr__nfet_01v8[vdsat])
let cas_mv[2] = 1000 * (v(xarray.com2) - v(src2) - @m.xarray.xcas2.msky130_fd_pr__nfet_01v8[vdsat])
let sw_mv[2] = 1000 * (v(padn) - v(xarray.com2) - @m.xarray.xswn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let src_mv[3] = 1000 * (v(src3) - @m.xsources.xunit3.msky130_fd_pr__nfet_01v8[vdsat])
let cas_mv[3] = 1000 * (v(xarray.com3) - v(src3) - @m.xarray.xcas3.msky130_fd_pr__nfet_01v8[vdsat])
let sw_mv[3] = 1000 * (v(padn) - v(xarray.com3) - @m.xarray.xswn3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let src_mv[4] = 1000 * (v(src4) - @m.xsources.xunit4.msky130_fd_pr__nfet_01v8[vdsat])
let cas_mv[4] = 1000 * (v(xarray.com4) - v(src4) - @m.xarray.xcas4.msky130_fd_pr__nfet_01v8[vdsat])
let sw_mv[4] = 1000 * (v(padn) - v(xarray.com4) - @m.xarray.xswn4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let src_mv[5] = 1000 * (v(src5) - @m.xsources.xunit5.msky130_fd_pr__nfet_01v8[vdsat])
let cas_mv[5] = 1000 * (v(xarray.com5) - v(src5) - @m.xarray.xcas5.msky130_fd_pr__nfet_01v8[vdsat])
let sw_mv[5] = 1000 * (v(padn) - v(xarray.com5) - @m.xarray.xswn5.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let src_mv[6] = 1000 * (v(src6) - @m.xsources.xunit6.msky130_fd_pr__nfet_01v8[vdsat])
let cas_mv[6] = 1000 * (v(xarray.com6) - v(src6) - @m.xarray.xcas6.msky130_fd_pr__nfet_01v8[vdsat])
let sw_mv[6] = 1000 * (v(padn) - v(xarray.com6) - @m.xarray.xswn6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let src_mv[7] = 1000 * (v(src7) - @m.xsources.xfine7.msky130_fd_pr__nfet_01v8[vdsat])
let cas_mv[7] = 1000 * (v(xarray.com7) - v(src7) - @m.xarray.xcas7.msky130_fd_pr__nfet_01v8[vdsat])
let sw_mv[7] = 1000 * (v(padn) - v(xarray.com7) - @m.xarray.xswn7.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let src_mv[8] = 1000 * (v(src8) - @m.xsources.xfine8.msky130_fd_pr__nfet_01v8[vdsat])
let cas_mv[8] = 1000 * (v(xarray.com8) - v(src8) - @m.xarray.xcas8.msky130_fd_pr__nfet_01v8[vdsat])
let sw_mv[8] = 1000 * (v(padn) - v(xarray.com8) - @m.xarray.xswn8.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let src_mv[9] = 1000 * (v(src9) - @m.xsources.xfine9.msky130_fd_pr__nfet_01v8[vdsat])
let cas_mv[9] = 1000 * (v(xarray.com9) - v(src9) - @m.xarray.xcas9.msky130_fd_pr__nfet_01v8[vdsat])
let sw_mv[9] = 1000 * (v(padn) - v(xarray.com9) - @m.xarray.xswn9.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let src_mv[10] = 1000 * (v(src10) - @m.xsources.xfine10.msky130_fd_pr__nfet_01v8[vdsat])
let cas_mv[10] = 1000 * (v(xarray.com10) - v(src10) - @m.xarray.xcas10.msky130_fd_pr__nfet_01v8[vdsat])
let sw_mv[10] = 1000 * (v(padn) - v(xarray.com10) - @m.xarray.xswn10.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let src_mv[11] = 1000 * (v(src11) - @m.xsources.xfine11.msky130_fd_pr__nfet_01v8[vdsat])
let cas_mv[11] = 1000 * (v(xarray.com11) - v(src11) - @m.xarray.xcas11.msky130_fd_pr__nfet_01v8[vdsat])
let sw_mv[11] = 1000 * (v(padn) - v(xarray.com11) - @m.xarray.xswn11.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let com_mv = 1000 * v(xarray.com0)
let src_margin_mv = src_mv[0]
let cas_margin_mv = cas_mv[0]
let sw_margin_mv = sw_mv[0]
print src_mv cas_mv sw_mv
let worst_src_margin_mv = vecmin(src_mv)
let worst_cas_margin_mv = vecmin(cas_mv)
let worst_sw_margin_mv = vecmin(sw_mv)
echo "com_mv = $&com_mv"
echo "src_margin_mv = $&src_margin_mv"
echo "cas_margin_mv = $&cas_margin_mv"
echo "sw_margin_mv = $&sw_margin_mv"
echo "worst_src_margin_mv = $&worst_src_margin_mv"
echo "worst_cas_margin_mv = $&worst_cas_margin_mv"
echo "worst_sw_margin_mv = $&worst_sw_margin_mv"

* sweep unit 0 current against a forced pad
echo "r8_headroom: unit 0 current against pad voltage"
alter vcen1 = 0
alter vcen2 = 0
alter vcen3 = 0
alter vcen4 = 0
alter vcen5 = 0
alter vcen6 = 0
alter vcen7 = 0
alter vcen8 = 0
alter vcen9 = 0
alter vcen10 = 0
alter vcen11 = 0
alter rforce = 1
alter vforce = 1.3
op
let i_pad1300_ma = -1000 * (i(varr) + i(vforce))
echo "i_pad1300_ma = $&i_pad1300_ma"
alter vforce = 1.1
op
let i_pad1100_ma = -1000 * (i(varr) + i(vforce))
echo "i_pad1100_ma = $&i_pad1100_ma"
alter vforce = 1
op
let i_pad1000_ma = -1000 * (i(varr) + i(vforce))
echo "i_pad1000_ma = $&i_pad1000_ma"
alter vforce = 0.9
op
let i_pad900_ma = -1000 * (i(varr) + i(vforce))
echo "i_pad900_ma = $&i_pad900_ma"
alter vforce = 0.8
op
let i_pad800_ma = -1000 * (i(varr) + i(vforce))
echo "i_pad800_ma = $&i_pad800_ma"
alter vforce = 0.7
op
let i_pad700_ma = -1000 * (i(varr) + i(vforce))
echo "i_pad700_ma = $&i_pad700_ma"
alter vforce = 0.6
op
let i_pad600_ma = -1000 * (i(varr) + i(vforce))
echo "i_pad600_ma = $&i_pad600_ma"
alter rforce = 1e12

* steer unit 0 into the sense resistor at code 10
echo "r8_headroom: unit 0 in trim at code 10"
alter vgn = 0
alter vsense = $vhigh
alter vt0lo = $vhigh
op
let trim_com_mv = 1000 * v(xarray.com0)
let trim_drop_mv = 1000 * (v(sns) - v(xarray.com0))
let trim_src_margin_mv = 1000 * (v(src0) - @m.xsources.xunit0.msky130_fd_pr__nfet_01v8[vdsat])
let trim_cas_margin_mv = 1000 * (v(xarray.com0) - v(src0) - @m.xarray.xcas0.msky130_fd_pr__nfet_01v8[vdsat])
echo "trim_com_mv = $&trim_com_mv"
echo "trim_drop_mv = $&trim_drop_mv"
echo "trim_src_margin_mv = $&trim_src_margin_mv"
echo "trim_cas_margin_mv = $&trim_cas_margin_mv"
.endc

.include benches/cpu.inc

.end
