hilq bias start-up
* ----------------------------------------------------------------------------
* bias_start.sp    Bias currents after the supply ramp
* ----------------------------------------------------------------------------

.param tramp=200n

* ---------------------------------------------------------------- supply and reference
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 0.5
iref_source vdd iref pwl(0 0 {tramp} 10u)
riref       vdd iref 100meg

xbias vdd 0 iref ib_core ib_inj ib_cmp ib_buf bias

* ---------------------------------------------------------------- loads
* Each output feeds the diode that its block has, through an ammeter
vcore_meter core_d ib_core 0
xcore_load core_d core_d vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
vinj_meter ib_inj inj_d 0
xinj_load  inj_d inj_d 0 0 sky130_fd_pr__nfet_01v8 L=4 W=10 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
vcmp_meter ib_cmp cmp_d 0
xcmp_load  cmp_d cmp_d 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
vbuf_meter ib_buf buf_d 0
xbuf_load  buf_d buf_d 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
save i(vcore_meter) i(vinj_meter) i(vcmp_meter) i(vbuf_meter)
tran 0.5n 2u 0 1n

* Time after the ramp at which each current stays within 0.1 % of its end
* value, and its error at 0.7 us, where the first trial of a calibration
* released at the end of the ramp begins
meas tran core_end avg i(vcore_meter) from=1.9u to=2u
let core_error = abs(i(vcore_meter) / core_end - 1)
meas tran core_settled when core_error=1e-3 cross=last
let core_settle_ns = (core_settled - 200n) * 1e9
meas tran core_error_first find core_error at=700n
let core_ua = abs(core_end) * 1e6
let core_first_pct = 100 * core_error_first
print core_ua core_settle_ns core_first_pct

meas tran inj_end avg i(vinj_meter) from=1.9u to=2u
let inj_error = abs(i(vinj_meter) / inj_end - 1)
meas tran inj_settled when inj_error=1e-3 cross=last
let inj_settle_ns = (inj_settled - 200n) * 1e9
meas tran inj_error_first find inj_error at=700n
let inj_ua = abs(inj_end) * 1e6
let inj_first_pct = 100 * inj_error_first
print inj_ua inj_settle_ns inj_first_pct

meas tran cmp_end avg i(vcmp_meter) from=1.9u to=2u
let cmp_error = abs(i(vcmp_meter) / cmp_end - 1)
meas tran cmp_settled when cmp_error=1e-3 cross=last
let cmp_settle_ns = (cmp_settled - 200n) * 1e9
meas tran cmp_error_first find cmp_error at=700n
let cmp_ua = abs(cmp_end) * 1e6
let cmp_first_pct = 100 * cmp_error_first
print cmp_ua cmp_settle_ns cmp_first_pct

meas tran buf_end avg i(vbuf_meter) from=1.9u to=2u
let buf_error = abs(i(vbuf_meter) / buf_end - 1)
meas tran buf_settled when buf_error=1e-3 cross=last
let buf_settle_ns = (buf_settled - 200n) * 1e9
meas tran buf_error_first find buf_error at=700n
let buf_ua = abs(buf_end) * 1e6
let buf_first_pct = 100 * buf_error_first
print buf_ua buf_settle_ns buf_first_pct

.endc

.end
