* Port list reader case
.subckt other a b c
r1 a b 1k
.ends other

.subckt Lane vdd vss iref
+ d0 d1
* a comment line inside the port list
+d2 ckpar
+ padp padn scale=1 ; trailing text
r1 vdd vss 1k
.ends Lane
