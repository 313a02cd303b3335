* Driver cell predriver
.subckt predrv dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b selpre selmain selpost selpost2 sign sense gp gn cen vdd vss scale=1

* Gate load against a unit cell
* Each switch gate takes 18.9 fF per unit, the gate charge of the 20 um low-threshold switch
* from 0 to 1.8 V with its source at 0.6 V and drain at 1.3 V (tt, within 4 % at ss and ff).
* The 8 fF of wire does not scale with the cell, so the chain follows this load and not scale.
* The small cells still ran late at the gates, the rising edge more than the falling one, so
* the last pull-up is sized as if 6 fF more were fixed and the last pull-down 2.5 fF more.
* That holds the 24 gate edges within 2.1 ps at tt and 5.9 ps at ss (l3_gate_skew), whatever the tap.
.param loadr = {(14 + 18.9*scale) / 32.9}
.param loadf = {(10.5 + 18.9*scale) / 29.4}
.param load2 = {(12.4*loadr + 2.7*loadf) / 15.1}
.param wn2 = {max(2.2*load2, 0.42)}
.param wp2 = {max(2.0*load2, 0.42)}
.param wn3 = {max(2.7*loadf, 0.42)}
.param wp3 = {max(12.4*loadr, 0.42)}
.param wtrimn = {2.62 - wn2}
.param wtrimp = {2.42 - wp2}

* Decode tap and sign, minimum devices since every input is static
xsense_b_n sense_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense_b_p sense_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsign_b_n sign_b sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsign_b_p sign_b sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Enable pre tap, straight and swapped
xpre_true_b_na pre_true_b selpre pre_true_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_true_b_nb pre_true_n1 sense_b pre_true_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_true_b_nc pre_true_n2 sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_true_b_pa pre_true_b selpre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_true_b_pb pre_true_b sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_true_b_pc pre_true_b sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_true_n pre_true pre_true_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_true_p pre_true pre_true_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_swap_b_na pre_swap_b selpre pre_swap_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_swap_b_nb pre_swap_n1 sense_b pre_swap_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_swap_b_nc pre_swap_n2 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_swap_b_pa pre_swap_b selpre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_swap_b_pb pre_swap_b sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_swap_b_pc pre_swap_b sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_swap_n pre_swap pre_swap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre_swap_p pre_swap pre_swap_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Enable main tap, straight and swapped
xmain_true_b_na main_true_b selmain main_true_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_true_b_nb main_true_n1 sense_b main_true_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_true_b_nc main_true_n2 sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_true_b_pa main_true_b selmain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_true_b_pb main_true_b sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_true_b_pc main_true_b sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_true_n main_true main_true_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_true_p main_true main_true_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_swap_b_na main_swap_b selmain main_swap_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_swap_b_nb main_swap_n1 sense_b main_swap_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_swap_b_nc main_swap_n2 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_swap_b_pa main_swap_b selmain vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_swap_b_pb main_swap_b sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_swap_b_pc main_swap_b sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_swap_n main_swap main_swap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain_swap_p main_swap main_swap_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Enable post tap, straight and swapped
xpost_true_b_na post_true_b selpost post_true_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost_true_b_nb post_true_n1 sense_b post_true_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost_true_b_nc post_true_n2 sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost_true_b_pa post_true_b selpost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost_true_b_pb post_true_b sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost_true_b_pc post_true_b sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost_true_n post_true post_true_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost_true_p post_true post_true_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost_swap_b_na post_swap_b selpost post_swap_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost_swap_b_nb post_swap_n1 sense_b post_swap_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost_swap_b_nc post_swap_n2 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost_swap_b_pa post_swap_b selpost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost_swap_b_pb post_swap_b sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost_swap_b_pc post_swap_b sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost_swap_n post_swap post_swap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost_swap_p post_swap post_swap_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Enable post2 tap, straight and swapped
xpost2_true_b_na post2_true_b selpost2 post2_true_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost2_true_b_nb post2_true_n1 sense_b post2_true_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost2_true_b_nc post2_true_n2 sign_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost2_true_b_pa post2_true_b selpost2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost2_true_b_pb post2_true_b sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost2_true_b_pc post2_true_b sign_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost2_true_n post2_true post2_true_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost2_true_p post2_true post2_true_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost2_swap_b_na post2_swap_b selpost2 post2_swap_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost2_swap_b_nb post2_swap_n1 sense_b post2_swap_n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost2_swap_b_nc post2_swap_n2 sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost2_swap_b_pa post2_swap_b selpost2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost2_swap_b_pb post2_swap_b sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost2_swap_b_pc post2_swap_b sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost2_swap_n post2_swap post2_swap_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpost2_swap_p post2_swap post2_swap_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Enable the cell on any tap or sense, minimum devices
xno_tap_pa no_tap_p1 selpre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_tap_pb no_tap_p2 selmain no_tap_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_tap_pc no_tap_p3 selpost no_tap_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_tap_pd no_tap selpost2 no_tap_p3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_tap_na no_tap selpre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_tap_nb no_tap selmain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_tap_nc no_tap selpost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_tap_nd no_tap selpost2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive_pa active_p1 no_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive_pb active sense active_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive_na active no_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive_nb active sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcen_na cen no_tap cen_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcen_nb cen_n1 sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcen_pa cen no_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcen_pb cen sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Buffer every stream pin
* Each pin sees one inverter gate in every cell whatever its tap, so the load on a stream
* does not depend on the preset. The inverters run in cells that are off as well.
* At 0.8/1.6 um a pin takes 3.0 fF, so a stream carries about 66 fF with its wire. The post2
* pass gates on each mux node raised the pattern jitter at ss from 3.0 to 4.8 ps behind 0.6/1.2 um
* inverters, and 0.8/1.6 um brings it to 2.6 ps. Minimum inverters gave 16 ps more delay and twice
* the pattern jitter through the pass gates.
xin_pre_n ypre dpre vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xin_pre_p ypre dpre vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xin_preb_n ypreb dpreb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xin_preb_p ypreb dpreb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xin_main_n ymain dmain vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xin_main_p ymain dmain vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xin_mainb_n ymainb dmainb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xin_mainb_p ymainb dmainb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xin_post_n ypost dpost vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xin_post_p ypost dpost vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xin_postb_n ypostb dpostb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xin_postb_p ypostb dpostb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xin_post2_n ypost2 dpost2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xin_post2_p ypost2 dpost2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
xin_post2b_n ypost2b dpost2b vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xin_post2b_p ypost2b dpost2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* Select the stream for gn
* The buffers invert, so each pass gate takes the buffer of the other pin of the pair.
xgn_ypre_n gn_mux pre_true ypre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_ypre_p gn_mux pre_true_b ypre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_ypreb_n gn_mux pre_swap ypreb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_ypreb_p gn_mux pre_swap_b ypreb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_ymain_n gn_mux main_true ymain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_ymain_p gn_mux main_true_b ymain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_ymainb_n gn_mux main_swap ymainb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_ymainb_p gn_mux main_swap_b ymainb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_ypost_n gn_mux post_true ypost vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_ypost_p gn_mux post_true_b ypost vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_ypostb_n gn_mux post_swap ypostb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_ypostb_p gn_mux post_swap_b ypostb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_ypost2_n gn_mux post2_true ypost2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_ypost2_p gn_mux post2_true_b ypost2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_ypost2b_n gn_mux post2_swap ypost2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_ypost2b_p gn_mux post2_swap_b ypost2b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Select the stream for gp, minimum gates
xgp_ypreb_n gp_mux pre_true ypreb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_ypreb_p gp_mux pre_true_b ypreb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_ypre_n gp_mux pre_swap ypre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_ypre_p gp_mux pre_swap_b ypre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_ymainb_n gp_mux main_true ymainb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_ymainb_p gp_mux main_true_b ymainb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_ymain_n gp_mux main_swap ymain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_ymain_p gp_mux main_swap_b ymain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_ypostb_n gp_mux post_true ypostb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_ypostb_p gp_mux post_true_b ypostb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_ypost_n gp_mux post_swap ypost vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_ypost_p gp_mux post_swap_b ypost vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_ypost2b_n gp_mux post2_true ypost2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_ypost2b_p gp_mux post2_true_b ypost2b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_ypost2_n gp_mux post2_swap ypost2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_ypost2_p gp_mux post2_swap_b ypost2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold both gates low when no tap is selected or sense is set
* The chain inputs would float with every pass gate off, so they are pulled high.
xpark_gn gn_mux active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_gp gp_mux active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drive gn
* The first stage is fixed so the buffers see the same load at every scale. Its threshold sits
* near mid-rail, because a low one let the slow tail of the mux node set the delay (7.7 ps of
* pattern jitter at ss against 2.9 ps, with three taps).
xgn_first_n gn_first gn_mux vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xgn_first_p gn_first gn_mux vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* Gate-only trim tops the second stage up to its unit size, so the first stage sees the
* same load and adds the same delay at every scale.
xgn_trim_n vss gn_first vss vss sky130_fd_pr__nfet_01v8 w={wtrimn} l=0.15 ad={0.29*wtrimn} as={0.29*wtrimn} pd={2*(wtrimn+0.29)} ps={2*(wtrimn+0.29)}
xgn_trim_p vdd gn_first vdd vdd sky130_fd_pr__pfet_01v8 w={wtrimp} l=0.15 ad={0.29*wtrimp} as={0.29*wtrimp} pd={2*(wtrimp+0.29)} ps={2*(wtrimp+0.29)}
* Second stage at fan-out 3.6 into the last, with a strong pull-down so the last stage turns on early
xgn_second_n gn_second gn_first vss vss sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xgn_second_p gn_second gn_first vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
* The last stage pulls up with 12.4 um per unit (27 fF in about 27 ps, 20-80 %) and down with only
* 2.7 um (about 42 ps), so gn rises fast and falls late and the pair crosses near 0.99 of vdd
* with both switches on.
xgn_last_n gn gn_second vss vss sky130_fd_pr__nfet_01v8 w={wn3} l=0.15 ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
xgn_last_p gn gn_second vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l=0.15 ad={0.29*wp3} as={0.29*wp3} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)}

* Drive gp
xgp_first_n gp_first gp_mux vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xgp_first_p gp_first gp_mux vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xgp_trim_n vss gp_first vss vss sky130_fd_pr__nfet_01v8 w={wtrimn} l=0.15 ad={0.29*wtrimn} as={0.29*wtrimn} pd={2*(wtrimn+0.29)} ps={2*(wtrimn+0.29)}
xgp_trim_p vdd gp_first vdd vdd sky130_fd_pr__pfet_01v8 w={wtrimp} l=0.15 ad={0.29*wtrimp} as={0.29*wtrimp} pd={2*(wtrimp+0.29)} ps={2*(wtrimp+0.29)}
xgp_second_n gp_second gp_first vss vss sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xgp_second_p gp_second gp_first vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
xgp_last_n gp gp_second vss vss sky130_fd_pr__nfet_01v8 w={wn3} l=0.15 ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
xgp_last_p gp gp_second vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l=0.15 ad={0.29*wp3} as={0.29*wp3} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)}
.ends predrv
