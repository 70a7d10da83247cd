v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=YP}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=YN}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=VDD}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=TG}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=EN}
C {opin.sym} -400 -480 0 0 {name=p6 lab=PT}
T {CROSS-COUPLED PAIR} -40 -80 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MA L=0.15 W=21 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=YP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=YN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {3 um fingers for the best margin, since a wider pair loads Y} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 0 0 0 {name=MB L=0.15 W=21 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=YN}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=YP}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=S}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=VSS}
T {matched to MA} 280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MS L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=S}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=T}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
T {enable above the tail, so the tail's source never steps. Its drain still lifts TG at enable, and CN in lucai_level takes part of that back} 530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=MT L=0.5 W=96 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l13 lab=T}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=TG}
C {lab_pin.sym} 770 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 770 0 0 1 {name=l16 lab=VSS}
T {tail, 24 units of 4 um. At 28 units the start burst left the core dead for 100 ns or more at ss} 780 40 0 0 0.2 0.2 {}
T {REPLICA FOR PT} -40 120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MR L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=TR}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=TG}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {one tail unit} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=MRS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l21 lab=PT}
C {lab_pin.sym} 230 200 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 270 230 0 1 {name=l23 lab=TR}
C {lab_pin.sym} 270 200 0 1 {name=l24 lab=VSS}
T {enable, as MS} 280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=MP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 480 200 0 0 {name=l26 lab=PT}
C {lab_pin.sym} 520 230 0 1 {name=l27 lab=PT}
C {lab_pin.sym} 520 200 0 1 {name=l28 lab=VDD}
T {PT diode, one unit of M7 per tail unit} 530 240 0 0 0.2 0.2 {}
