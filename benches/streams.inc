* Tree and latch bank under PRBS7
* The including deck sets short_mode, and in .control the variables bench, streams and even_odd and the
* vector first, the index of the first stream it checks (0 for pre, 1 for main).

* KLU, bypass, a 20 ps step cap and reltol 2e-3 cut the CPU time about threefold and move no slack
* by more than 4 ps against KLU at a 5 ps step with the default tolerances.
* Gear stays on, because the trapezoidal rule read 4.3 ps of even and odd UI error in short-route
* mode at ff against 1.6 ps in a reference run and 1.9 ps with gear.
.options klu bypass=1 reltol=2e-3

.include circuits/wire_loads.spice
.include circuits/ser16.spice
.include circuits/ffe_streams.spice

* predriver input stand-in, the pin inverters of twelve predrivers on one stream
.subckt stream_load a vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=12
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=12
.ends stream_load

* timing, edges of ck counted from the first rising edge
.param tck=666.667p tstart=200p
.param trel={tstart+4.25*tck} trst={tstart+13.25*tck}
.csparam tck={tck} tstart={tstart} trst={trst}

* supplies
vddc vddc 0 {vdd}
vddt vddt 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}

* ck and ckb, 30 ps edges behind 50 ohm
vck cks 0 pulse(0 {vdd} {tstart} 30p 30p {tck/2-30p} {tck})
vckb ckbs 0 pulse({vdd} 0 {tstart} 30p 30p {tck/2-30p} {tck})
rck cks ck 50
rckb ckbs ckb 50

* div_rst released a quarter period after a ck rising edge, rst in the low phase of ck
* Releasing div_rst three quarters of a period after the edge made the divide by 4 miss its first edge at
* ss_cold, so the tree started two ck periods late against the fixed word launches.
vdivrst drs 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
rdivrst drs div_rst 200
vrst rsts 0 pwl(0 {vdd} {trst} {vdd} {trst+50p} 0)
rrst rsts rst 200

* PRBS7 words launched half a ckpar period after ckpar rises, and the bits they carry
.include tests/cases/streams/words.spice
.include tests/cases/streams/sent.spice

* clocks, tree and latch bank
xdiv ck ckb div_rst cko ckbo ck750 ck750b ck375 ck375b ck187 ck187b ckpar vddc 0 clkdiv
xwl_div cko ckbo ck750 ck750b ck375 ck375b ck187 ck187b ckpar 0 wl_clkdiv
xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck750 ck750b ck375 ck375b ck187 ck187b rst e o vddt 0 ser16
xbank e o cko ckbo rst short_mode pre preb main mainb post postb post2 post2b vddb 0 ffe_streams

* predriver loads
xload1 pre vddl 0 stream_load
xload2 preb vddl 0 stream_load
xload3 main vddl 0 stream_load
xload4 mainb vddl 0 stream_load
xload5 post vddl 0 stream_load
xload6 postb vddl 0 stream_load
xload7 post2 vddl 0 stream_load
xload8 post2b vddl 0 stream_load

.control
save v(ck) v(cko) v(vddb) v(e) v(o) i(vddb)
save v(pre) v(preb) v(main) v(mainb) v(post) v(postb) v(post2) v(post2b)
save v(xbank.em) v(xbank.os) v(xbank.ol) v(xbank.es) v(xbank.el) v(xbank.oh) v(xbank.elh) v(xbank.ohl)

* simulate until the last post2 bit has left
echo "$bench: transient through the compared bits"
let tstop = tstart + 95*tck
tran 5p $&tstop 0 20p

* resample on the 5 ps step
echo "$bench: resampling"
linearize
let per = tck
let ui = per/2
let vsup = v(vddb)[0]
let vhalf = vsup/2
let count = length(time)
let last = count - 1
let before = count - 2
let step = time[1] - time[0]
let t0 = time[0,$&before]
let warm = t0 gt (trst + 2*tck)

* locate the bank clock
let tfind = tstart + 4.9*tck
meas tran ck_rise when v(cko)=$&vhalf rise=1 td=$&tfind > /dev/null
meas tran ck_fall when v(cko)=$&vhalf fall=1 td=$&ck_rise > /dev/null
let high_center = (ck_rise + ck_fall)/2
let high_half = (ck_fall - ck_rise)/2
let low_center = high_center + per/2
let low_half = per/2 - high_half

* delay D from the bench ck edge to e and o
meas tran ck_in when v(ck)=$&vhalf rise=1 td=$&tfind > /dev/null
let d_max = 0
let d_min = per
foreach signal e o
  let x = v($signal)
  let x0 = x[0,$&before]
  let x1 = x[1,$&last]
  let hit = warm*abs((x1 gt vhalf) - (x0 gt vhalf))
  let crossing = t0 + step*(vhalf - x0)/(x1 - x0 + 1 - hit)
  let offset = crossing - ck_in
  let offset = offset - per*floor(offset/per)
  let latest = vecmax(hit*offset)
  let earliest = vecmin(hit*offset + (1 - hit)*per)
  if latest gt d_max
    let d_max = latest
  end
  if earliest lt d_min
    let d_min = earliest
  end
end
let d_max_ps = d_max*1e12
let d_min_ps = d_min*1e12

* check e and o against the capturing cko rising edge
echo "$bench: tree to bank timing"
let setup_bank = per
let hold_bank = per
foreach signal e o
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
* hi inputs may only move while cko is low, lo inputs while cko is high
echo "$bench: bank to mux timing"
let setup_mux = per
let hold_mux = per
foreach signal xbank.em xbank.ol xbank.el xbank.ohl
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
foreach signal xbank.os xbank.es xbank.oh xbank.elh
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
let setup_post2 = per
foreach signal xbank.ohl
  let x = v($signal)
  let x0 = x[0,$&before]
  let x1 = x[1,$&last]
  let hit = warm*abs((x1 gt vhalf) - (x0 gt vhalf))
  let crossing = t0 + step*(vhalf - x0)/(x1 - x0 + 1 - hit)
  let offset = crossing - low_center
  let offset = offset - per*floor(offset/per + 0.5)
  let setup_post2 = min(setup_post2, vecmin(hit*(low_half - offset) + 1 - hit))
end
foreach signal xbank.elh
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

* measure each stream's delay from cko
echo "$bench: stream alignment"
compose delays values 0 0 0 0
let index = first
foreach stream $streams
  let x = v($stream)
  let x0 = x[0,$&before]
  let x1 = x[1,$&last]
  let hit = warm*abs((x1 gt vhalf) - (x0 gt vhalf))
  let crossing = t0 + step*(vhalf - x0)/(x1 - x0 + 1 - hit)
  let offset = crossing - ck_rise
  let offset = offset - ui*floor(offset/ui)
  let delays[index] = mean(hit*offset)/mean(hit)
  let index = index + 1
end
let final = index - 1
let used = delays[$&first,$&final]
let skew_ps = (vecmax(used) - vecmin(used))*1e12

* compare pre, main, post and post2 with the sent bits shifted -1, 0, +1 and +2 UI, as far as they run
* main is also compared one bit off, which must give many errors, to show that the check can fail
* Bit n leaves main in the half period that starts 45 + n UI after the first cko rising edge.
echo "$bench: bit check"
set complements = ( preb mainb postb post2b )
compose errors values 0 0 0 0
let errors_main_off_by_one = 0
let bits_compared = 127
let index = first
foreach stream $streams
  let number = index + 1
  let x = v($stream)
  let xb = v($complements[$&number])
  let n = 0
  while n lt bits_compared
    let sample = floor((ck_rise + (n + 44.5 + index)*ui + delays[index] - time[0])/step + 0.5)
    let want = sent[n]
    if index eq 1
      let errors_main_off_by_one = errors_main_off_by_one + ((x[sample] gt vhalf) ne sent[n + 1])
    end
    if (x[sample] gt vhalf) ne want
      let errors[index] = errors[index] + 1
    else
      if (xb[sample] gt vhalf) eq want
        let errors[index] = errors[index] + 1
      end
    end
    let n = n + 1
  end
  let index = index + 1
end

* measure bank power over the compared bits
let tfrom = ck_rise + 44*ui
let tto = tfrom + 126*ui
meas tran ibank avg i(vddb) from=$&tfrom to=$&tto > /dev/null
let power_bank_mw = -ibank*vsup*1e3
.endc
