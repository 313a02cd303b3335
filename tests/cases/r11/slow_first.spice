* Cell 0 settles with 30 ns and cell 1 with 10 ns, so cell 0 is the worst at 30 ns * ln(100)
b0 n0 0 v = time < 100n ? 1m : 2m - 1m*exp(-(time - 100n)/30n)
b1 n1 0 v = time < 100n ? 1m : 2m - 1m*exp(-(time - 100n)/10n)
.control
set settle_cells = ( 0 1 )
set settle_finals = ( 2e-3 2e-3 )
.endc
