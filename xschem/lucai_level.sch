v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=VDD}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=NB}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=YP}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=YN}
C {iopin.sym} -400 -480 0 0 {name=p6 lab=TG}
T {COMMON MODE OF Y} -40 -80 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RA W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=YP}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=YCM}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {85 kohm, under 2% of the resonator loss} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 0 0 0 {name=RB W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 -30 0 1 {name=l4 lab=YN}
C {lab_pin.sym} 250 30 0 1 {name=l5 lab=YCM}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=VSS}
T {matched to RA} 280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CCM[3:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=YCM}
C {lab_pin.sym} 500 30 0 1 {name=l8 lab=VSS}
T {filters the second harmonic} 530 40 0 0 0.2 0.2 {}
T {RECTIFYING PAIR} -40 120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MAP L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=DA}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=YP}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=SD}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=VSS}
T {small, it loads Y. Four 4 by 1 um units matched better but cost 11% of code 0} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 200 0 0 {name=MAN L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l13 lab=DA}
C {lab_pin.sym} 230 200 0 0 {name=l14 lab=YN}
C {lab_pin.sym} 270 230 0 1 {name=l15 lab=SD}
C {lab_pin.sym} 270 200 0 1 {name=l16 lab=VSS}
T {matched to MAP} 280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=MR L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l17 lab=DB}
C {lab_pin.sym} 480 200 0 0 {name=l18 lab=YCM}
C {lab_pin.sym} 520 230 0 1 {name=l19 lab=SD}
C {lab_pin.sym} 520 200 0 1 {name=l20 lab=VSS}
T {reference, 1.25 times MAP plus MAN. At 1.125 a sample with a small set swing stayed dead after the start burst, and at 1.375 the larger swing moved f 2% off the AC zero phase} 530 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=MD L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l21 lab=SE}
C {lab_pin.sym} 730 200 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 770 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 770 200 0 1 {name=l24 lab=VSS}
T {three quarters of a unit, triples the upward rate with no swing} 780 240 0 0 0.2 0.2 {}
T {OUTPUT TO TG} -40 320 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPA L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=DA}
C {lab_pin.sym} 20 430 0 1 {name=l27 lab=DA}
C {lab_pin.sym} 20 400 0 1 {name=l28 lab=VDD}
T {lvt loads leave the rectifier in saturation at 1.6 V; L=2 doubles the area and the overdrive of all six mirror devices, which halves their current mismatch} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 400 0 0 {name=MPB L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 230 400 0 0 {name=l30 lab=DB}
C {lab_pin.sym} 270 430 0 1 {name=l31 lab=DB}
C {lab_pin.sym} 270 400 0 1 {name=l32 lab=VDD}
T {diode of the reference side, as MPA} 280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=MPO L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l34 lab=DB}
C {lab_pin.sym} 520 430 0 1 {name=l35 lab=TG}
C {lab_pin.sym} 520 400 0 1 {name=l36 lab=VDD}
T {charges TG while the swing is low} 530 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 400 0 0 {name=MPM L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 370 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 730 400 0 0 {name=l38 lab=DA}
C {lab_pin.sym} 770 430 0 1 {name=l39 lab=DM}
C {lab_pin.sym} 770 400 0 1 {name=l40 lab=VDD}
T {mirrors the rectifier side down to MNM} 780 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNM L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l41 lab=DM}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=DM}
C {lab_pin.sym} 1020 430 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=VSS}
T {diode of that mirror, same size as MNO} 1030 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 400 0 0 {name=MNO L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 370 0 1 {name=l45 lab=TG}
C {lab_pin.sym} 1230 400 0 0 {name=l46 lab=DM}
C {lab_pin.sym} 1270 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1270 400 0 1 {name=l48 lab=VSS}
T {discharges TG while the swing is high} 1280 440 0 0 0.2 0.2 {}
T {START VALUE} -40 520 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MPR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=TG}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=ENN}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=NB}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {with EN low TG rests on NB, the start tail} 30 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 570 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 230 600 0 0 {name=l54 lab=EN}
C {lab_pin.sym} 270 630 0 1 {name=l55 lab=ENN}
C {lab_pin.sym} 270 600 0 1 {name=l56 lab=VDD}
T {enable inverter} 280 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l57 lab=ENN}
C {lab_pin.sym} 480 600 0 0 {name=l58 lab=EN}
C {lab_pin.sym} 520 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l60 lab=VSS}
T {enable inverter} 530 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=ME L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l61 lab=SD}
C {lab_pin.sym} 980 200 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 1020 230 0 1 {name=l63 lab=SE}
C {lab_pin.sym} 1020 200 0 1 {name=l64 lab=VSS}
T {detector off with EN low, so nothing pulls TG off NB} 1030 240 0 0 0.2 0.2 {}
T {LOOP FILTER} -40 720 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RI W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l65 lab=TG}
C {lab_pin.sym} 0 830 0 1 {name=l66 lab=TC}
C {lab_pin.sym} -20 800 0 0 {name=l67 lab=VSS}
T {about 7.5 kohm, proportional path that cuts the start burst} 30 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 800 0 0 {name=CI model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 770 0 1 {name=l68 lab=TC}
C {lab_pin.sym} 250 830 0 1 {name=l69 lab=VSS}
T {0.8 pF integrating capacitor} 280 840 0 0 0.2 0.2 {}
T {ENABLE KICK} 460 720 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 800 0 0 {name=CN[1:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l90 lab=TG}
C {lab_pin.sym} 500 830 0 1 {name=l91 lab=ENN}
T {two units, about 14 fF. At enable the tail's drain steps up and lifts TG through its gate-drain capacitance, and ENN falling takes back part of that charge. A full cancel slows the start at ff_cold} 530 840 0 0 0.2 0.2 {}
