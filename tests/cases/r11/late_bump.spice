* Settles with 10 ns, then leaves the band by 1 % from 500 to 520 ns, so it is within 0.5 %
* for good only 420 ns after the step at 100 ns
b0 n0 0 v = time < 100n ? 1m : 2m - 1m*exp(-(time - 100n)/10n) + (time > 500n && time < 520n ? 20u : 0)
.control
set settle_cells = ( 0 )
set settle_finals = ( 2e-3 )
.endc
