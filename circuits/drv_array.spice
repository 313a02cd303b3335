* Driver output array
.subckt drv_array src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11
+ cen0 cen1 cen2 cen3 cen4 cen5 cen6 cen7 cen8 cen9 cen10 cen11
+ sense0 sense1 sense2 sense3 sense4 sense5 sense6
+ trim_en vbc sns ref padp padn vdd vss

* Sizes are given for a unit and scale with weight in the fine cells, with switches
* no narrower than 0.42 um. The cascode is 60 um at L = 0.15 um (VDSsat 0.13 V at tt,
* 0.18 V at ss). The low-threshold switches are 20 um, enough to hold the common node
* above 0.5 V at 2 mA with the gate at 1.71 V and the pad at 1.01 V (ss, 125 C).
* The 24 um sense switch keeps the stack saturated at code 10 in trim.
* The cascode gate goes through a full transmission gate because vbc sits near
* 1.2 V at ss, more than an NMOS pass device can deliver.

* cell 0
xcinvn0 cenb0 cen0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinvp0 cenb0 cen0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpassn0 cg0 cen0 vbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpassp0 cg0 cenb0 vbc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoff0 cg0 cenb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcas0 com0 cg0 src0 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xswp0 padp gp0 com0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn0 padn gn0 com0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsense0 sns sense0 com0 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* cell 1
xcinvn1 cenb1 cen1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinvp1 cenb1 cen1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpassn1 cg1 cen1 vbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpassp1 cg1 cenb1 vbc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoff1 cg1 cenb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcas1 com1 cg1 src1 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xswp1 padp gp1 com1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn1 padn gn1 com1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsense1 sns sense1 com1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* cell 2
xcinvn2 cenb2 cen2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinvp2 cenb2 cen2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpassn2 cg2 cen2 vbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpassp2 cg2 cenb2 vbc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoff2 cg2 cenb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcas2 com2 cg2 src2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xswp2 padp gp2 com2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn2 padn gn2 com2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsense2 sns sense2 com2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* cell 3
xcinvn3 cenb3 cen3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinvp3 cenb3 cen3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpassn3 cg3 cen3 vbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpassp3 cg3 cenb3 vbc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoff3 cg3 cenb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcas3 com3 cg3 src3 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xswp3 padp gp3 com3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn3 padn gn3 com3 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsense3 sns sense3 com3 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* cell 4
xcinvn4 cenb4 cen4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinvp4 cenb4 cen4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpassn4 cg4 cen4 vbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpassp4 cg4 cenb4 vbc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoff4 cg4 cenb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcas4 com4 cg4 src4 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xswp4 padp gp4 com4 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn4 padn gn4 com4 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsense4 sns sense4 com4 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* cell 5
xcinvn5 cenb5 cen5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinvp5 cenb5 cen5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpassn5 cg5 cen5 vbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpassp5 cg5 cenb5 vbc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoff5 cg5 cenb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcas5 com5 cg5 src5 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xswp5 padp gp5 com5 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn5 padn gn5 com5 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsense5 sns sense5 com5 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* cell 6
xcinvn6 cenb6 cen6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinvp6 cenb6 cen6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpassn6 cg6 cen6 vbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpassp6 cg6 cenb6 vbc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoff6 cg6 cenb6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcas6 com6 cg6 src6 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xswp6 padp gp6 com6 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xswn6 padn gn6 com6 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsense6 sns sense6 com6 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* cell 7
xcinvn7 cenb7 cen7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinvp7 cenb7 cen7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpassn7 cg7 cen7 vbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpassp7 cg7 cenb7 vbc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoff7 cg7 cenb7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcas7 com7 cg7 src7 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xswp7 padp gp7 com7 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xswn7 padn gn7 com7 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* cell 8
xcinvn8 cenb8 cen8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinvp8 cenb8 cen8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpassn8 cg8 cen8 vbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpassp8 cg8 cenb8 vbc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoff8 cg8 cenb8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcas8 com8 cg8 src8 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=15.58 ps=31.16
xswp8 padp gp8 com8 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xswn8 padn gn8 com8 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* cell 9
xcinvn9 cenb9 cen9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinvp9 cenb9 cen9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpassn9 cg9 cen9 vbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpassp9 cg9 cenb9 vbc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoff9 cg9 cenb9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcas9 com9 cg9 src9 vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xswp9 padp gp9 com9 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswn9 padn gn9 com9 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* cell 10
xcinvn10 cenb10 cen10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinvp10 cenb10 cen10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpassn10 cg10 cen10 vbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpassp10 cg10 cenb10 vbc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoff10 cg10 cenb10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcas10 com10 cg10 src10 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xswp10 padp gp10 com10 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xswn10 padn gn10 com10 vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* cell 11
xcinvn11 cenb11 cen11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinvp11 cenb11 cen11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpassn11 cg11 cen11 vbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpassp11 cg11 cenb11 vbc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoff11 cg11 cenb11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 2.5 um sits between the 1.875 um that starves the source and the 3.75 um that starves
* the cascode at code 9 (ss, 125 C).
xcas11 com11 cg11 src11 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xswp11 padp gp11 com11 vss sky130_fd_pr__nfet_01v8_lvt w=0.625 l=0.15 ad=0.1812 as=0.1812 pd=1.83 ps=1.83
xswn11 padn gn11 com11 vss sky130_fd_pr__nfet_01v8_lvt w=0.625 l=0.15 ad=0.1812 as=0.1812 pd=1.83 ps=1.83

* reference cell
xcinvnref cenbref trim_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcinvpref cenbref trim_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcpassnref cgref trim_en vbc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcpasspref cgref cenbref vbc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoffref cgref cenbref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcasref ref cgref srcref vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* terminations, four 200 ohm strips a side (59 ohm of each is head resistance)
xtermp0 vdd padp vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xtermp1 vdd padp vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xtermp2 vdd padp vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xtermp3 vdd padp vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xtermn0 vdd padn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xtermn1 vdd padn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xtermn2 vdd padn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xtermn3 vdd padn vss sky130_fd_pr__res_high_po w=5.73 l=2.25
.ends drv_array
