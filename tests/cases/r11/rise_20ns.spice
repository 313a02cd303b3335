* One cell from 1 to 2 mA with a 20 ns time constant, within 0.5 % after 20 ns * ln(100)
b0 n0 0 v = time < 100n ? 1m : 2m - 1m*exp(-(time - 100n)/20n)
.control
set settle_cells = ( 0 )
set settle_finals = ( 2e-3 )
.endc
