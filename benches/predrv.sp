* Predriver testbench

* KLU, bypass, reltol 2e-3 and a 5 ps step cap cost a ninth of the CPU time of a 0.5 ps step
.options klu bypass=1 reltol=2e-3

.include circuits/wire_loads.spice

* Supplies and static levels
vhi hi 0 {vdd}
vpad pad 0 1.3
vcom com 0 0.6

* Streams, PRBS4 at 3 Gb/s, aligned so every cell sees the same edges
* The scale set runs on its own copy of main with its other pins held, so the four tap streams
* carry ten cells each.
vpre spre 0 pwl(0 0 40p {vdd} 1333.3p {vdd} 1373.3p 0 2333.3p 0 2373.3p {vdd} 2666.7p {vdd} 2706.7p 0 3333.3p 0 3373.3p {vdd} 4000p {vdd} 4040p 0 4333.3p 0 4373.3p {vdd} 4666.7p {vdd} 4706.7p 0 5000p 0) r=0
vpreb spreb 0 pwl(0 {vdd} 40p 0 1333.3p 0 1373.3p {vdd} 2333.3p {vdd} 2373.3p 0 2666.7p 0 2706.7p {vdd} 3333.3p {vdd} 3373.3p 0 4000p 0 4040p {vdd} 4333.3p {vdd} 4373.3p 0 4666.7p 0 4706.7p {vdd} 5000p {vdd}) r=0
vmain smain 0 pwl(0 0 40p {vdd} 1333.3p {vdd} 1373.3p 0 2333.3p 0 2373.3p {vdd} 2666.7p {vdd} 2706.7p 0 3333.3p 0 3373.3p {vdd} 4000p {vdd} 4040p 0 4333.3p 0 4373.3p {vdd} 4666.7p {vdd} 4706.7p 0 5000p 0) r=0
vmainb smainb 0 pwl(0 {vdd} 40p 0 1333.3p 0 1373.3p {vdd} 2333.3p {vdd} 2373.3p 0 2666.7p 0 2706.7p {vdd} 3333.3p {vdd} 3373.3p 0 4000p 0 4040p {vdd} 4333.3p {vdd} 4373.3p 0 4666.7p 0 4706.7p {vdd} 5000p {vdd}) r=0
vscale sscale 0 pwl(0 0 40p {vdd} 1333.3p {vdd} 1373.3p 0 2333.3p 0 2373.3p {vdd} 2666.7p {vdd} 2706.7p 0 3333.3p 0 3373.3p {vdd} 4000p {vdd} 4040p 0 4333.3p 0 4373.3p {vdd} 4666.7p {vdd} 4706.7p 0 5000p 0) r=0
vscaleb sscaleb 0 pwl(0 {vdd} 40p 0 1333.3p 0 1373.3p {vdd} 2333.3p {vdd} 2373.3p 0 2666.7p 0 2706.7p {vdd} 3333.3p {vdd} 3373.3p 0 4000p 0 4040p {vdd} 4333.3p {vdd} 4373.3p 0 4666.7p 0 4706.7p {vdd} 5000p {vdd}) r=0
vpost spost 0 pwl(0 0 40p {vdd} 1333.3p {vdd} 1373.3p 0 2333.3p 0 2373.3p {vdd} 2666.7p {vdd} 2706.7p 0 3333.3p 0 3373.3p {vdd} 4000p {vdd} 4040p 0 4333.3p 0 4373.3p {vdd} 4666.7p {vdd} 4706.7p 0 5000p 0) r=0
vpostb spostb 0 pwl(0 {vdd} 40p 0 1333.3p 0 1373.3p {vdd} 2333.3p {vdd} 2373.3p 0 2666.7p 0 2706.7p {vdd} 3333.3p {vdd} 3373.3p 0 4000p 0 4040p {vdd} 4333.3p {vdd} 4373.3p 0 4666.7p 0 4706.7p {vdd} 5000p {vdd}) r=0
vpost2 spost2 0 pwl(0 0 40p {vdd} 1333.3p {vdd} 1373.3p 0 2333.3p 0 2373.3p {vdd} 2666.7p {vdd} 2706.7p 0 3333.3p 0 3373.3p {vdd} 4000p {vdd} 4040p 0 4333.3p 0 4373.3p {vdd} 4666.7p {vdd} 4706.7p 0 5000p 0) r=0
vpost2b spost2b 0 pwl(0 {vdd} 40p 0 1333.3p 0 1373.3p {vdd} 2333.3p {vdd} 2373.3p 0 2666.7p 0 2706.7p {vdd} 3333.3p {vdd} 3373.3p 0 4000p 0 4040p {vdd} 4333.3p {vdd} 4373.3p 0 4666.7p 0 4706.7p {vdd} 5000p {vdd}) r=0

* Source impedance and stream wiring
rpre spre dpre 200
rpreb spreb dpreb 200
rmain smain dmain 200
rmainb smainb dmainb 200
rpost spost dpost 200
rpostb spostb dpostb 200
rpost2 spost2 dpost2 200
rpost2b spost2b dpost2b 200
rscale sscale dscale 200
rscaleb sscaleb dscaleb 200
xwl_pre dpre dpreb 0 wl_mux2_fr
xwl_main dmain dmainb 0 wl_mux2_fr
xwl_post dpost dpostb 0 wl_mux2_fr
xwl_post2 dpost2 dpost2b 0 wl_mux2_fr
xwl_scale dscale dscaleb 0 wl_mux2_fr

* Ammeters on a selected and two idle pins of one cell
vselected dmain dmain_meter 0
vidle dpre dpre_meter 0
vidle_post2 dpost2 dpost2_meter 0

* Unit cells, every tap and sign
xprepos dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b hi 0 0 0 0 0 gp_prepos gn_prepos cen_prepos vdd_prepos 0 predrv scale=1
xpreneg dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b hi 0 0 0 hi 0 gp_preneg gn_preneg cen_preneg vdd_preneg 0 predrv scale=1
xmainpos dpre_meter dpreb dmain_meter dmainb dpost dpostb dpost2_meter dpost2b 0 hi 0 0 0 0 gp_mainpos gn_mainpos cen_mainpos vdd_mainpos 0 predrv scale=1
xmainneg dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b 0 hi 0 0 hi 0 gp_mainneg gn_mainneg cen_mainneg vdd_mainneg 0 predrv scale=1
xpostpos dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b 0 0 hi 0 0 0 gp_postpos gn_postpos cen_postpos vdd_postpos 0 predrv scale=1
xpostneg dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b 0 0 hi 0 hi 0 gp_postneg gn_postneg cen_postneg vdd_postneg 0 predrv scale=1
xpost2pos dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b 0 0 0 hi 0 0 gp_post2pos gn_post2pos cen_post2pos vdd_post2pos 0 predrv scale=1
xpost2neg dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b 0 0 0 hi hi 0 gp_post2neg gn_post2neg cen_post2neg vdd_post2neg 0 predrv scale=1

* Every scale on the copy of main
xscale1 0 hi dscale dscaleb 0 hi 0 hi 0 hi 0 0 0 0 gp_scale1 gn_scale1 cen_scale1 vdd_scale1 0 predrv scale=1
xscale2 0 hi dscale dscaleb 0 hi 0 hi 0 hi 0 0 0 0 gp_scale2 gn_scale2 cen_scale2 vdd_scale2 0 predrv scale=0.5
xscale4 0 hi dscale dscaleb 0 hi 0 hi 0 hi 0 0 0 0 gp_scale4 gn_scale4 cen_scale4 vdd_scale4 0 predrv scale=0.25
xscale8 0 hi dscale dscaleb 0 hi 0 hi 0 hi 0 0 0 0 gp_scale8 gn_scale8 cen_scale8 vdd_scale8 0 predrv scale=0.125
xscale16 0 hi dscale dscaleb 0 hi 0 hi 0 hi 0 0 0 0 gp_scale16 gn_scale16 cen_scale16 vdd_scale16 0 predrv scale=0.0625
xscale32 0 hi dscale dscaleb 0 hi 0 hi 0 hi 0 0 0 0 gp_scale32 gn_scale32 cen_scale32 vdd_scale32 0 predrv scale=0.03125

* Cells with no tap and under sense
xoff dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b 0 0 0 0 0 0 gp_off gn_off cen_off vdd_off 0 predrv scale=1
xsense dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b 0 hi 0 0 0 hi gp_sense gn_sense cen_sense vdd_sense 0 predrv scale=1

* Switch pairs as in the output array, drains at the pad level and sources on the common node
xswp_prepos pad gp_prepos com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn_prepos pad gn_prepos com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswp_preneg pad gp_preneg com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn_preneg pad gn_preneg com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswp_mainpos pad gp_mainpos com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn_mainpos pad gn_mainpos com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswp_mainneg pad gp_mainneg com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn_mainneg pad gn_mainneg com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswp_postpos pad gp_postpos com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn_postpos pad gn_postpos com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswp_postneg pad gp_postneg com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswp_post2pos pad gp_post2pos com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswp_post2neg pad gp_post2neg com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn_postneg pad gn_postneg com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn_post2pos pad gn_post2pos com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn_post2neg pad gn_post2neg com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswp_scale1 pad gp_scale1 com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn_scale1 pad gn_scale1 com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswp_scale2 pad gp_scale2 com 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xswn_scale2 pad gn_scale2 com 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xswp_scale4 pad gp_scale4 com 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xswn_scale4 pad gn_scale4 com 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xswp_scale8 pad gp_scale8 com 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswn_scale8 pad gn_scale8 com 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswp_scale16 pad gp_scale16 com 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xswn_scale16 pad gn_scale16 com 0 sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xswp_scale32 pad gp_scale32 com 0 sky130_fd_pr__nfet_01v8_lvt w=0.625 l=0.15 ad=0.1812 as=0.1812 pd=1.83 ps=1.83
xswn_scale32 pad gn_scale32 com 0 sky130_fd_pr__nfet_01v8_lvt w=0.625 l=0.15 ad=0.1812 as=0.1812 pd=1.83 ps=1.83
xswp_off pad gp_off com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn_off pad gn_off com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswp_sense pad gp_sense com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn_sense pad gn_sense com 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Predriver wiring
xwl_prepos gp_prepos gn_prepos cen_prepos 0 wl_predrv
xwl_preneg gp_preneg gn_preneg cen_preneg 0 wl_predrv
xwl_mainpos gp_mainpos gn_mainpos cen_mainpos 0 wl_predrv
xwl_mainneg gp_mainneg gn_mainneg cen_mainneg 0 wl_predrv
xwl_postpos gp_postpos gn_postpos cen_postpos 0 wl_predrv
xwl_postneg gp_postneg gn_postneg cen_postneg 0 wl_predrv
xwl_post2pos gp_post2pos gn_post2pos cen_post2pos 0 wl_predrv
xwl_post2neg gp_post2neg gn_post2neg cen_post2neg 0 wl_predrv
xwl_scale1 gp_scale1 gn_scale1 cen_scale1 0 wl_predrv
xwl_scale2 gp_scale2 gn_scale2 cen_scale2 0 wl_predrv
xwl_scale4 gp_scale4 gn_scale4 cen_scale4 0 wl_predrv
xwl_scale8 gp_scale8 gn_scale8 cen_scale8 0 wl_predrv
xwl_scale16 gp_scale16 gn_scale16 cen_scale16 0 wl_predrv
xwl_scale32 gp_scale32 gn_scale32 cen_scale32 0 wl_predrv
xwl_off gp_off gn_off cen_off 0 wl_predrv
xwl_sense gp_sense gn_sense cen_sense 0 wl_predrv

* Supplies, one per cell
vprepos vdd_prepos 0 {vdd}
vpreneg vdd_preneg 0 {vdd}
vmainpos vdd_mainpos 0 {vdd}
vmainneg vdd_mainneg 0 {vdd}
vpostpos vdd_postpos 0 {vdd}
vpostneg vdd_postneg 0 {vdd}
vpost2pos vdd_post2pos 0 {vdd}
vpost2neg vdd_post2neg 0 {vdd}
vscale1 vdd_scale1 0 {vdd}
vscale2 vdd_scale2 0 {vdd}
vscale4 vdd_scale4 0 {vdd}
vscale8 vdd_scale8 0 {vdd}
vscale16 vdd_scale16 0 {vdd}
vscale32 vdd_scale32 0 {vdd}
voff vdd_off 0 {vdd}
vsense vdd_sense 0 {vdd}

.options klu
.control
echo "predrv: transient, one PRBS4 period after warm-up"
tran 0.5p 5.6n 0 5p

* Measure from 3.75 UI on, four rising and four falling edges per stream
* The streams are quiet for 1.3 ns before the first counted edge, so edges pair up for any
* delay under 2 UI. The chain passes one UI at ss.
let vsup = mean(v(hi))
let t0 = 1.25n
let ui = 333.333p
let failures = 0

set cells = ( prepos preneg mainpos mainneg postpos postneg post2pos post2neg scale1 scale2 scale4 scale8 scale16 scale32 )
set taps = ( pre pre main main post post post2 post2 scale scale scale scale scale scale )
set signs = ( 1 -1 1 -1 1 -1 1 -1 1 1 1 1 1 1 )
let unit_min = 1e6
let unit_max = 0
let scale_min = 1e6
let scale_max = 0
let cross_min = 2
let cross_sum = 0
let cross_count = 0
let jitter = 0

echo "predrv: delays per tap, sign and scale"
let i = 1
while i <= 14
  set c = $cells[$&i]
  set t = $taps[$&i]
  set s = $signs[$&i]
  let din = $s * (v(d{$t}) - v(d{$t}b))
  let dout = v(gn_{$c}) - v(gp_{$c})
  let rise_sum = 0
  let fall_sum = 0
  let edge_min = 1
  let edge_max = 0
  let k = 1
  while k <= 4
    let rise = -1
    let fall = -1
    meas tran rise trig din val=0 td=$&t0 rise=$&k targ dout val=0 td=$&t0 rise=$&k
    meas tran fall trig din val=0 td=$&t0 fall=$&k targ dout val=0 td=$&t0 fall=$&k
    if rise < 0 or rise > 2 * ui or fall < 0 or fall > 2 * ui
      let failures = failures + 1
    end
    let rise_sum = rise_sum + rise
    let fall_sum = fall_sum + fall
    let edge_min = min(min(edge_min, rise), fall)
    let edge_max = max(max(edge_max, rise), fall)
    let k = k + 1
  end
  let rise_ps = rise_sum / 4 * 1e12
  let fall_ps = fall_sum / 4 * 1e12
  echo "delay_{$c}_rise_ps = $&rise_ps"
  echo "delay_{$c}_fall_ps = $&fall_ps"
  let jitter = max(jitter, (edge_max - edge_min) * 1e12)
  if i <= 8
    let unit_min = min(min(unit_min, rise_ps), fall_ps)
    let unit_max = max(max(unit_max, rise_ps), fall_ps)
    let k = 1
    while k <= 8
      let level = -1
      meas tran level find v(gn_{$c}) when dout=0 td=$&t0 cross=$&k
      if level < 0
        let failures = failures + 1
      end
      let cross_min = min(cross_min, level / vsup)
      let cross_sum = cross_sum + level / vsup
      let cross_count = cross_count + 1
      let k = k + 1
    end
  end
  if i >= 9
    let scale_min = min(min(scale_min, rise_ps), fall_ps)
    let scale_max = max(max(scale_max, rise_ps), fall_ps)
  end
  let i = i + 1
end
let tap_spread = unit_max - unit_min
let scale_spread = scale_max - scale_min
let cross_mean = cross_sum / cross_count
echo "tap_spread_ps = $&tap_spread"
echo "scale_spread_ps = $&scale_spread"
echo "pattern_jitter_ps = $&jitter"
echo "crossing_min_of_vdd = $&cross_min"
echo "crossing_mean_of_vdd = $&cross_mean"

echo "predrv: edges of the unit gates, 20 to 80 %"
let low = 0.2 * vsup
let high = 0.8 * vsup
let gn_rise = -1
let gn_fall = -1
let gp_rise = -1
let gp_fall = -1
meas tran gn_rise trig v(gn_mainpos) val=$&low td=$&t0 rise=1 targ v(gn_mainpos) val=$&high td=$&t0 rise=1
meas tran gn_fall trig v(gn_mainpos) val=$&high td=$&t0 fall=1 targ v(gn_mainpos) val=$&low td=$&t0 fall=1
meas tran gp_rise trig v(gp_mainpos) val=$&low td=$&t0 rise=1 targ v(gp_mainpos) val=$&high td=$&t0 rise=1
meas tran gp_fall trig v(gp_mainpos) val=$&high td=$&t0 fall=1 targ v(gp_mainpos) val=$&low td=$&t0 fall=1
if gn_rise < 0 or gn_fall < 0 or gp_rise < 0 or gp_fall < 0
  let failures = failures + 1
end
let gn_rise_ps = gn_rise * 1e12
let gn_fall_ps = gn_fall * 1e12
let gp_rise_ps = gp_rise * 1e12
let gp_fall_ps = gp_fall * 1e12
echo "gn_rise_ps = $&gn_rise_ps"
echo "gn_fall_ps = $&gn_fall_ps"
echo "gp_rise_ps = $&gp_rise_ps"
echo "gp_fall_ps = $&gp_fall_ps"

echo "predrv: supply current over one pattern period"
* Long-route mode runs seven unit cells and one cell of each fine scale
set supplies = ( mainpos scale2 scale4 scale8 scale16 scale32 off )
let long_ua = 0
let i = 1
while i <= 7
  set c = $supplies[$&i]
  let idd = 1
  meas tran idd avg i(v{$c}) from=0.25n to=5.25n
  if idd > 0
    let failures = failures + 1
  end
  let idd_ua = -1e6 * idd
  echo "idd_{$c}_ua = $&idd_ua"
  if i = 1
    let long_ua = long_ua + 7 * idd_ua
  end
  if i > 1 and i < 7
    let long_ua = long_ua + idd_ua
  end
  let i = i + 1
end
let long_mw = long_ua * vsup * 1e-3
echo "power_long_mw = $&long_mw"

echo "predrv: stream pin capacitance on a rising edge"
let q_selected = -1
let q_idle = -1
let q_idle_post2 = -1
meas tran q_selected integ i(vselected) from=2.25n to=2.55n
meas tran q_idle integ i(vidle) from=2.25n to=2.55n
meas tran q_idle_post2 integ i(vidle_post2) from=2.25n to=2.55n
if q_selected < 0 or q_idle < 0 or q_idle_post2 < 0
  let failures = failures + 1
end
let cin_selected_ff = q_selected / vsup * 1e15
let cin_idle_ff = q_idle / vsup * 1e15
let cin_idle_post2_ff = q_idle_post2 / vsup * 1e15
echo "cin_selected_ff = $&cin_selected_ff"
echo "cin_idle_ff = $&cin_idle_ff"
echo "cin_idle_post2_ff = $&cin_idle_post2_ff"

echo "predrv: cells with no tap and under sense"
let off_gate_mv = 1e3 * max(vecmax(v(gn_off)), vecmax(v(gp_off)))
let sense_gate_mv = 1e3 * max(vecmax(v(gn_sense)), vecmax(v(gp_sense)))
let off_cen_v = v(cen_off)[length(time) - 1]
let sense_cen_v = v(cen_sense)[length(time) - 1]
let on_cen_v = v(cen_mainpos)[length(time) - 1]
echo "off_gate_max_mv = $&off_gate_mv"
echo "sense_gate_max_mv = $&sense_gate_mv"
echo "off_cen_v = $&off_cen_v"
echo "sense_cen_v = $&sense_cen_v"
echo "on_cen_v = $&on_cen_v"

echo "measure_failures = $&failures"
rusage time
.endc

.include benches/cpu.inc

.end
