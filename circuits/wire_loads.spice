* Estimated wire loads
* One subcircuit per block, placed by the level above on the block's outputs.
* A block loses its entry here once it is drawn and extracted.

* clock spine to four final muxes, seven latches and the post2 latch clock gate, about 150 um each
.subckt wl_clkdiv ck_b ckb_b ck750 ck750b ck375 ck375b ck187 ck187b ckpar vss
c1 ck_b vss 30f
c2 ckb_b vss 30f
c3 ck750 vss 15f
c4 ck750b vss 15f
c5 ck375 vss 15f
c6 ck375b vss 15f
c7 ck187 vss 20f
c8 ck187b vss 20f
* ckpar leaves the block for the synthesised logic
c9 ckpar vss 50f
.ends wl_clkdiv

* local tree wiring
.subckt wl_ser_mux2 out vss
c1 out vss 5f
.ends wl_ser_mux2

.subckt wl_hr_latch q vss
c1 q vss 5f
.ends wl_hr_latch

* gated clocks to the two post2 latches beside the gate
.subckt wl_ck_gate ckh ckhb ckl cklb vss
c1 ckh vss 3f
c2 ckhb vss 3f
c3 ckl vss 3f
c4 cklb vss 3f
.ends wl_ck_gate

* each stream runs along twelve predrivers, about 200 um
.subckt wl_mux2_fr out outb vss
c1 out vss 30f
c2 outb vss 30f
.ends wl_mux2_fr

* predriver to its switch pair and cascode gate
.subckt wl_predrv gp gn cen vss
c1 gp vss 8f
c2 gn vss 8f
c3 cen vss 5f
.ends wl_predrv

* bias lines along the source array, about 300 um
.subckt wl_bias vbn vbc vss
c1 vbn vss 60f
c2 vbc vss 60f
.ends wl_bias

* source drains to their cascodes
.subckt wl_drv_sources src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref vss
c0 src0 vss 10f
c1 src1 vss 10f
c2 src2 vss 10f
c3 src3 vss 10f
c4 src4 vss 10f
c5 src5 vss 10f
c6 src6 vss 10f
c7 src7 vss 5f
c8 src8 vss 5f
c9 src9 vss 5f
c10 src10 vss 5f
c11 src11 vss 5f
c12 srcref vss 10f
.ends wl_drv_sources

* comparator outputs to the synthesised logic
.subckt wl_trim_comp cmp_out cmp_done vss
c1 cmp_out vss 10f
c2 cmp_done vss 10f
.ends wl_trim_comp
