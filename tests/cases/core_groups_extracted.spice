* ----------------------------------------------------------------------------
* core_groups_extracted.spice    The same core as extracted: numbered devices
* ----------------------------------------------------------------------------

.subckt core vdd vss ib vref vin vo vth
X0 tail vin fold_in tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=40 ad=1 as=1 pd=4 ps=4
X1 fold_ref vref tail tail sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=40 ad=1 as=1 pd=4 ps=4
X2 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=1 as=1 pd=4 ps=4
X3 sdeg_in vbn fold_in vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=60 ad=1 as=1 pd=4 ps=4
X4 sdeg_in vss vss sky130_fd_pr__res_high_po_1p41 l=10.5
X5 load_in mirror vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=20 ad=1 as=1 pd=4 ps=4
X6 net_3_4 vo vss sky130_fd_pr__res_high_po_5p73 l=6.95
X7 net_3_4 vin vss sky130_fd_pr__res_high_po_5p73 l=6.95
X8 net_5_6 vth vss sky130_fd_pr__res_high_po_5p73 l=6.95
X9 vref net_5_6 vss sky130_fd_pr__res_high_po_5p73 l=2.84
C0 vin vo 9.5f
.ends
