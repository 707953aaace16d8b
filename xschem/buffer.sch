v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 -240 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} 100 240 0 1 {name=p_vss lab=vss}
C {ipin.sym} 100 40 0 0 {name=p_ib lab=ib}
C {ipin.sym} 100 -100 0 0 {name=p_in lab=in}
C {opin.sym} 900 0 0 0 {name=p_out lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 0 {name=M1 L=0.25 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 500 100 0 0 {name=M2 body=vss L=0.5 W=60 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 320 100 0 1 {name=M3 body=vss L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 100 -240 520 -240 {lab=vdd}
N 520 -240 520 -130 {lab=vdd}
N 100 -100 480 -100 {lab=in}
N 520 -100 520 -70 {lab=out}
N 520 -70 520 0 {lab=out}
N 520 0 520 70 {lab=out}
N 520 0 900 0 {lab=out}
N 100 40 300 40 {lab=ib}
N 300 40 300 70 {lab=ib}
N 300 40 400 40 {lab=ib}
N 400 40 400 100 {lab=ib}
N 340 100 400 100 {lab=ib}
N 400 100 480 100 {lab=ib}
N 100 240 520 240 {lab=vss}
N 520 240 520 130 {lab=vss}
N 300 130 300 240 {lab=vss}
T {------------------------------------------------------------
buffer.sch    lvt source follower driving the output pad
------------------------------------------------------------} 40 -360 0 0 0.4 0.4 {}
T {follower, body on out in its own
deep n-well; wide for a low Vgs, so
out rests at 0.2 V or more cold} 640 -150 0 0 0.2 0.2 {}
T {0.1 mA sink, 10:1 from M3; a small
gate, so the charge that each out step
couples into it is gone within the edge} 640 80 0 0 0.2 0.2 {}
T {10 uA diode} 190 150 0 0 0.2 0.2 {}
B 2 -20 -400 1020 292 {fill=false}
