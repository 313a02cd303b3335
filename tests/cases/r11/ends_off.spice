* A cell that turns off at the step has no final current to settle to, so it is refused
b0 n0 0 v = time < 100n ? 1m : 0
b1 n1 0 v = time < 100n ? 1m : 2m - 1m*exp(-(time - 100n)/10n)
.control
set settle_cells = ( 0 1 )
set settle_finals = ( 0 2e-3 )
.endc
