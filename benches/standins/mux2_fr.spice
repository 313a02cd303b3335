* Full-rate mux stand-in
.subckt mux2_fr hi lo ck ckb off out outb vdd vss
ain [hi lo ck off] [dhi dlo dck doff] mfr_adc

* out = hi while ck is high, lo while ck is low, low while off
ainvck dck dckn mfr_inv
ainvoff doff don mfr_inv
aand1 [dhi dck don] m1 mfr_and
aand2 [dlo dckn don] m2 mfr_and
aor [m1 m2] y mfr_or
ainvy y yb mfr_inv
aout [y yb] [out outb] mfr_dac

.model mfr_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model mfr_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.model mfr_inv d_inverter(rise_delay=10p fall_delay=10p)
.model mfr_and d_and(rise_delay=20p fall_delay=20p)
.model mfr_or d_or(rise_delay=20p fall_delay=20p)
.ends mux2_fr
