* Driver bias
.subckt bias iref en vbn vbc vdd vss

* enable
xeinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xeinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoffc vbc enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffi iref enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpass vbn en iref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source diode under its cascode, 1/18 of a unit at equal density
xdiode xa vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xdcas iref vbc xa vss sky130_fd_pr__nfet_01v8 w=3.333 l=0.15 ad=0.9666 as=0.9666 pd=7.246 ps=7.246

* copy for the cascode branch
* This copy has no cascode on purpose, so it conducts while vbc is still low at start-up.
xcopy pg vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xpdiode pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xpmirror vbc pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* cascode diode over triode device
* The 2.4 um triode device holds every source 50 to 80 mV above VDSsat at tt and ss.
xcdiode vbc vbc xb vss sky130_fd_pr__nfet_01v8 w=3.333 l=0.15 ad=0.9666 as=0.9666 pd=7.246 ps=7.246
xtriode xb vbc vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38

* decoupling, 1.8 pF on vbc
* vbn has no capacitor of its own because 16 pF of source gates hang on it.
xdecc0 vbc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bias
