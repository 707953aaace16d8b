* ----------------------------------------------------------------------------
* core_groups.spice    Core devices of each noise group, schematic names
* ----------------------------------------------------------------------------

.subckt core vdd vss ib vref vin vo vth
XM_pair_in fold_in vin tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=400 nf=40
XM_pair_ref fold_ref vref tail tail sky130_fd_pr__pfet_01v8_lvt L=0.35 W=400 nf=40
XM_tail tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=800 nf=100
XM_sink_in fold_in vbn sdeg_in vss sky130_fd_pr__nfet_01v8 L=1 W=120 nf=60
XM_vbn vbn vbn sdeg_vbn vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XR_deg_in[0] vss sdeg_in vss sky130_fd_pr__res_high_po_1p41 L=10.5 mult=1 m=1
XR_deg_vbn[0] vss sdeg_vbn vss sky130_fd_pr__res_high_po_1p41 L=10.5 mult=1 m=1
XM_load_in load_in mirror vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=160 nf=20
XM_pcas_in vo vbpc load_in vdd sky130_fd_pr__pfet_01v8 L=0.2 W=256 nf=32
XM_ncas_in vo vbnc fold_in vss sky130_fd_pr__nfet_01v8 L=0.35 W=80 nf=16
XM_swn0 top0 on0 vin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1
XR_f[1] rf[0] vo vss sky130_fd_pr__res_high_po_5p73 L=6.95 mult=1 m=1
XR_f[0] vin rf[0] vss sky130_fd_pr__res_high_po_5p73 L=6.95 mult=1 m=1
XR_rep[0] rp[0] vth vss sky130_fd_pr__res_high_po_5p73 L=6.95 mult=1 m=1
XR_rep_half vref rp[0] vss sky130_fd_pr__res_high_po_5p73 L=2.84 mult=1 m=1
XR_dummy vss vss vss sky130_fd_pr__res_high_po_5p73 L=6.95 mult=1 m=1
.ends
