* Tree mux stand-in
.subckt ser_mux2 a b ck ckb rst out vdd vss

* sense
ain [a b ck rst] [da db dck dreset] smux_adc

* capture a and b on ck rising, hold b through ck low
afa da dck NULL dreset qa qan smux_dff
afb db dck NULL dreset qb qbn smux_dff
ainv dck dckn smux_inv
alb qb dckn NULL dreset ql qln smux_latch

* a while ck is low, b while ck is high
* The select must settle before qa or ql moves, to avoid a glitch of the next bit.
aseln dck dseln smux_inv
aand1 [qa dseln] m1 smux_and
aand2 [ql dck] m2 smux_and
aor [m1 m2] y smux_or
aout [y] [out] smux_dac

.model smux_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model smux_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.model smux_dff d_dff(clk_delay=40p reset_delay=40p ic=0 rise_delay=1p fall_delay=1p)
.model smux_latch d_dlatch(data_delay=20p enable_delay=20p reset_delay=20p ic=0 rise_delay=1p fall_delay=1p)
.model smux_inv d_inverter(rise_delay=10p fall_delay=10p)
.model smux_and d_and(rise_delay=10p fall_delay=10p)
.model smux_or d_or(rise_delay=10p fall_delay=10p)
.ends ser_mux2
