hilq injector ratio, delay and charge
* ----------------------------------------------------------------------------
* injector_ratio.sp    Copy-to-sink ratio, sink delay and charge into vin
* ----------------------------------------------------------------------------

.param rsum   = 300
.param rret   = 100
.param cth    = 50f
.param ton    = 200n
.param thigh  = 300n

* ---------------------------------------------------------------- supply and bias
Vdd     vdd_in  0        {vdd}
Rdd     vdd_in  vdd      0.5
Vidd    vdd     vdd_inj  0

Iref    vdd     iref     10u
Riref   vdd     iref     20Meg

xbias   vdd 0 iref ib_core ib_inj ib_cmp ib_buf  bias

* Loads of the other bias outputs, as the core, comparator and buffer have them
Xcore   ib_core ib_core vdd vdd  sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xcmp    ib_cmp ib_cmp 0 0        sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
Xbuf    ib_buf ib_buf 0 0        sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- summing node
* The core holds vin at the reference with about 300 Ohm at DC
Vsum    vsum    0        0.8
Rsum    vsum    vin_s    {rsum}
Vsink   vin_s   vin      0

* ---------------------------------------------------------------- replica string
.subckt string8 top bottom
xr1 top n1     0 sky130_fd_pr__res_high_po_2p85 L=2.84 mult=1 m=1
xr2 n1  n2     0 sky130_fd_pr__res_high_po_2p85 L=2.84 mult=1 m=1
xr3 n2  n3     0 sky130_fd_pr__res_high_po_2p85 L=2.84 mult=1 m=1
xr4 n3  n4     0 sky130_fd_pr__res_high_po_2p85 L=2.84 mult=1 m=1
xr5 n4  n5     0 sky130_fd_pr__res_high_po_2p85 L=2.84 mult=1 m=1
xr6 n5  n6     0 sky130_fd_pr__res_high_po_2p85 L=2.84 mult=1 m=1
xr7 n6  n7     0 sky130_fd_pr__res_high_po_2p85 L=2.84 mult=1 m=1
xr8 n7  bottom 0 sky130_fd_pr__res_high_po_2p85 L=2.84 mult=1 m=1
.ends string8

xs1     vth     s1       string8
xs2     s1      s2       string8
xs3     s2      s3       string8
xs4     s3      s4       string8
xs5     s4      s5       string8
xs6     s5      s6       string8
Vcopy   s6      s_ret    0
Rret    s_ret   vret     {rret}
Vret    vret    0        0.8
Cth     vth     0        {cth}

* ---------------------------------------------------------------- step command
Vinj    inj_s   0        PULSE(0 {vdd} {ton} 0.2n 0.2n {thigh} 1)
Rinj    inj_s   inj_in   50
xdrv    inj_in 0 0 vdd vdd inj  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- injector
xinj    vdd_inj 0 ib_inj inj vin vth  injector

.control
set num_threads=1
save v(inj) v(vth) v(vdd) i(vsink) i(vcopy) i(vidd)
tran 0.02n 600n 0 0.05n

* settled currents at the end of the step
let half = v(vdd)[0] / 2
meas tran t_on  when v(inj)=$&half rise=1
meas tran t_off when v(inj)=$&half fall=1
let t_a = t_off - 90n
let t_b = t_off - 2n
meas tran sink  avg i(vsink) from=$&t_a to=$&t_b
meas tran copy  avg i(vcopy) from=$&t_a to=$&t_b
meas tran vth_end avg v(vth) from=$&t_a to=$&t_b
meas tran vth_start find v(vth) at=$&t_on
meas tran idd_on  avg i(vidd) from=$&t_a to=$&t_b
let t_c = t_on - 50n
let t_d = t_on - 2n
meas tran idd_off avg i(vidd) from=$&t_c to=$&t_d
let sink_ua = sink * 1e6
let copy_ua = copy * 1e6
let ratio = copy / sink
let idd_on_ua = idd_on * 1e6
let idd_off_ua = idd_off * 1e6

* copy leads, sink follows
let vth_band = vth_end - 0.001 * (vth_end - vth_start)
let sink10 = 0.1 * sink
let sink999 = 0.999 * sink
meas tran t_vth  when v(vth)=$&vth_band cross=last from=$&t_on to=$&t_b
meas tran t_s10  when i(vsink)=$&sink10 rise=1 from=$&t_on
meas tran t_s999 when i(vsink)=$&sink999 cross=last from=$&t_on to=$&t_b
let delay_ns = (t_s10 - t_on) * 1e9
let vth_settle_ns = (t_vth - t_on) * 1e9
let lead_ns = delay_ns - vth_settle_ns
let sink_on_ns = (t_s999 - t_on) * 1e9

* Charge beyond a clean current step at the 50 % point of each edge
let sink50 = 0.5 * sink
meas tran t_on50  when i(vsink)=$&sink50 rise=1 from=$&t_on
meas tran t_off50 when i(vsink)=$&sink50 fall=1 from=$&t_off
let t_e = t_on - 2n
let t_f = t_on + 60n
meas tran q_on integ i(vsink) from=$&t_e to=$&t_f
let t_g = t_off - 2n
let t_h = t_off + 60n
meas tran q_off integ i(vsink) from=$&t_g to=$&t_h
let charge_on_fc = (q_on - sink * (t_f - t_on50)) * 1e15
let charge_off_fc = (q_off - sink * (t_off50 - t_g)) * 1e15

echo "sink_ua = $&sink_ua"
echo "copy_ua = $&copy_ua"
echo "ratio = $&ratio"
echo "delay_ns = $&delay_ns"
echo "vth_settle_ns = $&vth_settle_ns"
echo "lead_ns = $&lead_ns"
echo "sink_on_ns = $&sink_on_ns"
echo "charge_on_fc = $&charge_on_fc"
echo "charge_off_fc = $&charge_off_fc"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
.endc

.end
