* FFE stream bank testbench

* KLU, bypass and reltol 2e-3 as in the stream decks, with a 10 ps step cap to resolve the output edges
.options klu bypass=1 reltol=2e-3

.include circuits/wire_loads.spice
.include circuits/ffe_streams.spice

* predriver input stand-in, the pin inverters of twelve predrivers on one stream
.subckt stream_load a vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=12
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=12
.ends stream_load

.param per=0.666667n tck=1n

* supplies, one per bank so each power can be read
vlong60 vdd_long60 0 {vdd}
vlong560 vdd_long560 0 {vdd}
vshort vdd_short 0 {vdd}
vload vdd_load 0 {vdd}

* ck and ckb, 30 ps edges behind 50 ohm
vck ck_src 0 pulse(0 {vdd} {tck-15p} 30p 30p {per/2-30p} {per})
rck ck_src ck 50
vckb ckb_src 0 pulse({vdd} 0 {tck-15p} 30p 30p {per/2-30p} {per})
rckb ckb_src ckb 50

* reset, released after three ck periods
vrst rst_src 0 pwl(0 {vdd} 2.9n {vdd} 3n 0)
rrst rst_src rst 1k

* static modes through 1 kohm
vmode_long mode_long_src 0 0
rmode_long mode_long_src mode_long 1k
vmode_short mode_short_src 0 {vdd}
rmode_short mode_short_src mode_short 1k

* Data pattern. Bits 20 to 51 of PRBS7 repeat every 16 ck periods, even bits on e and odd bits on o.
* Each source changes D after a ck rising edge (D = 60 ps, 560 ps and 310 ps for the short-route bank).
.param d_early=60p d_late=560p d_short=310p
ve60 e60_src 0 pwl(
+ 0.0000n {vdd} 0.0400n {vdd} 0.6667n {vdd} 0.7067n 0
+ 1.3333n 0 1.3733n {vdd} 2.6667n {vdd} 2.7067n 0
+ 3.3333n 0 3.3733n {vdd} 4.0000n {vdd} 4.0400n 0
+ 4.6667n 0 4.7067n {vdd} 6.0000n {vdd} 6.0400n 0
+ 6.6667n 0 6.7067n {vdd} 9.3333n {vdd} 9.3733n 0
+ 10.0000n 0 10.0400n {vdd} 10.6667n {vdd} 10.7067n {vdd}
+ ) r=0.0400n td={tck+d_early-20p}
vo60 o60_src 0 pwl(
+ 0.0000n {vdd} 0.0400n 0 1.3333n 0 1.3733n {vdd}
+ 2.6667n {vdd} 2.7067n 0 5.3333n 0 5.3733n {vdd}
+ 6.0000n {vdd} 6.0400n 0 6.6667n 0 6.7067n {vdd}
+ 7.3333n {vdd} 7.3733n 0 9.3333n 0 9.3733n {vdd}
+ 10.6667n {vdd} 10.7067n 0
+ ) r=0.0400n td={tck+d_early-20p}
re60 e60_src e60 200
ro60 o60_src o60 200

ve560 e560_src 0 pwl(
+ 0.0000n {vdd} 0.0400n {vdd} 0.6667n {vdd} 0.7067n 0
+ 1.3333n 0 1.3733n {vdd} 2.6667n {vdd} 2.7067n 0
+ 3.3333n 0 3.3733n {vdd} 4.0000n {vdd} 4.0400n 0
+ 4.6667n 0 4.7067n {vdd} 6.0000n {vdd} 6.0400n 0
+ 6.6667n 0 6.7067n {vdd} 9.3333n {vdd} 9.3733n 0
+ 10.0000n 0 10.0400n {vdd} 10.6667n {vdd} 10.7067n {vdd}
+ ) r=0.0400n td={tck+d_late-20p}
vo560 o560_src 0 pwl(
+ 0.0000n {vdd} 0.0400n 0 1.3333n 0 1.3733n {vdd}
+ 2.6667n {vdd} 2.7067n 0 5.3333n 0 5.3733n {vdd}
+ 6.0000n {vdd} 6.0400n 0 6.6667n 0 6.7067n {vdd}
+ 7.3333n {vdd} 7.3733n 0 9.3333n 0 9.3733n {vdd}
+ 10.6667n {vdd} 10.7067n 0
+ ) r=0.0400n td={tck+d_late-20p}
re560 e560_src e560 200
ro560 o560_src o560 200

ves es_src 0 pwl(
+ 0.0000n {vdd} 0.0400n {vdd} 0.6667n {vdd} 0.7067n 0
+ 1.3333n 0 1.3733n {vdd} 2.6667n {vdd} 2.7067n 0
+ 3.3333n 0 3.3733n {vdd} 4.0000n {vdd} 4.0400n 0
+ 4.6667n 0 4.7067n {vdd} 6.0000n {vdd} 6.0400n 0
+ 6.6667n 0 6.7067n {vdd} 9.3333n {vdd} 9.3733n 0
+ 10.0000n 0 10.0400n {vdd} 10.6667n {vdd} 10.7067n {vdd}
+ ) r=0.0400n td={tck+d_short-20p}
vos os_src 0 pwl(
+ 0.0000n {vdd} 0.0400n 0 1.3333n 0 1.3733n {vdd}
+ 2.6667n {vdd} 2.7067n 0 5.3333n 0 5.3733n {vdd}
+ 6.0000n {vdd} 6.0400n 0 6.6667n 0 6.7067n {vdd}
+ 7.3333n {vdd} 7.3733n 0 9.3333n 0 9.3733n {vdd}
+ 10.6667n {vdd} 10.7067n 0
+ ) r=0.0400n td={tck+d_short-20p}
res es_src es 200
ros os_src os 200

* banks under test
xlong60 e60 o60 ck ckb rst mode_long pre60 preb60 main60 mainb60 post60 postb60 post260 post2b60 vdd_long60 0 ffe_streams
xlong560 e560 o560 ck ckb rst mode_long pre560 preb560 main560 mainb560 post560 postb560 post2560 post2b560 vdd_long560 0 ffe_streams
xshort es os ck ckb rst mode_short pres prebs mains mainbs posts postbs post2s post2bs vdd_short 0 ffe_streams

* predriver loads on every stream
xload1 pre60 vdd_load 0 stream_load
xload2 preb60 vdd_load 0 stream_load
xload3 main60 vdd_load 0 stream_load
xload4 mainb60 vdd_load 0 stream_load
xload5 post60 vdd_load 0 stream_load
xload6 postb60 vdd_load 0 stream_load
xload7 pre560 vdd_load 0 stream_load
xload8 preb560 vdd_load 0 stream_load
xload9 main560 vdd_load 0 stream_load
xload10 mainb560 vdd_load 0 stream_load
xload11 post560 vdd_load 0 stream_load
xload12 postb560 vdd_load 0 stream_load
xload13 pres vdd_load 0 stream_load
xload14 prebs vdd_load 0 stream_load
xload15 mains vdd_load 0 stream_load
xload16 mainbs vdd_load 0 stream_load
xload17 posts vdd_load 0 stream_load
xload18 postbs vdd_load 0 stream_load
xload19 post260 vdd_load 0 stream_load
xload20 post2b60 vdd_load 0 stream_load
xload21 post2560 vdd_load 0 stream_load
xload22 post2b560 vdd_load 0 stream_load
xload23 post2s vdd_load 0 stream_load
xload24 post2bs vdd_load 0 stream_load

.control
set num_threads=1
set bench = ffe_streams
set even_odd = ( main60 mainb60 )
save v(ck) v(vdd_load) i(vlong60) i(vshort)
save v(e60) v(o60) v(e560) v(o560)
save v(pre60) v(preb60) v(main60) v(mainb60) v(post60) v(postb60) v(post260) v(post2b60)
save v(pre560) v(preb560) v(main560) v(mainb560) v(post560) v(postb560) v(post2560) v(post2b560)
save v(pres) v(prebs) v(mains) v(mainbs) v(posts) v(postbs) v(post2s) v(post2bs)
save v(xlong60.em) v(xlong60.os) v(xlong60.ol) v(xlong60.es) v(xlong60.el) v(xlong60.oh) v(xlong60.elh) v(xlong60.ohl)
save v(xlong560.em) v(xlong560.os) v(xlong560.ol) v(xlong560.es) v(xlong560.el) v(xlong560.oh) v(xlong560.elh) v(xlong560.ohl)

* simulate 51 ck periods
echo "ffe_streams: transient"
tran 5p 35n 0 10p

* resample on the 5 ps step
echo "ffe_streams: resampling"
linearize
let per = 2e-9/3
let ui = per/2
let vsup = v(vdd_load)[0]
let vhalf = vsup/2
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let count = length(time)
let step = time[1] - time[0]
let last = count - 1
let before = count - 2
let t0 = time[0,$&before]
let warm = t0 gt 5e-9

* measure bank power over two whole patterns
echo "ffe_streams: power"
meas tran ilong avg i(vlong60) from=11.6667n to=33n > /dev/null
meas tran ishort avg i(vshort) from=11.6667n to=33n > /dev/null
let power_long_mw = -ilong*vsup*1000
let power_short_mw = -ishort*vsup*1000

* find the slowest output edge
echo "ffe_streams: output edges"
let slew = 0
foreach stream pre60 preb60 main60 mainb60 post60 postb60 post260 post2b60 pre560 main560 post560 post2560 mains mainbs posts postbs
  foreach edge 8 16
    let edge_time = 1
    meas tran edge_time trig v($stream) val=$&v20 rise=$edge targ v($stream) val=$&v80 rise=$edge > /dev/null
    if edge_time gt slew
      let slew = edge_time
    end
    let edge_time = 1
    meas tran edge_time trig v($stream) val=$&v80 fall=$edge targ v($stream) val=$&v20 fall=$edge > /dev/null
    if edge_time gt slew
      let slew = edge_time
    end
  end
end
let out_2080_ps = slew*1e12

* locate the ck edges at the bank pins
meas tran ck_rise when v(ck)=$&vhalf rise=3 > /dev/null
meas tran ck_fall when v(ck)=$&vhalf fall=3 > /dev/null
let ck_rise = ck_rise - 2*per
let ck_fall = ck_fall - 2*per
let high_center = (ck_rise + ck_fall)/2
let high_half = (ck_fall - ck_rise)/2
let low_center = high_center + per/2
let low_half = per/2 - high_half

* check e and o against the capturing ck rising edge
echo "ffe_streams: bank timing"
let setup_bank = 1
let hold_bank = 1
foreach signal e60 o60 e560 o560
  let x = v($signal)
  let x0 = x[0,$&before]
  let x1 = x[1,$&last]
  let hit = warm*abs((x1 gt vhalf) - (x0 gt vhalf))
  let crossing = t0 + step*(vhalf - x0)/(x1 - x0 + 1 - hit)
  let offset = crossing - ck_rise - per/2
  let offset = offset - per*floor(offset/per + 0.5)
  let setup = vecmin(hit*(per/2 - offset) + 1 - hit)
  let hold = vecmin(hit*(per/2 + offset) + 1 - hit)
  if setup lt setup_bank
    let setup_bank = setup
  end
  if hold lt hold_bank
    let hold_bank = hold
  end
end
let setup_slack_bank_ps = setup_bank*1e12
let hold_slack_bank_ps = hold_bank*1e12

* check mux inputs against their select windows
* hi inputs may only move while ck is low, lo inputs while ck is high
echo "ffe_streams: mux input timing"
let setup_mux = 1
let hold_mux = 1
foreach signal xlong60.em xlong60.ol xlong60.el xlong60.ohl xlong560.em xlong560.ol xlong560.el xlong560.ohl
  let x = v($signal)
  let x0 = x[0,$&before]
  let x1 = x[1,$&last]
  let hit = warm*abs((x1 gt vhalf) - (x0 gt vhalf))
  let crossing = t0 + step*(vhalf - x0)/(x1 - x0 + 1 - hit)
  let offset = crossing - low_center
  let offset = offset - per*floor(offset/per + 0.5)
  let setup = vecmin(hit*(low_half - offset) + 1 - hit)
  let hold = vecmin(hit*(low_half + offset) + 1 - hit)
  if setup lt setup_mux
    let setup_mux = setup
  end
  if hold lt hold_mux
    let hold_mux = hold
  end
end
foreach signal xlong60.os xlong60.es xlong60.oh xlong60.elh xlong560.os xlong560.es xlong560.oh xlong560.elh
  let x = v($signal)
  let x0 = x[0,$&before]
  let x1 = x[1,$&last]
  let hit = warm*abs((x1 gt vhalf) - (x0 gt vhalf))
  let crossing = t0 + step*(vhalf - x0)/(x1 - x0 + 1 - hit)
  let offset = crossing - high_center
  let offset = offset - per*floor(offset/per + 0.5)
  let setup = vecmin(hit*(high_half - offset) + 1 - hit)
  let hold = vecmin(hit*(high_half + offset) + 1 - hit)
  if setup lt setup_mux
    let setup_mux = setup
  end
  if hold lt hold_mux
    let hold_mux = hold
  end
end
let setup_slack_mux_ps = setup_mux*1e12
let hold_slack_mux_ps = hold_mux*1e12

* repeat the setup check on the two post2 latches alone
let setup_post2 = 1
foreach signal xlong60.ohl xlong560.ohl
  let x = v($signal)
  let x0 = x[0,$&before]
  let x1 = x[1,$&last]
  let hit = warm*abs((x1 gt vhalf) - (x0 gt vhalf))
  let crossing = t0 + step*(vhalf - x0)/(x1 - x0 + 1 - hit)
  let offset = crossing - low_center
  let offset = offset - per*floor(offset/per + 0.5)
  let setup_post2 = min(setup_post2, vecmin(hit*(low_half - offset) + 1 - hit))
end
foreach signal xlong60.elh xlong560.elh
  let x = v($signal)
  let x0 = x[0,$&before]
  let x1 = x[1,$&last]
  let hit = warm*abs((x1 gt vhalf) - (x0 gt vhalf))
  let crossing = t0 + step*(vhalf - x0)/(x1 - x0 + 1 - hit)
  let offset = crossing - high_center
  let offset = offset - per*floor(offset/per + 0.5)
  let setup_post2 = min(setup_post2, vecmin(hit*(high_half - offset) + 1 - hit))
end
let setup_slack_post2_ps = setup_post2*1e12

* measure output delay from ck and its spread on the D = 60 ps bank
echo "ffe_streams: output alignment"
compose delays values 0 0 0 0 0 0 0 0
let index = 0
let spread = 0
foreach stream pre60 preb60 main60 mainb60 post60 postb60 post260 post2b60
  let x = v($stream)
  let x0 = x[0,$&before]
  let x1 = x[1,$&last]
  let hit = warm*abs((x1 gt vhalf) - (x0 gt vhalf))
  let crossing = t0 + step*(vhalf - x0)/(x1 - x0 + 1 - hit)
  let offset = crossing - ck_rise
  let offset = offset - ui*floor(offset/ui)
  let delays[index] = mean(hit*offset)/mean(hit)
  let early = vecmin(hit*offset + (1 - hit)*ui)
  let late = vecmax(hit*offset)
  if late - early gt spread
    let spread = late - early
  end
  let index = index + 1
end
let delay_ps = mean(delays)*1e12
let skew_ps = (vecmax(delays) - vecmin(delays))*1e12
let jitter_pp_ps = spread*1e12

* compare every stream with the sent bits, shifted -1, 0, +1 and +2 UI
* bit n is sent in the half period that starts n + 2 (pre), n + 3 (main), n + 4 (post) or n + 5 (post2)
* UI after ck_rise
echo "ffe_streams: bit check"
compose sent values 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1
set complements = ( preb60 mainb60 postb60 post2b60 preb560 mainb560 postb560 post2b560 mainbs postbs )
compose shifts values 2 3 4 5 2 3 4 5 3 4
compose tallies values 0 1 2 5 0 1 2 5 3 4
compose errors values 0 0 0 0 0 0
let first = 10
let final = 92
let bits_compared = final - first
let complement_errors = 0
let index = 0
foreach stream pre60 main60 post60 post260 pre560 main560 post560 post2560 mains posts
  let number = index + 1
  let x = v($stream)
  let xb = v($complements[$&number])
  let shift = shifts[index]
  let tally = tallies[index]
  let n = first
  while n lt final
    let sample = floor((ck_rise + (n + shift + 0.5)*ui + delay_ps*1e-12)/step + 0.5)
    let want = sent[n - 32*floor(n/32)]
    let got = x[sample] gt vhalf
    let gotb = xb[sample] gt vhalf
    if got ne want
      let errors[tally] = errors[tally] + 1
    end
    if gotb eq got
      let complement_errors = complement_errors + 1
    end
    let n = n + 1
  end
  let index = index + 1
end

* check that the gated pre and post2 muxes hold their outputs low and complements high
let held = v(pres)
let heldb = v(prebs)
let short_pre_not_held = vecmax(warm*(held[0,$&before] gt vhalf)) + vecmax(warm*(heldb[0,$&before] lt vhalf))
let held = v(post2s)
let heldb = v(post2bs)
let short_post2_not_held = vecmax(warm*(held[0,$&before] gt vhalf)) + vecmax(warm*(heldb[0,$&before] lt vhalf))

* print figures
let errors_pre = errors[0]
let errors_main = errors[1]
let errors_post = errors[2]
let errors_short_main = errors[3]
let errors_short_post = errors[4]
let errors_post2 = errors[5]
print errors_pre errors_main errors_post errors_post2 errors_short_main errors_short_post
print short_pre_not_held short_post2_not_held complement_errors bits_compared
print setup_slack_bank_ps hold_slack_bank_ps setup_slack_mux_ps hold_slack_mux_ps setup_slack_post2_ps
print out_2080_ps delay_ps skew_ps jitter_pp_ps power_long_mw power_short_mw
.endc

.include benches/even_odd.inc
.include benches/cpu.inc

.end
