* Driver block testbench
.include circuits/wire_loads.spice

* feed the array and the bias from their own supplies
vsup vdd 0 {vdd}
varr vdda 0 {vdd}
vbsup vddb 0 {vdd}
iref vddb iref 100u

* step the bias enable
ven enin 0 dc {vdd} pwl(0 0 10n 0 10.04n {vdd})
ren enin en 100

* set trim code 5, with unit 0 on its own lines
vthi thi 0 {vdd}
vtlo tlo 0 0
vt0hi t0hi 0 {vdd}
vt0lo t0lo 0 0

* hold b = 1 on every cell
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

* enable the cells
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
rsense sensein sense 200
vtrimen trimenin 0 0
rtrimen trimenin trim_en 200

* load sns and ref as the comparator does
vcmp vddc 0 {vdd}
rsns vddc sns 300
rref vddc ref 300

* add the pads and the far end
cpadp padp 0 200f
cpadn padn 0 200f
rfar padp padn 100
iacp 0 padp dc 0 ac 0
iacn 0 padn dc 0 ac 0

* place the blocks and their wire loads
xbias iref en vbn vbc vddb 0 bias
xwl_bias vbn vbc 0 wl_bias
xsources vbn src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref tlo tlo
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
+ sense sense sense sense sense sense sense
+ trim_en vbc sns ref padp padn vdda 0 drv_array

.control
set num_threads=1

* measure the mission state with every cell on
echo "driver: operating point, all cells on"
op
let vh = v(vdd)
set vhigh = "$&vh"
let vbn_mv = v(vbn) * 1000
let vbc_mv = v(vbc) * 1000
let vout = v(padp) - v(padn)
let swing_mvppd = 2000 * vout
let i_total_ma = -1000 * i(varr)
let p_tail_mw = i_total_ma * vh
let p_bias_mw = (0.1 - 1000 * i(vbsup)) * vh
echo "vbn_mv = $&vbn_mv"
echo "vbc_mv = $&vbc_mv"
echo "swing_mvppd = $&swing_mvppd"
echo "i_total_ma = $&i_total_ma"
echo "p_tail_mw = $&p_tail_mw"
echo "p_bias_mw = $&p_bias_mw"

* measure one cell at a time
echo "driver: cell currents at trim code 5"
alter vcen0 = 0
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
alter vcen0 = $vhigh
op
let i_cell0_ma = -1000 * i(varr)
echo "i_cell0_ma = $&i_cell0_ma"
alter vt0hi = 0
op
let i_cell0_code0_ma = -1000 * i(varr)
echo "i_cell0_code0_ma = $&i_cell0_code0_ma"
alter vt0hi = $vhigh
alter vt0lo = $vhigh
op
let i_cell0_code10_ma = -1000 * i(varr)
echo "i_cell0_code10_ma = $&i_cell0_code10_ma"
alter vt0lo = 0
alter vcen0 = 0
alter vcen1 = $vhigh
op
let i_cell1_ma = -1000 * i(varr)
echo "i_cell1_ma = $&i_cell1_ma"
alter vcen1 = 0
alter vcen2 = $vhigh
op
let i_cell2_ma = -1000 * i(varr)
echo "i_cell2_ma = $&i_cell2_ma"
alter vcen2 = 0
alter vcen3 = $vhigh
op
let i_cell3_ma = -1000 * i(varr)
echo "i_cell3_ma = $&i_cell3_ma"
alter vcen3 = 0
alter vcen4 = $vhigh
op
let i_cell4_ma = -1000 * i(varr)
echo "i_cell4_ma = $&i_cell4_ma"
alter vcen4 = 0
alter vcen5 = $vhigh
op
let i_cell5_ma = -1000 * i(varr)
echo "i_cell5_ma = $&i_cell5_ma"
alter vcen5 = 0
alter vcen6 = $vhigh
op
let i_cell6_ma = -1000 * i(varr)
echo "i_cell6_ma = $&i_cell6_ma"
alter vcen6 = 0
alter vcen7 = $vhigh
op
let i_cell7_ma = -1000 * i(varr)
echo "i_cell7_ma = $&i_cell7_ma"
alter vcen7 = 0
alter vcen8 = $vhigh
op
let i_cell8_ma = -1000 * i(varr)
echo "i_cell8_ma = $&i_cell8_ma"
alter vcen8 = 0
alter vcen9 = $vhigh
op
let i_cell9_ma = -1000 * i(varr)
echo "i_cell9_ma = $&i_cell9_ma"
alter vcen9 = 0
alter vcen10 = $vhigh
op
let i_cell10_ma = -1000 * i(varr)
echo "i_cell10_ma = $&i_cell10_ma"
alter vcen10 = 0
alter vcen11 = $vhigh
op
let i_cell11_ma = -1000 * i(varr)
echo "i_cell11_ma = $&i_cell11_ma"
alter vcen11 = 0

* measure the reference cell
alter vtrimen = $vhigh
op
let i_ref_ma = -1000 * i(vcmp)
echo "i_ref_ma = $&i_ref_ma"
alter vtrimen = 0
alter vcen0 = $vhigh
alter vcen1 = $vhigh
alter vcen2 = $vhigh
alter vcen3 = $vhigh
alter vcen4 = $vhigh
alter vcen5 = $vhigh
alter vcen6 = $vhigh
alter vcen7 = $vhigh
alter vcen8 = $vhigh
alter vcen9 = $vhigh
alter vcen10 = $vhigh
alter vcen11 = $vhigh

* measure pad capacitance without the far end and pads
echo "driver: pad capacitance"
alter rfar = 1e12
alter cpadp = 1e-21
alter cpadn = 1e-21
alter @iacp[acmag] = 1
ac lin 1 1.5e9 1.5e9
let cpad_p_ff = 1e15 * imag(1 / v(padp)) / (2 * pi * 1.5e9)
echo "cpad_p_ff = $&cpad_p_ff"
alter @iacp[acmag] = 0
alter @iacn[acmag] = 1
ac lin 1 1.5e9 1.5e9
let cpad_n_ff = 1e15 * imag(1 / v(padn)) / (2 * pi * 1.5e9)
echo "cpad_n_ff = $&cpad_n_ff"
alter @iacn[acmag] = 0
alter rfar = 100
alter cpadp = 200f
alter cpadn = 200f

* time the start-up from the enable edge
echo "driver: bias settling"
tran 0.1n 400n
let vbn_end = v(vbn)[length(v(vbn)) - 1]
let vbc_end = v(vbc)[length(v(vbc)) - 1]
let out_end = v(padp)[length(time) - 1] - v(padn)[length(time) - 1]
let err_vbn = abs(v(vbn) / vbn_end - 1)
let err_vbc = abs(v(vbc) / vbc_end - 1)
let err_out = abs((v(padp) - v(padn)) / out_end - 1)
meas tran t_vbn when err_vbn = 0.005 cross = last
meas tran t_vbc when err_vbc = 0.005 cross = last
meas tran t_out when err_out = 0.005 cross = last
let settle_vbn_ns = (t_vbn - 10n) * 1e9
let settle_vbc_ns = (t_vbc - 10n) * 1e9
let settle_out_ns = (t_out - 10n) * 1e9
echo "settle_vbn_ns = $&settle_vbn_ns"
echo "settle_vbc_ns = $&settle_vbc_ns"
echo "settle_out_ns = $&settle_out_ns"
.endc

.include benches/cpu.inc

.end
