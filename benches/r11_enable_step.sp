* Cell current settling after an enable step
.include circuits/wire_loads.spice

* Each run starts from the operating point of its first state and steps to the long-route
* preset. trim_on falls at 20 ns and the taps change three logic cycles later, as when the trim
* loop finishes and the sequencer loads and applies the preset. The sources below hold the
* long-route preset, and .control alters them for each run. Settling is timed from the taps,
* because the sequencer restarts its bias wait on every change of the enabled set.

* supplies, bias on, trim code 5 on every unit
vsup vdd 0 {vdd}
iref vdd iref 100u
ven enin 0 {vdd}
ren enin en 100
vhi hiin 0 {vdd}
rhi hiin hi 200
vlo loin 0 0
rlo loin lo 200

* enables from the logic through 200 ohm
* main012 drives main of cells 0 to 2 and the sign of cell 7, long the taps and signs that only
* the long-route preset sets, post7 the post tap of cell 7 in the short-route preset.
vmain012 main012in 0 pwl(0 {vdd} 1 {vdd})
rmain012 main012in main012 200
vlong longin 0 pwl(0 {vdd} 1 {vdd})
rlong longin long 200
vpost7 post7in 0 pwl(0 0 1 0)
rpost7 post7in post7 200
vtrimon trimonin 0 pwl(0 0 1 0)
rtrimon trimonin trim_on 200

* streams held while rst is high
rpre loin dpre 200
rpreb hiin dpreb 200
rmain loin dmain 200
rmainb hiin dmainb 200
rpost loin dpost 200
rpostb hiin dpostb 200
rpost2 loin dpost2 200
rpost2b hiin dpost2b 200
xwl_pre dpre dpreb 0 wl_mux2_fr
xwl_main dmain dmainb 0 wl_mux2_fr
xwl_post dpost dpostb 0 wl_mux2_fr
xwl_post2 dpost2 dpost2b 0 wl_mux2_fr

* predrivers
xpredrv0 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo main012 lo lo lo lo gp0 gn0 cen0 vdd 0 predrv scale=1
xwl_predrv0 gp0 gn0 cen0 0 wl_predrv
xpredrv1 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo main012 lo lo lo lo gp1 gn1 cen1 vdd 0 predrv scale=1
xwl_predrv1 gp1 gn1 cen1 0 wl_predrv
xpredrv2 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo main012 lo lo lo lo gp2 gn2 cen2 vdd 0 predrv scale=1
xwl_predrv2 gp2 gn2 cen2 0 wl_predrv
xpredrv3 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo long lo lo lo lo gp3 gn3 cen3 vdd 0 predrv scale=1
xwl_predrv3 gp3 gn3 cen3 0 wl_predrv
xpredrv4 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo long lo lo lo lo gp4 gn4 cen4 vdd 0 predrv scale=1
xwl_predrv4 gp4 gn4 cen4 0 wl_predrv
xpredrv5 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo lo long lo long lo gp5 gn5 cen5 vdd 0 predrv scale=1
xwl_predrv5 gp5 gn5 cen5 0 wl_predrv
xpredrv6 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo lo long lo long trim_on gp6 gn6 cen6 vdd 0 predrv scale=1
xwl_predrv6 gp6 gn6 cen6 0 wl_predrv
xpredrv7 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b long lo post7 lo main012 lo gp7 gn7 cen7 vdd 0 predrv scale=0.5
xwl_predrv7 gp7 gn7 cen7 0 wl_predrv
xpredrv8 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b long lo lo lo long lo gp8 gn8 cen8 vdd 0 predrv scale=0.25
xwl_predrv8 gp8 gn8 cen8 0 wl_predrv
xpredrv9 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo long lo lo lo lo gp9 gn9 cen9 vdd 0 predrv scale=0.125
xwl_predrv9 gp9 gn9 cen9 0 wl_predrv
xpredrv10 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo long lo lo lo lo gp10 gn10 cen10 vdd 0 predrv scale=0.0625
xwl_predrv10 gp10 gn10 cen10 0 wl_predrv
xpredrv11 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo long lo lo lo lo gp11 gn11 cen11 vdd 0 predrv scale=0.03125
xwl_predrv11 gp11 gn11 cen11 0 wl_predrv

* output stage, comparator loads, pads and the matched far end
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
+ lo lo lo lo lo lo trim_on
+ trim_on vbc sns ref padp padn vdd 0 drv_array
xcomp sns ref lo trim_on cmp_out cmp_done vdd 0 trim_comp
xwl_comp cmp_out cmp_done 0 wl_trim_comp
cpadp padp 0 200f
cpadn padn 0 200f
rfar padp padn 100

* replica finger of each cascode, at its cell's node voltages
* The extracted array renumbers its devices, so each cell current is read from a finger whose
* terminals copy the cascode's nodes through unit-gain sources that load nothing.
ercasd0 rcasd0 0 xarray.com0 0 1
ercasg0 rcasg0 0 xarray.cg0 0 1
ercass0 rcass0 0 src0 0 1
xrcas0 rcasd0 rcasg0 rcass0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
ercasd1 rcasd1 0 xarray.com1 0 1
ercasg1 rcasg1 0 xarray.cg1 0 1
ercass1 rcass1 0 src1 0 1
xrcas1 rcasd1 rcasg1 rcass1 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
ercasd2 rcasd2 0 xarray.com2 0 1
ercasg2 rcasg2 0 xarray.cg2 0 1
ercass2 rcass2 0 src2 0 1
xrcas2 rcasd2 rcasg2 rcass2 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
ercasd3 rcasd3 0 xarray.com3 0 1
ercasg3 rcasg3 0 xarray.cg3 0 1
ercass3 rcass3 0 src3 0 1
xrcas3 rcasd3 rcasg3 rcass3 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
ercasd4 rcasd4 0 xarray.com4 0 1
ercasg4 rcasg4 0 xarray.cg4 0 1
ercass4 rcass4 0 src4 0 1
xrcas4 rcasd4 rcasg4 rcass4 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
ercasd5 rcasd5 0 xarray.com5 0 1
ercasg5 rcasg5 0 xarray.cg5 0 1
ercass5 rcass5 0 src5 0 1
xrcas5 rcasd5 rcasg5 rcass5 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
ercasd6 rcasd6 0 xarray.com6 0 1
ercasg6 rcasg6 0 xarray.cg6 0 1
ercass6 rcass6 0 src6 0 1
xrcas6 rcasd6 rcasg6 rcass6 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
ercasd7 rcasd7 0 xarray.com7 0 1
ercasg7 rcasg7 0 xarray.cg7 0 1
ercass7 rcass7 0 src7 0 1
xrcas7 rcasd7 rcasg7 rcass7 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15
ercasd8 rcasd8 0 xarray.com8 0 1
ercasg8 rcasg8 0 xarray.cg8 0 1
ercass8 rcass8 0 src8 0 1
xrcas8 rcasd8 rcasg8 rcass8 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15
ercasd9 rcasd9 0 xarray.com9 0 1
ercasg9 rcasg9 0 xarray.cg9 0 1
ercass9 rcass9 0 src9 0 1
xrcas9 rcasd9 rcasg9 rcass9 0 sky130_fd_pr__nfet_01v8 w=7.5 l=0.15
ercasd10 rcasd10 0 xarray.com10 0 1
ercasg10 rcasg10 0 xarray.cg10 0 1
ercass10 rcass10 0 src10 0 1
xrcas10 rcasd10 rcasg10 rcass10 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15
ercasd11 rcasd11 0 xarray.com11 0 1
ercasg11 rcasg11 0 xarray.cg11 0 1
ercass11 rcass11 0 src11 0 1
xrcas11 rcasd11 rcasg11 rcass11 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.15

* A 0.5 % band on a cell current is about 0.45 mV on vbn, so the Newton tolerance is tightened.
* A 0.5 % band on a cell current is about 0.45 mV on vbn, so the Newton tolerance is tightened.
.options klu reltol=1e-4 noinit
.control
set num_threads=1
set bench = r11_enable_step
set settle_cells = ( 0 1 2 3 4 5 6 7 8 9 10 11 )
set fingers = ( 6 6 6 6 6 6 6 3 2 1 1 1 )
let settle_cycle = 1/187.5e6
let trim_off = 20n
let settle_step = trim_off + 3*settle_cycle
let trim_off_end = trim_off + 50p
let settle_step_end = settle_step + 50p

* cell currents of the long-route preset at its operating point
echo "r11_enable_step: operating point of the long-route preset"
op
let vh = v(vdd)
set vh = "$&vh"
foreach c $settle_cells
  let k = $c + 1
  let cell{$c} = -i(ercasd{$c})*$fingers[$&k]
end
let currents_ma = vector(12)
foreach c $settle_cells
  let currents_ma[$c] = 1000*cell{$c}
end
print currents_ma
set settle_dc = $curplot

* step from trim of unit 6 to the long-route preset
* Each run lasts longer than the sequencer's bias wait after the step.
echo "r11_enable_step: trim of unit 6 to the long-route preset"
alter @vmain012[pwl] = [ 0 0 $&settle_step 0 $&settle_step_end $vh ]
alter @vlong[pwl] = [ 0 0 $&settle_step 0 $&settle_step_end $vh ]
alter @vtrimon[pwl] = [ 0 $vh $&trim_off $vh $&trim_off_end 0 ]
tran 2n 1.5u 0 2n
foreach c $settle_cells
  let k = $c + 1
  let cell{$c} = -i(ercasd{$c})*$fingers[$&k]
end
set settle_case = trim_long
.endc
.include benches/settle.inc

.control
* step from the short-route preset to the long-route preset
echo "r11_enable_step: short-route preset to the long-route preset"
alter @vmain012[pwl] = [ 0 $vh 1 $vh ]
alter @vpost7[pwl] = [ 0 $vh $&settle_step $vh $&settle_step_end 0 ]
alter @vtrimon[pwl] = [ 0 0 1 0 ]
tran 2n 1.5u 0 2n
foreach c $settle_cells
  let k = $c + 1
  let cell{$c} = -i(ercasd{$c})*$fingers[$&k]
end
set settle_case = short_long
.endc
.include benches/settle.inc

.control
rusage time
.endc
.include benches/cpu.inc

.end
