* Tree to latch bank handoff, long-route mode

* long-route mode
vmode modes 0 0
rmode modes short_mode 1k

.control
set bench = r3_streams
set streams = ( pre main post post2 )
set even_odd = ( main mainb )
let first = 0
.endc

.include benches/streams.inc

.control
* print figures
let errors_pre = errors[0]
let errors_main = errors[1]
let errors_post = errors[2]
let errors_post2 = errors[3]
print errors_pre errors_main errors_post errors_post2 bits_compared
print setup_slack_bank_ps hold_slack_bank_ps setup_slack_mux_ps hold_slack_mux_ps setup_slack_post2_ps
print errors_main_off_by_one d_max_ps d_min_ps skew_ps power_bank_mw
.endc

.include benches/even_odd.inc
.include benches/cpu.inc

.end
