v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
buffer.sch    lvt source follower driving the output pad
------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p_vss lab=vss}
C {ipin.sym} 0 -80 0 0 {name=p_ib lab=ib}
C {ipin.sym} 0 -40 0 0 {name=p_in lab=in}
C {opin.sym} 0 0 0 0 {name=p_out lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M1 L=0.25 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=out}
T {follower in deep n-well, body on out, wide for low Vgs, Cin under 30 fF} 530 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M2 L=0.7 W=252 nf=42 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 980 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 1020 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l8 lab=vss}
T {0.3 mA sink, wide for low Vdsat, L = 0.7 keeps its gate fast after a step} 1130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M3 L=0.7 W=8.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=vss}
T {10 uA diode, 1:30 to M2, about 1.5 pF of sink gate on it} 1730 -20 0 0 0.2 0.2 {}
