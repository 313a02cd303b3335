* Switch gate skew over the twelve cells
.include circuits/wire_loads.spice

.param per=666.667p ui=333.333p tck=0.2n

* supplies and static levels through 200 ohm
vsup vdd 0 {vdd}
iref vdd iref 100u
ven enin 0 {vdd}
ren enin en 100
vhi hiin 0 {vdd}
rhi hiin hi 200
vlo loin 0 0
rlo loin lo 200

* ck and ckb, 30 ps edges behind 50 ohm
vck ck_src 0 pulse(0 {vdd} {tck-15p} 30p 30p {per/2-30p} {per})
rck ck_src ck 50
vckb ckb_src 0 pulse({vdd} 0 {tck-15p} 30p 30p {per/2-30p} {per})
rckb ckb_src ckb 50

* Half-rate data, the same on all four muxes, so every stream rises at UI 1, 7 and 15 and falls
* at UI 2, 9 and 17. Both measured rising edges come from lo. hi is selected while ck is high and
* lo while it is low, and each changes a quarter period ahead of its selection.
vhidata hi_src 0 pwl(0 0 2.7n 0 2.74n {vdd} 3.367n {vdd} 3.407n 0 5.367n 0 5.407n {vdd} 6.033n {vdd} 6.073n 0)
rhidata hi_src hidata 200
vlodata lo_src 0 pwl(0 0 0.367n 0 0.407n {vdd} 1.033n {vdd} 1.073n 0 2.367n 0 2.407n {vdd} 3.033n {vdd} 3.073n 0
+ 5.033n 0 5.073n {vdd} 5.7n {vdd} 5.74n 0)
rlodata lo_src lodata 200
xwl_hidata hidata 0 wl_hr_latch
xwl_lodata lodata 0 wl_hr_latch

* final muxes and stream wiring
xmpre hidata lodata ck ckb lo spre spreb vdd 0 mux2_fr
xmmain hidata lodata ck ckb lo smain smainb vdd 0 mux2_fr
xmpost hidata lodata ck ckb lo spost spostb vdd 0 mux2_fr
xmpost2 hidata lodata ck ckb lo spost2 spost2b vdd 0 mux2_fr
xwl_pre spre spreb 0 wl_mux2_fr
xwl_main smain smainb 0 wl_mux2_fr
xwl_post spost spostb 0 wl_mux2_fr
xwl_post2 spost2 spost2b 0 wl_mux2_fr

* Taps of the long-route preset until 1.6 ns, all twelve cells on main with sign 0 until 4.2 ns,
* then all twelve on post2 with sign 0
* Cells 0 to 4 and 9 to 11 stay on main. Cells 5 and 6 leave post and cells 7 and 8 leave pre.
* Their gates flip at the change, which is held a whole ns ahead of the next edge because
* a gate edge that follows another closely comes out a little early. Main and post2 carry the
* same bits, so the move to post2 flips no gate.
vfrom from_src 0 pwl(0 {vdd} 1.6n {vdd} 1.64n 0)
rfrom from_src from 200
vto to_src 0 pwl(0 0 1.6n 0 1.64n {vdd} 4.2n {vdd} 4.24n 0)
rto to_src to 200
vstay stay_src 0 pwl(0 {vdd} 4.2n {vdd} 4.24n 0)
rstay stay_src stay 200
vlast last_src 0 pwl(0 0 4.2n 0 4.24n {vdd})
rlast last_src last 200

* predrivers, one per cell
xpredrv0 spre spreb smain smainb spost spostb spost2 spost2b lo stay lo last lo lo gp0 gn0 cen0 vdd 0 predrv scale=1
xwl_predrv0 gp0 gn0 cen0 0 wl_predrv
xpredrv1 spre spreb smain smainb spost spostb spost2 spost2b lo stay lo last lo lo gp1 gn1 cen1 vdd 0 predrv scale=1
xwl_predrv1 gp1 gn1 cen1 0 wl_predrv
xpredrv2 spre spreb smain smainb spost spostb spost2 spost2b lo stay lo last lo lo gp2 gn2 cen2 vdd 0 predrv scale=1
xwl_predrv2 gp2 gn2 cen2 0 wl_predrv
xpredrv3 spre spreb smain smainb spost spostb spost2 spost2b lo stay lo last lo lo gp3 gn3 cen3 vdd 0 predrv scale=1
xwl_predrv3 gp3 gn3 cen3 0 wl_predrv
xpredrv4 spre spreb smain smainb spost spostb spost2 spost2b lo stay lo last lo lo gp4 gn4 cen4 vdd 0 predrv scale=1
xwl_predrv4 gp4 gn4 cen4 0 wl_predrv
xpredrv5 spre spreb smain smainb spost spostb spost2 spost2b lo to from last from lo gp5 gn5 cen5 vdd 0 predrv scale=1
xwl_predrv5 gp5 gn5 cen5 0 wl_predrv
xpredrv6 spre spreb smain smainb spost spostb spost2 spost2b lo to from last from lo gp6 gn6 cen6 vdd 0 predrv scale=1
xwl_predrv6 gp6 gn6 cen6 0 wl_predrv
xpredrv7 spre spreb smain smainb spost spostb spost2 spost2b from to lo last from 0 gp7 gn7 cen7 vdd 0 predrv scale=0.5
xwl_predrv7 gp7 gn7 cen7 0 wl_predrv
xpredrv8 spre spreb smain smainb spost spostb spost2 spost2b from to lo last from 0 gp8 gn8 cen8 vdd 0 predrv scale=0.25
xwl_predrv8 gp8 gn8 cen8 0 wl_predrv
xpredrv9 spre spreb smain smainb spost spostb spost2 spost2b lo stay lo last lo 0 gp9 gn9 cen9 vdd 0 predrv scale=0.125
xwl_predrv9 gp9 gn9 cen9 0 wl_predrv
xpredrv10 spre spreb smain smainb spost spostb spost2 spost2b lo stay lo last lo 0 gp10 gn10 cen10 vdd 0 predrv scale=0.0625
xwl_predrv10 gp10 gn10 cen10 0 wl_predrv
xpredrv11 spre spreb smain smainb spost spostb spost2 spost2b lo stay lo last lo 0 gp11 gn11 cen11 vdd 0 predrv scale=0.03125
xwl_predrv11 gp11 gn11 cen11 0 wl_predrv

* output stage at trim code 5, pads and the matched far end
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
rsns vdd sns 300
rref vdd ref 300
cpadp padp 0 200f
cpadn padn 0 200f
rfar padp padn 100

.options klu bypass=1 reltol=2e-3
.control
set num_threads=1
echo "l3_gate_skew: long-route preset to 1.6 ns, twelve cells on main to 4.2 ns, twelve on post2 after it"
tran 1p 7n 0 20p
let vhalf = 0.5 * mean(v(vdd))
let failures = 0

* Time the 24 gates at half supply on each stream edge.
* The gate that follows the stream (gn at sign 0, gp at sign 1) rises on a rising stream edge,
* and the other gate falls. Each group of twelve edges is compared within itself.
set signs_long = ( 0 0 0 0 0 1 1 1 1 0 0 0 )
set windows = ( long one_tap post2 )
let starts = vector(3)
let starts[0] = 0.4n
let starts[1] = 2.75n
let starts[2] = 5.42n
let limits = vector(3)
let limits[0] = 1.6n
let limits[1] = 4.2n
let limits[2] = 7n
let skew = vector(3)
let w = 0
while w < 3
  let td = starts[w]
  let limit = limits[w]
  let k = w + 1
  set name = $windows[$&k]
  let group_min = vector(4) * 0 + 1
  let group_max = vector(4) * 0
  let cell = 0
  while cell < 12
    let j = cell + 1
    set c = "$&cell"
    set s = $signs_long[$&j]
    if w > 0
      set s = 0
    end
    if $s = 0
      set follow = gn{$c}
      set oppose = gp{$c}
    else
      set follow = gp{$c}
      set oppose = gn{$c}
    end
    let t_fr = -1
    let t_ff = -1
    let t_or = -1
    let t_of = -1
    meas tran t_fr when v($follow)=$&vhalf rise=1 td=$&td
    meas tran t_ff when v($follow)=$&vhalf fall=1 td=$&td
    meas tran t_of when v($oppose)=$&vhalf fall=1 td=$&td
    meas tran t_or when v($oppose)=$&vhalf rise=1 td=$&td
    if t_fr < td or t_ff < t_fr or t_ff > limit or t_of < td or t_or < t_of or t_or > limit
      let failures = failures + 1
    end
    let times = vector(4)
    let times[0] = t_fr
    let times[1] = t_ff
    let times[2] = t_of
    let times[3] = t_or
    let group_min = min(group_min, times)
    let group_max = max(group_max, times)
    let cell = cell + 1
  end
  let spread = (group_max - group_min) * 1e12
  let skew[w] = vecmax(spread)
  let value = skew[w]
  print spread
  echo "gate_skew_{$name}_ps = $&value"
  let w = w + 1
end

* report the worst window, or no figure when an edge was missed
let gate_skew_ps = vecmax(skew)
echo "measure_failures = $&failures"
if failures = 0
  echo "gate_skew_ps = $&gate_skew_ps"
else
  echo "l3_gate_skew: edges missing, no skew reported"
end
rusage time
.endc

.include benches/cpu.inc

.end
