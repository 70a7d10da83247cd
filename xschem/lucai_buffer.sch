v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -760 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -760 -540 0 0 {name=p2 lab=VSS}
C {ipin.sym} -760 -520 0 0 {name=p3 lab=YP}
C {ipin.sym} -760 -500 0 0 {name=p4 lab=YN}
C {opin.sym} -760 -480 0 0 {name=p5 lab=CK}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -400 0 0 {name=C3 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} -700 -430 0 0 {name=l1 lab=YP}
C {lab_pin.sym} -700 -370 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -540 -400 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} -540 -430 0 0 {name=l3 lab=YP}
C {lab_pin.sym} -540 -370 0 0 {name=l4 lab=GATE_P}
C {sky130_fd_pr/res_high_po.sym} -380 -400 0 0 {name=R1 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -380 -430 0 0 {name=l5 lab=STAGE1_P}
C {lab_pin.sym} -380 -370 0 0 {name=l6 lab=GATE_P}
C {lab_pin.sym} -400 -400 0 0 {name=l7 lab=VSS}
T {wire from the core} -740 -340 0 0 0.2 0.2 {}
T {Each of YP and YN sees 9 to 13 fF in parallel with 31 to 52k at 480 to 900 MHz, over the corners.} -760 -900 0 0 0.2 0.2 {}
T {AC coupling, over 10x the gate} -580 -320 0 0 0.2 0.2 {}
T {self-bias, 160k to load Y lightly} -440 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -500 0 0 {name=MP1 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -530 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -320 -500 0 0 {name=l9 lab=GATE_P}
C {lab_pin.sym} -280 -500 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -280 -470 0 1 {name=l11 lab=STAGE1_P}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -300 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l12 lab=STAGE1_P}
C {lab_pin.sym} -320 -300 0 0 {name=l13 lab=GATE_P}
C {lab_pin.sym} -280 -300 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -280 -270 0 1 {name=l15 lab=VSS}
T {lvt for mid-rail bias at ss, -40 C} -360 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -700 0 0 {name=C5 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -730 0 0 {name=l16 lab=STAGE1_P}
C {lab_pin.sym} -100 -670 0 0 {name=l17 lab=GATE2_P}
C {sky130_fd_pr/res_high_po.sym} 20 -700 0 0 {name=R3 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 -730 0 0 {name=l18 lab=STAGE2_P}
C {lab_pin.sym} 20 -670 0 0 {name=l19 lab=GATE2_P}
C {lab_pin.sym} 0 -700 0 0 {name=l20 lab=VSS}
T {stage 2 self-bias} -140 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 -500 0 0 {name=MP2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -530 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -60 -500 0 0 {name=l22 lab=GATE2_P}
C {lab_pin.sym} -20 -500 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} -20 -470 0 1 {name=l24 lab=STAGE2_P}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 -300 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -330 0 1 {name=l25 lab=STAGE2_P}
C {lab_pin.sym} -60 -300 0 0 {name=l26 lab=GATE2_P}
C {lab_pin.sym} -20 -300 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -20 -270 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -500 0 0 {name=MP3 L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -530 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 200 -500 0 0 {name=l30 lab=STAGE2_P}
C {lab_pin.sym} 240 -500 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 240 -470 0 1 {name=l32 lab=STAGE3_P}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -300 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -330 0 1 {name=l33 lab=STAGE3_P}
C {lab_pin.sym} 200 -300 0 0 {name=l34 lab=STAGE2_P}
C {lab_pin.sym} 240 -300 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 240 -270 0 1 {name=l36 lab=VSS}
T {wide pfet centres duty} 160 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -500 0 0 {name=MP4 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -530 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 460 -500 0 0 {name=l38 lab=STAGE3_P}
C {lab_pin.sym} 500 -500 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 500 -470 0 1 {name=l40 lab=CK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -300 0 0 {name=MN4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=l41 lab=CK}
C {lab_pin.sym} 460 -300 0 0 {name=l42 lab=STAGE3_P}
C {lab_pin.sym} 500 -300 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 500 -270 0 1 {name=l44 lab=VSS}
T {drives divider clock} 420 -230 0 0 0.2 0.2 {}
T {YP CHAIN} -300 -820 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 100 0 0 {name=C4 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} -700 70 0 0 {name=l45 lab=YN}
C {lab_pin.sym} -700 130 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -540 100 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} -540 70 0 0 {name=l47 lab=YN}
C {lab_pin.sym} -540 130 0 0 {name=l48 lab=GATE_N}
C {sky130_fd_pr/res_high_po.sym} -380 100 0 0 {name=R2 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -380 70 0 0 {name=l49 lab=STAGE1_N}
C {lab_pin.sym} -380 130 0 0 {name=l50 lab=GATE_N}
C {lab_pin.sym} -400 100 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 0 0 0 {name=MP5 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} -320 0 0 0 {name=l53 lab=GATE_N}
C {lab_pin.sym} -280 0 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} -280 30 0 1 {name=l55 lab=STAGE1_N}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 200 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l56 lab=STAGE1_N}
C {lab_pin.sym} -320 200 0 0 {name=l57 lab=GATE_N}
C {lab_pin.sym} -280 200 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} -280 230 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 400 0 0 {name=C6 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 370 0 0 {name=l60 lab=STAGE1_N}
C {lab_pin.sym} -100 430 0 0 {name=l61 lab=GATE2_N}
C {sky130_fd_pr/res_high_po.sym} 20 400 0 0 {name=R4 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 20 370 0 0 {name=l62 lab=STAGE2_N}
C {lab_pin.sym} 20 430 0 0 {name=l63 lab=GATE2_N}
C {lab_pin.sym} 0 400 0 0 {name=l64 lab=VSS}
T {stage 2 self-bias} -140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -40 0 0 0 {name=MP6 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -60 0 0 0 {name=l66 lab=GATE2_N}
C {lab_pin.sym} -20 0 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} -20 30 0 1 {name=l68 lab=STAGE2_N}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 200 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 170 0 1 {name=l69 lab=STAGE2_N}
C {lab_pin.sym} -60 200 0 0 {name=l70 lab=GATE2_N}
C {lab_pin.sym} -20 200 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} -20 230 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 0 0 0 {name=MP7 L=0.35 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 200 0 0 0 {name=l74 lab=STAGE2_N}
C {lab_pin.sym} 240 0 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 240 30 0 1 {name=l76 lab=STAGE3_N}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 200 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 170 0 1 {name=l77 lab=STAGE3_N}
C {lab_pin.sym} 200 200 0 0 {name=l78 lab=STAGE2_N}
C {lab_pin.sym} 240 200 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 240 230 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MP8 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l82 lab=STAGE3_N}
C {lab_pin.sym} 500 0 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 500 30 0 1 {name=l84 lab=CK_N}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 200 0 0 {name=MN8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l85 lab=CK_N}
C {lab_pin.sym} 460 200 0 0 {name=l86 lab=STAGE3_N}
C {lab_pin.sym} 500 200 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 500 230 0 1 {name=l88 lab=VSS}
T {CK_N left open} 420 270 0 0 0.2 0.2 {}
T {YN CHAIN, SAME LOAD AS YP} -300 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -500 0 0 {name=MP9 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -530 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 800 -500 0 0 {name=l90 lab=STAGE3_N}
C {lab_pin.sym} 840 -500 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 840 -470 0 1 {name=l92 lab=STAGE3_P}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 -300 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -330 0 1 {name=l93 lab=STAGE3_P}
C {lab_pin.sym} 800 -300 0 0 {name=l94 lab=STAGE3_N}
C {lab_pin.sym} 840 -300 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 840 -270 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 0 0 0 {name=MP10 L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 800 0 0 0 {name=l98 lab=STAGE3_P}
C {lab_pin.sym} 840 0 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 840 30 0 1 {name=l100 lab=STAGE3_N}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 200 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l101 lab=STAGE3_N}
C {lab_pin.sym} 800 200 0 0 {name=l102 lab=STAGE3_P}
C {lab_pin.sym} 840 200 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 840 230 0 1 {name=l104 lab=VSS}
T {WEAK LATCH} 780 -620 0 0 0.4 0.4 {}
T {The weak latch makes both chains switch when YP and YN cross,} 760 340 0 0 0.2 0.2 {}
T {so rise and fall mismatch of a chain no longer sets the duty cycle.} 760 365 0 0 0.2 0.2 {}
T {It is sized near half the drive of MN3 and MP3.} 760 390 0 0 0.2 0.2 {}
T {Stage 2 is biased at its own trip point, because a trip offset from stage 1} 760 430 0 0 0.2 0.2 {}
T {moved the duty cycle by up to 5% under mismatch at ss, -40 C. The latch sits} 760 455 0 0 0.2 0.2 {}
T {after stage 3 because on stage 2 it made a relaxation oscillator with R3 and R4.} 760 480 0 0 0.2 0.2 {}
T {At 30 mV a side, stage 2 swings only about 0.5 V peak at ss, -40 C and 900 MHz,} 760 520 0 0 0.2 0.2 {}
T {so 10 mV of trip offset in MN3 and MP3 moves the duty cycle by 0.6%.} 760 545 0 0 0.2 0.2 {}
T {stage 2, sized as stage 1} -10 -460 0 0 0.2 0.2 {}
