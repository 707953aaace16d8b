v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
injector.sch    Delayed step sink and matched PMOS copy
------------------------------------------------------------} -40 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 -160 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} 0 -120 0 0 {name=p_vss lab=vss}
C {ipin.sym} 0 -80 0 0 {name=p_ib lab=ib}
C {ipin.sym} 0 -40 0 0 {name=p_inj lab=inj}
C {iopin.sym} 0 0 0 0 {name=p_vin lab=vin}
C {iopin.sym} 0 40 0 0 {name=p_vth lab=vth}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 L=4 W=20.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 lab=nz}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=ns1}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=vss}
T {10 uA reference, half of M3 at equal density} 530 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M2 L=0.5 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l5 lab=ng}
C {lab_pin.sym} 980 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 1020 30 0 1 {name=l7 lab=nz}
C {lab_pin.sym} 1020 0 0 1 {name=l8 lab=vss}
T {lvt cascode in the diode loop, M1 Vds near 0.2 V} 1130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M3 L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=sink_a}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 1620 30 0 1 {name=l11 lab=ns3}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=vss}
T {20 uA sink, 160 um2 over 0.25 V degeneration for matching} 1730 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M4 L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l13 lab=sink_b}
C {lab_pin.sym} 2180 0 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 2220 30 0 1 {name=l15 lab=ns4}
C {lab_pin.sym} 2220 0 0 1 {name=l16 lab=vss}
T {copy reference, twin of M3} 2330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M5 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l17 lab=step}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 420 330 0 1 {name=l19 lab=sink_a}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=vss}
T {lvt cascode, wide so ib stays near 1.1 V} 530 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 300 0 0 {name=M6 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l21 lab=mirror_g}
C {lab_pin.sym} 980 300 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1020 330 0 1 {name=l23 lab=sink_b}
C {lab_pin.sym} 1020 300 0 1 {name=l24 lab=vss}
T {cascode, twin of M5} 1130 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=M7 L=3 W=360 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l25 lab=mirror_a}
C {lab_pin.sym} 1580 300 0 0 {name=l26 lab=mirror_g}
C {lab_pin.sym} 1620 330 0 1 {name=l27 lab=mirror_d}
C {lab_pin.sym} 1620 300 0 1 {name=l28 lab=vdd}
T {copy mirror input, 1080 um2 near weak inversion, low Vdsat} 1730 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 300 0 0 {name=M8 L=3 W=360 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l29 lab=mirror_b}
C {lab_pin.sym} 2180 300 0 0 {name=l30 lab=mirror_g}
C {lab_pin.sym} 2220 330 0 1 {name=l31 lab=copy}
C {lab_pin.sym} 2220 300 0 1 {name=l32 lab=vdd}
T {copy output, twin of M7, Vsd 0.19 V at vth 1.35 V and 1.71 V} 2330 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l33 lab=vin}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=sink_on}
C {lab_pin.sym} 420 630 0 1 {name=l35 lab=step}
C {lab_pin.sym} 420 600 0 1 {name=l36 lab=vss}
T {short switch, keeps vin load and charge small} 530 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M10 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l38 lab=sink_off}
C {lab_pin.sym} 1020 630 0 1 {name=l39 lab=step}
C {lab_pin.sym} 1020 600 0 1 {name=l40 lab=vss}
T {dump, Vgs holds the steering node near its on level} 1130 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=M11 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l41 lab=vth}
C {lab_pin.sym} 1580 600 0 0 {name=l42 lab=inj_b}
C {lab_pin.sym} 1620 630 0 1 {name=l43 lab=copy}
C {lab_pin.sym} 1620 600 0 1 {name=l44 lab=vdd}
T {switch to the replica string, wide for a 20 mV drop} 1730 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 600 0 0 {name=M12 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2180 600 0 0 {name=l46 lab=inj}
C {lab_pin.sym} 2220 630 0 1 {name=l47 lab=copy}
C {lab_pin.sym} 2220 600 0 1 {name=l48 lab=vdd}
T {dump, narrow so the copy idles near its on level} 2330 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l49 lab=inj_b}
C {lab_pin.sym} 380 900 0 0 {name=l50 lab=inj}
C {lab_pin.sym} 420 930 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l52 lab=vss}
T {local inverter} 530 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 980 900 0 0 {name=l54 lab=inj}
C {lab_pin.sym} 1020 930 0 1 {name=l55 lab=inj_b}
C {lab_pin.sym} 1020 900 0 1 {name=l56 lab=vdd}
T {local inverter} 1130 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=M15 L=3 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l57 lab=delay_deg}
C {lab_pin.sym} 1580 900 0 0 {name=l58 lab=mirror_g}
C {lab_pin.sym} 1620 930 0 1 {name=l59 lab=delay_bias}
C {lab_pin.sym} 1620 900 0 1 {name=l60 lab=vdd}
T {1.1 uA delay bias, 1/18 of M7 over 18 times R5} 1730 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 900 0 0 {name=M16 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 870 0 1 {name=l61 lab=delay_bias}
C {lab_pin.sym} 2180 900 0 0 {name=l62 lab=delay_bias}
C {lab_pin.sym} 2220 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2220 900 0 1 {name=l64 lab=vss}
T {delay bias diode, 2 um2 at 1.1 uA} 2330 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M17 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l65 lab=delay_tail}
C {lab_pin.sym} 380 1200 0 0 {name=l66 lab=delay_bias}
C {lab_pin.sym} 420 1230 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l68 lab=vss}
T {ramp current, twin of M16, small so its channel charge barely moves the ramp} 530 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l69 lab=ramp}
C {lab_pin.sym} 980 1200 0 0 {name=l70 lab=inj}
C {lab_pin.sym} 1020 1230 0 1 {name=l71 lab=delay_tail}
C {lab_pin.sym} 1020 1200 0 1 {name=l72 lab=vss}
T {ramp switch, minimum size} 1130 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l74 lab=inj}
C {lab_pin.sym} 1620 1230 0 1 {name=l75 lab=ramp}
C {lab_pin.sym} 1620 1200 0 1 {name=l76 lab=vdd}
T {resets the ramp within 0.2 ns when inj falls} 1730 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 1 {name=l77 lab=late}
C {lab_pin.sym} 2180 1200 0 0 {name=l78 lab=ramp}
C {lab_pin.sym} 2220 1230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2220 1200 0 1 {name=l80 lab=vss}
T {ramp detector, minimum size, trips near vdd/2} 2330 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=l82 lab=ramp}
C {lab_pin.sym} 420 1530 0 1 {name=l83 lab=late}
C {lab_pin.sym} 420 1500 0 1 {name=l84 lab=vdd}
T {ramp detector, minimum size, trips near vdd/2} 530 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l85 lab=late_b}
C {lab_pin.sym} 980 1500 0 0 {name=l86 lab=late}
C {lab_pin.sym} 1020 1530 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1020 1500 0 1 {name=l88 lab=vss}
T {sharpens the slow detector edge} 1130 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1580 1500 0 0 {name=l90 lab=late}
C {lab_pin.sym} 1620 1530 0 1 {name=l91 lab=late_b}
C {lab_pin.sym} 1620 1500 0 1 {name=l92 lab=vdd}
T {sharpens the slow detector edge} 1730 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1500 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 1 {name=l93 lab=sink_on}
C {lab_pin.sym} 2180 1500 0 0 {name=l94 lab=late_b}
C {lab_pin.sym} 2220 1530 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2220 1500 0 1 {name=l96 lab=vss}
T {sink switch driver, 0.13 ns edge on 3 fF} 2330 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 380 1800 0 0 {name=l98 lab=late_b}
C {lab_pin.sym} 420 1830 0 1 {name=l99 lab=sink_on}
C {lab_pin.sym} 420 1800 0 1 {name=l100 lab=vdd}
T {sink switch driver, 0.13 ns edge on 3 fF} 530 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l101 lab=sink_off}
C {lab_pin.sym} 980 1800 0 0 {name=l102 lab=sink_on}
C {lab_pin.sym} 1020 1830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1020 1800 0 1 {name=l104 lab=vss}
T {dump driver, turns M10 off just after M9 turns on} 1130 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1580 1800 0 0 {name=l106 lab=sink_on}
C {lab_pin.sym} 1620 1830 0 1 {name=l107 lab=sink_off}
C {lab_pin.sym} 1620 1800 0 1 {name=l108 lab=vdd}
T {dump driver, turns M10 off just after M9 turns on} 1730 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2100 0 0 {name=R1 W=1 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2070 0 1 {name=l109 lab=ib}
C {lab_pin.sym} 400 2130 0 1 {name=l110 lab=ng}
C {lab_pin.sym} 380 2100 0 0 {name=l111 lab=vss}
T {0.1 V drop lifts the cascode gates above ng} 530 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2100 0 0 {name=R2 W=2.0 L=154 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2070 0 1 {name=l112 lab=ns1}
C {lab_pin.sym} 1000 2130 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 980 2100 0 0 {name=l114 lab=vss}
T {twice R3 at half the current} 1130 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2100 0 0 {name=R3 W=4 L=154 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2070 0 1 {name=l115 lab=ns3}
C {lab_pin.sym} 1600 2130 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1580 2100 0 0 {name=l117 lab=vss}
T {0.25 V degeneration, 616 um2 so it matches R4} 1730 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 2100 0 0 {name=R4 W=4 L=154 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 2070 0 1 {name=l118 lab=ns4}
C {lab_pin.sym} 2200 2130 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2180 2100 0 0 {name=l120 lab=vss}
T {twin of R3} 2330 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2400 0 0 {name=R5 W=4 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2370 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 400 2430 0 1 {name=l122 lab=mirror_a}
C {lab_pin.sym} 380 2400 0 0 {name=l123 lab=vss}
T {0.15 V degeneration, what the copy headroom allows} 530 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 2400 0 0 {name=R6 W=4 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2370 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 1000 2430 0 1 {name=l125 lab=mirror_b}
C {lab_pin.sym} 980 2400 0 0 {name=l126 lab=vss}
T {twin of R5} 1130 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2400 0 0 {name=R7 W=1 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2370 0 1 {name=l127 lab=mirror_d}
C {lab_pin.sym} 1600 2430 0 1 {name=l128 lab=mirror_g}
C {lab_pin.sym} 1580 2400 0 0 {name=l129 lab=vss}
T {0.3 V shift brings M7 Vsd near the copy Vsd} 1730 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 2400 0 0 {name=R8 W=0.35 L=145 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 2370 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 2200 2430 0 1 {name=l131 lab=delay_deg}
C {lab_pin.sym} 2180 2400 0 0 {name=l132 lab=vss}
T {same 0.15 V drop as R5 at 1/18 of the current} 2330 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2700 0 0 {name=C1 model=cap_mim_m3_1 W=2.3 L=2.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2670 0 1 {name=l133 lab=ramp}
C {lab_pin.sym} 400 2730 0 1 {name=l134 lab=vss}
T {12 fF, 1.1 uA takes the ramp to the detector trip in about 12 ns at tt} 530 2680 0 0 0.2 0.2 {}
C {capa.sym} 400 3100 0 0 {name=Cw_ng m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 3070 0 1 {name=l135 lab=ng}
C {lab_pin.sym} 400 3130 0 1 {name=l136 lab=vss}
C {capa.sym} 650 3100 0 0 {name=Cw_nz m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 650 3070 0 1 {name=l137 lab=nz}
C {lab_pin.sym} 650 3130 0 1 {name=l138 lab=vss}
C {capa.sym} 900 3100 0 0 {name=Cw_ns1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 3070 0 1 {name=l139 lab=ns1}
C {lab_pin.sym} 900 3130 0 1 {name=l140 lab=vss}
C {capa.sym} 1150 3100 0 0 {name=Cw_ns3 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1150 3070 0 1 {name=l141 lab=ns3}
C {lab_pin.sym} 1150 3130 0 1 {name=l142 lab=vss}
C {capa.sym} 1400 3100 0 0 {name=Cw_ns4 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 3070 0 1 {name=l143 lab=ns4}
C {lab_pin.sym} 1400 3130 0 1 {name=l144 lab=vss}
C {capa.sym} 1650 3100 0 0 {name=Cw_sink_a m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1650 3070 0 1 {name=l145 lab=sink_a}
C {lab_pin.sym} 1650 3130 0 1 {name=l146 lab=vss}
C {capa.sym} 1900 3100 0 0 {name=Cw_sink_b m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 3070 0 1 {name=l147 lab=sink_b}
C {lab_pin.sym} 1900 3130 0 1 {name=l148 lab=vss}
C {capa.sym} 400 3300 0 0 {name=Cw_step m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 3270 0 1 {name=l149 lab=step}
C {lab_pin.sym} 400 3330 0 1 {name=l150 lab=vss}
C {capa.sym} 650 3300 0 0 {name=Cw_mirror_g m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 650 3270 0 1 {name=l151 lab=mirror_g}
C {lab_pin.sym} 650 3330 0 1 {name=l152 lab=vss}
C {capa.sym} 900 3300 0 0 {name=Cw_mirror_d m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 3270 0 1 {name=l153 lab=mirror_d}
C {lab_pin.sym} 900 3330 0 1 {name=l154 lab=vss}
C {capa.sym} 1150 3300 0 0 {name=Cw_mirror_a m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1150 3270 0 1 {name=l155 lab=mirror_a}
C {lab_pin.sym} 1150 3330 0 1 {name=l156 lab=vss}
C {capa.sym} 1400 3300 0 0 {name=Cw_mirror_b m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 3270 0 1 {name=l157 lab=mirror_b}
C {lab_pin.sym} 1400 3330 0 1 {name=l158 lab=vss}
C {capa.sym} 1650 3300 0 0 {name=Cw_copy m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1650 3270 0 1 {name=l159 lab=copy}
C {lab_pin.sym} 1650 3330 0 1 {name=l160 lab=vss}
C {capa.sym} 1900 3300 0 0 {name=Cw_inj_b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 3270 0 1 {name=l161 lab=inj_b}
C {lab_pin.sym} 1900 3330 0 1 {name=l162 lab=vss}
C {capa.sym} 400 3500 0 0 {name=Cw_delay_deg m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 3470 0 1 {name=l163 lab=delay_deg}
C {lab_pin.sym} 400 3530 0 1 {name=l164 lab=vss}
C {capa.sym} 650 3500 0 0 {name=Cw_delay_bias m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 650 3470 0 1 {name=l165 lab=delay_bias}
C {lab_pin.sym} 650 3530 0 1 {name=l166 lab=vss}
C {capa.sym} 900 3500 0 0 {name=Cw_delay_tail m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 3470 0 1 {name=l167 lab=delay_tail}
C {lab_pin.sym} 900 3530 0 1 {name=l168 lab=vss}
C {capa.sym} 1150 3500 0 0 {name=Cw_ramp m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1150 3470 0 1 {name=l169 lab=ramp}
C {lab_pin.sym} 1150 3530 0 1 {name=l170 lab=vss}
C {capa.sym} 1400 3500 0 0 {name=Cw_late m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 3470 0 1 {name=l171 lab=late}
C {lab_pin.sym} 1400 3530 0 1 {name=l172 lab=vss}
C {capa.sym} 1650 3500 0 0 {name=Cw_late_b m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1650 3470 0 1 {name=l173 lab=late_b}
C {lab_pin.sym} 1650 3530 0 1 {name=l174 lab=vss}
C {capa.sym} 1900 3500 0 0 {name=Cw_sink_on m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 3470 0 1 {name=l175 lab=sink_on}
C {lab_pin.sym} 1900 3530 0 1 {name=l176 lab=vss}
C {capa.sym} 400 3700 0 0 {name=Cw_sink_off m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 3670 0 1 {name=l177 lab=sink_off}
C {lab_pin.sym} 400 3730 0 1 {name=l178 lab=vss}
