v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
core.sch    Folded-cascode TIA core, Rf and Cf array
------------------------------------------------------------} -1800 -1450 0 0 0.4 0.4 {}
C {iopin.sym} -1780 -1300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1650 -1300 0 0 {name=p2 lab=vss}
C {iopin.sym} -1520 -1300 0 0 {name=p3 lab=ib}
C {ipin.sym} -1390 -1300 0 0 {name=p4 lab=vref}
C {iopin.sym} -1260 -1300 0 0 {name=p5 lab=vin}
C {opin.sym} -1130 -1300 0 0 {name=p6 lab=vo}
C {iopin.sym} -1780 -1250 0 0 {name=p7 lab=vth}
C {ipin.sym} -1650 -1250 0 0 {name=p8 lab=sel0}
C {ipin.sym} -1520 -1250 0 0 {name=p9 lab=sel1}
C {ipin.sym} -1390 -1250 0 0 {name=p10 lab=sel2}
C {ipin.sym} -1260 -1250 0 0 {name=p11 lab=sel3}
C {ipin.sym} -1130 -1250 0 0 {name=p12 lab=sel4}
T {Bias from the 10 uA sunk at ib} -1780 -1150 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1700 -900 0 0 {name=M_ib L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -1680 -930 -1680 -1000 {lab=vdd}
N -1680 -870 -1680 -800 {lab=ib}
N -1680 -800 -1760 -800 {lab=ib}
N -1760 -800 -1760 -900 {lab=ib}
N -1760 -900 -1720 -900 {lab=ib}
C {lab_pin.sym} -1680 -800 0 1 {name=l1 sel=true lab=ib}
C {lab_pin.sym} -1680 -900 0 1 {name=l2 sel=true lab=vdd}
T {10 uA diode,} -1820 -760 0 1 0.2 0.2 {}
T {one finger of the tail} -1820 -735 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1400 -900 0 0 {name=M_copy_vbn L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -1380 -930 -1380 -1000 {lab=vdd}
C {lab_pin.sym} -1420 -900 0 0 {name=l3 sel=true lab=ib}
C {lab_pin.sym} -1380 -900 0 1 {name=l4 sel=true lab=vdd}
T {10 uA into the sink diode} -1340 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -330 0 0 {name=M_vbn L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -1380 -870 -1380 -450 {lab=vbn}
N -1380 -450 -1380 -360 {lab=vbn}
N -1380 -450 -1460 -450 {lab=vbn}
N -1460 -450 -1460 -330 {lab=vbn}
N -1460 -330 -1420 -330 {lab=vbn}
C {lab_pin.sym} -1380 -450 0 1 {name=l5 sel=true lab=vbn}
C {lab_pin.sym} -1380 -330 0 1 {name=l6 sel=true lab=vss}
C {lab_pin.sym} -1380 -300 0 1 {name=l7 sel=true lab=sdeg_vbn}
T {sink diode, one finger} -1240 -265 0 0 0.2 0.2 {}
T {of each sink} -1240 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -1380 -130 0 0 {name=R_deg_vbn[5:0] L=10.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -1380 -160 0 1 {name=l8 sel=true lab=sdeg_vbn,dvbn[4:0]}
C {lab_pin.sym} -1380 -100 0 1 {name=l9 sel=true lab=dvbn[4:0],vss}
C {lab_pin.sym} -1400 -130 0 0 {name=l10 sel=true lab=vss}
T {6 units in series, 16.2 kOhm,} -1340 -60 0 0 0.2 0.2 {}
T {60 times one sink leg} -1340 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -900 0 0 {name=M_copy_vbnc L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -980 -930 -980 -1000 {lab=vdd}
C {lab_pin.sym} -1020 -900 0 0 {name=l11 sel=true lab=ib}
C {lab_pin.sym} -980 -900 0 1 {name=l12 sel=true lab=vdd}
T {10 uA into the cascode diode} -940 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -330 0 0 {name=M_vbnc L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -980 -870 -980 -450 {lab=vbnc}
N -980 -450 -980 -360 {lab=vbnc}
N -980 -450 -1060 -450 {lab=vbnc}
N -1060 -450 -1060 -330 {lab=vbnc}
N -1060 -330 -1020 -330 {lab=vbnc}
C {lab_pin.sym} -980 -450 0 1 {name=l13 sel=true lab=vbnc}
C {lab_pin.sym} -980 -330 0 1 {name=l14 sel=true lab=vss}
C {lab_pin.sym} -980 -300 0 1 {name=l15 sel=true lab=sdeg_vbnc}
T {narrow diode, its Vgs over the cascode} -840 -265 0 0 0.2 0.2 {}
T {sets the sink Vds above the drop} -840 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -980 -130 0 0 {name=R_deg_vbnc[5:0] L=10.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -980 -160 0 1 {name=l16 sel=true lab=sdeg_vbnc,dvbnc[4:0]}
C {lab_pin.sym} -980 -100 0 1 {name=l17 sel=true lab=dvbnc[4:0],vss}
C {lab_pin.sym} -1000 -130 0 0 {name=l18 sel=true lab=vss}
T {twin of the diode string, lifts} -940 -60 0 0 0.2 0.2 {}
T {vbnc by the sink drop} -940 -35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -900 0 0 {name=M_vbpc L=0.2 W=0.95 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N -580 -930 -580 -1000 {lab=vdd}
N -580 -870 -580 -800 {lab=vbpc}
N -580 -800 -660 -800 {lab=vbpc}
N -660 -800 -660 -900 {lab=vbpc}
N -660 -900 -620 -900 {lab=vbpc}
C {lab_pin.sym} -580 -900 0 1 {name=l19 sel=true lab=vdd}
T {L of the cascode, Vsg sets the} -540 -985 0 0 0.2 0.2 {}
T {load Vsd near Vdsat + 0.11 V} -540 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -330 0 0 {name=M_sink_vbpc L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -580 -800 -580 -360 {lab=vbpc}
C {lab_pin.sym} -580 -800 0 1 {name=l20 sel=true lab=vbpc}
C {lab_pin.sym} -620 -330 0 0 {name=l21 sel=true lab=vbn}
C {lab_pin.sym} -580 -330 0 1 {name=l22 sel=true lab=vss}
C {lab_pin.sym} -580 -300 0 1 {name=l23 sel=true lab=sdeg_vbpc}
T {10 uA out of the cascode diode} -440 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -580 -130 0 0 {name=R_deg_vbpc[5:0] L=10.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -580 -160 0 1 {name=l24 sel=true lab=sdeg_vbpc,dvbpc[4:0]}
C {lab_pin.sym} -580 -100 0 1 {name=l25 sel=true lab=dvbpc[4:0],vss}
C {lab_pin.sym} -600 -130 0 0 {name=l26 sel=true lab=vss}
T {twin of the diode string} -540 -60 0 0 0.2 0.2 {}
N -1860 -1000 -1680 -1000 {lab=vdd}
N -1680 -1000 -1380 -1000 {lab=vdd}
N -1380 -1000 -980 -1000 {lab=vdd}
N -980 -1000 -580 -1000 {lab=vdd}
N -580 -1000 -480 -1000 {lab=vdd}
C {lab_pin.sym} -1860 -1000 0 0 {name=l27 sel=true lab=vdd}
T {Folded cascode} 0 -1150 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 -900 0 1 {name=M_load_ref L=0.15 W=160 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -930 20 -1000 {lab=vdd}
C {lab_pin.sym} 20 -900 0 0 {name=l28 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -760 0 0 {name=M_pcas_ref L=0.2 W=256 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -870 20 -830 {lab=load_ref}
N 20 -830 20 -790 {lab=load_ref}
C {lab_pin.sym} 20 -830 0 1 {name=l29 sel=true lab=load_ref}
C {lab_pin.sym} -20 -760 0 0 {name=l30 sel=true lab=vbpc}
C {lab_pin.sym} 20 -760 0 1 {name=l31 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -330 0 0 {name=M_ncas_ref L=0.35 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -730 20 -600 {lab=mirror}
N 20 -600 20 -360 {lab=mirror}
N 20 -600 100 -600 {lab=mirror}
N 100 -600 100 -900 {lab=mirror}
N 100 -900 60 -900 {lab=mirror}
C {lab_pin.sym} 100 -600 0 1 {name=l32 sel=true lab=mirror}
C {lab_pin.sym} -20 -330 0 0 {name=l33 sel=true lab=vbnc}
C {lab_pin.sym} 20 -330 0 1 {name=l34 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=M_sink_ref L=1 W=120 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -300 20 -220 {lab=fold_ref}
N 20 -220 20 -150 {lab=fold_ref}
C {lab_pin.sym} 20 -220 0 0 {name=l35 sel=true lab=fold_ref}
C {lab_pin.sym} -20 -120 0 0 {name=l36 sel=true lab=vbn}
C {lab_pin.sym} 20 -120 0 1 {name=l37 sel=true lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 10 0 0 {name=R_deg_ref[9:0] L=10.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 20 -90 20 -55 {lab=sdeg_ref}
N 20 -55 20 -20 {lab=sdeg_ref}
C {lab_pin.sym} 20 -55 0 1 {name=l38 sel=true lab=sdeg_ref}
N 20 40 20 120 {lab=vss}
C {lab_pin.sym} 0 10 0 0 {name=l39 sel=true lab=vss}
T {Vdsat 0.09 V at 0.1 mA, shortest} -120 -930 0 1 0.2 0.2 {}
T {L for the mirror pole} -120 -905 0 1 0.2 0.2 {}
T {near weak inversion, Vdsat} -120 -790 0 1 0.2 0.2 {}
T {0.09 V at 0.1 mA} -120 -765 0 1 0.2 0.2 {}
T {short L for the fold pole, gm} -120 -360 0 1 0.2 0.2 {}
T {near 2 mS at 0.1 mA} -120 -335 0 1 0.2 0.2 {}
T {0.6 mA, 60 fingers of the diode} -120 -150 0 1 0.2 0.2 {}
T {L = 1 for mirror accuracy} -120 -125 0 1 0.2 0.2 {}
T {10 units in parallel, 270 Ohm:} -120 0 0 1 0.2 0.2 {}
T {0.16 V drop cuts the sink noise} -120 25 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -900 0 0 {name=M_tail L=1 W=800 nf=100 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 -930 620 -1000 {lab=vdd}
C {lab_pin.sym} 580 -900 0 0 {name=l40 sel=true lab=ib}
C {lab_pin.sym} 620 -900 0 1 {name=l41 sel=true lab=vdd}
T {1.0 mA, 100 fingers of the diode} 740 -930 0 0 0.2 0.2 {}
T {for gm near 5 mS at ss_hot} 740 -905 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -520 0 1 {name=M_pair_ref L=0.35 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -520 0 0 {name=M_pair_in L=0.35 W=400 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 620 -870 620 -700 {lab=tail}
N 620 -700 620 -640 {lab=tail}
N 430 -640 620 -640 {lab=tail}
N 620 -640 770 -640 {lab=tail}
N 430 -640 430 -550 {lab=tail}
N 770 -640 770 -550 {lab=tail}
C {lab_pin.sym} 620 -700 0 1 {name=l42 sel=true lab=tail}
C {lab_pin.sym} 470 -520 0 1 {name=l43 sel=true lab=vref}
C {lab_pin.sym} 730 -520 0 0 {name=l44 sel=true lab=vin}
C {lab_pin.sym} 430 -520 0 0 {name=l45 sel=true lab=tail}
C {lab_pin.sym} 770 -520 0 1 {name=l46 sel=true lab=tail}
N 430 -490 430 -220 {lab=fold_ref}
N 430 -220 20 -220 {lab=fold_ref}
N 770 -490 770 -220 {lab=fold_in}
N 770 -220 1220 -220 {lab=fold_in}
T {n-well on the tail; short L keeps} 470 -430 0 0 0.2 0.2 {}
T {its gate near 0.45 pF} 470 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -900 0 0 {name=M_load_in L=0.15 W=160 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 -930 1220 -1000 {lab=vdd}
C {lab_pin.sym} 1180 -900 0 0 {name=l47 sel=true lab=mirror}
C {lab_pin.sym} 1220 -900 0 1 {name=l48 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -760 0 0 {name=M_pcas_in L=0.2 W=256 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 -870 1220 -830 {lab=load_in}
N 1220 -830 1220 -790 {lab=load_in}
C {lab_pin.sym} 1220 -830 0 1 {name=l49 sel=true lab=load_in}
C {lab_pin.sym} 1180 -760 0 0 {name=l50 sel=true lab=vbpc}
C {lab_pin.sym} 1220 -760 0 1 {name=l51 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -330 0 0 {name=M_ncas_in L=0.35 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 -730 1220 -600 {lab=vo}
N 1220 -600 1220 -360 {lab=vo}
N 1220 -600 1460 -600 {lab=vo}
C {lab_pin.sym} 1460 -600 0 1 {name=l52 sel=true lab=vo}
C {lab_pin.sym} 1180 -330 0 0 {name=l53 sel=true lab=vbnc}
C {lab_pin.sym} 1220 -330 0 1 {name=l54 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=M_sink_in L=1 W=120 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 -300 1220 -220 {lab=fold_in}
N 1220 -220 1220 -150 {lab=fold_in}
C {lab_pin.sym} 1220 -220 0 1 {name=l55 sel=true lab=fold_in}
C {lab_pin.sym} 1180 -120 0 0 {name=l56 sel=true lab=vbn}
C {lab_pin.sym} 1220 -120 0 1 {name=l57 sel=true lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1220 10 0 0 {name=R_deg_in[9:0] L=10.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 1220 -90 1220 -55 {lab=sdeg_in}
N 1220 -55 1220 -20 {lab=sdeg_in}
C {lab_pin.sym} 1220 -55 0 1 {name=l58 sel=true lab=sdeg_in}
N 1220 40 1220 120 {lab=vss}
C {lab_pin.sym} 1200 10 0 0 {name=l59 sel=true lab=vss}
T {matches M_load_ref} 1360 -930 0 0 0.2 0.2 {}
T {matches M_pcas_ref} 1360 -790 0 0 0.2 0.2 {}
T {matches M_ncas_ref} 1360 -360 0 0 0.2 0.2 {}
T {matches M_sink_ref} 1360 -150 0 0 0.2 0.2 {}
T {matches R_deg_ref} 1360 0 0 0 0.2 0.2 {}
T {Vsd - Vdsat 0.1 V for the load and} 1260 -690 0 0 0.2 0.2 {}
T {its cascode at vo 1.32 V, 1.71 V} 1260 -665 0 0 0.2 0.2 {}
N -80 -1000 20 -1000 {lab=vdd}
N 20 -1000 620 -1000 {lab=vdd}
N 620 -1000 1220 -1000 {lab=vdd}
N 1220 -1000 1300 -1000 {lab=vdd}
C {lab_pin.sym} -80 -1000 0 0 {name=l60 sel=true lab=vdd}
N -80 120 20 120 {lab=vss}
N 20 120 1220 120 {lab=vss}
N 1220 120 1300 120 {lab=vss}
C {lab_pin.sym} -80 120 0 0 {name=l61 sel=true lab=vss}
T {Rf, 46 units of 467 Ohm from vo to vin} 1800 -250 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 -80 0 0 {name=R_f[45:0] L=6.95 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -110 0 1 {name=l88 sel=true lab=vo,rf[44:0]}
C {lab_pin.sym} 1800 -50 0 1 {name=l89 sel=true lab=rf[44:0],vin}
C {lab_pin.sym} 1780 -80 0 0 {name=l90 sel=true lab=vss}
T {5.73 um wide: 0.26 % 3 sigma on the} 1960 -110 0 0 0.2 0.2 {}
T {replica ratio, 5.5 fF per unit} 1960 -85 0 0 0.2 0.2 {}
T {Replica string, 47.5 units from vth to vref} 1800 100 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 270 0 0 {name=R_rep[46:0] L=6.95 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 240 0 1 {name=l93 sel=true lab=vth,rp[46:1]}
C {lab_pin.sym} 1800 300 0 1 {name=l94 sel=true lab=rp[46:0]}
C {lab_pin.sym} 1780 270 0 0 {name=l95 sel=true lab=vss}
T {the Rf unit} 1960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 2100 270 0 0 {name=R_rep_half L=2.84 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 240 0 1 {name=l96 sel=true lab=rp[0]}
C {lab_pin.sym} 2100 300 0 1 {name=l97 sel=true lab=vref}
C {lab_pin.sym} 2080 270 0 0 {name=l98 sel=true lab=vss}
T {half unit, heads included} 2260 240 0 0 0.2 0.2 {}
T {Cf, 150 fF fixed plus 31 switched units of 14 fF} 0 450 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 620 0 0 {name=C_fixed model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 590 0 1 {name=l101 sel=true lab=vin}
C {lab_pin.sym} 40 650 0 1 {name=l102 sel=true lab=vo}
T {150 fF, code 0} 200 600 0 0 0.2 0.2 {}
T {group 0, 1 unit} 300 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 560 0 0 {name=M_inv_p0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 680 0 0 {name=M_inv_n0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 530 0 1 {name=l103 sel=true lab=vdd}
C {lab_pin.sym} 470 560 0 1 {name=l104 sel=true lab=vdd}
C {lab_pin.sym} 470 710 0 1 {name=l105 sel=true lab=vss}
C {lab_pin.sym} 470 680 0 1 {name=l106 sel=true lab=vss}
N 430 560 430 620 {lab=sel0}
N 430 620 430 680 {lab=sel0}
N 430 620 350 620 {lab=sel0}
C {lab_pin.sym} 350 620 0 0 {name=l107 sel=true lab=sel0}
N 470 590 470 620 {lab=off0}
N 470 620 470 650 {lab=off0}
N 470 620 570 620 {lab=off0}
C {lab_pin.sym} 570 620 0 1 {name=l108 sel=true lab=off0}
C {sky130_fd_pr/pfet_01v8.sym} 700 560 0 0 {name=M_drv_p0 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 680 0 0 {name=M_drv_n0 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 530 0 1 {name=l109 sel=true lab=vdd}
C {lab_pin.sym} 720 560 0 1 {name=l110 sel=true lab=vdd}
C {lab_pin.sym} 720 710 0 1 {name=l111 sel=true lab=vss}
C {lab_pin.sym} 720 680 0 1 {name=l112 sel=true lab=vss}
N 570 620 680 620 {lab=off0}
N 680 560 680 620 {lab=off0}
N 680 620 680 680 {lab=off0}
N 720 590 720 620 {lab=on0}
N 720 620 720 650 {lab=on0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 620 0 0 {name=M_swn0 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 720 620 840 620 {lab=on0}
C {lab_pin.sym} 840 620 0 1 {name=l113 sel=true lab=on0}
N 840 620 980 620 {lab=on0}
C {lab_pin.sym} 1020 650 0 1 {name=l114 sel=true lab=vin}
C {lab_pin.sym} 1020 620 0 1 {name=l115 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 620 0 0 {name=M_swp0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 620 0 0 {name=l116 sel=true lab=off0}
C {lab_pin.sym} 1420 590 0 1 {name=l117 sel=true lab=vin}
C {lab_pin.sym} 1420 620 0 1 {name=l118 sel=true lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 630 0 0 {name=C_g0 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
N 1020 590 1020 540 {lab=top0}
N 1020 540 1480 540 {lab=top0}
N 1480 540 1700 540 {lab=top0}
N 1700 540 1700 600 {lab=top0}
N 1420 650 1420 680 {lab=top0}
N 1420 680 1480 680 {lab=top0}
N 1480 680 1480 540 {lab=top0}
C {lab_pin.sym} 1700 660 0 1 {name=l119 sel=true lab=vo}
C {lab_pin.sym} 1480 540 0 1 {name=l120 sel=true lab=top0}
T {14 fF unit} 1850 610 0 0 0.2 0.2 {}
T {wider than scaled, its top-plate wiring sets the RC} 1040 665 0 0 0.2 0.2 {}
T {scaled with the group} 1540 610 0 0 0.2 0.2 {}
T {minimum inverter} 250 720 0 0 0.2 0.2 {}
T {drives the switch gates} 760 720 0 0 0.2 0.2 {}
T {group 1, 2 units} 300 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 880 0 0 {name=M_inv_p1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 1000 0 0 {name=M_inv_n1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 850 0 1 {name=l127 sel=true lab=vdd}
C {lab_pin.sym} 470 880 0 1 {name=l128 sel=true lab=vdd}
C {lab_pin.sym} 470 1030 0 1 {name=l129 sel=true lab=vss}
C {lab_pin.sym} 470 1000 0 1 {name=l130 sel=true lab=vss}
N 430 880 430 940 {lab=sel1}
N 430 940 430 1000 {lab=sel1}
N 430 940 350 940 {lab=sel1}
C {lab_pin.sym} 350 940 0 0 {name=l131 sel=true lab=sel1}
N 470 910 470 940 {lab=off1}
N 470 940 470 970 {lab=off1}
N 470 940 570 940 {lab=off1}
C {lab_pin.sym} 570 940 0 1 {name=l132 sel=true lab=off1}
C {sky130_fd_pr/pfet_01v8.sym} 700 880 0 0 {name=M_drv_p1 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=M_drv_n1 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 850 0 1 {name=l133 sel=true lab=vdd}
C {lab_pin.sym} 720 880 0 1 {name=l134 sel=true lab=vdd}
C {lab_pin.sym} 720 1030 0 1 {name=l135 sel=true lab=vss}
C {lab_pin.sym} 720 1000 0 1 {name=l136 sel=true lab=vss}
N 570 940 680 940 {lab=off1}
N 680 880 680 940 {lab=off1}
N 680 940 680 1000 {lab=off1}
N 720 910 720 940 {lab=on1}
N 720 940 720 970 {lab=on1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 940 0 0 {name=M_swn1 L=0.15 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 720 940 840 940 {lab=on1}
C {lab_pin.sym} 840 940 0 1 {name=l137 sel=true lab=on1}
N 840 940 980 940 {lab=on1}
C {lab_pin.sym} 1020 970 0 1 {name=l138 sel=true lab=vin}
C {lab_pin.sym} 1020 940 0 1 {name=l139 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 940 0 0 {name=M_swp1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 940 0 0 {name=l140 sel=true lab=off1}
C {lab_pin.sym} 1420 910 0 1 {name=l141 sel=true lab=vin}
C {lab_pin.sym} 1420 940 0 1 {name=l142 sel=true lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 950 0 0 {name=C_g1[1:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
N 1020 910 1020 860 {lab=top1}
N 1020 860 1480 860 {lab=top1}
N 1480 860 1700 860 {lab=top1}
N 1700 860 1700 920 {lab=top1}
N 1420 970 1420 1000 {lab=top1}
N 1420 1000 1480 1000 {lab=top1}
N 1480 1000 1480 860 {lab=top1}
C {lab_pin.sym} 1700 980 0 1 {name=l143 sel=true lab=vo}
C {lab_pin.sym} 1480 860 0 1 {name=l144 sel=true lab=top1}
T {2 units of 14 fF} 1850 930 0 0 0.2 0.2 {}
T {scaled with the group} 1040 985 0 0 0.2 0.2 {}
T {group 2, 4 units} 300 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 1200 0 0 {name=M_inv_p2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 1320 0 0 {name=M_inv_n2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1170 0 1 {name=l151 sel=true lab=vdd}
C {lab_pin.sym} 470 1200 0 1 {name=l152 sel=true lab=vdd}
C {lab_pin.sym} 470 1350 0 1 {name=l153 sel=true lab=vss}
C {lab_pin.sym} 470 1320 0 1 {name=l154 sel=true lab=vss}
N 430 1200 430 1260 {lab=sel2}
N 430 1260 430 1320 {lab=sel2}
N 430 1260 350 1260 {lab=sel2}
C {lab_pin.sym} 350 1260 0 0 {name=l155 sel=true lab=sel2}
N 470 1230 470 1260 {lab=off2}
N 470 1260 470 1290 {lab=off2}
N 470 1260 570 1260 {lab=off2}
C {lab_pin.sym} 570 1260 0 1 {name=l156 sel=true lab=off2}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=M_drv_p2 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1320 0 0 {name=M_drv_n2 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l157 sel=true lab=vdd}
C {lab_pin.sym} 720 1200 0 1 {name=l158 sel=true lab=vdd}
C {lab_pin.sym} 720 1350 0 1 {name=l159 sel=true lab=vss}
C {lab_pin.sym} 720 1320 0 1 {name=l160 sel=true lab=vss}
N 570 1260 680 1260 {lab=off2}
N 680 1200 680 1260 {lab=off2}
N 680 1260 680 1320 {lab=off2}
N 720 1230 720 1260 {lab=on2}
N 720 1260 720 1290 {lab=on2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1260 0 0 {name=M_swn2 L=0.15 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 720 1260 840 1260 {lab=on2}
C {lab_pin.sym} 840 1260 0 1 {name=l161 sel=true lab=on2}
N 840 1260 980 1260 {lab=on2}
C {lab_pin.sym} 1020 1290 0 1 {name=l162 sel=true lab=vin}
C {lab_pin.sym} 1020 1260 0 1 {name=l163 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1260 0 0 {name=M_swp2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1260 0 0 {name=l164 sel=true lab=off2}
C {lab_pin.sym} 1420 1230 0 1 {name=l165 sel=true lab=vin}
C {lab_pin.sym} 1420 1260 0 1 {name=l166 sel=true lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1270 0 0 {name=C_g2[3:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
N 1020 1230 1020 1180 {lab=top2}
N 1020 1180 1480 1180 {lab=top2}
N 1480 1180 1700 1180 {lab=top2}
N 1700 1180 1700 1240 {lab=top2}
N 1420 1290 1420 1320 {lab=top2}
N 1420 1320 1480 1320 {lab=top2}
N 1480 1320 1480 1180 {lab=top2}
C {lab_pin.sym} 1700 1300 0 1 {name=l167 sel=true lab=vo}
C {lab_pin.sym} 1480 1180 0 1 {name=l168 sel=true lab=top2}
T {4 units of 14 fF} 1850 1250 0 0 0.2 0.2 {}
T {scaled with the group} 1040 1305 0 0 0.2 0.2 {}
T {group 3, 8 units} 300 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 1520 0 0 {name=M_inv_p3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 1640 0 0 {name=M_inv_n3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1490 0 1 {name=l175 sel=true lab=vdd}
C {lab_pin.sym} 470 1520 0 1 {name=l176 sel=true lab=vdd}
C {lab_pin.sym} 470 1670 0 1 {name=l177 sel=true lab=vss}
C {lab_pin.sym} 470 1640 0 1 {name=l178 sel=true lab=vss}
N 430 1520 430 1580 {lab=sel3}
N 430 1580 430 1640 {lab=sel3}
N 430 1580 350 1580 {lab=sel3}
C {lab_pin.sym} 350 1580 0 0 {name=l179 sel=true lab=sel3}
N 470 1550 470 1580 {lab=off3}
N 470 1580 470 1610 {lab=off3}
N 470 1580 570 1580 {lab=off3}
C {lab_pin.sym} 570 1580 0 1 {name=l180 sel=true lab=off3}
C {sky130_fd_pr/pfet_01v8.sym} 700 1520 0 0 {name=M_drv_p3 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1640 0 0 {name=M_drv_n3 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1490 0 1 {name=l181 sel=true lab=vdd}
C {lab_pin.sym} 720 1520 0 1 {name=l182 sel=true lab=vdd}
C {lab_pin.sym} 720 1670 0 1 {name=l183 sel=true lab=vss}
C {lab_pin.sym} 720 1640 0 1 {name=l184 sel=true lab=vss}
N 570 1580 680 1580 {lab=off3}
N 680 1520 680 1580 {lab=off3}
N 680 1580 680 1640 {lab=off3}
N 720 1550 720 1580 {lab=on3}
N 720 1580 720 1610 {lab=on3}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1580 0 0 {name=M_swn3 L=0.15 W=28 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 720 1580 840 1580 {lab=on3}
C {lab_pin.sym} 840 1580 0 1 {name=l185 sel=true lab=on3}
N 840 1580 980 1580 {lab=on3}
C {lab_pin.sym} 1020 1610 0 1 {name=l186 sel=true lab=vin}
C {lab_pin.sym} 1020 1580 0 1 {name=l187 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1580 0 0 {name=M_swp3 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1580 0 0 {name=l188 sel=true lab=off3}
C {lab_pin.sym} 1420 1550 0 1 {name=l189 sel=true lab=vin}
C {lab_pin.sym} 1420 1580 0 1 {name=l190 sel=true lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1590 0 0 {name=C_g3[7:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
N 1020 1550 1020 1500 {lab=top3}
N 1020 1500 1480 1500 {lab=top3}
N 1480 1500 1700 1500 {lab=top3}
N 1700 1500 1700 1560 {lab=top3}
N 1420 1610 1420 1640 {lab=top3}
N 1420 1640 1480 1640 {lab=top3}
N 1480 1640 1480 1500 {lab=top3}
C {lab_pin.sym} 1700 1620 0 1 {name=l191 sel=true lab=vo}
C {lab_pin.sym} 1480 1500 0 1 {name=l192 sel=true lab=top3}
T {8 units of 14 fF} 1850 1570 0 0 0.2 0.2 {}
T {scaled with the group} 1040 1625 0 0 0.2 0.2 {}
T {group 4, 16 units} 300 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 1840 0 0 {name=M_inv_p4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 1960 0 0 {name=M_inv_n4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 1810 0 1 {name=l199 sel=true lab=vdd}
C {lab_pin.sym} 470 1840 0 1 {name=l200 sel=true lab=vdd}
C {lab_pin.sym} 470 1990 0 1 {name=l201 sel=true lab=vss}
C {lab_pin.sym} 470 1960 0 1 {name=l202 sel=true lab=vss}
N 430 1840 430 1900 {lab=sel4}
N 430 1900 430 1960 {lab=sel4}
N 430 1900 350 1900 {lab=sel4}
C {lab_pin.sym} 350 1900 0 0 {name=l203 sel=true lab=sel4}
N 470 1870 470 1900 {lab=off4}
N 470 1900 470 1930 {lab=off4}
N 470 1900 570 1900 {lab=off4}
C {lab_pin.sym} 570 1900 0 1 {name=l204 sel=true lab=off4}
C {sky130_fd_pr/pfet_01v8.sym} 700 1840 0 0 {name=M_drv_p4 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 1960 0 0 {name=M_drv_n4 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1810 0 1 {name=l205 sel=true lab=vdd}
C {lab_pin.sym} 720 1840 0 1 {name=l206 sel=true lab=vdd}
C {lab_pin.sym} 720 1990 0 1 {name=l207 sel=true lab=vss}
C {lab_pin.sym} 720 1960 0 1 {name=l208 sel=true lab=vss}
N 570 1900 680 1900 {lab=off4}
N 680 1840 680 1900 {lab=off4}
N 680 1900 680 1960 {lab=off4}
N 720 1870 720 1900 {lab=on4}
N 720 1900 720 1930 {lab=on4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1900 0 0 {name=M_swn4 L=0.15 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 720 1900 840 1900 {lab=on4}
C {lab_pin.sym} 840 1900 0 1 {name=l209 sel=true lab=on4}
N 840 1900 980 1900 {lab=on4}
C {lab_pin.sym} 1020 1930 0 1 {name=l210 sel=true lab=vin}
C {lab_pin.sym} 1020 1900 0 1 {name=l211 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1900 0 0 {name=M_swp4 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1900 0 0 {name=l212 sel=true lab=off4}
C {lab_pin.sym} 1420 1870 0 1 {name=l213 sel=true lab=vin}
C {lab_pin.sym} 1420 1900 0 1 {name=l214 sel=true lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1910 0 0 {name=C_g4[15:0] model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
N 1020 1870 1020 1820 {lab=top4}
N 1020 1820 1480 1820 {lab=top4}
N 1480 1820 1700 1820 {lab=top4}
N 1700 1820 1700 1880 {lab=top4}
N 1420 1930 1420 1960 {lab=top4}
N 1420 1960 1480 1960 {lab=top4}
N 1480 1960 1480 1820 {lab=top4}
C {lab_pin.sym} 1700 1940 0 1 {name=l215 sel=true lab=vo}
C {lab_pin.sym} 1480 1820 0 1 {name=l216 sel=true lab=top4}
T {16 units of 14 fF} 1850 1890 0 0 0.2 0.2 {}
T {lvt, RC below 50 ps at ss_cold up to vin 0.85 V} 1040 1945 0 0 0.2 0.2 {}
