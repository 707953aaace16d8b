known Q of 0.5
* ----------------------------------------------------------------------------
* known_q_0.5.sp    Series RLC low-pass of Q = 0.5 at 30 MHz
* ----------------------------------------------------------------------------

.param f0=30e6 c0=1p q0=0.5
.param l0='1/((2*3.14159265358979*f0)**2*c0)'
.param r0='sqrt(l0/c0)/q0'

iin 0 drive ac 1
rdrive drive 0 20k
ebuffer buffered 0 drive 0 1
lseries buffered mid {l0}
rseries mid vout {r0}
cshunt vout 0 {c0}

.save v(vout)
.ac dec 200 1e3 1e10
.include ../../benches/loop_q.inc
.end
