* 25 ohm a side, half the reference
rp padp 0 25
rn padn 0 25
