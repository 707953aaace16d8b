v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
injector.sch    Steered step sink and matched PMOS copy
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
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=inj}
C {lab_pin.sym} 420 630 0 1 {name=l35 lab=step}
C {lab_pin.sym} 420 600 0 1 {name=l36 lab=vss}
T {short switch, keeps vin load and charge small} 530 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M10 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l38 lab=inj_b}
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
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=R1 W=1 L=31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 1 {name=l57 lab=ib}
C {lab_pin.sym} 400 1230 0 1 {name=l58 lab=ng}
C {lab_pin.sym} 380 1200 0 0 {name=l59 lab=vss}
T {0.1 V drop lifts the cascode gates above ng} 530 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1200 0 0 {name=R2 W=2.0 L=154 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1170 0 1 {name=l60 lab=ns1}
C {lab_pin.sym} 1000 1230 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 980 1200 0 0 {name=l62 lab=vss}
T {twice R3 at half the current} 1130 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=R3 W=4 L=154 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 1 {name=l63 lab=ns3}
C {lab_pin.sym} 1600 1230 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l65 lab=vss}
T {0.25 V degeneration, 616 um2 so it matches R4} 1730 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1200 0 0 {name=R4 W=4 L=154 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 1170 0 1 {name=l66 lab=ns4}
C {lab_pin.sym} 2200 1230 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2180 1200 0 0 {name=l68 lab=vss}
T {twin of R3} 2330 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1500 0 0 {name=R5 W=4 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1470 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 400 1530 0 1 {name=l70 lab=mirror_a}
C {lab_pin.sym} 380 1500 0 0 {name=l71 lab=vss}
T {0.15 V degeneration, what the copy headroom allows} 530 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1500 0 0 {name=R6 W=4 L=92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1470 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1000 1530 0 1 {name=l73 lab=mirror_b}
C {lab_pin.sym} 980 1500 0 0 {name=l74 lab=vss}
T {twin of R5} 1130 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1500 0 0 {name=R7 W=1 L=46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1470 0 1 {name=l75 lab=mirror_d}
C {lab_pin.sym} 1600 1530 0 1 {name=l76 lab=mirror_g}
C {lab_pin.sym} 1580 1500 0 0 {name=l77 lab=vss}
T {0.3 V shift brings M7 Vsd near the copy Vsd} 1730 1480 0 0 0.2 0.2 {}
C {capa.sym} 400 1900 0 0 {name=Cw_ng m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 1870 0 1 {name=l78 lab=ng}
C {lab_pin.sym} 400 1930 0 1 {name=l79 lab=vss}
C {capa.sym} 650 1900 0 0 {name=Cw_nz m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 650 1870 0 1 {name=l80 lab=nz}
C {lab_pin.sym} 650 1930 0 1 {name=l81 lab=vss}
C {capa.sym} 900 1900 0 0 {name=Cw_ns1 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 1870 0 1 {name=l82 lab=ns1}
C {lab_pin.sym} 900 1930 0 1 {name=l83 lab=vss}
C {capa.sym} 1150 1900 0 0 {name=Cw_ns3 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1150 1870 0 1 {name=l84 lab=ns3}
C {lab_pin.sym} 1150 1930 0 1 {name=l85 lab=vss}
C {capa.sym} 1400 1900 0 0 {name=Cw_ns4 m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 1870 0 1 {name=l86 lab=ns4}
C {lab_pin.sym} 1400 1930 0 1 {name=l87 lab=vss}
C {capa.sym} 1650 1900 0 0 {name=Cw_sink_a m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1650 1870 0 1 {name=l88 lab=sink_a}
C {lab_pin.sym} 1650 1930 0 1 {name=l89 lab=vss}
C {capa.sym} 1900 1900 0 0 {name=Cw_sink_b m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 1870 0 1 {name=l90 lab=sink_b}
C {lab_pin.sym} 1900 1930 0 1 {name=l91 lab=vss}
C {capa.sym} 400 2100 0 0 {name=Cw_step m=1 value=1f footprint=1206 device="wire load"}
C {lab_pin.sym} 400 2070 0 1 {name=l92 lab=step}
C {lab_pin.sym} 400 2130 0 1 {name=l93 lab=vss}
C {capa.sym} 650 2100 0 0 {name=Cw_mirror_g m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 650 2070 0 1 {name=l94 lab=mirror_g}
C {lab_pin.sym} 650 2130 0 1 {name=l95 lab=vss}
C {capa.sym} 900 2100 0 0 {name=Cw_mirror_d m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 900 2070 0 1 {name=l96 lab=mirror_d}
C {lab_pin.sym} 900 2130 0 1 {name=l97 lab=vss}
C {capa.sym} 1150 2100 0 0 {name=Cw_mirror_a m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1150 2070 0 1 {name=l98 lab=mirror_a}
C {lab_pin.sym} 1150 2130 0 1 {name=l99 lab=vss}
C {capa.sym} 1400 2100 0 0 {name=Cw_mirror_b m=1 value=3f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 2070 0 1 {name=l100 lab=mirror_b}
C {lab_pin.sym} 1400 2130 0 1 {name=l101 lab=vss}
C {capa.sym} 1650 2100 0 0 {name=Cw_copy m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1650 2070 0 1 {name=l102 lab=copy}
C {lab_pin.sym} 1650 2130 0 1 {name=l103 lab=vss}
C {capa.sym} 1900 2100 0 0 {name=Cw_inj_b m=1 value=2f footprint=1206 device="wire load"}
C {lab_pin.sym} 1900 2070 0 1 {name=l104 lab=inj_b}
C {lab_pin.sym} 1900 2130 0 1 {name=l105 lab=vss}
