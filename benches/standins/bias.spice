* Bias stand-in
.subckt bias iref en vbn vbc vdd vss
riref iref vss 6.5k
bvbn vbn_set vss v = v(en, vss) > 0.9 ? 0.65 : 0
bvbc vbc_set vss v = v(en, vss) > 0.9 ? 1.0 : 0
rvbn vbn_set vbn 1k
rvbc vbc_set vbc 1k
cvbn vbn vss 1p
cvbc vbc vss 1p
.ends bias
