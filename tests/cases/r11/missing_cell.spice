* Cell 1 is listed but has no current, so the run gives no settling time
b0 n0 0 v = time < 100n ? 1m : 2m - 1m*exp(-(time - 100n)/10n)
.control
set settle_cells = ( 0 1 )
set settle_finals = ( 2e-3 2e-3 )
.endc
