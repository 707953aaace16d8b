* ----------------------------------------------------------------------------
* known_cf_100f.cir    100 fF across 20 kOhm, held and driven as in the bench
* ----------------------------------------------------------------------------

cf   vo  vin 100f
rf   vo  vin 20k
cin  vin 0   2p
co   vo  0   1p
rout vo  0   5k

vprobe vin  hold 0
chold  hold 0 1
vdrive drive 0 dc 0 ac 1
cdrive drive vo 1
