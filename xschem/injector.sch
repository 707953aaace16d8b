v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
injector.sch    Delayed step sink and matched PMOS copy
------------------------------------------------------------} -200 -700 0 0 0.4 0.4 {}
C {iopin.sym} -200 -520 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -200 -480 0 0 {name=p_vss lab=vss}
C {ipin.sym} -200 -440 0 0 {name=p_ib lab=ib}
C {ipin.sym} -200 -400 0 0 {name=p_inj lab=inj}
C {iopin.sym} -200 -360 0 0 {name=p_vin lab=vin}
C {iopin.sym} -200 -320 0 0 {name=p_vth lab=vth}
T {Input mirror and cascode bias} 0 -640 0 0 0.35 0.35 {}
T {PMOS mirror: reference, sink reference, copy} 1000 -640 0 0 0.35 0.35 {}
T {Sink, switch and dummy} 3200 -640 0 0 0.35 0.35 {}
T {Copy switch and its idle load} 4400 -640 0 0 0.35 0.35 {}
T {Sink delay} 5600 -640 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -500 0 0 {name=M1 L=4 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 60 -500 20 -500 {lab=ib}
C {lab_pin.sym} 20 -500 0 0 {name=l1 sel=true lab=ib}
C {lab_pin.sym} 100 -500 0 1 {name=l2 sel=true lab=vss}
T {10 uA input diode, 40 um2, sets the level only} 230 -510 0 0 0.2 0.2 {}
N 100 -530 100 -550 {lab=ib}
C {lab_pin.sym} 100 -550 0 1 {name=l3 sel=true lab=ib}
N 100 -470 100 -450 {lab=vss}
C {lab_pin.sym} 100 -450 0 1 {name=l4 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 80 -260 0 0 {name=M2 L=4 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 60 -260 20 -260 {lab=ib}
C {lab_pin.sym} 20 -260 0 0 {name=l5 sel=true lab=ib}
C {lab_pin.sym} 100 -260 0 1 {name=l6 sel=true lab=vss}
T {twice M1, 20 uA into the PMOS diode} 230 -270 0 0 0.2 0.2 {}
N 100 -290 100 -310 {lab=mirror_g}
C {lab_pin.sym} 100 -310 0 1 {name=l7 sel=true lab=mirror_g}
N 100 -230 100 -210 {lab=vss}
C {lab_pin.sym} 100 -210 0 1 {name=l8 sel=true lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -20 0 0 {name=R4 L=96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 80 -20 0 0 {name=l9 sel=true lab=vss}
T {R3 drop at a quarter of the current} 230 -30 0 0 0.2 0.2 {}
N 100 -50 100 -70 {lab=vdd}
C {lab_pin.sym} 100 -70 0 1 {name=l10 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 80 100 0 0 {name=M10 L=1 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 60 100 20 100 {lab=cas_p}
C {lab_pin.sym} 20 100 0 0 {name=l11 sel=true lab=cas_p}
C {lab_pin.sym} 100 100 0 1 {name=l12 sel=true lab=vdd}
T {narrow diode, mirror Vsd about 0.13 V at 85 C} 230 90 0 0 0.2 0.2 {}
N 100 10 100 70 {lab=src_cas}
C {lab_pin.sym} 100 70 0 1 {name=l13 sel=true lab=src_cas}
C {sky130_fd_pr/nfet_01v8.sym} 80 220 0 0 {name=M3 L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 60 220 20 220 {lab=ib}
C {lab_pin.sym} 20 220 0 0 {name=l14 sel=true lab=ib}
C {lab_pin.sym} 100 220 0 1 {name=l15 sel=true lab=vss}
T {half of M1, 5 uA} 230 210 0 0 0.2 0.2 {}
N 100 130 100 190 {lab=cas_p}
C {lab_pin.sym} 100 190 0 1 {name=l16 sel=true lab=cas_p}
N 100 250 100 270 {lab=vss}
C {lab_pin.sym} 100 270 0 1 {name=l17 sel=true lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1100 -500 0 0 {name=R1 L=90 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -500 0 0 {name=l18 sel=true lab=vss}
T {0.1 V degeneration, twin of R3} 1230 -510 0 0 0.2 0.2 {}
N 1100 -530 1100 -550 {lab=vdd}
C {lab_pin.sym} 1100 -550 0 1 {name=l19 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -380 0 0 {name=M4 L=2.2 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1060 -380 1020 -380 {lab=mirror_g}
C {lab_pin.sym} 1020 -380 0 0 {name=l20 sel=true lab=mirror_g}
C {lab_pin.sym} 1100 -380 0 1 {name=l21 sel=true lab=vdd}
T {diode, twin of M8} 1230 -390 0 0 0.2 0.2 {}
N 1100 -470 1100 -410 {lab=src_ref}
C {lab_pin.sym} 1100 -410 0 1 {name=l22 sel=true lab=src_ref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -260 0 0 {name=M5 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1060 -260 1020 -260 {lab=cas_p}
C {lab_pin.sym} 1020 -260 0 0 {name=l23 sel=true lab=cas_p}
C {lab_pin.sym} 1100 -260 0 1 {name=l24 sel=true lab=vdd}
T {twin of M9} 1230 -270 0 0 0.2 0.2 {}
N 1100 -350 1100 -290 {lab=mid_ref}
C {lab_pin.sym} 1100 -290 0 1 {name=l25 sel=true lab=mid_ref}
N 1100 -230 1100 -210 {lab=mirror_g}
C {lab_pin.sym} 1100 -210 0 1 {name=l26 sel=true lab=mirror_g}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 -500 0 0 {name=R2 L=90 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1780 -500 0 0 {name=l27 sel=true lab=vss}
T {twin of R3} 1930 -510 0 0 0.2 0.2 {}
N 1800 -530 1800 -550 {lab=vdd}
C {lab_pin.sym} 1800 -550 0 1 {name=l28 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -380 0 0 {name=M6 L=2.2 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1760 -380 1720 -380 {lab=mirror_g}
C {lab_pin.sym} 1720 -380 0 0 {name=l29 sel=true lab=mirror_g}
C {lab_pin.sym} 1800 -380 0 1 {name=l30 sel=true lab=vdd}
T {sink reference, twin of M8} 1930 -390 0 0 0.2 0.2 {}
N 1800 -470 1800 -410 {lab=src_sink}
C {lab_pin.sym} 1800 -410 0 1 {name=l31 sel=true lab=src_sink}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 -260 0 0 {name=M7 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1760 -260 1720 -260 {lab=cas_p}
C {lab_pin.sym} 1720 -260 0 0 {name=l32 sel=true lab=cas_p}
C {lab_pin.sym} 1800 -260 0 1 {name=l33 sel=true lab=vdd}
T {twin of M9} 1930 -270 0 0 0.2 0.2 {}
N 1800 -350 1800 -290 {lab=mid_sink}
C {lab_pin.sym} 1800 -290 0 1 {name=l34 sel=true lab=mid_sink}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 -140 0 0 {name=R9 L=51 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1780 -140 0 0 {name=l35 sel=true lab=vss}
T {lifts M7 drain to the copy level, equal Vsd on M6 and M8} 1930 -150 0 0 0.2 0.2 {}
N 1800 -230 1800 -170 {lab=sink_top}
C {lab_pin.sym} 1800 -170 0 1 {name=l36 sel=true lab=sink_top}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 -20 0 0 {name=R5 L=21 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1780 -20 0 0 {name=l37 sel=true lab=vss}
T {0.1 V lifts the cascode gates above sink_g} 1930 -30 0 0 0.2 0.2 {}
N 1800 -110 1800 -50 {lab=sink_ref}
C {lab_pin.sym} 1800 -50 0 1 {name=l38 sel=true lab=sink_ref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 100 0 0 {name=M11 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1760 100 1720 100 {lab=sink_ref}
C {lab_pin.sym} 1720 100 0 0 {name=l39 sel=true lab=sink_ref}
C {lab_pin.sym} 1800 100 0 1 {name=l40 sel=true lab=vss}
T {twin of M14} 1930 90 0 0 0.2 0.2 {}
N 1800 10 1800 70 {lab=sink_g}
C {lab_pin.sym} 1800 70 0 1 {name=l41 sel=true lab=sink_g}
C {sky130_fd_pr/nfet_01v8.sym} 1780 220 0 0 {name=M12 L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1760 220 1720 220 {lab=sink_g}
C {lab_pin.sym} 1720 220 0 0 {name=l42 sel=true lab=sink_g}
C {lab_pin.sym} 1800 220 0 1 {name=l43 sel=true lab=vss}
T {diode, twin of M13} 1930 210 0 0 0.2 0.2 {}
N 1800 130 1800 190 {lab=mid_nref}
C {lab_pin.sym} 1800 190 0 1 {name=l44 sel=true lab=mid_nref}
C {sky130_fd_pr/res_high_po_5p73.sym} 1800 340 0 0 {name=R6 L=175 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1780 340 0 0 {name=l45 sel=true lab=vss}
T {twin of R7} 1930 330 0 0 0.2 0.2 {}
N 1800 250 1800 310 {lab=src_nref}
C {lab_pin.sym} 1800 310 0 1 {name=l46 sel=true lab=src_nref}
N 1800 370 1800 390 {lab=vss}
C {lab_pin.sym} 1800 390 0 1 {name=l47 sel=true lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2600 -500 0 0 {name=R3 L=90 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 2580 -500 0 0 {name=l48 sel=true lab=vss}
T {0.1 V degeneration, 500 um2 for matching} 2730 -510 0 0 0.2 0.2 {}
N 2600 -530 2600 -550 {lab=vdd}
C {lab_pin.sym} 2600 -550 0 1 {name=l49 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -380 0 0 {name=M8 L=2.2 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 2560 -380 2520 -380 {lab=mirror_g}
C {lab_pin.sym} 2520 -380 0 0 {name=l50 sel=true lab=mirror_g}
C {lab_pin.sym} 2600 -380 0 1 {name=l51 sel=true lab=vdd}
T {copy, 440 um2 in weak inversion, Vsd down to 0.13 V} 2730 -390 0 0 0.2 0.2 {}
N 2600 -470 2600 -410 {lab=src_copy}
C {lab_pin.sym} 2600 -410 0 1 {name=l52 sel=true lab=src_copy}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -260 0 0 {name=M9 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2560 -260 2520 -260 {lab=cas_p}
C {lab_pin.sym} 2520 -260 0 0 {name=l53 sel=true lab=cas_p}
C {lab_pin.sym} 2600 -260 0 1 {name=l54 sel=true lab=vdd}
T {lvt cascode, wide for 0.1 V Vsd at 85 C} 2730 -270 0 0 0.2 0.2 {}
N 2600 -350 2600 -290 {lab=mid_copy}
C {lab_pin.sym} 2600 -290 0 1 {name=l55 sel=true lab=mid_copy}
N 2600 -230 2600 -210 {lab=copy}
C {lab_pin.sym} 2600 -210 0 1 {name=l56 sel=true lab=copy}
C {sky130_fd_pr/nfet_01v8.sym} 3280 100 0 0 {name=M16 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3260 100 3220 100 {lab=sink_off}
C {lab_pin.sym} 3220 100 0 0 {name=l57 sel=true lab=sink_off}
C {lab_pin.sym} 3300 100 0 1 {name=l58 sel=true lab=vss}
T {dump, holds step near its on level} 3430 90 0 0 0.2 0.2 {}
N 3300 70 3300 50 {lab=vdd}
C {lab_pin.sym} 3300 50 0 1 {name=l59 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3280 220 0 0 {name=M14 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 3260 220 3220 220 {lab=sink_ref}
C {lab_pin.sym} 3220 220 0 0 {name=l60 sel=true lab=sink_ref}
C {lab_pin.sym} 3300 220 0 1 {name=l61 sel=true lab=vss}
T {lvt cascode, step near 0.72 V} 3430 210 0 0 0.2 0.2 {}
N 3300 130 3300 190 {lab=step}
C {lab_pin.sym} 3300 190 0 1 {name=l62 sel=true lab=step}
C {sky130_fd_pr/nfet_01v8.sym} 3280 340 0 0 {name=M13 L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3260 340 3220 340 {lab=sink_g}
C {lab_pin.sym} 3220 340 0 0 {name=l63 sel=true lab=sink_g}
C {lab_pin.sym} 3300 340 0 1 {name=l64 sel=true lab=vss}
T {20 uA sink, 160 um2} 3430 330 0 0 0.2 0.2 {}
N 3300 250 3300 310 {lab=mid_nsink}
C {lab_pin.sym} 3300 310 0 1 {name=l65 sel=true lab=mid_nsink}
C {sky130_fd_pr/res_high_po_5p73.sym} 3300 460 0 0 {name=R7 L=175 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 3280 460 0 0 {name=l66 sel=true lab=vss}
T {0.2 V degeneration, 1000 um2 for matching} 3430 450 0 0 0.2 0.2 {}
N 3300 370 3300 430 {lab=src_nsink}
C {lab_pin.sym} 3300 430 0 1 {name=l67 sel=true lab=src_nsink}
N 3300 490 3300 510 {lab=vss}
C {lab_pin.sym} 3300 510 0 1 {name=l68 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3280 -500 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3260 -500 3220 -500 {lab=sink_on}
C {lab_pin.sym} 3220 -500 0 0 {name=l69 sel=true lab=sink_on}
C {lab_pin.sym} 3300 -500 0 1 {name=l70 sel=true lab=vss}
T {sink switch, small for charge} 3430 -510 0 0 0.2 0.2 {}
N 3300 -530 3300 -550 {lab=vin}
C {lab_pin.sym} 3300 -550 0 1 {name=l71 sel=true lab=vin}
N 3300 -470 3300 -450 {lab=step}
C {lab_pin.sym} 3300 -450 0 1 {name=l72 sel=true lab=step}
C {sky130_fd_pr/nfet_01v8.sym} 3280 -260 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3260 -260 3220 -260 {lab=sink_off}
C {lab_pin.sym} 3220 -260 0 0 {name=l73 sel=true lab=sink_off}
C {lab_pin.sym} 3300 -260 0 1 {name=l74 sel=true lab=vss}
T {dummy switch, on while M15 is off} 3430 -270 0 0 0.2 0.2 {}
N 3300 -290 3300 -310 {lab=vin}
C {lab_pin.sym} 3300 -310 0 1 {name=l75 sel=true lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 3280 -140 0 0 {name=M19 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3260 -140 3220 -140 {lab=vss}
C {lab_pin.sym} 3220 -140 0 0 {name=l76 sel=true lab=vss}
C {lab_pin.sym} 3300 -140 0 1 {name=l77 sel=true lab=vss}
T {copy of M16 off} 3430 -150 0 0 0.2 0.2 {}
N 3300 -230 3300 -210 {lab=step_dummy}
C {lab_pin.sym} 3300 -210 0 1 {name=l78 sel=true lab=step_dummy}
N 3300 -170 3300 -190 {lab=vdd}
C {lab_pin.sym} 3300 -190 0 1 {name=l79 sel=true lab=vdd}
N 3300 -110 3300 -90 {lab=step_dummy}
C {lab_pin.sym} 3300 -90 0 1 {name=l80 sel=true lab=step_dummy}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3780 -200 0 0 {name=M18 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 3760 -200 3720 -200 {lab=vss}
C {lab_pin.sym} 3720 -200 0 0 {name=l81 sel=true lab=vss}
C {lab_pin.sym} 3800 -200 0 1 {name=l82 sel=true lab=vss}
T {half of M14 on both sides, same junction as step} 3930 -210 0 0 0.2 0.2 {}
N 3800 -230 3800 -250 {lab=step_dummy}
C {lab_pin.sym} 3800 -250 0 1 {name=l83 sel=true lab=step_dummy}
N 3800 -170 3800 -150 {lab=step_dummy}
C {lab_pin.sym} 3800 -150 0 1 {name=l84 sel=true lab=step_dummy}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 -500 0 0 {name=M20 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4460 -500 4420 -500 {lab=inj_b}
C {lab_pin.sym} 4420 -500 0 0 {name=l85 sel=true lab=inj_b}
C {lab_pin.sym} 4500 -500 0 1 {name=l86 sel=true lab=vdd}
T {switch into vth, 10 mV drop} 4630 -510 0 0 0.2 0.2 {}
N 4500 -530 4500 -550 {lab=copy}
C {lab_pin.sym} 4500 -550 0 1 {name=l87 sel=true lab=copy}
N 4500 -470 4500 -450 {lab=vth}
C {lab_pin.sym} 4500 -450 0 1 {name=l88 sel=true lab=vth}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 -200 0 0 {name=M21 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 4460 -200 4420 -200 {lab=inj}
C {lab_pin.sym} 4420 -200 0 0 {name=l89 sel=true lab=inj}
C {lab_pin.sym} 4500 -200 0 1 {name=l90 sel=true lab=vdd}
T {twin of M20 into the idle load} 4630 -210 0 0 0.2 0.2 {}
N 4500 -230 4500 -250 {lab=copy}
C {lab_pin.sym} 4500 -250 0 1 {name=l91 sel=true lab=copy}
C {sky130_fd_pr/res_high_po_1p41.sym} 4500 -80 0 0 {name=R10 L=70 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 4480 -80 0 0 {name=l92 sel=true lab=vss}
T {R9 plus R5} 4630 -90 0 0 0.2 0.2 {}
N 4500 -170 4500 -110 {lab=dump}
C {lab_pin.sym} 4500 -110 0 1 {name=l93 sel=true lab=dump}
C {sky130_fd_pr/nfet_01v8.sym} 4480 40 0 0 {name=M37 L=4 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4460 40 4420 40 {lab=dump_g}
C {lab_pin.sym} 4420 40 0 0 {name=l94 sel=true lab=dump_g}
C {lab_pin.sym} 4500 40 0 1 {name=l95 sel=true lab=vss}
T {copy of M12, copy idles at its on level} 4630 30 0 0 0.2 0.2 {}
N 4500 -50 4500 10 {lab=dump_g}
C {lab_pin.sym} 4500 10 0 1 {name=l96 sel=true lab=dump_g}
C {sky130_fd_pr/res_high_po_0p69.sym} 4500 160 0 0 {name=R11 L=20.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4480 160 0 0 {name=l97 sel=true lab=vss}
T {0.2 V, as R6} 4630 150 0 0 0.2 0.2 {}
N 4500 70 4500 130 {lab=dump_s}
C {lab_pin.sym} 4500 130 0 1 {name=l98 sel=true lab=dump_s}
N 4500 190 4500 210 {lab=vss}
C {lab_pin.sym} 4500 210 0 1 {name=l99 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5680 -500 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5660 -500 5620 -500 {lab=inj}
C {lab_pin.sym} 5620 -500 0 0 {name=l100 sel=true lab=inj}
C {lab_pin.sym} 5700 -500 0 1 {name=l101 sel=true lab=vdd}
T {local inverter} 5830 -510 0 0 0.2 0.2 {}
N 5700 -530 5700 -550 {lab=vdd}
C {lab_pin.sym} 5700 -550 0 1 {name=l102 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5680 -380 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5660 -380 5620 -380 {lab=inj}
C {lab_pin.sym} 5620 -380 0 0 {name=l103 sel=true lab=inj}
C {lab_pin.sym} 5700 -380 0 1 {name=l104 sel=true lab=vss}
T {local inverter} 5830 -390 0 0 0.2 0.2 {}
N 5700 -470 5700 -410 {lab=inj_b}
C {lab_pin.sym} 5700 -410 0 1 {name=l105 sel=true lab=inj_b}
N 5700 -350 5700 -330 {lab=vss}
C {lab_pin.sym} 5700 -330 0 1 {name=l106 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5680 -200 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5660 -200 5620 -200 {lab=inj_b}
C {lab_pin.sym} 5620 -200 0 0 {name=l107 sel=true lab=inj_b}
C {lab_pin.sym} 5700 -200 0 1 {name=l108 sel=true lab=vdd}
T {drives the delay RC} 5830 -210 0 0 0.2 0.2 {}
N 5700 -230 5700 -250 {lab=vdd}
C {lab_pin.sym} 5700 -250 0 1 {name=l109 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5680 -80 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 5660 -80 5620 -80 {lab=inj_b}
C {lab_pin.sym} 5620 -80 0 0 {name=l110 sel=true lab=inj_b}
C {lab_pin.sym} 5700 -80 0 1 {name=l111 sel=true lab=vss}
T {drives the delay RC} 5830 -90 0 0 0.2 0.2 {}
N 5700 -170 5700 -110 {lab=inj_d}
C {lab_pin.sym} 5700 -110 0 1 {name=l112 sel=true lab=inj_d}
N 5700 -50 5700 -30 {lab=vss}
C {lab_pin.sym} 5700 -30 0 1 {name=l113 sel=true lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 6400 -500 0 0 {name=R8 L=165 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 6380 -500 0 0 {name=l114 sel=true lab=vss}
T {RC delay tracks the replica string resistance} 6530 -510 0 0 0.2 0.2 {}
N 6400 -530 6400 -550 {lab=inj_d}
C {lab_pin.sym} 6400 -550 0 1 {name=l115 sel=true lab=inj_d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6400 -380 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
T {450 fF, delay near 25 ns at tt} 6530 -390 0 0 0.2 0.2 {}
N 6400 -470 6400 -410 {lab=ramp}
C {lab_pin.sym} 6400 -410 0 1 {name=l116 sel=true lab=ramp}
N 6400 -350 6400 -330 {lab=vss}
C {lab_pin.sym} 6400 -330 0 1 {name=l117 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6380 -200 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 6360 -200 6320 -200 {lab=inj_b}
C {lab_pin.sym} 6320 -200 0 0 {name=l118 sel=true lab=inj_b}
C {lab_pin.sym} 6400 -200 0 1 {name=l119 sel=true lab=vss}
T {resets the ramp as inj falls} 6530 -210 0 0 0.2 0.2 {}
N 6400 -230 6400 -250 {lab=ramp}
C {lab_pin.sym} 6400 -250 0 1 {name=l120 sel=true lab=ramp}
N 6400 -170 6400 -150 {lab=vss}
C {lab_pin.sym} 6400 -150 0 1 {name=l121 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7080 -500 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 7060 -500 7020 -500 {lab=ramp}
C {lab_pin.sym} 7020 -500 0 0 {name=l122 sel=true lab=ramp}
C {lab_pin.sym} 7100 -500 0 1 {name=l123 sel=true lab=vdd}
T {detector, trips near vdd/2} 7230 -510 0 0 0.2 0.2 {}
N 7100 -530 7100 -550 {lab=vdd}
C {lab_pin.sym} 7100 -550 0 1 {name=l124 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7080 -380 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 7060 -380 7020 -380 {lab=ramp}
C {lab_pin.sym} 7020 -380 0 0 {name=l125 sel=true lab=ramp}
C {lab_pin.sym} 7100 -380 0 1 {name=l126 sel=true lab=vss}
T {detector} 7230 -390 0 0 0.2 0.2 {}
N 7100 -470 7100 -410 {lab=late_b}
C {lab_pin.sym} 7100 -410 0 1 {name=l127 sel=true lab=late_b}
N 7100 -350 7100 -330 {lab=vss}
C {lab_pin.sym} 7100 -330 0 1 {name=l128 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7080 -200 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 7060 -200 7020 -200 {lab=late_b}
C {lab_pin.sym} 7020 -200 0 0 {name=l129 sel=true lab=late_b}
C {lab_pin.sym} 7100 -200 0 1 {name=l130 sel=true lab=vdd}
T {switch driver} 7230 -210 0 0 0.2 0.2 {}
N 7100 -230 7100 -250 {lab=vdd}
C {lab_pin.sym} 7100 -250 0 1 {name=l131 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7080 -80 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 7060 -80 7020 -80 {lab=late_b}
C {lab_pin.sym} 7020 -80 0 0 {name=l132 sel=true lab=late_b}
C {lab_pin.sym} 7100 -80 0 1 {name=l133 sel=true lab=vss}
T {switch driver} 7230 -90 0 0 0.2 0.2 {}
N 7100 -170 7100 -110 {lab=sink_on}
C {lab_pin.sym} 7100 -110 0 1 {name=l134 sel=true lab=sink_on}
N 7100 -50 7100 -30 {lab=vss}
C {lab_pin.sym} 7100 -30 0 1 {name=l135 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 7080 100 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 7060 100 7020 100 {lab=sink_on}
C {lab_pin.sym} 7020 100 0 0 {name=l136 sel=true lab=sink_on}
C {lab_pin.sym} 7100 100 0 1 {name=l137 sel=true lab=vdd}
T {dummy and dump driver} 7230 90 0 0 0.2 0.2 {}
N 7100 70 7100 50 {lab=vdd}
C {lab_pin.sym} 7100 50 0 1 {name=l138 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 7080 220 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 7060 220 7020 220 {lab=sink_on}
C {lab_pin.sym} 7020 220 0 0 {name=l139 sel=true lab=sink_on}
C {lab_pin.sym} 7100 220 0 1 {name=l140 sel=true lab=vss}
T {dummy and dump driver} 7230 210 0 0 0.2 0.2 {}
N 7100 130 7100 190 {lab=sink_off}
C {lab_pin.sym} 7100 190 0 1 {name=l141 sel=true lab=sink_off}
N 7100 250 7100 270 {lab=vss}
C {lab_pin.sym} 7100 270 0 1 {name=l142 sel=true lab=vss}
T {Estimated wire loads} 0 680 0 0 0.35 0.35 {}
C {capa.sym} 100 800 0 0 {name=Cw_ib m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 770 0 1 {name=l143 sel=true lab=ib}
C {lab_pin.sym} 100 830 0 1 {name=l144 sel=true lab=vss}
C {capa.sym} 350 800 0 0 {name=Cw_mirror_g m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 350 770 0 1 {name=l145 sel=true lab=mirror_g}
C {lab_pin.sym} 350 830 0 1 {name=l146 sel=true lab=vss}
C {capa.sym} 600 800 0 0 {name=Cw_cas_p m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 770 0 1 {name=l147 sel=true lab=cas_p}
C {lab_pin.sym} 600 830 0 1 {name=l148 sel=true lab=vss}
C {capa.sym} 850 800 0 0 {name=Cw_src_ref m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 850 770 0 1 {name=l149 sel=true lab=src_ref}
C {lab_pin.sym} 850 830 0 1 {name=l150 sel=true lab=vss}
C {capa.sym} 1100 800 0 0 {name=Cw_src_sink m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 770 0 1 {name=l151 sel=true lab=src_sink}
C {lab_pin.sym} 1100 830 0 1 {name=l152 sel=true lab=vss}
C {capa.sym} 1350 800 0 0 {name=Cw_src_copy m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1350 770 0 1 {name=l153 sel=true lab=src_copy}
C {lab_pin.sym} 1350 830 0 1 {name=l154 sel=true lab=vss}
C {capa.sym} 1600 800 0 0 {name=Cw_mid_ref m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 770 0 1 {name=l155 sel=true lab=mid_ref}
C {lab_pin.sym} 1600 830 0 1 {name=l156 sel=true lab=vss}
C {capa.sym} 1850 800 0 0 {name=Cw_mid_sink m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1850 770 0 1 {name=l157 sel=true lab=mid_sink}
C {lab_pin.sym} 1850 830 0 1 {name=l158 sel=true lab=vss}
C {capa.sym} 2100 800 0 0 {name=Cw_mid_copy m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 770 0 1 {name=l159 sel=true lab=mid_copy}
C {lab_pin.sym} 2100 830 0 1 {name=l160 sel=true lab=vss}
C {capa.sym} 2350 800 0 0 {name=Cw_src_cas m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2350 770 0 1 {name=l161 sel=true lab=src_cas}
C {lab_pin.sym} 2350 830 0 1 {name=l162 sel=true lab=vss}
C {capa.sym} 2600 800 0 0 {name=Cw_sink_ref m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 2600 770 0 1 {name=l163 sel=true lab=sink_ref}
C {lab_pin.sym} 2600 830 0 1 {name=l164 sel=true lab=vss}
C {capa.sym} 2850 800 0 0 {name=Cw_sink_top m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2850 770 0 1 {name=l165 sel=true lab=sink_top}
C {lab_pin.sym} 2850 830 0 1 {name=l166 sel=true lab=vss}
C {capa.sym} 3100 800 0 0 {name=Cw_sink_g m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 3100 770 0 1 {name=l167 sel=true lab=sink_g}
C {lab_pin.sym} 3100 830 0 1 {name=l168 sel=true lab=vss}
C {capa.sym} 3350 800 0 0 {name=Cw_mid_nref m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3350 770 0 1 {name=l169 sel=true lab=mid_nref}
C {lab_pin.sym} 3350 830 0 1 {name=l170 sel=true lab=vss}
C {capa.sym} 3600 800 0 0 {name=Cw_src_nref m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 3600 770 0 1 {name=l171 sel=true lab=src_nref}
C {lab_pin.sym} 3600 830 0 1 {name=l172 sel=true lab=vss}
C {capa.sym} 100 1000 0 0 {name=Cw_mid_nsink m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 100 970 0 1 {name=l173 sel=true lab=mid_nsink}
C {lab_pin.sym} 100 1030 0 1 {name=l174 sel=true lab=vss}
C {capa.sym} 350 1000 0 0 {name=Cw_src_nsink m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 350 970 0 1 {name=l175 sel=true lab=src_nsink}
C {lab_pin.sym} 350 1030 0 1 {name=l176 sel=true lab=vss}
C {capa.sym} 600 1000 0 0 {name=Cw_step m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 970 0 1 {name=l177 sel=true lab=step}
C {lab_pin.sym} 600 1030 0 1 {name=l178 sel=true lab=vss}
C {capa.sym} 850 1000 0 0 {name=Cw_step_dummy m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 850 970 0 1 {name=l179 sel=true lab=step_dummy}
C {lab_pin.sym} 850 1030 0 1 {name=l180 sel=true lab=vss}
C {capa.sym} 1100 1000 0 0 {name=Cw_copy m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 970 0 1 {name=l181 sel=true lab=copy}
C {lab_pin.sym} 1100 1030 0 1 {name=l182 sel=true lab=vss}
C {capa.sym} 1350 1000 0 0 {name=Cw_dump m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1350 970 0 1 {name=l183 sel=true lab=dump}
C {lab_pin.sym} 1350 1030 0 1 {name=l184 sel=true lab=vss}
C {capa.sym} 1600 1000 0 0 {name=Cw_dump_g m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1600 970 0 1 {name=l185 sel=true lab=dump_g}
C {lab_pin.sym} 1600 1030 0 1 {name=l186 sel=true lab=vss}
C {capa.sym} 1850 1000 0 0 {name=Cw_dump_s m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 1850 970 0 1 {name=l187 sel=true lab=dump_s}
C {lab_pin.sym} 1850 1030 0 1 {name=l188 sel=true lab=vss}
C {capa.sym} 2100 1000 0 0 {name=Cw_inj_b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2100 970 0 1 {name=l189 sel=true lab=inj_b}
C {lab_pin.sym} 2100 1030 0 1 {name=l190 sel=true lab=vss}
C {capa.sym} 2350 1000 0 0 {name=Cw_inj_d m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2350 970 0 1 {name=l191 sel=true lab=inj_d}
C {lab_pin.sym} 2350 1030 0 1 {name=l192 sel=true lab=vss}
C {capa.sym} 2600 1000 0 0 {name=Cw_ramp m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 2600 970 0 1 {name=l193 sel=true lab=ramp}
C {lab_pin.sym} 2600 1030 0 1 {name=l194 sel=true lab=vss}
C {capa.sym} 2850 1000 0 0 {name=Cw_late_b m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 2850 970 0 1 {name=l195 sel=true lab=late_b}
C {lab_pin.sym} 2850 1030 0 1 {name=l196 sel=true lab=vss}
C {capa.sym} 3100 1000 0 0 {name=Cw_sink_on m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3100 970 0 1 {name=l197 sel=true lab=sink_on}
C {lab_pin.sym} 3100 1030 0 1 {name=l198 sel=true lab=vss}
C {capa.sym} 3350 1000 0 0 {name=Cw_sink_off m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 3350 970 0 1 {name=l199 sel=true lab=sink_off}
C {lab_pin.sym} 3350 1030 0 1 {name=l200 sel=true lab=vss}
