* build/bin/truce_pwl --words 9 --t0 8.400004n --period 5.333336n --edge 50p --rsrc 200
vd0 d0_src 0 pwl(0 0
+ 35.066684n 0 35.116684n {vdd}
+ 45.733356n {vdd} 45.783356n 0)
rd0 d0_src d0 200
vd1 d1_src 0 pwl(0 0
+ 24.400012n 0 24.450012n {vdd}
+ 29.733348n {vdd} 29.783348n 0
+ 35.066684n 0 35.116684n {vdd}
+ 40.400020n {vdd} 40.450020n 0)
rd1 d1_src d1 200
vd2 d2_src 0 pwl(0 0
+ 13.733340n 0 13.783340n {vdd}
+ 35.066684n {vdd} 35.116684n 0
+ 45.733356n 0 45.783356n {vdd}
+ 51.066692n {vdd} 51.116692n 0)
rd2 d2_src d2 200
vd3 d3_src 0 pwl(0 0
+ 24.400012n 0 24.450012n {vdd}
+ 29.733348n {vdd} 29.783348n 0
+ 35.066684n 0 35.116684n {vdd}
+ 45.733356n {vdd} 45.783356n 0)
rd3 d3_src d3 200
vd4 d4_src 0 pwl(0 0
+ 13.733340n 0 13.783340n {vdd}
+ 29.733348n {vdd} 29.783348n 0
+ 35.066684n 0 35.116684n {vdd}
+ 40.400020n {vdd} 40.450020n 0
+ 45.733356n 0 45.783356n {vdd}
+ 51.066692n {vdd} 51.116692n 0)
rd4 d4_src d4 200
vd5 d5_src 0 pwl(0 0
+ 19.066676n 0 19.116676n {vdd}
+ 45.733356n {vdd} 45.783356n 0
+ 51.066692n 0 51.116692n {vdd})
rd5 d5_src d5 200
vd6 d6_src 0 pwl(0 0
+ 8.400004n 0 8.450004n {vdd}
+ 13.733340n {vdd} 13.783340n 0
+ 35.066684n 0 35.116684n {vdd}
+ 51.066692n {vdd} 51.116692n 0)
rd6 d6_src d6 200
vd7 d7_src 0 pwl(0 0
+ 24.400012n 0 24.450012n {vdd}
+ 29.733348n {vdd} 29.783348n 0
+ 40.400020n 0 40.450020n {vdd}
+ 45.733356n {vdd} 45.783356n 0)
rd7 d7_src d7 200
vd8 d8_src 0 pwl(0 0
+ 13.733340n 0 13.783340n {vdd}
+ 24.400012n {vdd} 24.450012n 0
+ 29.733348n 0 29.783348n {vdd}
+ 40.400020n {vdd} 40.450020n 0
+ 45.733356n 0 45.783356n {vdd}
+ 51.066692n {vdd} 51.116692n 0)
rd8 d8_src d8 200
vd9 d9_src 0 pwl(0 0
+ 13.733340n 0 13.783340n {vdd}
+ 24.400012n {vdd} 24.450012n 0
+ 29.733348n 0 29.783348n {vdd}
+ 51.066692n {vdd} 51.116692n 0)
rd9 d9_src d9 200
vd10 d10_src 0 pwl(0 0
+ 13.733340n 0 13.783340n {vdd}
+ 24.400012n {vdd} 24.450012n 0
+ 40.400020n 0 40.450020n {vdd}
+ 51.066692n {vdd} 51.116692n 0)
rd10 d10_src d10 200
vd11 d11_src 0 pwl(0 0
+ 13.733340n 0 13.783340n {vdd}
+ 19.066676n {vdd} 19.116676n 0
+ 29.733348n 0 29.783348n {vdd}
+ 35.066684n {vdd} 35.116684n 0
+ 40.400020n 0 40.450020n {vdd})
rd11 d11_src d11 200
vd12 d12_src 0 pwl(0 0
+ 8.400004n 0 8.450004n {vdd}
+ 13.733340n {vdd} 13.783340n 0
+ 19.066676n 0 19.116676n {vdd}
+ 35.066684n {vdd} 35.116684n 0
+ 45.733356n 0 45.783356n {vdd})
rd12 d12_src d12 200
vd13 d13_src 0 pwl(0 0
+ 8.400004n 0 8.450004n {vdd}
+ 13.733340n {vdd} 13.783340n 0
+ 24.400012n 0 24.450012n {vdd}
+ 29.733348n {vdd} 29.783348n 0
+ 35.066684n 0 35.116684n {vdd}
+ 40.400020n {vdd} 40.450020n 0
+ 45.733356n 0 45.783356n {vdd}
+ 51.066692n {vdd} 51.116692n 0)
rd13 d13_src d13 200
vd14 d14_src 0 pwl(0 0
+ 13.733340n 0 13.783340n {vdd}
+ 51.066692n {vdd} 51.116692n 0)
rd14 d14_src d14 200
vd15 d15_src 0 pwl(0 0
+ 40.400020n 0 40.450020n {vdd}
+ 45.733356n {vdd} 45.783356n 0)
rd15 d15_src d15 200
