* 50 ohm and 1 pF a side, worst at the top of the band
rp padp 0 50
rn padn 0 50
cp padp 0 1p
cn padn 0 1p
