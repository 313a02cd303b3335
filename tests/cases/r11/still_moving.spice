* A tail of 30 uA with a 2 us time constant leaves the cell about 1 % below its operating
* point at the end of the run, so it is refused
b0 n0 0 v = time < 100n ? 1m : 2m - 1m*exp(-(time - 100n)/10n) - 30u*exp(-(time - 100n)/2u)
.control
set settle_cells = ( 0 )
set settle_finals = ( 2e-3 )
.endc
