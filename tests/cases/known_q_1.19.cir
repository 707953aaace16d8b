* ----------------------------------------------------------------------------
* known_q_1.19.cir    Series RLC low-pass of Q = 1.19 at 30 MHz
* ----------------------------------------------------------------------------

.param loop_in=1
.param f0=30e6 c0=1p q0=1.19
.param l0='1/((2*3.14159265358979*f0)**2*c0)'
.param r0='sqrt(l0/c0)/q0'

iin 0 drive ac {loop_in}
rdrive drive 0 20k
ebuffer buffered 0 drive 0 1
lseries buffered mid {l0}
rseries mid vout {r0}
cshunt vout 0 {c0}
