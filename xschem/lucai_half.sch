v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=PB}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=NB}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=PT}
C {iopin.sym} -400 -500 0 0 {name=p5 lab=X}
C {iopin.sym} -400 -480 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {gm1 near 2.6 mS at 0.21 mA} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=Y}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=X}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=X}
T {follower, narrow for low gm2; body at X in its own p-well} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.25 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=PT}
C {lab_pin.sym} 420 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {returns I_T/2, 8x the PT diode} 430 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4 L=1 W=84 nf=21 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=Y}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
T {21 units, 0.21 mA into M1} 630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 L=1 W=28 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=X}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {14 units, above I_T/2 so M2 never cuts off} 830 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RF W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l21 lab=G}
C {lab_pin.sym} 0 230 0 1 {name=l22 lab=X}
C {lab_pin.sym} -20 200 0 0 {name=l23 lab=VSS}
T {Rf, about 22 kohm} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CX model=cap_mim_m3_1 W=5.3 L=5.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l24 lab=X}
C {lab_pin.sym} 200 230 0 1 {name=l25 lab=VSS}
T {fixed share of C_X} 230 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CY model=cap_mim_m3_1 W=6.35 L=6.35 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l26 lab=Y}
C {lab_pin.sym} 400 230 0 1 {name=l27 lab=VSS}
T {C_Y above C_X, Y swings no more than X} 430 240 0 0 0.2 0.2 {}
C {capa.sym} 600 200 0 0 {name=CWX m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 170 0 1 {name=l28 lab=X}
C {lab_pin.sym} 600 230 0 1 {name=l29 lab=VSS}
T {estimated wire load} 630 240 0 0 0.2 0.2 {}
C {capa.sym} 800 200 0 0 {name=CWY m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 170 0 1 {name=l30 lab=Y}
C {lab_pin.sym} 800 230 0 1 {name=l31 lab=VSS}
T {estimated wire load} 830 240 0 0 0.2 0.2 {}
