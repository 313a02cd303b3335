* Drops to zero from 40 to 70 ns, before the step at 100 ns that the time is counted from,
* then rises with a 20 ns time constant as rise_20ns
b0 n0 0 v = time < 40n ? 1m : time < 70n ? 0 : time < 100n ? 1m : 2m - 1m*exp(-(time - 100n)/20n)
.control
set settle_cells = ( 0 )
set settle_finals = ( 2e-3 )
.endc
