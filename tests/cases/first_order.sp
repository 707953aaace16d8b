first order
* ----------------------------------------------------------------------------
* first_order.sp    RC low-pass that never reaches -90 degrees
* ----------------------------------------------------------------------------

iin 0 drive ac 1
rdrive drive 0 20k
rseries drive vout 1k
cshunt vout 0 1p

.save v(vout)
.ac dec 200 1e3 1e10
.include ../../benches/loop_q.inc
.end
