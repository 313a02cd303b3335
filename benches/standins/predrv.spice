* Predriver stand-in
.subckt predrv dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b selpre selmain selpost selpost2 sign sense gp gn cen vdd vss scale=1
ain [dpre dmain dpost dpost2 selpre selmain selpost selpost2 sign sense] [dp dm ds ds2 spre smain spost spost2 dsign dsense] pdrv_adc

* pick the tap, apply the sign
aand1 [dp spre] t1 pdrv_and
aand2 [dm smain] t2 pdrv_and
aand3 [ds spost] t3 pdrv_and
aand4 [ds2 spost2] t4 pdrv_and
aor [t1 t2 t3 t4] tap pdrv_or
axor [tap dsign] bit pdrv_xor

* both gates low when off or under trim
aany [spre smain spost spost2] any pdrv_or
asense dsense sensen pdrv_inv
ainv bit bitn pdrv_inv
agn [bit any sensen] dgn pdrv_and
agp [bitn any sensen] dgp pdrv_and
acen [any dsense] dcen pdrv_or
aout [dgp dgn dcen] [gp gn cen] pdrv_dac

.model pdrv_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model pdrv_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.model pdrv_and d_and(rise_delay=20p fall_delay=20p)
.model pdrv_or d_or(rise_delay=20p fall_delay=20p)
.model pdrv_xor d_xor(rise_delay=20p fall_delay=20p)
.model pdrv_inv d_inverter(rise_delay=20p fall_delay=20p)
.ends predrv
