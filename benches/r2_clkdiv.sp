* R2 review deck, clkdiv phases after div_rst

* KLU, bypass, reltol 2e-3 and a 5 ps step cap move the duty figures by under 0.05 %
.options klu bypass=1 reltol=2e-3

.include circuits/wire_loads.spice

* timing, div_rst released four times at different ck phases
.param tck=666.667p tstart=200p tcycle={24*tck}
.param trel1={tstart+4.1*tck} trel2={trel1+tcycle+0.2*tck}
.param trel3={trel2+tcycle+0.2*tck} trel4={trel3+tcycle+0.2*tck}
.param tset={20*tck} trst1={trel4+6*tck} trst2={trst1+32*tck}
.csparam tck={tck} trel1={trel1} trel2={trel2} trel3={trel3} trel4={trel4}
.csparam trst1={trst1} trst2={trst2}

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* clock pair, 30 ps edges behind 50 ohm
vck cks 0 pulse(0 {vdd} {tstart} 30p 30p {tck/2-30p} {tck})
vckb ckbs 0 pulse({vdd} 0 {tstart} 30p 30p {tck/2-30p} {tck})
rck cks ck 50
rckb ckbs ckb 50

* div_rst pulses, each released about 0.2 ck period later in phase than the one before
vdivrst drs 0 pwl(0 {vdd}
+ {trel1} {vdd} {trel1+50p} 0 {trel1+tset} 0 {trel1+tset+50p} {vdd}
+ {trel2} {vdd} {trel2+50p} 0 {trel2+tset} 0 {trel2+tset+50p} {vdd}
+ {trel3} {vdd} {trel3+50p} 0 {trel3+tset} 0 {trel3+tset+50p} {vdd}
+ {trel4} {vdd} {trel4+50p} 0)
rdivrst drs div_rst 200

* rst of the tree and latch bank, high across a window after the last release
vrst rsts 0 pwl(0 0 {trst1} 0 {trst1+50p} {vdd} {trst2} {vdd} {trst2+50p} 0)
rrst rsts rst 200
xlrst rst nlrst vddl 0 gate_load wn=0.42 wp=0.84

* device under test
xdiv ck ckb div_rst cko ckbo ck750 ck750b ck375 ck375b ck187 ck187b ckpar vdd 0 clkdiv
xwl_div cko ckbo ck750 ck750b ck375 ck375b ck187 ck187b ckpar 0 wl_clkdiv

* clock pins of seven hr_latch, four mux2_fr and the post2 latch clock gate, about 105 fF a phase
xlck cko nlck vddl 0 gate_load wn=27 wp=55
xlckb ckbo nlckb vddl 0 gate_load wn=27 wp=55
* clock pins of the tree, about 10 fF for each ser_mux2
xl750 ck750 nl750 vddl 0 gate_load wn=5.4 wp=10.8
xl750b ck750b nl750b vddl 0 gate_load wn=5.4 wp=10.8
xl375 ck375 nl375 vddl 0 gate_load wn=10.8 wp=21.6
xl375b ck375b nl375b vddl 0 gate_load wn=10.8 wp=21.6
xl187 ck187 nl187 vddl 0 gate_load wn=21.6 wp=43.2
xl187b ck187b nl187b vddl 0 gate_load wn=21.6 wp=43.2

.subckt gate_load in out vdd vss wn=1 wp=2
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends gate_load

.control
* run through four releases and the rst window
echo "r2_clkdiv: transient through four div_rst releases"
let tstop = trst2 + 10*tck
tran 2p $&tstop 0 5p
let npts = length(time)
let vsup = mean(v(vdd))
let vh = vsup/2

* first ckpar rise after each release, counted in ck rising edges
echo "r2_clkdiv: first ckpar edge after each release"
let index = vector(4)
let delay = vector(4)
let r = 0
foreach trel $&trel1 $&trel2 $&trel3 $&trel4
  meas tran tedge when v(ck)=vh rise=1 td=$trel > /dev/null
  meas tran tpar when v(ckpar)=vh rise=1 td=$trel > /dev/null
  let n = floor((tpar - tedge)/tck) + 1
  let index[r] = n
  let delay[r] = tpar - tedge - (n - 1)*tck
  let r = r + 1
end
let ckpar_first_edge_index = index[0]
let phase_spread_edges = vecmax(index) - vecmin(index)
let ckpar_delay_ps = delay[0]*1e12
let ckpar_delay_spread_ps = (vecmax(delay) - vecmin(delay))*1e12

* ckpar edges while rst is high
echo "r2_clkdiv: counting ckpar edges while rst is high"
let par = v(ckpar) gt vh
let inwin = (time gt trst1) * (time lt trst2)
let rises = ((par[1,npts-1] - par[0,npts-2]) gt 0) * inwin[1,npts-1]
let ckpar_edges_during_rst = mean(rises)*(npts-1)
let rst_window_ps = (trst2 - trst1)*1e12

* duty cycles in steady state after the last release
echo "r2_clkdiv: duty cycles"
let tsteady = trel4 + 24*tck
meas tran tr1 when v(cko)=vh rise=1 td=$&tsteady > /dev/null
meas tran tf1 when v(cko)=vh fall=1 td=$&tr1 > /dev/null
meas tran tr2 when v(cko)=vh rise=1 td=$&tf1 > /dev/null
let cko_duty_pct = 100*(tf1 - tr1)/(tr2 - tr1)
meas tran tbf1 when v(ckbo)=vh fall=1 td=$&tsteady > /dev/null
meas tran tbr1 when v(ckbo)=vh rise=1 td=$&tbf1 > /dev/null
meas tran tbf2 when v(ckbo)=vh fall=1 td=$&tbr1 > /dev/null
let ckbo_duty_pct = 100*(tbf2 - tbr1)/(tbf2 - tbf1)
let cko_ckbo_skew_ps = (tbf1 - tr1)*1e12
meas tran tckr when v(ck)=vh rise=1 td=$&tsteady > /dev/null
meas tran tckor when v(cko)=vh rise=1 td=$&tckr > /dev/null
let cko_delay_ps = (tckor - tckr)*1e12
meas tran tpr1 when v(ckpar)=vh rise=1 td=$&tsteady > /dev/null
meas tran tpf1 when v(ckpar)=vh fall=1 td=$&tpr1 > /dev/null
meas tran tpr2 when v(ckpar)=vh rise=1 td=$&tpf1 > /dev/null
let ckpar_duty_pct = 100*(tpf1 - tpr1)/(tpr2 - tpr1)
meas tran t7r when v(ck750)=vh rise=1 td=$&tsteady > /dev/null
meas tran t7f when v(ck750)=vh fall=1 td=$&t7r > /dev/null
meas tran t7r2 when v(ck750)=vh rise=1 td=$&t7f > /dev/null
let ck750_duty_pct = 100*(t7f - t7r)/(t7r2 - t7r)

* results
let n0 = index[0]
let n1 = index[1]
let n2 = index[2]
let n3 = index[3]
echo "ckpar_first_edge_index = $&ckpar_first_edge_index"
echo "ckpar_first_edge_index_release2 = $&n1"
echo "ckpar_first_edge_index_release3 = $&n2"
echo "ckpar_first_edge_index_release4 = $&n3"
echo "phase_spread_edges = $&phase_spread_edges"
echo "ckpar_delay_ps = $&ckpar_delay_ps"
echo "ckpar_delay_spread_ps = $&ckpar_delay_spread_ps"
echo "ckpar_edges_during_rst = $&ckpar_edges_during_rst"
echo "rst_window_ps = $&rst_window_ps"
echo "ckpar_duty_pct = $&ckpar_duty_pct"
echo "ck750_duty_pct = $&ck750_duty_pct"
echo "cko_duty_pct = $&cko_duty_pct"
echo "ckbo_duty_pct = $&ckbo_duty_pct"
echo "cko_ckbo_skew_ps = $&cko_ckbo_skew_ps"
echo "cko_delay_ps = $&cko_delay_ps"
.endc

.include benches/cpu.inc

.end
