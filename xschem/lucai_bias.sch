v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -500 0 0 {name=p3 lab=REF}
C {opin.sym} -200 -470 0 0 {name=p4 lab=PB}
C {opin.sym} -200 -440 0 0 {name=p5 lab=NB}
T {TWO-PHASE CLOCK} -80 -440 0 0 0.35 0.35 {}
C {sky130_stdcells/inv_1.sym} 0 -300 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 -300 0 0 {name=l1 lab=REF}
C {lab_pin.sym} 40 -300 0 1 {name=l2 lab=REF_N}
C {sky130_stdcells/nor2_1.sym} 300 -360 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 -380 0 0 {name=l3 lab=REF_N}
C {lab_pin.sym} 240 -340 0 0 {name=l4 lab=PHI2_LATE}
C {lab_pin.sym} 360 -360 0 1 {name=l5 lab=PHI1}
C {sky130_stdcells/nor2_1.sym} 300 -200 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 240 -220 0 0 {name=l6 lab=REF}
C {lab_pin.sym} 240 -180 0 0 {name=l7 lab=PHI1_LATE}
C {lab_pin.sym} 360 -200 0 1 {name=l8 lab=PHI2}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 600 -360 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 -360 0 0 {name=l9 lab=PHI1}
C {lab_pin.sym} 640 -360 0 1 {name=l10 lab=PHI1_LATE}
T {sets the non-overlap} 560 -320 0 0 0.2 0.2 {}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 600 -200 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 -200 0 0 {name=l11 lab=PHI2}
C {lab_pin.sym} 640 -200 0 1 {name=l12 lab=PHI2_LATE}
T {SWITCHED MIM RESISTOR} -80 60 0 0 0.35 0.35 {}
T {Two plates alternate at REF and each is emptied while the other is connected, so R = 1 / (f_REF (C1 + C2)).} -80 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=RES_TOP}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=PHI1}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=PLATE_A}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VSS}
T {small charge injection} -40 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l17 lab=PLATE_A}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=PHI2}
C {lab_pin.sym} 220 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=RES_TOP}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=PHI2}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=PLATE_B}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=PLATE_B}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=PHI1}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=1.85 L=1.85 MF=82 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l29 lab=PLATE_A}
C {lab_pin.sym} 0 430 0 1 {name=l30 lab=VSS}
T {82 common units, 0.66 pF at tt, sets I_U} -40 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C2 model=cap_mim_m3_1 W=1.85 L=1.85 MF=82 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l31 lab=PLATE_B}
C {lab_pin.sym} 200 430 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=C3 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l33 lab=RES_TOP}
C {lab_pin.sym} 400 430 0 1 {name=l34 lab=VSS}
T {3.2 pF ripple reservoir} 360 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l35 lab=PLATE_A}
C {lab_pin.sym} 600 430 0 1 {name=l36 lab=VSS}
T {wire estimate} 560 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=C5 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l37 lab=PLATE_B}
C {lab_pin.sym} 800 430 0 1 {name=l38 lab=VSS}
T {wire estimate} 760 445 0 0 0.2 0.2 {}
T {BETA MULTIPLIER} 1020 -440 0 0 0.35 0.35 {}
T {LVT devices to track the gm of the resonator halves} 1020 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -300 0 0 {name=M3 L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1080 -300 0 0 {name=l40 lab=PCORE}
C {lab_pin.sym} 1120 -270 0 1 {name=l41 lab=PCORE}
C {lab_pin.sym} 1120 -300 0 1 {name=l42 lab=VDD}
T {5 uA, low Vsg for 1.6 V} 1060 -255 0 0 0.2 0.2 {}
T {L=8 W=16: the M3, M4 offset sets most of the PB spread} 1060 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 0 {name=M4 L=8 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1280 -300 0 0 {name=l44 lab=PCORE}
C {lab_pin.sym} 1320 -270 0 1 {name=l45 lab=NCORE}
C {lab_pin.sym} 1320 -300 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -100 0 0 {name=M1 L=8 W=3.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l47 lab=NCORE}
C {lab_pin.sym} 1280 -100 0 0 {name=l48 lab=NCORE}
C {lab_pin.sym} 1320 -70 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1320 -100 0 1 {name=l50 lab=VSS}
T {unit, Vov near 0.3 V} 1260 -55 0 0 0.2 0.2 {}
T {L=8 for matching, W=3.15 keeps 5 uA at tt with the long pfets} 1260 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -100 0 0 {name=M2A L=8 W=3.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l51 lab=PCORE}
C {lab_pin.sym} 1480 -100 0 0 {name=l52 lab=NCORE}
C {lab_pin.sym} 1520 -70 0 1 {name=l53 lab=RES_TOP}
C {lab_pin.sym} 1520 -100 0 1 {name=l54 lab=VSS}
T {K = 4 copies of M1} 1460 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -100 0 0 {name=M2B L=8 W=3.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l55 lab=PCORE}
C {lab_pin.sym} 1680 -100 0 0 {name=l56 lab=NCORE}
C {lab_pin.sym} 1720 -70 0 1 {name=l57 lab=RES_TOP}
C {lab_pin.sym} 1720 -100 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -100 0 0 {name=M2C L=8 W=3.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l59 lab=PCORE}
C {lab_pin.sym} 1880 -100 0 0 {name=l60 lab=NCORE}
C {lab_pin.sym} 1920 -70 0 1 {name=l61 lab=RES_TOP}
C {lab_pin.sym} 1920 -100 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -100 0 0 {name=M2D L=8 W=3.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l63 lab=PCORE}
C {lab_pin.sym} 2080 -100 0 0 {name=l64 lab=NCORE}
C {lab_pin.sym} 2120 -70 0 1 {name=l65 lab=RES_TOP}
C {lab_pin.sym} 2120 -100 0 1 {name=l66 lab=VSS}
T {PCORE must stay the dominant pole. With C3 slower than PCORE the loop rings for microseconds. The gates of M3 and M4 (2 pF) now hold it, so no MOS capacitor is added.} 1020 20 0 0 0.2 0.2 {}
T {START-UP} 1020 160 0 0 0.35 0.35 {}
T {M7 pulls START up with a trickle. While the loop carries less than twice that, M5 feeds current from the PCORE diode into NCORE. Once the loop runs, M6 pulls START to VSS and M5 is off. With REF stopped, the loop is held at about twice the trickle.} 1020 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 300 0 0 {name=M5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l71 lab=PCORE}
C {lab_pin.sym} 1080 300 0 0 {name=l72 lab=START}
C {lab_pin.sym} 1120 330 0 1 {name=l73 lab=NCORE}
C {lab_pin.sym} 1120 300 0 1 {name=l74 lab=VSS}
T {feeds NCORE from PCORE} 1060 345 0 0 0.2 0.2 {}
T {LVT W=4: a W=0.42 device passed less than the trickle at ss, -40 C and held the start for 1 us} 1060 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 300 0 0 {name=M6 L=8 W=1.575 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l75 lab=START}
C {lab_pin.sym} 1280 300 0 0 {name=l76 lab=NCORE}
C {lab_pin.sym} 1320 330 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1320 300 0 1 {name=l78 lab=VSS}
T {half of M1, senses the loop, resized with it} 1260 345 0 0 0.2 0.2 {}
T {START falls at twice the trickle, so the start-up carries the loop further} 1260 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M7 L=20 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1480 300 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 1520 330 0 1 {name=l81 lab=START}
C {lab_pin.sym} 1520 300 0 1 {name=l82 lab=VDD}
T {0.4 to 1.1 uA trickle, W=0.6 because the W=0.42 L=20 bin has a negative Pclm at ss} 1460 345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=C6 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l91 lab=START}
C {lab_pin.sym} 1700 330 0 1 {name=l92 lab=VDD}
T {lifts START with a fast supply ramp} 1660 345 0 0 0.2 0.2 {}
T {82 units, same as C1} 160 445 0 0 0.2 0.2 {}
T {RIPPLE FILTER AND OUTPUTS} 2220 -440 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 2300 -300 0 0 {name=R1 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -330 0 1 {name=l95 lab=PCORE}
C {lab_pin.sym} 2300 -270 0 1 {name=l96 lab=PFILT}
C {lab_pin.sym} 2280 -300 0 0 {name=l97 lab=VSS}
T {75 kohm with the gates of M10 and M11, about 70 ns} 2260 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -300 0 0 {name=M10 L=6.12 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 2680 -300 0 0 {name=l103 lab=PFILT}
C {lab_pin.sym} 2720 -270 0 1 {name=l104 lab=NB}
C {lab_pin.sym} 2720 -300 0 1 {name=l105 lab=VDD}
T {each of the W/L of M3, same finger width} 2660 -255 0 0 0.2 0.2 {}
T {Shorter than M3 because at L=8 their gates behind R1 slowed the settling of PB to 0.25 us, and their offset adds little to PB. L=6.12 rather than 6 keeps the NB current of the L=8 pair.} 2660 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -300 0 0 {name=M11 L=6.12 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 -330 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 2880 -300 0 0 {name=l107 lab=PFILT}
C {lab_pin.sym} 2920 -270 0 1 {name=l108 lab=NB}
C {lab_pin.sym} 2920 -300 0 1 {name=l109 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=M12 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -130 0 1 {name=l110 lab=NB}
C {lab_pin.sym} 2680 -100 0 0 {name=l111 lab=NB}
C {lab_pin.sym} 2720 -70 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 2720 -100 0 1 {name=l113 lab=VSS}
T {NB unit diode, W/L of 8 keeps the core's sinks out of triode at ss, 105 C} 2660 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=M13 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 1 {name=l114 lab=PB}
C {lab_pin.sym} 2880 -100 0 0 {name=l115 lab=NB}
C {lab_pin.sym} 2920 -70 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 2920 -100 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -300 0 0 {name=M14 L=1 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -330 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 3080 -300 0 0 {name=l119 lab=PB}
C {lab_pin.sym} 3120 -270 0 1 {name=l120 lab=PB}
C {lab_pin.sym} 3120 -300 0 1 {name=l121 lab=VDD}
T {four PB unit diodes, same L and finger width as the core mirrors} 3060 -255 0 0 0.2 0.2 {}
T {mirror of M3, 5 uA, same fingers} 1330 -260 0 0 0.2 0.2 {}
T {four units into four PB diodes to halve their offset in PB, 30 uA more} 2930 -60 0 0 0.2 0.2 {}
