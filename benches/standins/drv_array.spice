* Output array stand-in
.subckt drv_array src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11
+ cen0 cen1 cen2 cen3 cen4 cen5 cen6 cen7 cen8 cen9 cen10 cen11
+ sense0 sense1 sense2 sense3 sense4 sense5 sense6 trim_en vbc sns ref padp padn vdd vss

* switch pairs as 50 ohm conductances, gated by the cascode enable
bp0 padp src0 i = (v(padp, vss) - v(src0, vss)) * 0.02 / (1 + exp(-20 * (v(gp0, vss) - 0.9))) / (1 + exp(-20 * (v(cen0, vss) - 0.9)))
bn0 padn src0 i = (v(padn, vss) - v(src0, vss)) * 0.02 / (1 + exp(-20 * (v(gn0, vss) - 0.9))) / (1 + exp(-20 * (v(cen0, vss) - 0.9)))
c0 src0 vss 20f
r0 src0 vss 1meg
bp1 padp src1 i = (v(padp, vss) - v(src1, vss)) * 0.02 / (1 + exp(-20 * (v(gp1, vss) - 0.9))) / (1 + exp(-20 * (v(cen1, vss) - 0.9)))
bn1 padn src1 i = (v(padn, vss) - v(src1, vss)) * 0.02 / (1 + exp(-20 * (v(gn1, vss) - 0.9))) / (1 + exp(-20 * (v(cen1, vss) - 0.9)))
c1 src1 vss 20f
r1 src1 vss 1meg
bp2 padp src2 i = (v(padp, vss) - v(src2, vss)) * 0.02 / (1 + exp(-20 * (v(gp2, vss) - 0.9))) / (1 + exp(-20 * (v(cen2, vss) - 0.9)))
bn2 padn src2 i = (v(padn, vss) - v(src2, vss)) * 0.02 / (1 + exp(-20 * (v(gn2, vss) - 0.9))) / (1 + exp(-20 * (v(cen2, vss) - 0.9)))
c2 src2 vss 20f
r2 src2 vss 1meg
bp3 padp src3 i = (v(padp, vss) - v(src3, vss)) * 0.02 / (1 + exp(-20 * (v(gp3, vss) - 0.9))) / (1 + exp(-20 * (v(cen3, vss) - 0.9)))
bn3 padn src3 i = (v(padn, vss) - v(src3, vss)) * 0.02 / (1 + exp(-20 * (v(gn3, vss) - 0.9))) / (1 + exp(-20 * (v(cen3, vss) - 0.9)))
c3 src3 vss 20f
r3 src3 vss 1meg
bp4 padp src4 i = (v(padp, vss) - v(src4, vss)) * 0.02 / (1 + exp(-20 * (v(gp4, vss) - 0.9))) / (1 + exp(-20 * (v(cen4, vss) - 0.9)))
bn4 padn src4 i = (v(padn, vss) - v(src4, vss)) * 0.02 / (1 + exp(-20 * (v(gn4, vss) - 0.9))) / (1 + exp(-20 * (v(cen4, vss) - 0.9)))
c4 src4 vss 20f
r4 src4 vss 1meg
bp5 padp src5 i = (v(padp, vss) - v(src5, vss)) * 0.02 / (1 + exp(-20 * (v(gp5, vss) - 0.9))) / (1 + exp(-20 * (v(cen5, vss) - 0.9)))
bn5 padn src5 i = (v(padn, vss) - v(src5, vss)) * 0.02 / (1 + exp(-20 * (v(gn5, vss) - 0.9))) / (1 + exp(-20 * (v(cen5, vss) - 0.9)))
c5 src5 vss 20f
r5 src5 vss 1meg
bp6 padp src6 i = (v(padp, vss) - v(src6, vss)) * 0.02 / (1 + exp(-20 * (v(gp6, vss) - 0.9))) / (1 + exp(-20 * (v(cen6, vss) - 0.9)))
bn6 padn src6 i = (v(padn, vss) - v(src6, vss)) * 0.02 / (1 + exp(-20 * (v(gn6, vss) - 0.9))) / (1 + exp(-20 * (v(cen6, vss) - 0.9)))
c6 src6 vss 20f
r6 src6 vss 1meg
bp7 padp src7 i = (v(padp, vss) - v(src7, vss)) * 0.02 / (1 + exp(-20 * (v(gp7, vss) - 0.9))) / (1 + exp(-20 * (v(cen7, vss) - 0.9)))
bn7 padn src7 i = (v(padn, vss) - v(src7, vss)) * 0.02 / (1 + exp(-20 * (v(gn7, vss) - 0.9))) / (1 + exp(-20 * (v(cen7, vss) - 0.9)))
c7 src7 vss 20f
r7 src7 vss 1meg
bp8 padp src8 i = (v(padp, vss) - v(src8, vss)) * 0.02 / (1 + exp(-20 * (v(gp8, vss) - 0.9))) / (1 + exp(-20 * (v(cen8, vss) - 0.9)))
bn8 padn src8 i = (v(padn, vss) - v(src8, vss)) * 0.02 / (1 + exp(-20 * (v(gn8, vss) - 0.9))) / (1 + exp(-20 * (v(cen8, vss) - 0.9)))
c8 src8 vss 20f
r8 src8 vss 1meg
bp9 padp src9 i = (v(padp, vss) - v(src9, vss)) * 0.02 / (1 + exp(-20 * (v(gp9, vss) - 0.9))) / (1 + exp(-20 * (v(cen9, vss) - 0.9)))
bn9 padn src9 i = (v(padn, vss) - v(src9, vss)) * 0.02 / (1 + exp(-20 * (v(gn9, vss) - 0.9))) / (1 + exp(-20 * (v(cen9, vss) - 0.9)))
c9 src9 vss 20f
r9 src9 vss 1meg
bp10 padp src10 i = (v(padp, vss) - v(src10, vss)) * 0.02 / (1 + exp(-20 * (v(gp10, vss) - 0.9))) / (1 + exp(-20 * (v(cen10, vss) - 0.9)))
bn10 padn src10 i = (v(padn, vss) - v(src10, vss)) * 0.02 / (1 + exp(-20 * (v(gn10, vss) - 0.9))) / (1 + exp(-20 * (v(cen10, vss) - 0.9)))
c10 src10 vss 20f
r10 src10 vss 1meg
bp11 padp src11 i = (v(padp, vss) - v(src11, vss)) * 0.02 / (1 + exp(-20 * (v(gp11, vss) - 0.9))) / (1 + exp(-20 * (v(cen11, vss) - 0.9)))
bn11 padn src11 i = (v(padn, vss) - v(src11, vss)) * 0.02 / (1 + exp(-20 * (v(gn11, vss) - 0.9))) / (1 + exp(-20 * (v(cen11, vss) - 0.9)))
c11 src11 vss 20f
r11 src11 vss 1meg

* sense switches and the reference cascode
bs0 sns src0 i = (v(sns, vss) - v(src0, vss)) * 0.02 / (1 + exp(-20 * (v(sense0, vss) - 0.9)))
bs1 sns src1 i = (v(sns, vss) - v(src1, vss)) * 0.02 / (1 + exp(-20 * (v(sense1, vss) - 0.9)))
bs2 sns src2 i = (v(sns, vss) - v(src2, vss)) * 0.02 / (1 + exp(-20 * (v(sense2, vss) - 0.9)))
bs3 sns src3 i = (v(sns, vss) - v(src3, vss)) * 0.02 / (1 + exp(-20 * (v(sense3, vss) - 0.9)))
bs4 sns src4 i = (v(sns, vss) - v(src4, vss)) * 0.02 / (1 + exp(-20 * (v(sense4, vss) - 0.9)))
bs5 sns src5 i = (v(sns, vss) - v(src5, vss)) * 0.02 / (1 + exp(-20 * (v(sense5, vss) - 0.9)))
bs6 sns src6 i = (v(sns, vss) - v(src6, vss)) * 0.02 / (1 + exp(-20 * (v(sense6, vss) - 0.9)))
bref ref srcref i = (v(ref, vss) - v(srcref, vss)) * 0.02 / (1 + exp(-20 * (v(trim_en, vss) - 0.9)))
cref srcref vss 20f
rref srcref vss 1meg
rsns sns vss 1meg
rrefleak ref vss 1meg

* terminations and pad nets
rtermp padp vdd 50
rtermn padn vdd 50
cpadp padp vss 300f
cpadn padn vss 300f
.ends drv_array
