* ----------------------------------------------------------------------------
* core_extracted.spice    Extracted core with split and swapped pair fingers
* ----------------------------------------------------------------------------

.subckt core vdd vss ib vref vin vo vth
X0 tail vin fold_in tail sky130_fd_pr__pfet_01v8_lvt ad=1 as=1 pd=4 ps=4 w=10 l=0.35
X1 fold_in vin tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 as=1 pd=4 ps=4 w=10 l=0.35
X2 fold_ref vref tail tail sky130_fd_pr__pfet_01v8_lvt ad=1 as=1 pd=4 ps=4 w=10 l=0.35
C0 vin vss 12f
.ends
