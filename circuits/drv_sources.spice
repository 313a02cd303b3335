* Driver current sources
.subckt drv_sources vbn src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref ref_offset0 ref_offset1
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim0_7 trim0_8 trim0_9 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 trim1_7 trim1_8 trim1_9 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim2_7 trim2_8 trim2_9 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 trim3_7 trim3_8 trim3_9 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim4_6 trim4_7 trim4_8 trim4_9 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim5_6 trim5_7 trim5_8 trim5_9 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim6_6 trim6_7 trim6_8 trim6_9
+ vdd vss

* Unit sources are 90 fingers of 4 um at L = 0.5 um, 1.8 mA at gm/ID 11 (tt).
* The kit gives nfet_01v8 an A_VT of 3.36 mV.um, so sigma(I)/I = 11 * 3.36 mV / sqrt(180 um2) = 0.28 %.
* Each leg is two of the same fingers (40 uA). Its 4 um enable switch drops about 5 mV.
* Fingers of 2 um fall on a model bin edge where small devices carry 15 % less per finger, so keep 4 um.

* unit 0 and its legs
xunit0 src0 vbn vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=90 ad=52.2 as=53.36 pd=386.1 ps=394.7
xleg0_0 leg0_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw0_0 src0 trim0_0 leg0_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg0_1 leg0_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw0_1 src0 trim0_1 leg0_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg0_2 leg0_2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw0_2 src0 trim0_2 leg0_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg0_3 leg0_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw0_3 src0 trim0_3 leg0_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg0_4 leg0_4 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw0_4 src0 trim0_4 leg0_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg0_5 leg0_5 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw0_5 src0 trim0_5 leg0_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg0_6 leg0_6 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw0_6 src0 trim0_6 leg0_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg0_7 leg0_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw0_7 src0 trim0_7 leg0_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg0_8 leg0_8 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw0_8 src0 trim0_8 leg0_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg0_9 leg0_9 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw0_9 src0 trim0_9 leg0_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unit 1 and its legs
xunit1 src1 vbn vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=90 ad=52.2 as=53.36 pd=386.1 ps=394.7
xleg1_0 leg1_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw1_0 src1 trim1_0 leg1_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg1_1 leg1_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw1_1 src1 trim1_1 leg1_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg1_2 leg1_2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw1_2 src1 trim1_2 leg1_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg1_3 leg1_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw1_3 src1 trim1_3 leg1_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg1_4 leg1_4 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw1_4 src1 trim1_4 leg1_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg1_5 leg1_5 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw1_5 src1 trim1_5 leg1_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg1_6 leg1_6 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw1_6 src1 trim1_6 leg1_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg1_7 leg1_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw1_7 src1 trim1_7 leg1_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg1_8 leg1_8 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw1_8 src1 trim1_8 leg1_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg1_9 leg1_9 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw1_9 src1 trim1_9 leg1_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unit 2 and its legs
xunit2 src2 vbn vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=90 ad=52.2 as=53.36 pd=386.1 ps=394.7
xleg2_0 leg2_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw2_0 src2 trim2_0 leg2_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg2_1 leg2_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw2_1 src2 trim2_1 leg2_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg2_2 leg2_2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw2_2 src2 trim2_2 leg2_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg2_3 leg2_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw2_3 src2 trim2_3 leg2_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg2_4 leg2_4 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw2_4 src2 trim2_4 leg2_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg2_5 leg2_5 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw2_5 src2 trim2_5 leg2_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg2_6 leg2_6 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw2_6 src2 trim2_6 leg2_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg2_7 leg2_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw2_7 src2 trim2_7 leg2_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg2_8 leg2_8 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw2_8 src2 trim2_8 leg2_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg2_9 leg2_9 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw2_9 src2 trim2_9 leg2_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unit 3 and its legs
xunit3 src3 vbn vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=90 ad=52.2 as=53.36 pd=386.1 ps=394.7
xleg3_0 leg3_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw3_0 src3 trim3_0 leg3_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg3_1 leg3_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw3_1 src3 trim3_1 leg3_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg3_2 leg3_2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw3_2 src3 trim3_2 leg3_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg3_3 leg3_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw3_3 src3 trim3_3 leg3_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg3_4 leg3_4 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw3_4 src3 trim3_4 leg3_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg3_5 leg3_5 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw3_5 src3 trim3_5 leg3_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg3_6 leg3_6 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw3_6 src3 trim3_6 leg3_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg3_7 leg3_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw3_7 src3 trim3_7 leg3_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg3_8 leg3_8 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw3_8 src3 trim3_8 leg3_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg3_9 leg3_9 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw3_9 src3 trim3_9 leg3_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unit 4 and its legs
xunit4 src4 vbn vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=90 ad=52.2 as=53.36 pd=386.1 ps=394.7
xleg4_0 leg4_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw4_0 src4 trim4_0 leg4_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg4_1 leg4_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw4_1 src4 trim4_1 leg4_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg4_2 leg4_2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw4_2 src4 trim4_2 leg4_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg4_3 leg4_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw4_3 src4 trim4_3 leg4_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg4_4 leg4_4 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw4_4 src4 trim4_4 leg4_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg4_5 leg4_5 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw4_5 src4 trim4_5 leg4_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg4_6 leg4_6 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw4_6 src4 trim4_6 leg4_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg4_7 leg4_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw4_7 src4 trim4_7 leg4_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg4_8 leg4_8 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw4_8 src4 trim4_8 leg4_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg4_9 leg4_9 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw4_9 src4 trim4_9 leg4_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unit 5 and its legs
xunit5 src5 vbn vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=90 ad=52.2 as=53.36 pd=386.1 ps=394.7
xleg5_0 leg5_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw5_0 src5 trim5_0 leg5_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg5_1 leg5_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw5_1 src5 trim5_1 leg5_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg5_2 leg5_2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw5_2 src5 trim5_2 leg5_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg5_3 leg5_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw5_3 src5 trim5_3 leg5_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg5_4 leg5_4 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw5_4 src5 trim5_4 leg5_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg5_5 leg5_5 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw5_5 src5 trim5_5 leg5_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg5_6 leg5_6 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw5_6 src5 trim5_6 leg5_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg5_7 leg5_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw5_7 src5 trim5_7 leg5_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg5_8 leg5_8 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw5_8 src5 trim5_8 leg5_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg5_9 leg5_9 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw5_9 src5 trim5_9 leg5_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unit 6 and its legs
xunit6 src6 vbn vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=90 ad=52.2 as=53.36 pd=386.1 ps=394.7
xleg6_0 leg6_0 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw6_0 src6 trim6_0 leg6_0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg6_1 leg6_1 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw6_1 src6 trim6_1 leg6_1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg6_2 leg6_2 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw6_2 src6 trim6_2 leg6_2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg6_3 leg6_3 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw6_3 src6 trim6_3 leg6_3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg6_4 leg6_4 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw6_4 src6 trim6_4 leg6_4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg6_5 leg6_5 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw6_5 src6 trim6_5 leg6_5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg6_6 leg6_6 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw6_6 src6 trim6_6 leg6_6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg6_7 leg6_7 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw6_7 src6 trim6_7 leg6_7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg6_8 leg6_8 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw6_8 src6 trim6_8 leg6_8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xleg6_9 leg6_9 vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlegsw6_9 src6 trim6_9 leg6_9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fine sources at the unit current density
xfine7 src7 vbn vss vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=50 ad=29 as=30.16 pd=214.5 ps=223.1
xfine8 src8 vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=111.5 ps=111.5
xfine9 src9 vbn vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=12 ad=7.25 as=8.458 pd=53.48 ps=62.39
xfine10 src10 vbn vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=6 ad=3.625 as=4.833 pd=26.74 ps=35.65
xfine11 src11 vbn vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 nf=3 ad=2.417 as=2.417 pd=17.83 ps=17.83

* reference unit source, 2.0 mA
xref srcref vbn vss vss sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=100 ad=58 as=59.16 pd=429 ps=437.6

* reference offset legs of 0.5 and 1 %, off outside the placement decisions
* two unit fingers in series give 8.9 uA at tt, nearer a quarter step than a finger over a double finger (12.3 uA)
xoffset0_top offset0 vbn offset0_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoffset0_bottom offset0_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* enable switch as on a trim leg
xoffsetsw0 srcref ref_offset0 offset0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one unit finger, 19.2 uA at tt
xoffset1 offset1 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* enable switch as on a trim leg
xoffsetsw1 srcref ref_offset1 offset1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends drv_sources
