* 70 ohm and 0.2 pF a side, brought towards 50 ohm above 180 MHz by 175 ohm and 5 pF
rp padp 0 70
rn padn 0 70
cp padp 0 0.2p
cn padn 0 0.2p
rbp padp bp 175
cbp bp 0 5p
rbn padn bn 175
cbn bn 0 5p
