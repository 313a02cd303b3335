* Trim comparator
.subckt trim_comp sns ref cmp_ck trim_en cmp_out cmp_done vdd vss

* load the unit and the reference
* Two 600 ohm devices in parallel a side. The kit's res_high_po model draws the body with
* body_pelgrom = 0.03552 over sqrt(w*l) (0.49 % here) and the 59 ohm head with head_pelgrom = 0.0761
* over sqrt((w+0.525)*num_con_row) (0.79 %, 15 contact rows). That gives sigma 0.45 % a device,
* 0.31 % a side and 0.44 % for the pair, within the specification's 0.5 %.
xrs0 vdd sns vss sky130_fd_pr__res_high_po w=5.73 l=9.3
xrs1 vdd sns vss sky130_fd_pr__res_high_po w=5.73 l=9.3
xrr0 vdd ref vss sky130_fd_pr__res_high_po w=5.73 l=9.3
xrr1 vdd ref vss sky130_fd_pr__res_high_po w=5.73 l=9.3

* gate the clock with trim_en
xgn1 clkb cmp_ck gn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn2 gn trim_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp1 clkb cmp_ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2 clkb trim_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the tail and four precharge gates, about 25 fF
xcn clk clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xen enb trim_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xep enb trim_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* integrate
* minimum length for a fast start, width for about 1 mA peak
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compare sns with ref
* NMOS inputs suit the 0.92 to 1.39 V the sense nodes span across corners and codes.
* 6 um^2 a device: vth0 mismatch of 3.36 mV.um gives 1.9 mV sigma for the pair. The latch and
* precharge devices add about as much again in quadrature, for near 2.7 mV in all against 4 mV.
xin_s xs sns tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xin_r xr ref tail vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* About 35 fF of gate capacitance a side lengthens the integration. With gm/ID near 4 at the
* start this puts the input noise near 0.5 mV rms, against 1 mV.
xcs vss xs vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcr vss xr vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerate
* 0.3 um channels keep the latch mismatch small against the input pair
xln_s out_s out_r xs vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln_r out_r out_s xr vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp_s out_s out_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp_r out_r out_s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge both sides
* minimum size, reset has half a period
xpo_s out_s clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo_r out_r clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx_s xs clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpx_r xr clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detect a fallen side
* A 2 um pull-down against a 0.42/0.3 pull-up puts the trip point near 0.67 V, below the
* metastable level, because done must not rise while both sides hang at mid-rail.
xds_n fall_s out_s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xds_p fall_s out_s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdr_n fall_r out_r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdr_p fall_r out_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold the decision
* q = nor(fall_s, enb, qb) is set by fall_r and cleared while trim_en is low
xq_n1 q fall_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq_n2 q enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq_n3 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xq_p1 q1 fall_s vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq_p2 q2 enb q1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq_p3 q qb q2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* qb = nor(fall_r, q)
xqb_n1 qb fall_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqb_n2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqb_p1 qb1 fall_r vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xqb_p2 qb q qb1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* drive cmp_out
* a wire and one flip-flop input, about 15 fF
xon cmp_out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop cmp_out qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flag the decision
* minimum NOR, its output seen only by the delay chain
xdn_n1 nodone fall_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn_n2 nodone fall_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn_p1 nd1 fall_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xdn_p2 nodone fall_r nd1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* Two extra long-channel inverters delay done past the latch by about 0.2 ns, because cmp_out
* must have settled when done rises.
xd1n d1 nodone vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1p d1 nodone vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd3n cmp_done d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3p cmp_done d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends trim_comp
