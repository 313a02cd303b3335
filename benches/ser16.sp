* ser16 block bench

* KLU, bypass, reltol 2e-3 and a 20 ps step cap, as in the stream decks
.options klu bypass=1 reltol=2e-3

.include circuits/wire_loads.spice
.include circuits/ser16.spice

* timing, edges of ck counted from the first rising edge after div_rst falls
* ckpar first rises on edge 4, and d is launched 0.2 ns after edge 8, close to half a ckpar period later.
.param tck=666.667p tstart=200p
.param trel={tstart+4.25*tck} trst={tstart+13.25*tck}
.param tpar=0.2n tword={8*tck} tlaunch={tstart+12*tck+tpar}
.csparam tck={tck} tstart={tstart} tlaunch={tlaunch} tword={tword}

* separate supplies for the divider and the tree
vddc vddc 0 {vdd}
vddt vddt 0 {vdd}
vddl vddl 0 {vdd}

* clock pair, 30 ps edges behind 50 ohm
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

* PRBS7 words from truce_pwl
* The words file must start at tlaunch with a period of tword, because the checks below sample d at those times.
.include tests/cases/streams/words.spice

* devices under test
xdiv ck ckb div_rst cko ckbo ck750 ck750b ck375 ck375b ck187 ck187b ckpar vddc 0 clkdiv
xwl_div cko ckbo ck750 ck750b ck375 ck375b ck187 ck187b ckpar 0 wl_clkdiv
xtree d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck750 ck750b ck375 ck375b ck187 ck187b rst e o vddt 0 ser16

* clock pins of seven hr_latch, four mux2_fr and the post2 latch clock gate, about 105 fF a phase
xlck cko nlck vddl 0 gate_load wn=27 wp=55
xlckb ckbo nlckb vddl 0 gate_load wn=27 wp=55
* two hr_latch data inputs on each of e and o, about 10 fF
xle e nle vddl 0 gate_load wn=2.7 wp=5.4
xlo o nlo vddl 0 gate_load wn=2.7 wp=5.4

.subckt gate_load in out vdd vss wn=1 wp=2
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends gate_load

.control
* run through nine words
echo "ser16: transient through nine PRBS7 words"
let tstop = tstart + 92*tck
tran 2p $&tstop 0 20p
let npts = length(time)
let vsup = mean(v(vddt))
let vh = vsup/2
let vhi = 0.9*vsup
let vlo = 0.1*vsup
let twarm = tstart + 14*tck
let tfind = tstart + 4.9*tck
meas tran tedge1 when v(ck)=vh rise=1 td=$&tfind > /dev/null
meas tran tcko1 when v(cko)=vh rise=1 td=$&tfind > /dev/null

* setup and hold at each boundary against its capturing edge
echo "ser16: setup and hold at every tree boundary"
let setup = vector(4)
let hold = vector(4)
foreach stage 0 1 2 3
  if $stage eq 0
    set clk = ck187
    let per = 8*tck
    set sigs = ( d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 )
  end
  if $stage eq 1
    set clk = ck375
    let per = 4*tck
    set sigs = ( xtree.s1_0 xtree.s1_1 xtree.s1_2 xtree.s1_3 xtree.s1_4 xtree.s1_5 xtree.s1_6 xtree.s1_7 )
  end
  if $stage eq 2
    set clk = ck750
    let per = 2*tck
    set sigs = ( xtree.s2_0 xtree.s2_1 xtree.s2_2 xtree.s2_3 )
  end
  if $stage eq 3
    set clk = cko
    let per = tck
    set sigs = ( e o )
  end
  meas tran tclk when v($clk)=vh rise=1 td=$&twarm > /dev/null
  let su = per
  let ho = per
  foreach sig $sigs
    let dig = v($sig) gt vh
    let ncross = mean(abs(dig[1,npts-1] - dig[0,npts-2]))*(npts-1)
    let k = 1
    while k le ncross
      meas tran tx when v($sig)=vh cross=$&k > /dev/null
      if tx gt twarm
        let ph = tx - tclk - floor((tx - tclk)/per)*per
        if ph lt ho
          let ho = ph
        end
        if (per - ph) lt su
          let su = per - ph
        end
      end
      let k = k + 1
    end
  end
  let setup[$stage] = su
  let hold[$stage] = ho
end
let setup_ps = setup*1e12
let hold_ps = hold*1e12

* ck edge to e and o within 10 % of the rail
echo "ser16: delay D from the ck edge to e and o"
let dmax = 0
let dmin = tck
foreach sig e o
  let hi = v($sig) gt vhi
  let nrise = mean((hi[1,npts-1] - hi[0,npts-2]) gt 0)*(npts-1)
  let k = 1
  while k le nrise
    meas tran tx when v($sig)=vhi rise=$&k > /dev/null
    if tx gt twarm
      let dd = tx - tedge1 - floor((tx - tedge1)/tck)*tck
      let dmax = dd gt dmax ? dd : dmax
      let dmin = dd lt dmin ? dd : dmin
    end
    let k = k + 1
  end
  let lo = v($sig) lt vlo
  let nfall = mean((lo[1,npts-1] - lo[0,npts-2]) gt 0)*(npts-1)
  let k = 1
  while k le nfall
    meas tran tx when v($sig)=vlo fall=$&k > /dev/null
    if tx gt twarm
      let dd = tx - tedge1 - floor((tx - tedge1)/tck)*tck
      let dmax = dd gt dmax ? dd : dmax
      let dmin = dd lt dmin ? dd : dmin
    end
    let k = k + 1
  end
end
let d_max_ps = dmax*1e12
let d_min_ps = dmin*1e12

* e and o at the latch bank edges against the sent bits
* d0 of word m reaches the bank on ck edge 23 + 8m, d2 one edge later, and so on.
echo "ser16: comparing e and o with the sent bits"
let errors_e = 0
let errors_o = 0
let bits = 0
let m = 0
while m lt 8
  let tsent = tlaunch + m*tword + tword/2
  let i = 0
  foreach bit d0 d2 d4 d6 d8 d10 d12 d14
    let ts = tcko1 + (22 + 8*m + i)*tck
    meas tran vsent find v($bit) at=$&tsent > /dev/null
    meas tran vgot find v(e) at=$&ts > /dev/null
    let errors_e = errors_e + ((vsent gt vh) ne (vgot gt vh))
    let i = i + 1
  end
  let i = 0
  foreach bit d1 d3 d5 d7 d9 d11 d13 d15
    let ts = tcko1 + (22 + 8*m + i)*tck
    meas tran vsent find v($bit) at=$&tsent > /dev/null
    meas tran vgot find v(o) at=$&ts > /dev/null
    let errors_o = errors_o + ((vsent gt vh) ne (vgot gt vh))
    let i = i + 1
  end
  let bits = bits + 16
  let m = m + 1
end

* mean supply power over the compared words
let tfrom = tlaunch
let tto = tlaunch + 8*tword
meas tran idiv avg i(vddc) from=$&tfrom to=$&tto > /dev/null
meas tran itree avg i(vddt) from=$&tfrom to=$&tto > /dev/null
let power_clkdiv_mw = -idiv*vsup*1e3
let power_tree_mw = -itree*vsup*1e3

* results
echo "bits = $&bits"
echo "errors_e = $&errors_e"
echo "errors_o = $&errors_o"
echo "d_max_ps = $&d_max_ps"
echo "d_min_ps = $&d_min_ps"
let setup_d_ck187_ps = setup_ps[0]
let hold_d_ck187_ps = hold_ps[0]
let setup_s1_ck375_ps = setup_ps[1]
let hold_s1_ck375_ps = hold_ps[1]
let setup_s2_ck750_ps = setup_ps[2]
let hold_s2_ck750_ps = hold_ps[2]
let setup_eo_cko_ps = setup_ps[3]
let hold_eo_cko_ps = hold_ps[3]
echo "setup_d_ck187_ps = $&setup_d_ck187_ps"
echo "hold_d_ck187_ps = $&hold_d_ck187_ps"
echo "setup_s1_ck375_ps = $&setup_s1_ck375_ps"
echo "hold_s1_ck375_ps = $&hold_s1_ck375_ps"
echo "setup_s2_ck750_ps = $&setup_s2_ck750_ps"
echo "hold_s2_ck750_ps = $&hold_s2_ck750_ps"
echo "setup_eo_cko_ps = $&setup_eo_cko_ps"
echo "hold_eo_cko_ps = $&hold_eo_cko_ps"
echo "power_clkdiv_mw = $&power_clkdiv_mw"
echo "power_tree_mw = $&power_tree_mw"
.endc

.include benches/cpu.inc

.end
