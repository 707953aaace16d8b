* ----------------------------------------------------------------------------
* unprobed_cf.cir    Feedback network with no probe source on vin
* ----------------------------------------------------------------------------

cf   vo  vin 100f
rf   vo  vin 20k
chold vin 0 1
vdrive drive 0 dc 0 ac 1
cdrive drive vo 1
