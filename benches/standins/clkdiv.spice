* Clock divider stand-in
.subckt clkdiv ck ckb div_rst cko ckbo ck750 ck750b ck375 ck375b ck187 ck187b ckpar vdd vss

* sense
ain [ck div_rst] [dck dreset] cdiv_adc

* divide by 2 on ck rising, by 4 and 8 on the falling edge of the stage before
ahigh dhigh cdiv_high
a750 dhigh dck NULL dreset q750 q750b cdiv_tff
a375 dhigh q750b NULL dreset q375 q375b cdiv_tff
a187 dhigh q375b NULL dreset q187 q187b cdiv_tff
abuf dck dcko cdiv_buf
ainv dck dckbo cdiv_inv

* drive
aout [dcko dckbo q750 q750b q375 q375b q187 q187b q187] [cko ckbo ck750 ck750b ck375 ck375b ck187 ck187b ckpar] cdiv_dac

.model cdiv_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model cdiv_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.model cdiv_high d_pullup
.model cdiv_tff d_tff(clk_delay=40p reset_delay=40p ic=0 rise_delay=1p fall_delay=1p)
.model cdiv_buf d_buffer(rise_delay=40p fall_delay=40p)
.model cdiv_inv d_inverter(rise_delay=40p fall_delay=40p)
.ends clkdiv
