* ----------------------------------------------------------------------------
* known_margin_56.cir    Loop of 56.16 degrees margin at 59.49 MHz
* ----------------------------------------------------------------------------

* A transconductor drives Ro and Co, and Rf feeds the output back to the input
* node, which carries Cin and Rin. Rf loads both ends, so a voltage injection
* alone does not give the loop gain. The probe sits between the end of Rf (x)
* and the transconductor's input (y).

.param loop_in=1 loop_v=0 loop_i=0
.param gm=1m ro=1meg co=0.2p rf=10k cin=2p rin=1meg

g1    o 0 y 0 {gm}
ro    o 0 {ro}
co    o 0 {co}
rf    o x {rf}
cin   y 0 {cin}
rin   y 0 {rin}
iin   0 x dc 0 ac {loop_in}
vloop y x dc 0 ac {loop_v}
iloop 0 x dc 0 ac {loop_i}
