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
T {GYRATOR} -40 -80 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=Y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {gm1 3.3 mS at 0.3 mA} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 0 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=Y}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=X}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=X}
T {wide for a low Vgs, body at X in its own p-well} 280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RF W=0.35 L=17 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=G}
C {lab_pin.sym} 500 30 0 1 {name=l10 lab=X}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=VSS}
T {Rf, 18 kohm, sets L with the gate capacitance of M1} 530 40 0 0 0.2 0.2 {}
T {CURRENT SOURCES} -40 120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M4 L=0.5 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 20 230 0 1 {name=l14 lab=Y}
C {lab_pin.sym} 20 200 0 1 {name=l15 lab=VDD}
T {30 units into M1, L=0.5 for headroom at ss} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=M5 L=1 W=144 nf=18 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l16 lab=X}
C {lab_pin.sym} 230 200 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 270 230 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 270 200 0 1 {name=l19 lab=VSS}
T {18 units, sinks M2, M3, M6 and RLS, less M8} 280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 480 200 0 0 {name=l21 lab=PB}
C {lab_pin.sym} 520 230 0 1 {name=l22 lab=X}
C {lab_pin.sym} 520 200 0 1 {name=l23 lab=VDD}
T {one unit at the far end of Rf} 530 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 200 0 0 {name=M6 L=1 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 730 200 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 770 230 0 1 {name=l26 lab=G}
C {lab_pin.sym} 770 200 0 1 {name=l27 lab=VDD}
T {0.8 unit through Rf, the part of the level shift that rises with temperature} 780 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=RLS W=0.35 L=68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 170 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1000 230 0 1 {name=l29 lab=G}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=VSS}
T {72 kohm, the part that falls with temperature, for M4 at ss_cold} 1030 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 200 0 0 {name=M7 L=0.5 W=24 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 170 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1230 200 0 0 {name=l32 lab=PT}
C {lab_pin.sym} 1270 230 0 1 {name=l33 lab=Y}
C {lab_pin.sym} 1270 200 0 1 {name=l34 lab=VDD}
T {returns half the pair's tail, 12 units} 1280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l37 lab=G}
C {lab_pin.sym} 1480 200 0 0 {name=l38 lab=PB}
C {lab_pin.sym} 1520 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l40 lab=VSS}
T {conducts only where PB sits well above VSS (1.95 V), takes about 12 uA off the level shift there to keep M5 out of triode at ff, 105 C. At 3 um M5 kept only 30 mV} 1530 240 0 0 0.2 0.2 {}
T {FIXED CAPACITANCE} -40 320 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CX[5:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l35 lab=X}
C {lab_pin.sym} 0 430 0 1 {name=l36 lab=VSS}
T {6 units, the drawn core adds about 55 fF of wiring here. Fewer units raise code 0 more than code 31} 30 440 0 0 0.2 0.2 {}
