* ----------------------------------------------------------------------------
* fingers_garbled.spice    A finger whose width cannot be read
* ----------------------------------------------------------------------------
.subckt pair d1 g1 s vss
X0 d1 g1 s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=1.8 w=2x l=1
.ends
