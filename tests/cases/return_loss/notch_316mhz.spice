* 50 ohm a side and a series 100 ohm, 10 nH and 25.33 pF branch resonant near 316 MHz
rp padp 0 50
rn padn 0 50
rbp padp bp1 100
lbp bp1 bp2 10n
cbp bp2 0 25.33p
rbn padn bn1 100
lbn bn1 bn2 10n
cbn bn2 0 25.33p
