* Driver cell under PRBS7 with its predrivers
.include circuits/wire_loads.spice

* feed the supplies and the bias
vsup vdd 0 {vdd}
iref vdd iref 100u
ven enin 0 {vdd}
ren enin en 100
vhi hiin 0 {vdd}
rhi hiin hi 200
vlo loin 0 0
rlo loin lo 200
vmid midin 0 0
rmid midin mid 200

* drive one PRBS7 period at 3 Gb/s from 1 ns, with 35 ps edges
vsmain smain 0 pwl(0 0 1000.00p 0 1035.00p {vdd} 3333.33p {vdd} 3368.33p 0 5333.33p 0 5368.33p {vdd}
+ 5666.67p {vdd} 5701.67p 0 7333.33p 0 7368.33p {vdd} 8000.00p {vdd} 8035.00p 0
+ 9333.33p 0 9368.33p {vdd} 9666.67p {vdd} 9701.67p 0 10000.00p 0 10035.00p {vdd}
+ 10333.33p {vdd} 10368.33p 0 11333.33p 0 11368.33p {vdd} 12666.67p {vdd} 12701.67p 0
+ 13333.33p 0 13368.33p {vdd} 13666.67p {vdd} 13701.67p 0 14666.67p 0 14701.67p {vdd}
+ 15000.00p {vdd} 15035.00p 0 15333.33p 0 15368.33p {vdd} 16000.00p {vdd} 16035.00p 0
+ 16666.67p 0 16701.67p {vdd} 17666.67p {vdd} 17701.67p 0 18000.00p 0 18035.00p {vdd}
+ 18333.33p {vdd} 18368.33p 0 18666.67p 0 18701.67p {vdd} 19000.00p {vdd} 19035.00p 0
+ 19666.67p 0 19701.67p {vdd} 21333.33p {vdd} 21368.33p 0 21666.67p 0 21701.67p {vdd}
+ 22000.00p {vdd} 22035.00p 0 23333.33p 0 23368.33p {vdd} 24333.33p {vdd} 24368.33p 0
+ 25333.33p 0 25368.33p {vdd} 25666.67p {vdd} 25701.67p 0 26333.33p 0 26368.33p {vdd}
+ 26666.67p {vdd} 26701.67p 0 27333.33p 0 27368.33p {vdd} 28000.00p {vdd} 28035.00p 0
+ 28333.33p 0 28368.33p {vdd} 29000.00p {vdd} 29035.00p 0 29333.33p 0 29368.33p {vdd}
+ 29666.67p {vdd} 29701.67p 0 30000.00p 0 30035.00p {vdd} 30666.67p {vdd} 30701.67p 0
+ 31000.00p 0 31035.00p {vdd} 32333.33p {vdd} 32368.33p 0 32666.67p 0 32701.67p {vdd}
+ 33333.33p {vdd} 33368.33p 0 34333.33p 0 34368.33p {vdd} 35000.00p {vdd} 35035.00p 0
+ 35333.33p 0 35368.33p {vdd} 35666.67p {vdd} 35701.67p 0 36333.33p 0 36368.33p {vdd}
+ 36666.67p {vdd} 36701.67p 0 37000.00p 0 37035.00p {vdd} 38000.00p {vdd} 38035.00p 0
+ 38333.33p 0 38368.33p {vdd} 39333.33p {vdd} 39368.33p 0 40000.00p 0 40035.00p {vdd}
+ 40666.67p {vdd} 40701.67p 0 41333.33p 0 41368.33p {vdd} 41666.67p {vdd} 41701.67p 0
+ 42000.00p 0 42035.00p {vdd} 42333.33p {vdd} 42368.33p 0 42666.67p 0 42701.67p {vdd}
+ 43000.00p {vdd} 43035.00p 0
+ )
vsmainb smainb 0 pwl(0 {vdd} 1000.00p {vdd} 1035.00p 0 3333.33p 0 3368.33p {vdd} 5333.33p {vdd} 5368.33p 0
+ 5666.67p 0 5701.67p {vdd} 7333.33p {vdd} 7368.33p 0 8000.00p 0 8035.00p {vdd}
+ 9333.33p {vdd} 9368.33p 0 9666.67p 0 9701.67p {vdd} 10000.00p {vdd} 10035.00p 0
+ 10333.33p 0 10368.33p {vdd} 11333.33p {vdd} 11368.33p 0 12666.67p 0 12701.67p {vdd}
+ 13333.33p {vdd} 13368.33p 0 13666.67p 0 13701.67p {vdd} 14666.67p {vdd} 14701.67p 0
+ 15000.00p 0 15035.00p {vdd} 15333.33p {vdd} 15368.33p 0 16000.00p 0 16035.00p {vdd}
+ 16666.67p {vdd} 16701.67p 0 17666.67p 0 17701.67p {vdd} 18000.00p {vdd} 18035.00p 0
+ 18333.33p 0 18368.33p {vdd} 18666.67p {vdd} 18701.67p 0 19000.00p 0 19035.00p {vdd}
+ 19666.67p {vdd} 19701.67p 0 21333.33p 0 21368.33p {vdd} 21666.67p {vdd} 21701.67p 0
+ 22000.00p 0 22035.00p {vdd} 23333.33p {vdd} 23368.33p 0 24333.33p 0 24368.33p {vdd}
+ 25333.33p {vdd} 25368.33p 0 25666.67p 0 25701.67p {vdd} 26333.33p {vdd} 26368.33p 0
+ 26666.67p 0 26701.67p {vdd} 27333.33p {vdd} 27368.33p 0 28000.00p 0 28035.00p {vdd}
+ 28333.33p {vdd} 28368.33p 0 29000.00p 0 29035.00p {vdd} 29333.33p {vdd} 29368.33p 0
+ 29666.67p 0 29701.67p {vdd} 30000.00p {vdd} 30035.00p 0 30666.67p 0 30701.67p {vdd}
+ 31000.00p {vdd} 31035.00p 0 32333.33p 0 32368.33p {vdd} 32666.67p {vdd} 32701.67p 0
+ 33333.33p 0 33368.33p {vdd} 34333.33p {vdd} 34368.33p 0 35000.00p 0 35035.00p {vdd}
+ 35333.33p {vdd} 35368.33p 0 35666.67p 0 35701.67p {vdd} 36333.33p {vdd} 36368.33p 0
+ 36666.67p 0 36701.67p {vdd} 37000.00p {vdd} 37035.00p 0 38000.00p 0 38035.00p {vdd}
+ 38333.33p {vdd} 38368.33p 0 39333.33p 0 39368.33p {vdd} 40000.00p {vdd} 40035.00p 0
+ 40666.67p 0 40701.67p {vdd} 41333.33p {vdd} 41368.33p 0 41666.67p 0 41701.67p {vdd}
+ 42000.00p {vdd} 42035.00p 0 42333.33p 0 42368.33p {vdd} 42666.67p {vdd} 42701.67p 0
+ 43000.00p 0 43035.00p {vdd}
+ )
rmain smain dmain 200
rmainb smainb dmainb 200
xwl_main dmain dmainb 0 wl_mux2_fr

* park the pre, post and post2 streams
rpre loin dpre 200
rpreb hiin dpreb 200
rpost loin dpost 200
rpostb hiin dpostb 200
rpost2 loin dpost2 200
rpost2b hiin dpost2b 200
xwl_pre dpre dpreb 0 wl_mux2_fr
xwl_post dpost dpostb 0 wl_mux2_fr
xwl_post2 dpost2 dpost2b 0 wl_mux2_fr

* put every cell on main with sign 0 so that all kicks add
xpredrv0 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp0 gn0 cen0 vdd 0 predrv scale=1
xwl_predrv0 gp0 gn0 cen0 0 wl_predrv
xpredrv1 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp1 gn1 cen1 vdd 0 predrv scale=1
xwl_predrv1 gp1 gn1 cen1 0 wl_predrv
xpredrv2 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp2 gn2 cen2 vdd 0 predrv scale=1
xwl_predrv2 gp2 gn2 cen2 0 wl_predrv
xpredrv3 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp3 gn3 cen3 vdd 0 predrv scale=1
xwl_predrv3 gp3 gn3 cen3 0 wl_predrv
xpredrv4 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp4 gn4 cen4 vdd 0 predrv scale=1
xwl_predrv4 gp4 gn4 cen4 0 wl_predrv
xpredrv5 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp5 gn5 cen5 vdd 0 predrv scale=1
xwl_predrv5 gp5 gn5 cen5 0 wl_predrv
xpredrv6 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp6 gn6 cen6 vdd 0 predrv scale=1
xwl_predrv6 gp6 gn6 cen6 0 wl_predrv
xpredrv7 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp7 gn7 cen7 vdd 0 predrv scale=0.5
xwl_predrv7 gp7 gn7 cen7 0 wl_predrv
xpredrv8 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp8 gn8 cen8 vdd 0 predrv scale=0.25
xwl_predrv8 gp8 gn8 cen8 0 wl_predrv
xpredrv9 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp9 gn9 cen9 vdd 0 predrv scale=0.125
xwl_predrv9 gp9 gn9 cen9 0 wl_predrv
xpredrv10 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp10 gn10 cen10 vdd 0 predrv scale=0.0625
xwl_predrv10 gp10 gn10 cen10 0 wl_predrv
xpredrv11 dpre dpreb dmain dmainb dpost dpostb dpost2 dpost2b lo hi lo lo lo lo gp11 gn11 cen11 vdd 0 predrv scale=0.03125
xwl_predrv11 gp11 gn11 cen11 0 wl_predrv

* add the pads and the matched far end
cpadp padp 0 200f
cpadn padn 0 200f
rfar padp padn 100

* place the output stage at trim code 5, or at code 9 with legs 5 to 8 on mid
xbias iref en vbn vbc vdd 0 bias
xwl_bias vbn vbc 0 wl_bias
xsources vbn src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref lo lo
+ hi hi hi hi hi mid mid mid mid lo
+ hi hi hi hi hi mid mid mid mid lo
+ hi hi hi hi hi mid mid mid mid lo
+ hi hi hi hi hi mid mid mid mid lo
+ hi hi hi hi hi mid mid mid mid lo
+ hi hi hi hi hi mid mid mid mid lo
+ hi hi hi hi hi mid mid mid mid lo
+ vdd 0 drv_sources
xwl_sources src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref 0 wl_drv_sources
xarray src0 src1 src2 src3 src4 src5 src6 src7 src8 src9 src10 src11 srcref
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11
+ cen0 cen1 cen2 cen3 cen4 cen5 cen6 cen7 cen8 cen9 cen10 cen11
+ lo lo lo lo lo lo lo
+ lo vbc sns ref padp padn vdd 0 drv_array
rsns vdd sns 300
rref vdd ref 300

* KLU and a 20 ps step cap, but no device bypass, which skips the small kicks this deck measures
.options klu
.csparam vsup={vdd}
.control
set num_threads=1

* keep the nodes the figures read
save v(vbn) v(vbc) v(src0) v(padp) v(padn) v(xarray.com0) v(xarray.com11) v(xarray.cg0)

* run PRBS7 at codes 5 and 9
* Code 9 moves vmid to the supply with alter, because alterparam needs a reset that expands the deck again.
foreach code 5 9
  if $code = 9
    alter @vmid[dc] = $&vsup
  end
  echo "r9_cell: 127 bits of PRBS7 at 3 Gb/s, trim code $code"
  tran 10p 43.5n 1n 20p

  * find the lowest common node and source drain
  let com_min_mv = 1000 * vecmin(v(xarray.com0))
  let com11_min_mv = 1000 * vecmin(v(xarray.com11))
  let src_min_mv = 1000 * vecmin(v(src0))
  echo "com_min_code{$code}_mv = $&com_min_mv"
  echo "com11_min_code{$code}_mv = $&com11_min_mv"
  echo "src_min_code{$code}_mv = $&src_min_mv"

  * measure the kick against the level before the first edge
  let kick_vbn_mv = 1000 * vecmax(abs(v(vbn) - v(vbn)[0]))
  let kick_vbc_mv = 1000 * vecmax(abs(v(vbc) - v(vbc)[0]))
  let kick_cg_mv = 1000 * vecmax(abs(v(xarray.cg0) - v(xarray.cg0)[0]))
  echo "kick_vbn_code{$code}_mv = $&kick_vbn_mv"
  echo "kick_vbc_code{$code}_mv = $&kick_vbc_mv"
  echo "kick_cg_code{$code}_mv = $&kick_cg_mv"

  * check the output swing
  let vout = v(padp) - v(padn)
  let out_max_mv = 1000 * vecmax(vout)
  let out_min_mv = 1000 * vecmin(vout)
  echo "out_max_code{$code}_mv = $&out_max_mv"
  echo "out_min_code{$code}_mv = $&out_min_mv"

  * keep code 5 for the worst of both
  if $code = 5
    set com_first = "$&com_min_mv"
    set vbn_first = "$&kick_vbn_mv"
    set vbc_first = "$&kick_vbc_mv"
  end
end

* report the worst of both codes
let com_min_mv = min($com_first, com_min_mv)
let kick_vbn_mv = max($vbn_first, kick_vbn_mv)
let kick_vbc_mv = max($vbc_first, kick_vbc_mv)
echo "com_min_mv = $&com_min_mv"
echo "kick_vbn_mv = $&kick_vbn_mv"
echo "kick_vbc_mv = $&kick_vbc_mv"
rusage time
.endc

.include benches/cpu.inc

.end
