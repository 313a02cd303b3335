* Serialiser tree 16:2
.subckt ser16 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck750 ck750b ck375 ck375b ck187 ck187b rst e o vdd vss

* stage 1, d captured on ck187 rising
xs1_0 d0 d8 ck187 ck187b rst s1_0 vdd vss ser_mux2
xs1_1 d1 d9 ck187 ck187b rst s1_1 vdd vss ser_mux2
xs1_2 d2 d10 ck187 ck187b rst s1_2 vdd vss ser_mux2
xs1_3 d3 d11 ck187 ck187b rst s1_3 vdd vss ser_mux2
xs1_4 d4 d12 ck187 ck187b rst s1_4 vdd vss ser_mux2
xs1_5 d5 d13 ck187 ck187b rst s1_5 vdd vss ser_mux2
xs1_6 d6 d14 ck187 ck187b rst s1_6 vdd vss ser_mux2
xs1_7 d7 d15 ck187 ck187b rst s1_7 vdd vss ser_mux2
xwl_s1_0 s1_0 vss wl_ser_mux2
xwl_s1_1 s1_1 vss wl_ser_mux2
xwl_s1_2 s1_2 vss wl_ser_mux2
xwl_s1_3 s1_3 vss wl_ser_mux2
xwl_s1_4 s1_4 vss wl_ser_mux2
xwl_s1_5 s1_5 vss wl_ser_mux2
xwl_s1_6 s1_6 vss wl_ser_mux2
xwl_s1_7 s1_7 vss wl_ser_mux2

* stage 2, s1 captured on ck375 rising
xs2_0 s1_0 s1_4 ck375 ck375b rst s2_0 vdd vss ser_mux2
xs2_1 s1_1 s1_5 ck375 ck375b rst s2_1 vdd vss ser_mux2
xs2_2 s1_2 s1_6 ck375 ck375b rst s2_2 vdd vss ser_mux2
xs2_3 s1_3 s1_7 ck375 ck375b rst s2_3 vdd vss ser_mux2
xwl_s2_0 s2_0 vss wl_ser_mux2
xwl_s2_1 s2_1 vss wl_ser_mux2
xwl_s2_2 s2_2 vss wl_ser_mux2
xwl_s2_3 s2_3 vss wl_ser_mux2

* stage 3, s2 captured on ck750 rising
* The latch bank captures e and o on the ck rising edge after the one that toggled ck750.
xs3_0 s2_0 s2_2 ck750 ck750b rst e vdd vss ser_mux2
xs3_1 s2_1 s2_3 ck750 ck750b rst o vdd vss ser_mux2
xwl_e e vss wl_ser_mux2
xwl_o o vss wl_ser_mux2
.ends ser16
