* Driver cell predriver
.subckt predrv dpre dpreb dmain dmainb dpost dpostb selpre selmain selpost sign sense gp gn cen vdd vss scale=1

* Gate load against a unit cell
* Each switch gate takes 18.9 fF per unit, the gate charge of the 20 um low-threshold switch
* from 0 to 1.8 V with its source at 0.6 V and drain at 1.3 V (tt, within 4 % at ss and ff).
* The 8 fF of wire does not scale with the cell, so the chain follows this load and not scale.
.param load = {(8 + 18.9*scale) / 26.9}
.param wn2 = {max(2.2*load, 0.42)}
.param wp2 = {max(2.0*load, 0.42)}
.param wn3 = {max(2.7*load, 0.42)}
.param wp3 = {max(12.4*load, 0.42)}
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

* Enable the cell on any tap or sense, minimum devices
xno_tap_pa no_tap_p1 selpre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_tap_pb no_tap_p2 selmain no_tap_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_tap_pc no_tap selpost no_tap_p2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_tap_na no_tap selpre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_tap_nb no_tap selmain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno_tap_nc no_tap selpost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive_pa active_p1 no_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive_pb active sense active_p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive_na active no_tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactive_nb active sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcen_na cen no_tap cen_n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcen_nb cen_n1 sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcen_pa cen no_tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcen_pb cen sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Select the stream for gn
* Minimum gates hold the load on the idle pins of the twelve cells near 1 fF each.
xgn_dpreb_n gn_mux pre_true dpreb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_dpreb_p gn_mux pre_true_b dpreb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_dpre_n gn_mux pre_swap dpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_dpre_p gn_mux pre_swap_b dpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_dmainb_n gn_mux main_true dmainb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_dmainb_p gn_mux main_true_b dmainb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_dmain_n gn_mux main_swap dmain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_dmain_p gn_mux main_swap_b dmain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_dpostb_n gn_mux post_true dpostb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_dpostb_p gn_mux post_true_b dpostb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_dpost_n gn_mux post_swap dpost vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn_dpost_p gn_mux post_swap_b dpost vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Select the stream for gp, minimum gates
xgp_dpre_n gp_mux pre_true dpre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_dpre_p gp_mux pre_true_b dpre vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_dpreb_n gp_mux pre_swap dpreb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_dpreb_p gp_mux pre_swap_b dpreb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_dmain_n gp_mux main_true dmain vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_dmain_p gp_mux main_true_b dmain vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_dmainb_n gp_mux main_swap dmainb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_dmainb_p gp_mux main_swap_b dmainb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_dpost_n gp_mux post_true dpost vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_dpost_p gp_mux post_true_b dpost vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_dpostb_n gp_mux post_swap dpostb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp_dpostb_p gp_mux post_swap_b dpostb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold both gates low when no tap is selected or sense is set
* The chain inputs would float with every pass gate off, so they are pulled high.
xpark_gn gn_mux active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_gp gp_mux active vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drive gn
* The first stage is fixed so the stream pin load is the same at every scale. Its threshold sits
* low because the pass gates pull up more slowly than they pull down.
xgn_first_n gn_first gn_mux vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn_first_p gn_first gn_mux vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Gate-only trim tops the second stage up to its unit size, so the first stage sees the
* same load and adds the same delay at every scale.
xgn_trim_n vss gn_first vss vss sky130_fd_pr__nfet_01v8 w={wtrimn} l=0.15 ad={0.29*wtrimn} as={0.29*wtrimn} pd={2*(wtrimn+0.29)} ps={2*(wtrimn+0.29)}
xgn_trim_p vdd gn_first vdd vdd sky130_fd_pr__pfet_01v8 w={wtrimp} l=0.15 ad={0.29*wtrimp} as={0.29*wtrimp} pd={2*(wtrimp+0.29)} ps={2*(wtrimp+0.29)}
* Second stage at fan-out 3.6 into the last, with a strong pull-down so the last stage turns on early
xgn_second_n gn_second gn_first vss vss sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xgn_second_p gn_second gn_first vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
* The last stage pulls up with 12.4 um per unit (27 fF in about 27 ps, 20-80 %) and down with only
* 2.7 um (about 42 ps), so gn rises fast and falls late and the pair crosses near 0.87 of vdd
* with both switches on.
xgn_last_n gn gn_second vss vss sky130_fd_pr__nfet_01v8 w={wn3} l=0.15 ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
xgn_last_p gn gn_second vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l=0.15 ad={0.29*wp3} as={0.29*wp3} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)}

* Drive gp
xgp_first_n gp_first gp_mux vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp_first_p gp_first gp_mux vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp_trim_n vss gp_first vss vss sky130_fd_pr__nfet_01v8 w={wtrimn} l=0.15 ad={0.29*wtrimn} as={0.29*wtrimn} pd={2*(wtrimn+0.29)} ps={2*(wtrimn+0.29)}
xgp_trim_p vdd gp_first vdd vdd sky130_fd_pr__pfet_01v8 w={wtrimp} l=0.15 ad={0.29*wtrimp} as={0.29*wtrimp} pd={2*(wtrimp+0.29)} ps={2*(wtrimp+0.29)}
xgp_second_n gp_second gp_first vss vss sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)}
xgp_second_p gp_second gp_first vdd vdd sky130_fd_pr__pfet_01v8 w={wp2} l=0.15 ad={0.29*wp2} as={0.29*wp2} pd={2*(wp2+0.29)} ps={2*(wp2+0.29)}
xgp_last_n gp gp_second vss vss sky130_fd_pr__nfet_01v8 w={wn3} l=0.15 ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)}
xgp_last_p gp gp_second vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l=0.15 ad={0.29*wp3} as={0.29*wp3} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)}
.ends predrv
