v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
bias.sch    Cascoded reference mirrors, 10 uA
--------------------------------------------------------} -400 -1000 0 0 0.4 0.4 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=iref}
C {iopin.sym} -400 -780 0 0 {name=p4 lab=ib_core}
C {opin.sym} -400 -740 0 0 {name=p5 lab=ib_inj}
C {opin.sym} -400 -700 0 0 {name=p6 lab=ib_cmp}
C {opin.sym} -400 -660 0 0 {name=p7 lab=ib_buf}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MN0 L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 sel=true lab=nsrc0}
C {lab_pin.sym} 20 -670 0 1 {name=l2 sel=true lab=vss}
C {lab_pin.sym} -20 -700 0 0 {name=l3 sel=true lab=iref}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sel=true lab=vss}
T {Reference sink, long for match, Vov about 0.2 V} 60 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -700 0 0 {name=MNC0 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -730 0 1 {name=l5 sel=true lab=iref}
C {lab_pin.sym} 440 -670 0 1 {name=l6 sel=true lab=nsrc0}
C {lab_pin.sym} 400 -700 0 0 {name=l7 sel=true lab=vbn}
C {lab_pin.sym} 440 -700 0 1 {name=l8 sel=true lab=vss}
T {Cascode, holds MN0 Vds like the outputs} 480 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -700 0 0 {name=MN1 L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -730 0 1 {name=l9 sel=true lab=nsrc1}
C {lab_pin.sym} 860 -670 0 1 {name=l10 sel=true lab=vss}
C {lab_pin.sym} 820 -700 0 0 {name=l11 sel=true lab=iref}
C {lab_pin.sym} 860 -700 0 1 {name=l12 sel=true lab=vss}
T {10 uA core sink, as MN0} 900 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -700 0 0 {name=MNC1 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -730 0 1 {name=l13 sel=true lab=ib_core}
C {lab_pin.sym} 1280 -670 0 1 {name=l14 sel=true lab=nsrc1}
C {lab_pin.sym} 1240 -700 0 0 {name=l15 sel=true lab=vbn}
C {lab_pin.sym} 1280 -700 0 1 {name=l16 sel=true lab=vss}
T {Cascode, pin at vdd-0.8 V leaves 0.5 V spare} 1320 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -700 0 0 {name=MN2 L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -730 0 1 {name=l17 sel=true lab=nsrc2}
C {lab_pin.sym} 1700 -670 0 1 {name=l18 sel=true lab=vss}
C {lab_pin.sym} 1660 -700 0 0 {name=l19 sel=true lab=iref}
C {lab_pin.sym} 1700 -700 0 1 {name=l20 sel=true lab=vss}
T {10 uA into the PMOS reference, as MN0} 1740 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -700 0 0 {name=MNC2 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -730 0 1 {name=l21 sel=true lab=pref}
C {lab_pin.sym} 2120 -670 0 1 {name=l22 sel=true lab=nsrc2}
C {lab_pin.sym} 2080 -700 0 0 {name=l23 sel=true lab=vbn}
C {lab_pin.sym} 2120 -700 0 1 {name=l24 sel=true lab=vss}
T {Cascode, as MNC0} 2160 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=MNG0 L=4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=l25 sel=true lab=pgen}
C {lab_pin.sym} 20 -410 0 1 {name=l26 sel=true lab=vss}
C {lab_pin.sym} -20 -440 0 0 {name=l27 sel=true lab=iref}
C {lab_pin.sym} 20 -440 0 1 {name=l28 sel=true lab=vss}
T {Half width, 5 uA for the vbn branch} 60 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -440 0 0 {name=MNG1 L=4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -470 0 1 {name=l29 sel=true lab=vbp}
C {lab_pin.sym} 440 -410 0 1 {name=l30 sel=true lab=vss}
C {lab_pin.sym} 400 -440 0 0 {name=l31 sel=true lab=iref}
C {lab_pin.sym} 440 -440 0 1 {name=l32 sel=true lab=vss}
T {Half width, 5 uA for the vbp diode} 480 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -440 0 0 {name=MPG0 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -470 0 1 {name=l33 sel=true lab=vdd}
C {lab_pin.sym} 860 -410 0 1 {name=l34 sel=true lab=pgen}
C {lab_pin.sym} 820 -440 0 0 {name=l35 sel=true lab=pgen}
C {lab_pin.sym} 860 -440 0 1 {name=l36 sel=true lab=vdd}
T {Diode, uncascoded so vbn has no zero-current state} 900 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -440 0 0 {name=MPG1 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -470 0 1 {name=l37 sel=true lab=vdd}
C {lab_pin.sym} 1280 -410 0 1 {name=l38 sel=true lab=vbn}
C {lab_pin.sym} 1240 -440 0 0 {name=l39 sel=true lab=pgen}
C {lab_pin.sym} 1280 -440 0 1 {name=l40 sel=true lab=vdd}
T {5 uA into the vbn diode} 1320 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -440 0 0 {name=MNG2 L=4 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -470 0 1 {name=l41 sel=true lab=vbn}
C {lab_pin.sym} 1700 -410 0 1 {name=l42 sel=true lab=vss}
C {lab_pin.sym} 1660 -440 0 0 {name=l43 sel=true lab=vbn}
C {lab_pin.sym} 1700 -440 0 1 {name=l44 sel=true lab=vss}
T {Narrow long diode, MN Vds 0.25 to 0.28 V} 1740 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -440 0 0 {name=MPG2 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 1 {name=l45 sel=true lab=vdd}
C {lab_pin.sym} 2120 -410 0 1 {name=l46 sel=true lab=vbp}
C {lab_pin.sym} 2080 -440 0 0 {name=l47 sel=true lab=vbp}
C {lab_pin.sym} 2120 -440 0 1 {name=l48 sel=true lab=vdd}
T {Narrow long lvt diode, MP Vsd 0.45 to 0.55 V} 2160 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -180 0 0 {name=MP0 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l49 sel=true lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l50 sel=true lab=psrc0}
C {lab_pin.sym} -20 -180 0 0 {name=l51 sel=true lab=pref}
C {lab_pin.sym} 20 -180 0 1 {name=l52 sel=true lab=vdd}
T {Reference source, long for match, Vov about 0.25 V} 60 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -180 0 0 {name=MPC0 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 -210 0 1 {name=l53 sel=true lab=psrc0}
C {lab_pin.sym} 440 -150 0 1 {name=l54 sel=true lab=pref}
C {lab_pin.sym} 400 -180 0 0 {name=l55 sel=true lab=vbp}
C {lab_pin.sym} 440 -180 0 1 {name=l56 sel=true lab=vdd}
T {Cascode, holds MP0 Vsd like the outputs} 480 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -180 0 0 {name=MP1 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -210 0 1 {name=l57 sel=true lab=vdd}
C {lab_pin.sym} 860 -150 0 1 {name=l58 sel=true lab=psrc1}
C {lab_pin.sym} 820 -180 0 0 {name=l59 sel=true lab=pref}
C {lab_pin.sym} 860 -180 0 1 {name=l60 sel=true lab=vdd}
T {10 uA source, as MP0} 900 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 -180 0 0 {name=MPC1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -210 0 1 {name=l61 sel=true lab=psrc1}
C {lab_pin.sym} 1280 -150 0 1 {name=l62 sel=true lab=ib_inj}
C {lab_pin.sym} 1240 -180 0 0 {name=l63 sel=true lab=vbp}
C {lab_pin.sym} 1280 -180 0 1 {name=l64 sel=true lab=vdd}
T {Cascode, pin 0.4 to 0.7 V keeps it saturated} 1320 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -180 0 0 {name=MP2 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -210 0 1 {name=l65 sel=true lab=vdd}
C {lab_pin.sym} 1700 -150 0 1 {name=l66 sel=true lab=psrc2}
C {lab_pin.sym} 1660 -180 0 0 {name=l67 sel=true lab=pref}
C {lab_pin.sym} 1700 -180 0 1 {name=l68 sel=true lab=vdd}
T {10 uA source, as MP0} 1740 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -180 0 0 {name=MPC2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -210 0 1 {name=l69 sel=true lab=psrc2}
C {lab_pin.sym} 2120 -150 0 1 {name=l70 sel=true lab=ib_cmp}
C {lab_pin.sym} 2080 -180 0 0 {name=l71 sel=true lab=vbp}
C {lab_pin.sym} 2120 -180 0 1 {name=l72 sel=true lab=vdd}
T {Cascode, pin 0.4 to 0.7 V keeps it saturated} 2160 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=MP3 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l73 sel=true lab=vdd}
C {lab_pin.sym} 20 110 0 1 {name=l74 sel=true lab=psrc3}
C {lab_pin.sym} -20 80 0 0 {name=l75 sel=true lab=pref}
C {lab_pin.sym} 20 80 0 1 {name=l76 sel=true lab=vdd}
T {10 uA source, as MP0} 60 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 80 0 0 {name=MPC3 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 50 0 1 {name=l77 sel=true lab=psrc3}
C {lab_pin.sym} 440 110 0 1 {name=l78 sel=true lab=ib_buf}
C {lab_pin.sym} 400 80 0 0 {name=l79 sel=true lab=vbp}
C {lab_pin.sym} 440 80 0 1 {name=l80 sel=true lab=vdd}
T {Cascode, pin 0.4 to 0.7 V keeps it saturated} 480 20 0 0 0.2 0.2 {}
C {capa.sym} 840 80 0 0 {name=Cw_iref m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 50 0 1 {name=l81 sel=true lab=iref}
C {lab_pin.sym} 840 110 0 1 {name=l82 sel=true lab=vss}
T {wire load} 870 30 0 0 0.2 0.2 {}
C {capa.sym} 1260 80 0 0 {name=Cw_vbn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1260 50 0 1 {name=l83 sel=true lab=vbn}
C {lab_pin.sym} 1260 110 0 1 {name=l84 sel=true lab=vss}
T {wire load} 1290 30 0 0 0.2 0.2 {}
C {capa.sym} 1680 80 0 0 {name=Cw_vbp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1680 50 0 1 {name=l85 sel=true lab=vbp}
C {lab_pin.sym} 1680 110 0 1 {name=l86 sel=true lab=vss}
T {wire load} 1710 30 0 0 0.2 0.2 {}
C {capa.sym} 2100 80 0 0 {name=Cw_pref m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 50 0 1 {name=l87 sel=true lab=pref}
C {lab_pin.sym} 2100 110 0 1 {name=l88 sel=true lab=vss}
T {wire load} 2130 30 0 0 0.2 0.2 {}
C {capa.sym} 0 340 0 0 {name=Cw_nsrc0 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 310 0 1 {name=l89 sel=true lab=nsrc0}
C {lab_pin.sym} 0 370 0 1 {name=l90 sel=true lab=vss}
T {wire load} 30 290 0 0 0.2 0.2 {}
C {capa.sym} 420 340 0 0 {name=Cw_nsrc1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 310 0 1 {name=l91 sel=true lab=nsrc1}
C {lab_pin.sym} 420 370 0 1 {name=l92 sel=true lab=vss}
T {wire load} 450 290 0 0 0.2 0.2 {}
C {capa.sym} 840 340 0 0 {name=Cw_nsrc2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 310 0 1 {name=l93 sel=true lab=nsrc2}
C {lab_pin.sym} 840 370 0 1 {name=l94 sel=true lab=vss}
T {wire load} 870 290 0 0 0.2 0.2 {}
C {capa.sym} 1260 340 0 0 {name=Cw_pgen m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1260 310 0 1 {name=l95 sel=true lab=pgen}
C {lab_pin.sym} 1260 370 0 1 {name=l96 sel=true lab=vss}
T {wire load} 1290 290 0 0 0.2 0.2 {}
C {capa.sym} 1680 340 0 0 {name=Cw_psrc0 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1680 310 0 1 {name=l97 sel=true lab=psrc0}
C {lab_pin.sym} 1680 370 0 1 {name=l98 sel=true lab=vss}
T {wire load} 1710 290 0 0 0.2 0.2 {}
C {capa.sym} 2100 340 0 0 {name=Cw_psrc1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 310 0 1 {name=l99 sel=true lab=psrc1}
C {lab_pin.sym} 2100 370 0 1 {name=l100 sel=true lab=vss}
T {wire load} 2130 290 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=Cw_psrc2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 570 0 1 {name=l101 sel=true lab=psrc2}
C {lab_pin.sym} 0 630 0 1 {name=l102 sel=true lab=vss}
T {wire load} 30 550 0 0 0.2 0.2 {}
C {capa.sym} 420 600 0 0 {name=Cw_psrc3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 420 570 0 1 {name=l103 sel=true lab=psrc3}
C {lab_pin.sym} 420 630 0 1 {name=l104 sel=true lab=vss}
T {wire load} 450 550 0 0 0.2 0.2 {}
