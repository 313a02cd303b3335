* Differential return loss at the pad

* The including deck holds the pad nets padp and padn. The source carries no dc, so the
* operating point stays as the deck sets it, and the common mode is left open.
irl_inject padn padp dc 0 ac 1

* tie each pad to ground through 1 Tohm
* A pad net that the deck lacks then reads 2 Tohm and is refused below. Left floating, it gave
* random values or a crash.
rrl_tiep padp 0 1e12
rrl_tien padn 0 1e12

.control
* sweep 50 points a decade
echo "return_loss: ac sweep of the pads from 10 MHz to 1.5 GHz"
ac dec 50 10meg 1.5g

* differential impedance, stopping on pads that float or a result that is not a number
let zdiff = v(padp) - v(padn)
let sane = (mag(zdiff) gt 1e-3) * (mag(zdiff) lt 1e9)
if vecmin(sane) < 1
  echo "Error: return_loss: the pad impedance is missing or not a number"
  quit 1
end

* reflection against 100 ohm differential
let gamma = (zdiff - 100) / (zdiff + 100)
let rl_db = -20 * log10(mag(gamma) + 1e-30)
let hz = real(frequency)
let points = length(hz)
let top = points - 1

* worst point and the top of the band
let rl_min_db = vecmin(rl_db)
let worst = rl_db le rl_min_db
let rl_min_mhz = vecmin(hz / 1e6 + (1 - worst) * 1e6)
let rl_1g5_db = rl_db[top]
let top_mhz = hz[top] / 1e6
echo "return_loss: $&points points, top at $&top_mhz MHz"
if abs(top_mhz - 1500) > 1e-3
  echo "Error: return_loss: the sweep does not end at 1.5 GHz"
  quit 1
end
echo "rl_min_db = $&rl_min_db"
echo "rl_min_mhz = $&rl_min_mhz"
echo "rl_1g5_db = $&rl_1g5_db"
.endc
