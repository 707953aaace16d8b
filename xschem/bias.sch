v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 240 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -40 0 0 {name=p3 lab=iref}
C {iopin.sym} 2970 -30 0 0 {name=p4 lab=ib_core}
C {opin.sym} 2970 -90 0 0 {name=p5 lab=ib_inj}
C {opin.sym} 2970 -130 0 0 {name=p6 lab=ib_cmp}
C {opin.sym} 2970 -170 0 0 {name=p7 lab=ib_buf}
C {sky130_fd_pr/nfet3_01v8.sym} 260 160 0 0 {name=MN0 body=vss L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 260 40 0 0 {name=MNC0 body=vss L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 160 0 0 {name=MN1 body=vss L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 40 0 0 {name=MNC1 body=vss L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 160 0 0 {name=MN2 body=vss L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 40 0 0 {name=MNC2 body=vss L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 600 160 0 0 {name=MNG0 body=vss L=4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 160 0 0 {name=MNG1 body=vss L=4 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 600 -340 0 0 {name=MPG0 body=vdd L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 940 -340 0 0 {name=MPG1 body=vdd L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 940 160 0 0 {name=MNG2 body=vss L=4 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1280 -340 0 0 {name=MPG2 body=vdd L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1620 -340 0 0 {name=MP0 body=vdd L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1620 -220 0 0 {name=MPC0 body=vdd L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1960 -340 0 0 {name=MP1 body=vdd L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1960 -220 0 0 {name=MPC1 body=vdd L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 -340 0 0 {name=MP2 body=vdd L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2300 -220 0 0 {name=MPC2 body=vdd L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2640 -340 0 0 {name=MP3 body=vdd L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2640 -220 0 0 {name=MPC3 body=vdd L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {capa.sym} 120 420 0 0 {name=Cw_iref m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 270 420 0 0 {name=Cw_vbn m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 420 420 0 0 {name=Cw_vbp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 570 420 0 0 {name=Cw_pref m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 720 420 0 0 {name=Cw_nsrc0 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 870 420 0 0 {name=Cw_nsrc1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1020 420 0 0 {name=Cw_nsrc2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1170 420 0 0 {name=Cw_pgen m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1320 420 0 0 {name=Cw_psrc0 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1470 420 0 0 {name=Cw_psrc1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1620 420 0 0 {name=Cw_psrc2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {capa.sym} 1770 420 0 0 {name=Cw_psrc3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
N 0 -420 2660 -420 {lab=vdd}
N 0 240 1980 240 {lab=vss}
N 0 -40 180 -40 {lab=iref}
N 180 -40 280 -40 {lab=iref}
N 280 -40 280 10 {lab=iref}
N 180 -40 180 160 {lab=iref}
N 180 160 240 160 {lab=iref}
N 280 70 280 130 {lab=nsrc0}
N 280 190 280 240 {lab=vss}
N 620 -370 620 -420 {lab=vdd}
N 620 190 620 240 {lab=vss}
N 620 -310 620 -270 {lab=pgen}
N 620 -270 620 130 {lab=pgen}
N 620 -270 520 -270 {lab=pgen}
N 520 -270 520 -340 {lab=pgen}
N 520 -340 580 -340 {lab=pgen}
N 960 -370 960 -420 {lab=vdd}
N 960 190 960 240 {lab=vss}
N 960 -310 960 80 {lab=vbn}
N 960 80 960 130 {lab=vbn}
N 960 80 860 80 {lab=vbn}
N 860 80 860 160 {lab=vbn}
N 860 160 920 160 {lab=vbn}
N 1300 -370 1300 -420 {lab=vdd}
N 1300 190 1300 240 {lab=vss}
N 1300 -310 1300 -270 {lab=vbp}
N 1300 -270 1300 130 {lab=vbp}
N 1300 -270 1200 -270 {lab=vbp}
N 1200 -270 1200 -340 {lab=vbp}
N 1200 -340 1260 -340 {lab=vbp}
N 1640 -370 1640 -420 {lab=vdd}
N 1640 190 1640 240 {lab=vss}
N 1640 -310 1640 -250 {lab=psrc0}
N 1640 70 1640 130 {lab=nsrc2}
N 1640 -190 1640 -150 {lab=pref}
N 1640 -150 1640 10 {lab=pref}
N 1640 -150 1540 -150 {lab=pref}
N 1540 -150 1540 -340 {lab=pref}
N 1540 -340 1600 -340 {lab=pref}
N 1980 -370 1980 -420 {lab=vdd}
N 1980 -310 1980 -250 {lab=psrc1}
N 1980 -190 1980 -90 {lab=ib_inj}
N 1980 -90 2970 -90 {lab=ib_inj}
N 2320 -370 2320 -420 {lab=vdd}
N 2320 -310 2320 -250 {lab=psrc2}
N 2320 -190 2320 -130 {lab=ib_cmp}
N 2320 -130 2970 -130 {lab=ib_cmp}
N 2660 -370 2660 -420 {lab=vdd}
N 2660 -310 2660 -250 {lab=psrc3}
N 2660 -190 2660 -170 {lab=ib_buf}
N 2660 -170 2970 -170 {lab=ib_buf}
N 1980 190 1980 240 {lab=vss}
N 1980 70 1980 130 {lab=nsrc1}
N 1980 10 1980 -30 {lab=ib_core}
N 1980 -30 2970 -30 {lab=ib_core}
N 120 390 120 370 {lab=iref}
N 120 450 120 490 {lab=vss}
N 270 390 270 370 {lab=vbn}
N 270 450 270 490 {lab=vss}
N 420 390 420 370 {lab=vbp}
N 420 450 420 490 {lab=vss}
N 570 390 570 370 {lab=pref}
N 570 450 570 490 {lab=vss}
N 720 390 720 370 {lab=nsrc0}
N 720 450 720 490 {lab=vss}
N 870 390 870 370 {lab=nsrc1}
N 870 450 870 490 {lab=vss}
N 1020 390 1020 370 {lab=nsrc2}
N 1020 450 1020 490 {lab=vss}
N 1170 390 1170 370 {lab=pgen}
N 1170 450 1170 490 {lab=vss}
N 1320 390 1320 370 {lab=psrc0}
N 1320 450 1320 490 {lab=vss}
N 1470 390 1470 370 {lab=psrc1}
N 1470 450 1470 490 {lab=vss}
N 1620 390 1620 370 {lab=psrc2}
N 1620 450 1620 490 {lab=vss}
N 1770 390 1770 370 {lab=psrc3}
N 1770 450 1770 490 {lab=vss}
N 0 490 1770 490 {lab=vss}
C {lab_wire.sym} 280 112 0 1 {name=l1 sel=true lab=nsrc0}
C {lab_pin.sym} 240 40 0 0 {name=l2 sel=true lab=vbn}
C {lab_wire.sym} 620 -60 0 1 {name=l3 sel=true lab=pgen}
C {lab_pin.sym} 580 160 0 0 {name=l4 sel=true lab=iref}
C {lab_wire.sym} 960 -60 0 1 {name=l5 sel=true lab=vbn}
C {lab_pin.sym} 920 -340 0 0 {name=l6 sel=true lab=pgen}
C {lab_wire.sym} 1300 -60 0 1 {name=l7 sel=true lab=vbp}
C {lab_pin.sym} 1260 160 0 0 {name=l8 sel=true lab=iref}
C {lab_wire.sym} 1640 -272 0 1 {name=l9 sel=true lab=psrc0}
C {lab_wire.sym} 1640 112 0 1 {name=l10 sel=true lab=nsrc2}
C {lab_wire.sym} 1640 -60 0 1 {name=l11 sel=true lab=pref}
C {lab_pin.sym} 1600 -220 0 0 {name=l12 sel=true lab=vbp}
C {lab_pin.sym} 1600 40 0 0 {name=l13 sel=true lab=vbn}
C {lab_pin.sym} 1600 160 0 0 {name=l14 sel=true lab=iref}
C {lab_wire.sym} 1980 -272 0 1 {name=l15 sel=true lab=psrc1}
C {lab_pin.sym} 1940 -340 0 0 {name=l16 sel=true lab=pref}
C {lab_pin.sym} 1940 -220 0 0 {name=l17 sel=true lab=vbp}
C {lab_wire.sym} 2320 -272 0 1 {name=l18 sel=true lab=psrc2}
C {lab_pin.sym} 2280 -340 0 0 {name=l19 sel=true lab=pref}
C {lab_pin.sym} 2280 -220 0 0 {name=l20 sel=true lab=vbp}
C {lab_wire.sym} 2660 -272 0 1 {name=l21 sel=true lab=psrc3}
C {lab_pin.sym} 2620 -340 0 0 {name=l22 sel=true lab=pref}
C {lab_pin.sym} 2620 -220 0 0 {name=l23 sel=true lab=vbp}
C {lab_wire.sym} 1980 112 0 1 {name=l24 sel=true lab=nsrc1}
C {lab_pin.sym} 1940 40 0 0 {name=l25 sel=true lab=vbn}
C {lab_pin.sym} 1940 160 0 0 {name=l26 sel=true lab=iref}
C {lab_pin.sym} 120 370 0 0 {name=l27 sel=true lab=iref}
C {lab_pin.sym} 270 370 0 0 {name=l28 sel=true lab=vbn}
C {lab_pin.sym} 420 370 0 0 {name=l29 sel=true lab=vbp}
C {lab_pin.sym} 570 370 0 0 {name=l30 sel=true lab=pref}
C {lab_pin.sym} 720 370 0 0 {name=l31 sel=true lab=nsrc0}
C {lab_pin.sym} 870 370 0 0 {name=l32 sel=true lab=nsrc1}
C {lab_pin.sym} 1020 370 0 0 {name=l33 sel=true lab=nsrc2}
C {lab_pin.sym} 1170 370 0 0 {name=l34 sel=true lab=pgen}
C {lab_pin.sym} 1320 370 0 0 {name=l35 sel=true lab=psrc0}
C {lab_pin.sym} 1470 370 0 0 {name=l36 sel=true lab=psrc1}
C {lab_pin.sym} 1620 370 0 0 {name=l37 sel=true lab=psrc2}
C {lab_pin.sym} 1770 370 0 0 {name=l38 sel=true lab=psrc3}
C {lab_pin.sym} 0 490 0 0 {name=l39 sel=true lab=vss}
T {Reference sink, long for
match, Vov about 0.2 V} 368 142 0 0 0.2 0.2 {}
T {Cascode, holds MN0 Vds
like the outputs} 368 22 0 0 0.2 0.2 {}
T {Diode, uncascoded so vbn
has no zero-current
state} 708 -358 0 0 0.2 0.2 {}
T {Half width, 5 uA for the
vbn branch} 708 142 0 0 0.2 0.2 {}
T {5 uA into the vbn diode} 1048 -358 0 0 0.2 0.2 {}
T {Narrow long diode, MN
Vds 0.25 to 0.28 V} 1048 142 0 0 0.2 0.2 {}
T {Narrow long lvt diode,
MP Vsd 0.45 to 0.55 V} 1388 -358 0 0 0.2 0.2 {}
T {Half width, 5 uA for the
vbp diode} 1388 142 0 0 0.2 0.2 {}
T {Reference source, long
for match, Vov about
0.25 V} 1728 -358 0 0 0.2 0.2 {}
T {Cascode, holds MP0 Vsd
like the outputs} 1728 -238 0 0 0.2 0.2 {}
T {Cascode, as MNC0} 1728 22 0 0 0.2 0.2 {}
T {10 uA into the PMOS
reference, as MN0} 1728 142 0 0 0.2 0.2 {}
T {10 uA source, as MP0} 2068 -358 0 0 0.2 0.2 {}
T {Cascode, pin 0.4 to
0.7 V keeps it saturated} 2068 -238 0 0 0.2 0.2 {}
T {10 uA source, as MP0} 2408 -358 0 0 0.2 0.2 {}
T {Cascode, pin 0.4 to
0.7 V keeps it saturated} 2408 -238 0 0 0.2 0.2 {}
T {10 uA source, as MP0} 2748 -358 0 0 0.2 0.2 {}
T {Cascode, pin 0.4 to
0.7 V keeps it saturated} 2748 -238 0 0 0.2 0.2 {}
T {10 uA core sink, as MN0} 2068 142 0 0 0.2 0.2 {}
T {Cascode, pin at
vdd-0.8 V leaves 0.5 V
spare} 2068 22 0 0 0.2 0.2 {}
T {wire load} 135 440 0 0 0.2 0.2 {}
T {wire load} 285 440 0 0 0.2 0.2 {}
T {wire load} 435 440 0 0 0.2 0.2 {}
T {wire load} 585 440 0 0 0.2 0.2 {}
T {wire load} 735 440 0 0 0.2 0.2 {}
T {wire load} 885 440 0 0 0.2 0.2 {}
T {wire load} 1035 440 0 0 0.2 0.2 {}
T {wire load} 1185 440 0 0 0.2 0.2 {}
T {wire load} 1335 440 0 0 0.2 0.2 {}
T {wire load} 1485 440 0 0 0.2 0.2 {}
T {wire load} 1635 440 0 0 0.2 0.2 {}
T {wire load} 1785 440 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 300 0 0 0.35 0.35 {}
T {--------------------------------------------------------
bias.sch    Cascoded reference mirrors, 10 uA
--------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
B 2 -120 -600 3090 540 {fill=false}
