v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -560 180 -560 {lab=inp}
N 220 -530 220 -480 {lab=fp}
N 220 -480 220 -430 {lab=fp}
N -100 -160 180 -160 {lab=inn}
N 220 -130 220 -80 {lab=fn}
N 220 -80 220 -30 {lab=fn}
N 220 -530 220 -500 {lab=fp}
N 220 -500 820 -500 {lab=fp}
N 820 -500 820 -560 {lab=fp}
N 820 -560 880 -560 {lab=fp}
N 220 -130 220 -100 {lab=fn}
N 220 -100 1400 -100 {lab=fn}
N 1400 -100 1400 -560 {lab=fn}
N 1400 -560 1320 -560 {lab=fn}
N 920 -530 920 -480 {lab=tail}
N 920 -480 1100 -480 {lab=tail}
N 1100 -480 1280 -480 {lab=tail}
N 1280 -480 1280 -530 {lab=tail}
N 1100 -480 1100 -430 {lab=tail}
N 920 -670 920 -630 {lab=k1}
N 920 -630 920 -590 {lab=k1}
N 1280 -670 1280 -630 {lab=k2}
N 1280 -630 1280 -590 {lab=k2}
N 920 -810 920 -780 {lab=outn}
N 920 -780 920 -730 {lab=outn}
N 1280 -810 1280 -780 {lab=outp}
N 1280 -780 1280 -730 {lab=outp}
N 1820 -670 1820 -640 {lab=tail2}
N 1820 -640 1970 -640 {lab=tail2}
N 1970 -640 2120 -640 {lab=tail2}
N 2120 -640 2120 -670 {lab=tail2}
N 1970 -640 1970 -590 {lab=tail2}
N 1280 -810 1280 -780 {lab=outp}
N 1280 -780 1720 -780 {lab=outp}
N 1720 -780 1720 -700 {lab=outp}
N 1720 -700 1780 -700 {lab=outp}
N 920 -780 860 -780 {lab=outn}
N 860 -780 860 -1000 {lab=outn}
N 860 -1000 2020 -1000 {lab=outn}
N 2020 -1000 2020 -700 {lab=outn}
N 2020 -700 2080 -700 {lab=outn}
N 1820 -810 1820 -780 {lab=mir}
N 1820 -780 1820 -730 {lab=mir}
N 1820 -780 1760 -780 {lab=mir}
N 1760 -780 1760 -840 {lab=mir}
N 1760 -840 1780 -840 {lab=mir}
N 1760 -840 1760 -900 {lab=mir}
N 1760 -900 2060 -900 {lab=mir}
N 2060 -900 2060 -840 {lab=mir}
N 2060 -840 2080 -840 {lab=mir}
N 2120 -810 2120 -780 {lab=o2}
N 2120 -780 2120 -730 {lab=o2}
N 2120 -780 2340 -780 {lab=o2}
N 2340 -780 2340 -840 {lab=o2}
N 2340 -840 2380 -840 {lab=o2}
N 2420 -810 2420 -780 {lab=o2b}
N 2420 -780 2420 -730 {lab=o2b}
N 2420 -780 2640 -780 {lab=o2b}
N 2640 -780 2640 -840 {lab=o2b}
N 2640 -840 2680 -840 {lab=o2b}
N 2640 -780 2640 -700 {lab=o2b}
N 2640 -700 2680 -700 {lab=o2b}
N 2720 -810 2720 -780 {lab=set}
N 2720 -780 2720 -730 {lab=set}
N 2720 -780 2920 -780 {lab=set}
N 2920 -780 2920 -900 {lab=set}
N 2920 -900 2980 -900 {lab=set}
N 2920 -780 2920 -620 {lab=set}
N 2920 -620 2980 -620 {lab=set}
N 3020 -870 3020 -840 {lab=norB}
N 3020 -840 3020 -810 {lab=norB}
N 3020 -750 3020 -680 {lab=qb}
N 3020 -680 3020 -650 {lab=qb}
N 3020 -680 3220 -680 {lab=qb}
N 3220 -680 3220 -650 {lab=qb}
N 2960 -780 2980 -780 {lab=q}
N 3520 -870 3520 -840 {lab=norA}
N 3520 -840 3520 -810 {lab=norA}
N 3220 -680 3420 -680 {lab=qb}
N 3420 -680 3420 -780 {lab=qb}
N 3420 -780 3480 -780 {lab=qb}
N 3520 -750 3520 -680 {lab=q}
N 3520 -680 3520 -650 {lab=q}
N 3520 -680 3720 -680 {lab=q}
N 3720 -680 3720 -650 {lab=q}
N 3720 -680 3860 -680 {lab=q}
N 0 340 60 340 {lab=ib}
N 60 340 120 340 {lab=ib}
N 120 340 120 370 {lab=ib}
N 60 340 60 400 {lab=ib}
N 60 400 80 400 {lab=ib}
N 520 270 520 320 {lab=pb}
N 520 320 520 370 {lab=pb}
N 520 320 460 320 {lab=pb}
N 460 320 460 240 {lab=pb}
N 460 240 480 240 {lab=pb}
N 920 270 920 320 {lab=ib2}
N 920 320 920 370 {lab=ib2}
N 920 320 860 320 {lab=ib2}
N 860 320 860 400 {lab=ib2}
N 860 400 880 400 {lab=ib2}
N 1320 270 1320 300 {lab=vdl1}
N 1320 300 1320 330 {lab=vdl1}
N 1320 390 1320 480 {lab=vddl}
N 1320 480 1480 480 {lab=vddl}
T {--------------------------------------------------------
comparator.sch    Continuous-time comparator with reset latch
--------------------------------------------------------} -300 -1100 0 0 0.4 0.4 {}
T {Input followers} -60 -700 0 0 0.35 0.35 {}
T {5 V native: Vgs near 0.2 V; 48 um2 for 0.9 mV sigma; Cin 30 fF} 240 -620 0 0 0.2 0.2 {}
T {20 uA; L 2 keeps its mismatch under 0.2 mV} 340 -410 0 0 0.2 0.2 {}
T {as MF1} 240 -220 0 0 0.2 0.2 {}
T {as MS1} 340 -10 0 0 0.2 0.2 {}
T {Native pair, cascoded, resistor loads} 800 -960 0 0 0.35 0.35 {}
T {native pair: tail above 0.25 V} 560 -660 0 0 0.2 0.2 {}
T {at 0.85 V in; 72 um2, 0.7 mV sigma} 560 -640 0 0 0.2 0.2 {}
T {as M1} 1420 -590 0 0 0.2 0.2 {}
T {tail 60 uA} 1220 -410 0 0 0.2 0.2 {}
T {cascode: keeps stage-2 Miller} 520 -760 0 0 0.2 0.2 {}
T {off the pair and the followers} 520 -740 0 0 0.2 0.2 {}
T {as MC1} 1420 -720 0 0 0.2 0.2 {}
T {12 kOhm, gain 8; 1.41 um} 560 -880 0 0 0.2 0.2 {}
T {wide for 0.3 % match} 560 -860 0 0 0.2 0.2 {}
T {as R1} 1340 -860 0 0 0.2 0.2 {}
T {Second stage and replica} 1700 -960 0 0 0.35 0.35 {}
T {short for speed; offset} 1470 -660 0 0 0.2 0.2 {}
T {divided by stage-1 gain} 1470 -640 0 0 0.2 0.2 {}
T {mirror: L 0.7 for stage-2 gain 30} 1440 -940 0 0 0.2 0.2 {}
T {40 uA from the second diode} 2110 -570 0 0 0.2 0.2 {}
T {replica of M5: trips} 2420 -960 0 0 0.2 0.2 {}
T {at stage-2 balance} 2420 -940 0 0 0.2 0.2 {}
T {20 uA, the M5 current} 2380 -640 0 0 0.2 0.2 {}
T {Reset-dominant latch on its own rail} 2700 -1000 0 0 0.35 0.35 {}
T {trips near 1.1 V:} 2740 -630 0 0 0.2 0.2 {}
T {short o2b swing} 2740 -610 0 0 0.2 0.2 {}
T {NOR of set and q} 3040 -960 0 0 0.2 0.2 {}
T {NOR of rst and qb: rst wins} 3540 -960 0 0 0.2 0.2 {}
T {Bias} -60 160 0 0 0.35 0.35 {}
T {10 uA diode} 240 380 0 0 0.2 0.2 {}
T {from the bias cell} 240 400 0 0 0.2 0.2 {}
T {second diode:} 640 380 0 0 0.2 0.2 {}
T {stage-2 kicks stay off ib} 640 400 0 0 0.2 0.2 {}
T {10 uA diode} 1040 380 0 0 0.2 0.2 {}
T {for stage 2 and replica} 1040 400 0 0 0.2 0.2 {}
T {latch rail: 40 uA limit, so the} 1440 210 0 0 0.2 0.2 {}
T {latch at its threshold does not} 1440 230 0 0 0.2 0.2 {}
T {ripple vdd into the inputs} 1440 250 0 0 0.2 0.2 {}
T {cascode keeps vddl off pb} 1440 350 0 0 0.2 0.2 {}
T {0.8 pF reservoir} 1640 470 0 0 0.2 0.2 {}
T {wire load} 130 650 0 0 0.2 0.2 {}
T {wire load} 330 650 0 0 0.2 0.2 {}
T {wire load} 530 650 0 0 0.2 0.2 {}
T {wire load} 730 650 0 0 0.2 0.2 {}
T {wire load} 930 650 0 0 0.2 0.2 {}
T {wire load} 1130 650 0 0 0.2 0.2 {}
T {wire load} 1330 650 0 0 0.2 0.2 {}
T {wire load} 1530 650 0 0 0.2 0.2 {}
T {wire load} 1730 650 0 0 0.2 0.2 {}
T {wire load} 1930 650 0 0 0.2 0.2 {}
T {wire load} 2130 650 0 0 0.2 0.2 {}
T {wire load} 2330 650 0 0 0.2 0.2 {}
T {wire load} 2530 650 0 0 0.2 0.2 {}
T {wire load} 2730 650 0 0 0.2 0.2 {}
T {wire load} 2930 650 0 0 0.2 0.2 {}
T {wire load} 3130 650 0 0 0.2 0.2 {}
T {wire load} 3330 650 0 0 0.2 0.2 {}
T {wire load} 3530 650 0 0 0.2 0.2 {}
T {wire load} 3730 650 0 0 0.2 0.2 {}
T {wire load} 3930 650 0 0 0.2 0.2 {}
C {iopin.sym} -300 -960 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -920 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -880 0 0 {name=p3 lab=ib}
C {ipin.sym} -300 -840 0 0 {name=p4 lab=inp}
C {ipin.sym} -300 -800 0 0 {name=p5 lab=inn}
C {ipin.sym} -300 -760 0 0 {name=p6 lab=rst}
C {opin.sym} -300 -720 0 0 {name=p7 lab=q}
C {lab_pin.sym} -100 -560 0 0 {name=l1 sel=true lab=inp}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 200 -560 0 0 {name=MF1 L=1 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 220 -590 0 1 {name=l2 sel=true lab=vdd}
C {lab_pin.sym} 220 -560 0 1 {name=l3 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MS1 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -400 0 0 {name=l4 sel=true lab=ib}
C {lab_pin.sym} 220 -370 0 1 {name=l5 sel=true lab=vss}
C {lab_pin.sym} 220 -400 0 1 {name=l6 sel=true lab=vss}
C {lab_pin.sym} -100 -160 0 0 {name=l7 sel=true lab=inn}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 200 -160 0 0 {name=MF2 L=1 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 220 -190 0 1 {name=l8 sel=true lab=vdd}
C {lab_pin.sym} 220 -160 0 1 {name=l9 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MS2 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l10 sel=true lab=ib}
C {lab_pin.sym} 220 30 0 1 {name=l11 sel=true lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l12 sel=true lab=vss}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 900 -560 0 0 {name=M1 L=1 W=72 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_05v0_nvt.sym} 1300 -560 0 1 {name=M2 L=1 W=72 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_05v0_nvt spiceprefix=X}
C {lab_pin.sym} 920 -560 0 1 {name=l13 sel=true lab=vss}
C {lab_pin.sym} 1280 -560 0 0 {name=l14 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -400 0 0 {name=MB1 L=1 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -400 0 0 {name=l15 sel=true lab=ib}
C {lab_pin.sym} 1100 -370 0 1 {name=l16 sel=true lab=vss}
C {lab_pin.sym} 1100 -400 0 1 {name=l17 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -700 0 0 {name=MC1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -700 0 1 {name=MC2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -700 0 0 {name=l18 sel=true lab=vdd}
C {lab_pin.sym} 920 -700 0 1 {name=l19 sel=true lab=vss}
C {lab_pin.sym} 1320 -700 0 1 {name=l20 sel=true lab=vdd}
C {lab_pin.sym} 1280 -700 0 0 {name=l21 sel=true lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 -840 0 0 {name=R1 L=51 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 -840 0 1 {name=R2 L=51 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 920 -870 0 1 {name=l22 sel=true lab=vdd}
C {lab_pin.sym} 900 -840 0 0 {name=l23 sel=true lab=vss}
C {lab_pin.sym} 1280 -870 0 0 {name=l24 sel=true lab=vdd}
C {lab_pin.sym} 1300 -840 0 1 {name=l25 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -700 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -700 0 0 {name=M4 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -700 0 1 {name=l26 sel=true lab=vss}
C {lab_pin.sym} 2120 -700 0 1 {name=l27 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -840 0 0 {name=M5 L=0.7 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -840 0 0 {name=M6 L=0.7 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -870 0 1 {name=l28 sel=true lab=vdd}
C {lab_pin.sym} 1820 -840 0 1 {name=l29 sel=true lab=vdd}
C {lab_pin.sym} 2120 -870 0 1 {name=l30 sel=true lab=vdd}
C {lab_pin.sym} 2120 -840 0 1 {name=l31 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -560 0 0 {name=MB2 L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1930 -560 0 0 {name=l32 sel=true lab=ib2}
C {lab_pin.sym} 1970 -530 0 1 {name=l33 sel=true lab=vss}
C {lab_pin.sym} 1970 -560 0 1 {name=l34 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -840 0 0 {name=M7 L=0.7 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -870 0 1 {name=l35 sel=true lab=vdd}
C {lab_pin.sym} 2420 -840 0 1 {name=l36 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -700 0 0 {name=MB3 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 -700 0 0 {name=l37 sel=true lab=ib2}
C {lab_pin.sym} 2420 -670 0 1 {name=l38 sel=true lab=vss}
C {lab_pin.sym} 2420 -700 0 1 {name=l39 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -840 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -700 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -870 0 1 {name=l40 sel=true lab=vddl}
C {lab_pin.sym} 2720 -840 0 1 {name=l41 sel=true lab=vddl}
C {lab_pin.sym} 2720 -670 0 1 {name=l42 sel=true lab=vss}
C {lab_pin.sym} 2720 -700 0 1 {name=l43 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -900 0 0 {name=MLPB1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -780 0 0 {name=MLPB2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -620 0 0 {name=MLNB1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -620 0 0 {name=MLNB2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -930 0 1 {name=l44 sel=true lab=vddl}
C {lab_pin.sym} 3020 -900 0 1 {name=l45 sel=true lab=vddl}
C {lab_pin.sym} 3020 -780 0 1 {name=l46 sel=true lab=vddl}
C {lab_pin.sym} 3020 -590 0 1 {name=l47 sel=true lab=vss}
C {lab_pin.sym} 3020 -620 0 1 {name=l48 sel=true lab=vss}
C {lab_pin.sym} 3220 -590 0 1 {name=l49 sel=true lab=vss}
C {lab_pin.sym} 3220 -620 0 1 {name=l50 sel=true lab=vss}
C {lab_pin.sym} 2960 -780 0 0 {name=l51 sel=true lab=q}
C {lab_pin.sym} 3180 -620 0 0 {name=l52 sel=true lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -900 0 0 {name=MLPA1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -780 0 0 {name=MLPA2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -620 0 0 {name=MLNA1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -620 0 0 {name=MLNA2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -930 0 1 {name=l53 sel=true lab=vddl}
C {lab_pin.sym} 3520 -900 0 1 {name=l54 sel=true lab=vddl}
C {lab_pin.sym} 3520 -780 0 1 {name=l55 sel=true lab=vddl}
C {lab_pin.sym} 3520 -590 0 1 {name=l56 sel=true lab=vss}
C {lab_pin.sym} 3520 -620 0 1 {name=l57 sel=true lab=vss}
C {lab_pin.sym} 3720 -590 0 1 {name=l58 sel=true lab=vss}
C {lab_pin.sym} 3720 -620 0 1 {name=l59 sel=true lab=vss}
C {lab_pin.sym} 3480 -900 0 0 {name=l60 sel=true lab=rst}
C {lab_pin.sym} 3480 -620 0 0 {name=l61 sel=true lab=rst}
C {lab_pin.sym} 3680 -620 0 0 {name=l62 sel=true lab=qb}
C {lab_pin.sym} 3860 -680 0 1 {name=l63 sel=true lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MB0 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l64 sel=true lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l65 sel=true lab=vss}
C {lab_pin.sym} 0 340 0 0 {name=l66 sel=true lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MBP L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l67 sel=true lab=ib}
C {lab_pin.sym} 520 430 0 1 {name=l68 sel=true lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l69 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 240 0 0 {name=MPB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 210 0 1 {name=l70 sel=true lab=vdd}
C {lab_pin.sym} 520 240 0 1 {name=l71 sel=true lab=vdd}
C {lab_pin.sym} 460 320 0 0 {name=l72 sel=true lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 900 240 0 0 {name=MPB2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 240 0 0 {name=l73 sel=true lab=pb}
C {lab_pin.sym} 920 210 0 1 {name=l74 sel=true lab=vdd}
C {lab_pin.sym} 920 240 0 1 {name=l75 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MB0B L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 430 0 1 {name=l76 sel=true lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l77 sel=true lab=vss}
C {lab_pin.sym} 860 320 0 0 {name=l78 sel=true lab=ib2}
C {sky130_fd_pr/pfet_01v8.sym} 1300 240 0 0 {name=MPL L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 360 0 0 {name=MPLC L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 240 0 0 {name=l79 sel=true lab=pb}
C {lab_pin.sym} 1320 210 0 1 {name=l80 sel=true lab=vdd}
C {lab_pin.sym} 1320 240 0 1 {name=l81 sel=true lab=vdd}
C {lab_pin.sym} 1280 360 0 0 {name=l82 sel=true lab=vss}
C {lab_pin.sym} 1320 360 0 1 {name=l83 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=MCR L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 450 0 1 {name=l84 sel=true lab=vss}
C {lab_pin.sym} 1520 510 0 1 {name=l85 sel=true lab=vss}
C {lab_pin.sym} 1520 480 0 1 {name=l86 sel=true lab=vss}
C {lab_pin.sym} 1320 480 0 0 {name=l87 sel=true lab=vddl}
C {lab_pin.sym} 220 -480 0 1 {name=l88 sel=true lab=fp}
C {lab_pin.sym} 220 -80 0 1 {name=l89 sel=true lab=fn}
C {lab_pin.sym} 1100 -480 0 1 {name=l90 sel=true lab=tail}
C {lab_pin.sym} 920 -630 0 1 {name=l91 sel=true lab=k1}
C {lab_pin.sym} 1280 -630 0 0 {name=l92 sel=true lab=k2}
C {lab_pin.sym} 920 -780 0 1 {name=l93 sel=true lab=outn}
C {lab_pin.sym} 1280 -780 0 0 {name=l94 sel=true lab=outp}
C {lab_pin.sym} 1970 -640 0 1 {name=l95 sel=true lab=tail2}
C {lab_pin.sym} 1820 -780 0 1 {name=l96 sel=true lab=mir}
C {lab_pin.sym} 2120 -780 0 1 {name=l97 sel=true lab=o2}
C {lab_pin.sym} 2420 -780 0 1 {name=l98 sel=true lab=o2b}
C {lab_pin.sym} 2720 -780 0 1 {name=l99 sel=true lab=set}
C {lab_pin.sym} 3020 -840 0 1 {name=l100 sel=true lab=norB}
C {lab_pin.sym} 3020 -680 0 1 {name=l101 sel=true lab=qb}
C {lab_pin.sym} 3520 -840 0 1 {name=l102 sel=true lab=norA}
C {lab_pin.sym} 1320 300 0 1 {name=l103 sel=true lab=vdl1}
C {capa.sym} 100 700 0 0 {name=Cw_ib m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 670 0 1 {name=l104 sel=true lab=ib}
C {lab_pin.sym} 100 730 0 1 {name=l105 sel=true lab=vss}
C {capa.sym} 300 700 0 0 {name=Cw_ib2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 670 0 1 {name=l106 sel=true lab=ib2}
C {lab_pin.sym} 300 730 0 1 {name=l107 sel=true lab=vss}
C {capa.sym} 500 700 0 0 {name=Cw_pb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 670 0 1 {name=l108 sel=true lab=pb}
C {lab_pin.sym} 500 730 0 1 {name=l109 sel=true lab=vss}
C {capa.sym} 700 700 0 0 {name=Cw_fp m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 670 0 1 {name=l110 sel=true lab=fp}
C {lab_pin.sym} 700 730 0 1 {name=l111 sel=true lab=vss}
C {capa.sym} 900 700 0 0 {name=Cw_fn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 670 0 1 {name=l112 sel=true lab=fn}
C {lab_pin.sym} 900 730 0 1 {name=l113 sel=true lab=vss}
C {capa.sym} 1100 700 0 0 {name=Cw_tail m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 670 0 1 {name=l114 sel=true lab=tail}
C {lab_pin.sym} 1100 730 0 1 {name=l115 sel=true lab=vss}
C {capa.sym} 1300 700 0 0 {name=Cw_k1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 670 0 1 {name=l116 sel=true lab=k1}
C {lab_pin.sym} 1300 730 0 1 {name=l117 sel=true lab=vss}
C {capa.sym} 1500 700 0 0 {name=Cw_k2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 670 0 1 {name=l118 sel=true lab=k2}
C {lab_pin.sym} 1500 730 0 1 {name=l119 sel=true lab=vss}
C {capa.sym} 1700 700 0 0 {name=Cw_outp m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 670 0 1 {name=l120 sel=true lab=outp}
C {lab_pin.sym} 1700 730 0 1 {name=l121 sel=true lab=vss}
C {capa.sym} 1900 700 0 0 {name=Cw_outn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 670 0 1 {name=l122 sel=true lab=outn}
C {lab_pin.sym} 1900 730 0 1 {name=l123 sel=true lab=vss}
C {capa.sym} 2100 700 0 0 {name=Cw_tail2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 670 0 1 {name=l124 sel=true lab=tail2}
C {lab_pin.sym} 2100 730 0 1 {name=l125 sel=true lab=vss}
C {capa.sym} 2300 700 0 0 {name=Cw_mir m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 670 0 1 {name=l126 sel=true lab=mir}
C {lab_pin.sym} 2300 730 0 1 {name=l127 sel=true lab=vss}
C {capa.sym} 2500 700 0 0 {name=Cw_o2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2500 670 0 1 {name=l128 sel=true lab=o2}
C {lab_pin.sym} 2500 730 0 1 {name=l129 sel=true lab=vss}
C {capa.sym} 2700 700 0 0 {name=Cw_o2b m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 670 0 1 {name=l130 sel=true lab=o2b}
C {lab_pin.sym} 2700 730 0 1 {name=l131 sel=true lab=vss}
C {capa.sym} 2900 700 0 0 {name=Cw_set m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2900 670 0 1 {name=l132 sel=true lab=set}
C {lab_pin.sym} 2900 730 0 1 {name=l133 sel=true lab=vss}
C {capa.sym} 3100 700 0 0 {name=Cw_qb m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3100 670 0 1 {name=l134 sel=true lab=qb}
C {lab_pin.sym} 3100 730 0 1 {name=l135 sel=true lab=vss}
C {capa.sym} 3300 700 0 0 {name=Cw_norA m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3300 670 0 1 {name=l136 sel=true lab=norA}
C {lab_pin.sym} 3300 730 0 1 {name=l137 sel=true lab=vss}
C {capa.sym} 3500 700 0 0 {name=Cw_norB m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 670 0 1 {name=l138 sel=true lab=norB}
C {lab_pin.sym} 3500 730 0 1 {name=l139 sel=true lab=vss}
C {capa.sym} 3700 700 0 0 {name=Cw_vdl1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3700 670 0 1 {name=l140 sel=true lab=vdl1}
C {lab_pin.sym} 3700 730 0 1 {name=l141 sel=true lab=vss}
C {capa.sym} 3900 700 0 0 {name=Cw_vddl m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3900 670 0 1 {name=l142 sel=true lab=vddl}
C {lab_pin.sym} 3900 730 0 1 {name=l143 sel=true lab=vss}
