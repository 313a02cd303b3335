* Half-rate latch stand-in
.subckt hr_latch d ck ckb rst q vdd vss
ain [d ck rst] [dd dck dreset] hlat_adc
alatch dd dck NULL dreset dq dqn hlat_latch
aout [dq] [q] hlat_dac

.model hlat_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model hlat_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.model hlat_latch d_dlatch(data_delay=30p enable_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)
.ends hr_latch
