* Driver headroom at full scale on one side
.include circuits/wire_loads.spice

* feed the array from its own supply
vsup vdd 0 {vdd}
varr vdda 0 {vdd}
iref vdd iref 100u
ven enin 0 {vdd}
ren enin en 100

* set trim code 5, with legs 5 to 8 on their own lines for code 9 and unit 0 on its own lines
vthi thi 0 {vdd}
vtmid tmid 0 0
vtlo tlo 0 0
vt0hi t0hi 0 {vdd}
vt0mid t0mid 0 0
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
xsources vbn src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref tlo tlo
+ t0hi t0hi t0hi t0hi t0hi t0mid t0mid t0mid t0mid t0lo
+ thi thi thi thi thi tmid tmid tmid tmid tlo
+ thi thi thi thi thi tmid tmid tmid tmid tlo
+ thi thi thi thi thi tmid tmid tmid tmid tlo
+ thi thi thi thi thi tmid tmid tmid tmid tlo
+ thi thi thi thi thi tmid tmid tmid tmid tlo
+ thi thi thi thi thi tmid tmid tmid tmid tlo
+ vdd 0 drv_sources
xwl_sources src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref 0 wl_drv_sources
xarray src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11
+ cen0 cen1 cen2 cen3 cen4 cen5 cen6 cen7 cen8 cen9 cen10 cen11
+ sense0 0 0 0 0 0 0
+ trim_en vbc sns ref padp padn vdda 0 drv_array

* replica fingers of each cascode and switch, at the drawn cells' node voltages
* The extracted array splits and renumbers its devices, so VDSsat is read from a finger of the
* same width whose terminals copy the cell's nodes through unit-gain sources that load nothing.
ercasd0 rcasd0 0 xarray.com0 0 1
ercasg0 rcasg0 0 xarray.cg0 0 1
ercass0 rcass0 0 src0 0 1
xrcas0 rcasd0 rcasg0 rcass0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
erswd0 rswd0 0 padn 0 1
erswg0 rswg0 0 gn0 0 1
ersws0 rsws0 0 xarray.com0 0 1
xrsw0 rswd0 rswg0 rsws0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
ercasd1 rcasd1 0 xarray.com1 0 1
ercasg1 rcasg1 0 xarray.cg1 0 1
ercass1 rcass1 0 src1 0 1
xrcas1 rcasd1 rcasg1 rcass1 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
erswd1 rswd1 0 padn 0 1
erswg1 rswg1 0 gn1 0 1
ersws1 rsws1 0 xarray.com1 0 1
xrsw1 rswd1 rswg1 rsws1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
ercasd2 rcasd2 0 xarray.com2 0 1
ercasg2 rcasg2 0 xarray.cg2 0 1
ercass2 rcass2 0 src2 0 1
xrcas2 rcasd2 rcasg2 rcass2 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
erswd2 rswd2 0 padn 0 1
erswg2 rswg2 0 gn2 0 1
ersws2 rsws2 0 xarray.com2 0 1
xrsw2 rswd2 rswg2 rsws2 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
ercasd3 rcasd3 0 xarray.com3 0 1
ercasg3 rcasg3 0 xarray.cg3 0 1
ercass3 rcass3 0 src3 0 1
xrcas3 rcasd3 rcasg3 rcass3 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
erswd3 rswd3 0 padn 0 1
erswg3 rswg3 0 gn3 0 1
ersws3 rsws3 0 xarray.com3 0 1
xrsw3 rswd3 rswg3 rsws3 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
ercasd4 rcasd4 0 xarray.com4 0 1
ercasg4 rcasg4 0 xarray.cg4 0 1
ercass4 rcass4 0 src4 0 1
xrcas4 rcasd4 rcasg4 rcass4 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
erswd4 rswd4 0 padn 0 1
erswg4 rswg4 0 gn4 0 1
ersws4 rsws4 0 xarray.com4 0 1
xrsw4 rswd4 rswg4 rsws4 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
ercasd5 rcasd5 0 xarray.com5 0 1
ercasg5 rcasg5 0 xarray.cg5 0 1
ercass5 rcass5 0 src5 0 1
xrcas5 rcasd5 rcasg5 rcass5 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
erswd5 rswd5 0 padn 0 1
erswg5 rswg5 0 gn5 0 1
ersws5 rsws5 0 xarray.com5 0 1
xrsw5 rswd5 rswg5 rsws5 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
ercasd6 rcasd6 0 xarray.com6 0 1
ercasg6 rcasg6 0 xarray.cg6 0 1
ercass6 rcass6 0 src6 0 1
xrcas6 rcasd6 rcasg6 rcass6 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
erswd6 rswd6 0 padn 0 1
erswg6 rswg6 0 gn6 0 1
ersws6 rsws6 0 xarray.com6 0 1
xrsw6 rswd6 rswg6 rsws6 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
ercasd7 rcasd7 0 xarray.com7 0 1
ercasg7 rcasg7 0 xarray.cg7 0 1
ercass7 rcass7 0 src7 0 1
xrcas7 rcasd7 rcasg7 rcass7 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
erswd7 rswd7 0 padn 0 1
erswg7 rswg7 0 gn7 0 1
ersws7 rsws7 0 xarray.com7 0 1
xrsw7 rswd7 rswg7 rsws7 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
ercasd8 rcasd8 0 xarray.com8 0 1
ercasg8 rcasg8 0 xarray.cg8 0 1
ercass8 rcass8 0 src8 0 1
xrcas8 rcasd8 rcasg8 rcass8 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15
erswd8 rswd8 0 padn 0 1
erswg8 rswg8 0 gn8 0 1
ersws8 rsws8 0 xarray.com8 0 1
xrsw8 rswd8 rswg8 rsws8 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
ercasd9 rcasd9 0 xarray.com9 0 1
ercasg9 rcasg9 0 xarray.cg9 0 1
ercass9 rcass9 0 src9 0 1
xrcas9 rcasd9 rcasg9 rcass9 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15
erswd9 rswd9 0 padn 0 1
erswg9 rswg9 0 gn9 0 1
ersws9 rsws9 0 xarray.com9 0 1
xrsw9 rswd9 rswg9 rsws9 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
ercasd10 rcasd10 0 xarray.com10 0 1
ercasg10 rcasg10 0 xarray.cg10 0 1
ercass10 rcass10 0 src10 0 1
xrcas10 rcasd10 rcasg10 rcass10 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15
erswd10 rswd10 0 padn 0 1
erswg10 rswg10 0 gn10 0 1
ersws10 rsws10 0 xarray.com10 0 1
xrsw10 rswd10 rswg10 rsws10 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15
ercasd11 rcasd11 0 xarray.com11 0 1
ercasg11 rcasg11 0 xarray.cg11 0 1
ercass11 rcass11 0 src11 0 1
xrcas11 rcasd11 rcasg11 rcass11 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
erswd11 rswd11 0 padn 0 1
erswg11 rswg11 0 gn11 0 1
ersws11 rsws11 0 xarray.com11 0 1
xrsw11 rswd11 rswg11 rsws11 0 sky130_fd_pr__nfet_01v8_lvt w=0.625 l=0.15

.control
set num_threads=1

* measure full scale on padn at codes 5 and 9
* Code 9 is the highest code the trim loop can keep, so it sets the worst headroom.
echo "r8_headroom: all cells on, full scale into padn"
op
let vh = v(vdd)
set vhigh = "$&vh"
set sources = ( xunit0 xunit1 xunit2 xunit3 xunit4 xunit5 xunit6 xfine7 xfine8 xfine9 xfine10 xfine11 )
foreach code 5 9
  echo "r8_headroom: code $code"
  if $code = 9
    alter vtmid = $vhigh
    alter vt0mid = $vhigh
    op
  end
  let pad_mv = 1000 * v(padn)
  let i_total_ma = -1000 * i(varr)
  let com_mv = 1000 * v(xarray.com0)
  echo "pad_code{$code}_mv = $&pad_mv"
  echo "i_total_code{$code}_ma = $&i_total_ma"
  echo "com_code{$code}_mv = $&com_mv"

  * compute margins above VDSsat on every cell
  let src_mv = vector(12)
  let cas_mv = vector(12)
  let sw_mv = vector(12)
  let i = 0
  while i < 12
    let j = i + 1
    set s = $sources[$&j]
    set c = "$&i"
    let src_mv[i] = 1000 * (v(src{$c}) - @m.xsources.{$s}.msky130_fd_pr__nfet_01v8[vdsat])
    let cas_mv[i] = 1000 * (v(xarray.com{$c}) - v(src{$c}) - @m.xrcas{$c}.msky130_fd_pr__nfet_01v8[vdsat])
    let sw_mv[i] = 1000 * (v(padn) - v(xarray.com{$c}) - @m.xrsw{$c}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let i = i + 1
  end
  print src_mv cas_mv sw_mv
  let src_min = vecmin(src_mv)
  let cas_min = vecmin(cas_mv)
  let sw_min = vecmin(sw_mv)
  echo "worst_src_margin_code{$code}_mv = $&src_min"
  echo "worst_cas_margin_code{$code}_mv = $&cas_min"
  echo "worst_sw_margin_code{$code}_mv = $&sw_min"

  * keep the worst of both codes
  if $code = 5
    set src_first = "$&src_min"
    set cas_first = "$&cas_min"
    set sw_first = "$&sw_min"
  end
end
let worst_src_margin_mv = min($src_first, src_min)
let worst_cas_margin_mv = min($cas_first, cas_min)
let worst_sw_margin_mv = min($sw_first, sw_min)
echo "worst_src_margin_mv = $&worst_src_margin_mv"
echo "worst_cas_margin_mv = $&worst_cas_margin_mv"
echo "worst_sw_margin_mv = $&worst_sw_margin_mv"

* return to code 5
alter vtmid = 0
alter vt0mid = 0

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
alter vt0mid = $vhigh
alter vt0lo = $vhigh
op
let trim_com_mv = 1000 * v(xarray.com0)
let trim_drop_mv = 1000 * (v(sns) - v(xarray.com0))
let trim_src_margin_mv = 1000 * (v(src0) - @m.xsources.xunit0.msky130_fd_pr__nfet_01v8[vdsat])
let trim_cas_margin_mv = 1000 * (v(xarray.com0) - v(src0) - @m.xrcas0.msky130_fd_pr__nfet_01v8[vdsat])
echo "trim_com_mv = $&trim_com_mv"
echo "trim_drop_mv = $&trim_drop_mv"
echo "trim_src_margin_mv = $&trim_src_margin_mv"
echo "trim_cas_margin_mv = $&trim_cas_margin_mv"
rusage time
.endc

.include benches/cpu.inc

.end
