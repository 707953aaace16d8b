hilq output buffer
* ----------------------------------------------------------------------------
* buffer.sp    Output buffer gain, rest level, flatness and step
* ----------------------------------------------------------------------------

.param vrest=0.8 vfull=1.3 rsource=1k

* ---------------------------------------------------------------- supply and bias
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
iref_source vdd iref 10u
riref       vdd iref 100meg
xbias vdd 0 iref ib_core ib_inj ib_cmp ib_buf bias

* Loads of the other bias outputs, as the core, injector and comparator have them
xcore_load ib_core ib_core vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xinj_load  ib_inj  ib_inj  0 0     sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xcmp_load  ib_cmp  ib_cmp  0 0     sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- input
* The core's output: rest at 0.8 V, then a full-scale step with the edge of
* a closed loop near 40 MHz, behind the loop's output resistance
vsource source 0 pwl(0 {vrest} 100n {vrest} 102n {vrest+0.24*(vfull-vrest)} 104n {vrest+0.48*(vfull-vrest)}
+                   106n {vrest+0.67*(vfull-vrest)} 108n {vrest+0.81*(vfull-vrest)} 110n {vrest+0.90*(vfull-vrest)}
+                   113n {vrest+0.97*(vfull-vrest)} 116n {vfull}) ac 1
rsource source in {rsource}

xbuf vdd 0 ib_buf in out buffer
cload out 0 1p

.control
set num_threads=1
op
let vout_rest = v(out)
print vout_rest

ac dec 40 1e4 1e9
meas ac gain_low find vdb(out) at=1e5
meas ac gain_20  find vdb(out) at=2e7
meas ac gain_50  find vdb(out) at=5e7
let flat_20_db = gain_20 - gain_low
let flat_50_db = gain_50 - gain_low
print flat_20_db flat_50_db

tran 0.05n 400n
meas tran out_before find v(out) at=99n
meas tran out_after  avg v(out) from=350n to=400n
meas tran out_20     find v(out) at=136n
meas tran idd_a      avg i(vsupply) from=350n to=400n
meas tran in_after avg v(in) from=350n to=400n
meas tran in_before find v(in) at=99n
let gain = (out_after - out_before) / (in_after - in_before)
let settle_20_pct = 100 * (out_after - out_20) / (out_after - out_before)
let idd_ua = -1e6 * idd_a
print gain settle_20_pct idd_ua
.endc

.end
