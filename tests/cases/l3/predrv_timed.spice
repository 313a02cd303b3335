* Predriver stand-in with set gate delays
* The delay from stream to gates is 300 ps, near the chain's own, plus skew_scale times
* (1 - scale), plus extra_sign while sign is set, plus extra_mid while sign is clear on cells of
* scale 1/4 and 1/2. With sign set, the bit takes extra_rise more on its rising edges and
* extra_fall more on its falling ones. The post2 stream takes 1 ps more in every cell, and
* extra_post2 more on cells of scale 1/4 and 1/2. A cell whose scale is below dead_below never
* moves its gates.
.subckt predrv dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b selpre selmain selpost selpost2 sign sense gp gn cen vdd vss scale=1
.param dbase = {300p + skew_scale * (1 - scale)}
.param dsigned = {dbase + extra_sign}
.param dmid = {dbase + ((scale > 0.2) && (scale < 0.6) ? extra_mid : 0)}
.param dpost2 = {1p + ((scale > 0.2) && (scale < 0.6) ? extra_post2 : 0)}
valive alive_a vss {scale > dead_below ? 1.8 : 0}
ain [dpre dmain dpost dpost2 selpre selmain selpost selpost2 sign sense alive_a] [dp dm ds ds2 spre smain spost spost2 dsign dsense alive] tpd_adc

* pick the tap, apply the sign
aand1 [dp spre] t1 tpd_and
aand2 [dm smain] t2 tpd_and
aand3 [ds spost] t3 tpd_and
abuf_post2 ds2 ds2d tpd_post2
aand4 [ds2d spost2] t4 tpd_and
aor [t1 t2 t3 t4] tap tpd_or
axor [tap dsign] bit tpd_xor

* delay by sign and scale
abuf_signed bit bit_signed tpd_signed
abuf_mid bit bit_mid tpd_mid
ainv_sign dsign dsignn tpd_inv
aand_signed [bit_signed dsign] b1 tpd_and
aand_mid [bit_mid dsignn] b2 tpd_and
aor_delayed [b1 b2] bitd tpd_or

* both gates low when off, under trim or dead
aany [spre smain spost spost2] any tpd_or
asense dsense sensen tpd_inv
ainv bitd bitn tpd_inv
abuf bitd bitt tpd_buf
agn [bitt any sensen alive] dgn tpd_and
agp [bitn any sensen alive] dgp tpd_and
acen [any dsense] dcen tpd_or
aout [dgp dgn dcen] [gp gn cen] tpd_dac

.model tpd_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model tpd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.model tpd_signed d_buffer(rise_delay={dsigned + extra_rise} fall_delay={dsigned + extra_fall})
.model tpd_mid d_buffer(rise_delay={dmid} fall_delay={dmid})
.model tpd_post2 d_buffer(rise_delay={dpost2} fall_delay={dpost2})
.model tpd_and d_and(rise_delay=1p fall_delay=1p)
.model tpd_or d_or(rise_delay=1p fall_delay=1p)
.model tpd_xor d_xor(rise_delay=1p fall_delay=1p)
.model tpd_inv d_inverter(rise_delay=1p fall_delay=1p)
.model tpd_buf d_buffer(rise_delay=1p fall_delay=1p)
.ends predrv
