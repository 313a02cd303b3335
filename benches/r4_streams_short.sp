* Tree to latch bank handoff, short-route mode

* short-route mode gates the pre and post2 muxes
vmode modes 0 {vdd}
rmode modes short_mode 1k

.control
set bench = r4_streams_short
set streams = ( main post )
set even_odd = ( main mainb )
let first = 1
.endc

.include benches/streams.inc

.control
* check that pre and post2 stay low and their complements high
let held = v(pre)
let heldb = v(preb)
let pre_not_held = vecmax(warm*(held[0,$&before] gt vhalf)) + vecmax(warm*(heldb[0,$&before] lt vhalf))
let held = v(post2)
let heldb = v(post2b)
let post2_not_held = vecmax(warm*(held[0,$&before] gt vhalf)) + vecmax(warm*(heldb[0,$&before] lt vhalf))

* print figures
let errors_main = errors[1]
let errors_post = errors[2]
print errors_main errors_post pre_not_held post2_not_held bits_compared
print setup_slack_bank_ps hold_slack_bank_ps setup_slack_mux_ps hold_slack_mux_ps
print errors_main_off_by_one d_max_ps d_min_ps skew_ps power_bank_mw
.endc

.include benches/even_odd.inc
.include benches/cpu.inc

.end
