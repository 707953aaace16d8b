* ----------------------------------------------------------------------------
* first_order.cir    RC low-pass that never reaches -90 degrees
* ----------------------------------------------------------------------------

.param loop_in=1

iin 0 drive ac {loop_in}
rdrive drive 0 20k
rseries drive vout 1k
cshunt vout 0 1p
