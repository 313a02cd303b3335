* Current source array stand-in
.subckt drv_sources vbn src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref ref_offset0 ref_offset1
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 trim0_6 trim0_7 trim0_8 trim0_9 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6 trim1_7 trim1_8 trim1_9 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim2_7 trim2_8 trim2_9 trim3_0 trim3_1 trim3_2 trim3_3 trim3_4 trim3_5 trim3_6 trim3_7 trim3_8 trim3_9 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5 trim4_6 trim4_7 trim4_8 trim4_9 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim5_6 trim5_7 trim5_8 trim5_9 trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim6_5 trim6_6 trim6_7 trim6_8 trim6_9 vdd vss

* units at 90 % with ten 40 uA legs each
bsrc0 src0 vss i = u(v(vbn, vss) - 0.3) * tanh(max(v(src0, vss), 0) / 0.05) * (1.8m
+ + 40u * u(v(trim0_0, vss) - 0.9) + 40u * u(v(trim0_1, vss) - 0.9) + 40u * u(v(trim0_2, vss) - 0.9) + 40u * u(v(trim0_3, vss) - 0.9) + 40u * u(v(trim0_4, vss) - 0.9)
+ + 40u * u(v(trim0_5, vss) - 0.9) + 40u * u(v(trim0_6, vss) - 0.9) + 40u * u(v(trim0_7, vss) - 0.9) + 40u * u(v(trim0_8, vss) - 0.9) + 40u * u(v(trim0_9, vss) - 0.9))
bsrc1 src1 vss i = u(v(vbn, vss) - 0.3) * tanh(max(v(src1, vss), 0) / 0.05) * (1.8m
+ + 40u * u(v(trim1_0, vss) - 0.9) + 40u * u(v(trim1_1, vss) - 0.9) + 40u * u(v(trim1_2, vss) - 0.9) + 40u * u(v(trim1_3, vss) - 0.9) + 40u * u(v(trim1_4, vss) - 0.9)
+ + 40u * u(v(trim1_5, vss) - 0.9) + 40u * u(v(trim1_6, vss) - 0.9) + 40u * u(v(trim1_7, vss) - 0.9) + 40u * u(v(trim1_8, vss) - 0.9) + 40u * u(v(trim1_9, vss) - 0.9))
bsrc2 src2 vss i = u(v(vbn, vss) - 0.3) * tanh(max(v(src2, vss), 0) / 0.05) * (1.8m
+ + 40u * u(v(trim2_0, vss) - 0.9) + 40u * u(v(trim2_1, vss) - 0.9) + 40u * u(v(trim2_2, vss) - 0.9) + 40u * u(v(trim2_3, vss) - 0.9) + 40u * u(v(trim2_4, vss) - 0.9)
+ + 40u * u(v(trim2_5, vss) - 0.9) + 40u * u(v(trim2_6, vss) - 0.9) + 40u * u(v(trim2_7, vss) - 0.9) + 40u * u(v(trim2_8, vss) - 0.9) + 40u * u(v(trim2_9, vss) - 0.9))
bsrc3 src3 vss i = u(v(vbn, vss) - 0.3) * tanh(max(v(src3, vss), 0) / 0.05) * (1.8m
+ + 40u * u(v(trim3_0, vss) - 0.9) + 40u * u(v(trim3_1, vss) - 0.9) + 40u * u(v(trim3_2, vss) - 0.9) + 40u * u(v(trim3_3, vss) - 0.9) + 40u * u(v(trim3_4, vss) - 0.9)
+ + 40u * u(v(trim3_5, vss) - 0.9) + 40u * u(v(trim3_6, vss) - 0.9) + 40u * u(v(trim3_7, vss) - 0.9) + 40u * u(v(trim3_8, vss) - 0.9) + 40u * u(v(trim3_9, vss) - 0.9))
bsrc4 src4 vss i = u(v(vbn, vss) - 0.3) * tanh(max(v(src4, vss), 0) / 0.05) * (1.8m
+ + 40u * u(v(trim4_0, vss) - 0.9) + 40u * u(v(trim4_1, vss) - 0.9) + 40u * u(v(trim4_2, vss) - 0.9) + 40u * u(v(trim4_3, vss) - 0.9) + 40u * u(v(trim4_4, vss) - 0.9)
+ + 40u * u(v(trim4_5, vss) - 0.9) + 40u * u(v(trim4_6, vss) - 0.9) + 40u * u(v(trim4_7, vss) - 0.9) + 40u * u(v(trim4_8, vss) - 0.9) + 40u * u(v(trim4_9, vss) - 0.9))
bsrc5 src5 vss i = u(v(vbn, vss) - 0.3) * tanh(max(v(src5, vss), 0) / 0.05) * (1.8m
+ + 40u * u(v(trim5_0, vss) - 0.9) + 40u * u(v(trim5_1, vss) - 0.9) + 40u * u(v(trim5_2, vss) - 0.9) + 40u * u(v(trim5_3, vss) - 0.9) + 40u * u(v(trim5_4, vss) - 0.9)
+ + 40u * u(v(trim5_5, vss) - 0.9) + 40u * u(v(trim5_6, vss) - 0.9) + 40u * u(v(trim5_7, vss) - 0.9) + 40u * u(v(trim5_8, vss) - 0.9) + 40u * u(v(trim5_9, vss) - 0.9))
bsrc6 src6 vss i = u(v(vbn, vss) - 0.3) * tanh(max(v(src6, vss), 0) / 0.05) * (1.8m
+ + 40u * u(v(trim6_0, vss) - 0.9) + 40u * u(v(trim6_1, vss) - 0.9) + 40u * u(v(trim6_2, vss) - 0.9) + 40u * u(v(trim6_3, vss) - 0.9) + 40u * u(v(trim6_4, vss) - 0.9)
+ + 40u * u(v(trim6_5, vss) - 0.9) + 40u * u(v(trim6_6, vss) - 0.9) + 40u * u(v(trim6_7, vss) - 0.9) + 40u * u(v(trim6_8, vss) - 0.9) + 40u * u(v(trim6_9, vss) - 0.9))

* fine cells, and the reference unit with its offset legs
bsrc7 src7 vss i = u(v(vbn, vss) - 0.3) * tanh(max(v(src7, vss), 0) / 0.05) * 1m
bsrc8 src8 vss i = u(v(vbn, vss) - 0.3) * tanh(max(v(src8, vss), 0) / 0.05) * 0.5m
bsrc9 src9 vss i = u(v(vbn, vss) - 0.3) * tanh(max(v(src9, vss), 0) / 0.05) * 0.25m
bsrc10 src10 vss i = u(v(vbn, vss) - 0.3) * tanh(max(v(src10, vss), 0) / 0.05) * 0.125m
bsrc11 src11 vss i = u(v(vbn, vss) - 0.3) * tanh(max(v(src11, vss), 0) / 0.05) * 0.0625m
bsrcref srcref vss i = u(v(vbn, vss) - 0.3) * tanh(max(v(srcref, vss), 0) / 0.05)
+ * (2m + 10u * u(v(ref_offset0, vss) - 0.9) + 20u * u(v(ref_offset1, vss) - 0.9))
.ends drv_sources
