* One cell from 2 to 1 mA with a 20 ns time constant, within 0.5 % after 20 ns * ln(200)
b0 n0 0 v = time < 100n ? 2m : 1m + 1m*exp(-(time - 100n)/20n)
.control
set settle_cells = ( 0 )
set settle_finals = ( 1e-3 )
.endc
