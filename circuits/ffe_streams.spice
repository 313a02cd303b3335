* FFE stream latch bank
.subckt ffe_streams e o ck ckb rst short_mode pre preb main mainb post postb post2 post2b vdd vss

* capture e and o on the same ck rising edge
xem e ckb ck rst em vdd vss hr_latch
xes em ck ckb rst es vdd vss hr_latch
xom o ckb ck rst om vdd vss hr_latch
xos om ck ckb rst os vdd vss hr_latch

* retime for main and post
xol os ckb ck rst ol vdd vss hr_latch
xel es ckb ck rst el vdd vss hr_latch
xoh ol ck ckb rst oh vdd vss hr_latch

* delay the post inputs by half a period for post2
* hr_latch has no enable, so these two run on a gated copy of ck and ckb, built like the mux clock gate.
* They stop in short-route mode, and the one gate delay leaves their outputs settled 165 ps before the
* post2 select edge at ss (r3_streams).
xgate ck ckb short_mode ckh ckhb ckl cklb vdd vss ck_gate
xelh el ckh ckhb rst elh vdd vss hr_latch
xohl oh ckl cklb rst ohl vdd vss hr_latch
xwl_gate ckh ckhb ckl cklb vss wl_ck_gate

* latch output wiring
xwl_em em vss wl_hr_latch
xwl_es es vss wl_hr_latch
xwl_om om vss wl_hr_latch
xwl_os os vss wl_hr_latch
xwl_ol ol vss wl_hr_latch
xwl_el el vss wl_hr_latch
xwl_oh oh vss wl_hr_latch
xwl_elh elh vss wl_hr_latch
xwl_ohl ohl vss wl_hr_latch

* final muxes
* pre and post2 are gated in short-route mode, while main and post keep the latches they share with pre
xpre em os ck ckb short_mode pre preb vdd vss mux2_fr
xmain ol es ck ckb vss main mainb vdd vss mux2_fr
xpost el oh ck ckb vss post postb vdd vss mux2_fr
xpost2 ohl elh ck ckb short_mode post2 post2b vdd vss mux2_fr

* stream wiring to the predrivers
xwl_pre pre preb vss wl_mux2_fr
xwl_main main mainb vss wl_mux2_fr
xwl_post post postb vss wl_mux2_fr
xwl_post2 post2 post2b vss wl_mux2_fr
.ends ffe_streams
