v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
comparator.sch    Continuous-time comparator with reset latch
--------------------------------------------------------} -400 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=ib}
C {ipin.sym} -400 -780 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -740 0 0 {name=p5 lab=inn}
C {ipin.sym} -400 -700 0 0 {name=p6 lab=rst}
C {opin.sym} -400 -660 0 0 {name=p7 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MB0 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 sel=true lab=ib}
C {lab_pin.sym} 20 -670 0 1 {name=l2 sel=true lab=vss}
C {lab_pin.sym} -20 -700 0 0 {name=l3 sel=true lab=ib}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sel=true lab=vss}
T {10 uA diode from the bias cell} 60 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -700 0 0 {name=MB1 L=1 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -730 0 1 {name=l5 sel=true lab=tail}
C {lab_pin.sym} 440 -670 0 1 {name=l6 sel=true lab=vss}
C {lab_pin.sym} 400 -700 0 0 {name=l7 sel=true lab=ib}
C {lab_pin.sym} 440 -700 0 1 {name=l8 sel=true lab=vss}
T {Tail, 60 uA, Vds 0.17 V at CM 0.8 V, ss_cold} 480 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -700 0 0 {name=MB2 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -730 0 1 {name=l9 sel=true lab=tail2}
C {lab_pin.sym} 860 -670 0 1 {name=l10 sel=true lab=vss}
C {lab_pin.sym} 820 -700 0 0 {name=l11 sel=true lab=ib}
C {lab_pin.sym} 860 -700 0 1 {name=l12 sel=true lab=vss}
T {Second-stage tail, 40 uA} 900 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 -700 0 0 {name=M1 L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -730 0 1 {name=l13 sel=true lab=outn}
C {lab_pin.sym} 1280 -670 0 1 {name=l14 sel=true lab=tail}
C {lab_pin.sym} 1240 -700 0 0 {name=l15 sel=true lab=inp}
C {lab_pin.sym} 1280 -700 0 1 {name=l16 sel=true lab=vss}
T {Pair, lvt for tail headroom, 24 um2 for 5.7 mV 3 sigma} 1320 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -700 0 0 {name=M2 L=1 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -730 0 1 {name=l17 sel=true lab=outp}
C {lab_pin.sym} 1700 -670 0 1 {name=l18 sel=true lab=tail}
C {lab_pin.sym} 1660 -700 0 0 {name=l19 sel=true lab=inn}
C {lab_pin.sym} 1700 -700 0 1 {name=l20 sel=true lab=vss}
T {Pair, as M1} 1740 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -700 0 0 {name=CX1 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -730 0 1 {name=l21 sel=true lab=inn}
C {lab_pin.sym} 2100 -670 0 1 {name=l22 sel=true lab=outn}
T {Cancels most of the tail kick on inn, 22 kOhm source} 2160 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -440 0 0 {name=CX2 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -470 0 1 {name=l23 sel=true lab=inp}
C {lab_pin.sym} 0 -410 0 1 {name=l24 sel=true lab=outp}
T {Cancels the tail kick on inp, as CX1} 60 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 -440 0 0 {name=R1 W=1 L=36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -470 0 1 {name=l25 sel=true lab=vdd}
C {lab_pin.sym} 420 -410 0 1 {name=l26 sel=true lab=outn}
C {lab_pin.sym} 400 -440 0 0 {name=l27 sel=true lab=vss}
T {Load, 0.36 V drop, gain about 6, pair saturated at CM 1.35 V} 480 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 -440 0 0 {name=R2 W=1 L=36 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -470 0 1 {name=l28 sel=true lab=vdd}
C {lab_pin.sym} 840 -410 0 1 {name=l29 sel=true lab=outp}
C {lab_pin.sym} 820 -440 0 0 {name=l30 sel=true lab=vss}
T {Load, as R1} 900 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -440 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -470 0 1 {name=l31 sel=true lab=mir}
C {lab_pin.sym} 1280 -410 0 1 {name=l32 sel=true lab=tail2}
C {lab_pin.sym} 1240 -440 0 0 {name=l33 sel=true lab=outp}
C {lab_pin.sym} 1280 -440 0 1 {name=l34 sel=true lab=vss}
T {Pair, weak inversion, offset divided by stage-1 gain} 1320 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -440 0 0 {name=M4 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -470 0 1 {name=l35 sel=true lab=o2}
C {lab_pin.sym} 1700 -410 0 1 {name=l36 sel=true lab=tail2}
C {lab_pin.sym} 1660 -440 0 0 {name=l37 sel=true lab=outn}
C {lab_pin.sym} 1700 -440 0 1 {name=l38 sel=true lab=vss}
T {Pair, as M3} 1740 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -440 0 0 {name=M5 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 1 {name=l39 sel=true lab=vdd}
C {lab_pin.sym} 2120 -410 0 1 {name=l40 sel=true lab=mir}
C {lab_pin.sym} 2080 -440 0 0 {name=l41 sel=true lab=mir}
C {lab_pin.sym} 2120 -440 0 1 {name=l42 sel=true lab=vdd}
T {Mirror diode, short lvt for a fast mirror pole} 2160 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=M6 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l43 sel=true lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l44 sel=true lab=o2}
C {lab_pin.sym} -20 -180 0 0 {name=l45 sel=true lab=mir}
C {lab_pin.sym} 20 -180 0 1 {name=l46 sel=true lab=vdd}
T {Mirror output, as M5} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -180 0 0 {name=M7 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -210 0 1 {name=l47 sel=true lab=vdd}
C {lab_pin.sym} 440 -150 0 1 {name=l48 sel=true lab=o2b}
C {lab_pin.sym} 400 -180 0 0 {name=l49 sel=true lab=o2}
C {lab_pin.sym} 440 -180 0 1 {name=l50 sel=true lab=vdd}
T {Replica of M5, trips where stage 2 balances} 480 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -180 0 0 {name=MB3 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -210 0 1 {name=l51 sel=true lab=o2b}
C {lab_pin.sym} 860 -150 0 1 {name=l52 sel=true lab=vss}
C {lab_pin.sym} 820 -180 0 0 {name=l53 sel=true lab=ib}
C {lab_pin.sym} 860 -180 0 1 {name=l54 sel=true lab=vss}
T {20 uA sink, equals the M5 current} 900 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -180 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -210 0 1 {name=l55 sel=true lab=vdd}
C {lab_pin.sym} 1280 -150 0 1 {name=l56 sel=true lab=set}
C {lab_pin.sym} 1240 -180 0 0 {name=l57 sel=true lab=o2b}
C {lab_pin.sym} 1280 -180 0 1 {name=l58 sel=true lab=vdd}
T {Trip near 1.1 V, short o2b swing to set} 1320 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -180 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -210 0 1 {name=l59 sel=true lab=set}
C {lab_pin.sym} 1700 -150 0 1 {name=l60 sel=true lab=vss}
C {lab_pin.sym} 1660 -180 0 0 {name=l61 sel=true lab=o2b}
C {lab_pin.sym} 1700 -180 0 1 {name=l62 sel=true lab=vss}
T {Inverter, as M9} 1740 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -180 0 0 {name=MLPA1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -210 0 1 {name=l63 sel=true lab=vdd}
C {lab_pin.sym} 2120 -150 0 1 {name=l64 sel=true lab=norA}
C {lab_pin.sym} 2080 -180 0 0 {name=l65 sel=true lab=rst}
C {lab_pin.sym} 2120 -180 0 1 {name=l66 sel=true lab=vdd}
T {NOR pull-up, series pair} 2160 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MLPA2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l67 sel=true lab=norA}
C {lab_pin.sym} 20 110 0 1 {name=l68 sel=true lab=q}
C {lab_pin.sym} -20 80 0 0 {name=l69 sel=true lab=qb}
C {lab_pin.sym} 20 80 0 1 {name=l70 sel=true lab=vdd}
T {NOR pull-up, series pair} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 80 0 0 {name=MLNA1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 50 0 1 {name=l71 sel=true lab=q}
C {lab_pin.sym} 440 110 0 1 {name=l72 sel=true lab=vss}
C {lab_pin.sym} 400 80 0 0 {name=l73 sel=true lab=rst}
C {lab_pin.sym} 440 80 0 1 {name=l74 sel=true lab=vss}
T {NOR pull-down} 480 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 80 0 0 {name=MLNA2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 50 0 1 {name=l75 sel=true lab=q}
C {lab_pin.sym} 860 110 0 1 {name=l76 sel=true lab=vss}
C {lab_pin.sym} 820 80 0 0 {name=l77 sel=true lab=qb}
C {lab_pin.sym} 860 80 0 1 {name=l78 sel=true lab=vss}
T {NOR pull-down} 900 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 80 0 0 {name=MLPB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 50 0 1 {name=l79 sel=true lab=vdd}
C {lab_pin.sym} 1280 110 0 1 {name=l80 sel=true lab=norB}
C {lab_pin.sym} 1240 80 0 0 {name=l81 sel=true lab=set}
C {lab_pin.sym} 1280 80 0 1 {name=l82 sel=true lab=vdd}
T {NOR pull-up, series pair} 1320 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 80 0 0 {name=MLPB2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 50 0 1 {name=l83 sel=true lab=norB}
C {lab_pin.sym} 1700 110 0 1 {name=l84 sel=true lab=qb}
C {lab_pin.sym} 1660 80 0 0 {name=l85 sel=true lab=q}
C {lab_pin.sym} 1700 80 0 1 {name=l86 sel=true lab=vdd}
T {NOR pull-up, series pair} 1740 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=MLNB1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 50 0 1 {name=l87 sel=true lab=qb}
C {lab_pin.sym} 2120 110 0 1 {name=l88 sel=true lab=vss}
C {lab_pin.sym} 2080 80 0 0 {name=l89 sel=true lab=set}
C {lab_pin.sym} 2120 80 0 1 {name=l90 sel=true lab=vss}
T {NOR pull-down} 2160 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MLNB2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l91 sel=true lab=qb}
C {lab_pin.sym} 20 370 0 1 {name=l92 sel=true lab=vss}
C {lab_pin.sym} -20 340 0 0 {name=l93 sel=true lab=q}
C {lab_pin.sym} 20 340 0 1 {name=l94 sel=true lab=vss}
T {NOR pull-down} 60 280 0 0 0.2 0.2 {}
C {capa.sym} 420 340 0 0 {name=Cw_ib m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 310 0 1 {name=l95 sel=true lab=ib}
C {lab_pin.sym} 420 370 0 1 {name=l96 sel=true lab=vss}
T {wire load} 450 290 0 0 0.2 0.2 {}
C {capa.sym} 840 340 0 0 {name=Cw_tail m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 310 0 1 {name=l97 sel=true lab=tail}
C {lab_pin.sym} 840 370 0 1 {name=l98 sel=true lab=vss}
T {wire load} 870 290 0 0 0.2 0.2 {}
C {capa.sym} 1260 340 0 0 {name=Cw_tail2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1260 310 0 1 {name=l99 sel=true lab=tail2}
C {lab_pin.sym} 1260 370 0 1 {name=l100 sel=true lab=vss}
T {wire load} 1290 290 0 0 0.2 0.2 {}
C {capa.sym} 1680 340 0 0 {name=Cw_outp m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1680 310 0 1 {name=l101 sel=true lab=outp}
C {lab_pin.sym} 1680 370 0 1 {name=l102 sel=true lab=vss}
T {wire load} 1710 290 0 0 0.2 0.2 {}
C {capa.sym} 2100 340 0 0 {name=Cw_outn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 310 0 1 {name=l103 sel=true lab=outn}
C {lab_pin.sym} 2100 370 0 1 {name=l104 sel=true lab=vss}
T {wire load} 2130 290 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw_mir m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 570 0 1 {name=l105 sel=true lab=mir}
C {lab_pin.sym} 0 630 0 1 {name=l106 sel=true lab=vss}
T {wire load} 30 550 0 0 0.2 0.2 {}
C {capa.sym} 420 600 0 0 {name=Cw_o2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 570 0 1 {name=l107 sel=true lab=o2}
C {lab_pin.sym} 420 630 0 1 {name=l108 sel=true lab=vss}
T {wire load} 450 550 0 0 0.2 0.2 {}
C {capa.sym} 840 600 0 0 {name=Cw_o2b m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 570 0 1 {name=l109 sel=true lab=o2b}
C {lab_pin.sym} 840 630 0 1 {name=l110 sel=true lab=vss}
T {wire load} 870 550 0 0 0.2 0.2 {}
C {capa.sym} 1260 600 0 0 {name=Cw_set m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1260 570 0 1 {name=l111 sel=true lab=set}
C {lab_pin.sym} 1260 630 0 1 {name=l112 sel=true lab=vss}
T {wire load} 1290 550 0 0 0.2 0.2 {}
C {capa.sym} 1680 600 0 0 {name=Cw_qb m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1680 570 0 1 {name=l113 sel=true lab=qb}
C {lab_pin.sym} 1680 630 0 1 {name=l114 sel=true lab=vss}
T {wire load} 1710 550 0 0 0.2 0.2 {}
C {capa.sym} 2100 600 0 0 {name=Cw_norA m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 570 0 1 {name=l115 sel=true lab=norA}
C {lab_pin.sym} 2100 630 0 1 {name=l116 sel=true lab=vss}
T {wire load} 2130 550 0 0 0.2 0.2 {}
C {capa.sym} 0 860 0 0 {name=Cw_norB m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 830 0 1 {name=l117 sel=true lab=norB}
C {lab_pin.sym} 0 890 0 1 {name=l118 sel=true lab=vss}
T {wire load} 30 810 0 0 0.2 0.2 {}
