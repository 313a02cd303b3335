* Trim comparator testbench

.include circuits/wire_loads.spice

.param tck=10.667n
.param di=16.7u

* apply the supply
vdd vdd 0 {vdd}
vss vss 0 0

* clock at ckpar/2 with 40 ps edges
vck ck_src 0 pulse(0 {vdd} {tck} 40p 40p {tck/2-40p} {tck})
rck ck_src cmp_ck 200

* enable through a resistor
ven en_src 0 pwl(0 0 2n 0 2.1n {vdd} 70n {vdd} 70.1n 0)
ren en_src trim_en 1k

* sink the unit and reference currents
* A positive step makes the unit carry more than the reference, so cmp_out must be 1.
* Decisions on the rising edges 1 to 6 expect 1, 0, 1, 0, 0, 1.
isns sns 0 pwl(0 0 1n 0 1.5n 2m 5n 2m 5.5n {2m+di/2} 17.33n {2m+di/2} 17.83n {2m-di/2}
+ 28n {2m-di/2} 28.5n {2m+di/2} 38.67n {2m+di/2} 39.17n {2m-di/2}
+ 60n {2m-di/2} 60.5n {2m+di/2} 70n {2m+di/2} 71n 0)
iref ref 0 pwl(0 0 1n 0 1.5n 2m 5n 2m 5.5n {2m-di/2} 17.33n {2m-di/2} 17.83n {2m+di/2}
+ 28n {2m+di/2} 28.5n {2m-di/2} 38.67n {2m-di/2} 39.17n {2m+di/2}
+ 60n {2m+di/2} 60.5n {2m-di/2} 70n {2m-di/2} 71n 0)

* load the sense lines
csns sns 0 30f
cref ref 0 30f

* place the comparator
xdut sns ref cmp_ck trim_en cmp_out cmp_done vdd vss trim_comp

* load the outputs with wires and flip-flop inputs
xwl cmp_out cmp_done vss wl_trim_comp
xff_out cmp_out out_in vdd vss flop_input
xff_done cmp_done done_in vdd vss flop_input

.subckt flop_input a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
.ends flop_input

.control
set num_threads=1

* measure the off state
echo "solving the off state"
op
let ioff = abs(i(vdd)) * 1e9
set ioff_na = $&ioff

* set the step to 5 mV at this corner
echo "measuring the resistors at 2 mA"
tran 5p 5n
meas tran vsns find v(sns) at=4.5n
meas tran vref find v(ref) at=4.5n
let rsense = (v(vdd)[0] - vsns) / 2m
let rref = (v(vdd)[0] - vref) / 2m
let step = 5m / rsense
echo "sense resistor $&rsense ohm, reference $&rref ohm, step $&step A"
alterparam di = $&step
reset

* run six decisions and switch off
echo "running six decisions"
tran 5p 86n

* check the input difference
meas tran vsns find v(sns) at=10n
meas tran vref find v(ref) at=10n
let diff_mv = 1000 * (vref - vsns)
let cm_v = (vref + vsns) / 2

* measure decision times and read cmp_out as done rises
let vhalf = v(vdd)[0] / 2
let period = 10.667e-9
let tdec_max_ns = 0
let sign_errors = 0
let k = 1
foreach expect 1 0 1 0 0 1
  let tedge = period * k
  let tdec = 99e-9
  meas tran tdec trig v(cmp_ck) val=$&vhalf rise=1 td=$&tedge targ v(cmp_done) val=$&vhalf rise=1 td=$&tedge
  let tdone = tedge + period / 2 - 0.3e-9
  meas tran tdone when v(cmp_done)=$&vhalf rise=1 td=$&tedge
  meas tran vout find v(cmp_out) at=$&tdone
  let got = vout gt vhalf
  if got ne $expect
    let sign_errors = sign_errors + 1
  end
  echo "decision $&k expects $expect, got $&got after $&tdec s"
  if tdec gt tdec_max_ns * 1e-9
    let tdec_max_ns = tdec * 1e9
  end
  let k = k + 1
end

* check both outputs low when off
meas tran out_off find v(cmp_out) at=85n
meas tran done_off find v(cmp_done) at=85n
let off_high_outputs = (out_off gt vhalf) + (done_off gt vhalf)

echo "tdec_max_ns = $&tdec_max_ns"
echo "sign_errors = $&sign_errors"
echo "diff_mv = $&diff_mv"
echo "cm_v = $&cm_v"
echo "ioff_na = $ioff_na"
echo "off_high_outputs = $&off_high_outputs"
.endc

.include benches/cpu.inc

.end
