* ----------------------------------------------------------------------------
* fingers.spice    Extracted fingers: two devices of three and two fingers
* ----------------------------------------------------------------------------
.subckt pair d1 d2 g1 g2 s vss
X0 d1 g1 s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=1.8 w=2 l=1
X1 s g1 d1 vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.2 as=0.1 ps=1.2 w=2 l=1
X2 d1 g1 s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=1.8 w=2 l=1
X3 d2 g2 s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=1.8 w=2 l=1
X4 d2 g2 s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=1.8 w=2 l=0.5
X5 d1 s sky130_fd_pr__res_high_po_1p41 l=10.5
C0 d1 vss 1.5f
.ends
