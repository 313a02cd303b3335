* Cell 0 settles with 10 ns and cell 1 with 30 ns, so cell 1 is the worst at 30 ns * ln(100)
b0 n0 0 v = time < 100n ? 1m : 2m - 1m*exp(-(time - 100n)/10n)
b1 n1 0 v = time < 100n ? 1m : 2m - 1m*exp(-(time - 100n)/30n)
.control
set settle_cells = ( 0 1 )
set settle_finals = ( 2e-3 2e-3 )
.endc
