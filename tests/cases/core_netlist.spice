* ----------------------------------------------------------------------------
* core_netlist.spice    Core and buffer subcircuits for the probe tests
* ----------------------------------------------------------------------------

.subckt buffer vdd vss ib vin out
XM1 vdd vin out out sky130_fd_pr__nfet_01v8_lvt L=0.25 W=80 nf=16
.ends

.subckt core vdd vss ib vref vin vo vth
XM_pair_ref fold_ref vref tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=400 nf=40
XM_pair_in fold_in vin tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=400 nf=40
+ mult=1 m=1
XM_switch top0 vin vin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1
XR_f1 vo vin vss sky130_fd_pr__res_high_po_2p85 L=2.84 mult=1 m=1
.ends
