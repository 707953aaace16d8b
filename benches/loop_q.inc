* ----------------------------------------------------------------------------
* loop_q.inc    Closed-loop Q and phase margin from vout
* ----------------------------------------------------------------------------

* Q is the gain at the -90 degree point over the low-frequency gain, and the
* phase margin follows from Q by Eq. 8 of the first reference.
.meas ac f90    when vp(vout)=-1.5707963 cross=1
.meas ac g_low  find vm(vout) at=1e3
.meas ac g_90   find vm(vout) when vp(vout)=-1.5707963 cross=1
.meas ac q      param='g_90/g_low'
.meas ac pm_deg param='atan((1/q)/sqrt(sqrt(1+1/(4*q**4))-1/(2*q**2)))*180/3.14159265358979'
