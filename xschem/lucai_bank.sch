v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=N}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=VSS}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=B0}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=B1}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=B2}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=B3}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=B4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=N}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=S0}
T {1 unit} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M0 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 1 {name=l3 lab=S0}
C {lab_pin.sym} 230 0 0 0 {name=l4 lab=B0}
C {lab_pin.sym} 270 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 270 0 0 1 {name=l6 lab=VSS}
T {0.6 um a unit, off cap under 10%} 280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=N}
C {lab_pin.sym} 500 30 0 1 {name=l8 lab=S1}
T {2 units} 530 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l9 lab=S1}
C {lab_pin.sym} 730 0 0 0 {name=l10 lab=B1}
C {lab_pin.sym} 770 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 770 0 0 1 {name=l12 lab=VSS}
T {0.6 um a unit, off cap under 10%} 780 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l13 lab=N}
C {lab_pin.sym} 1000 30 0 1 {name=l14 lab=S2}
T {4 units} 1030 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=M2 L=0.15 W=2.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -30 0 1 {name=l15 lab=S2}
C {lab_pin.sym} 1230 0 0 0 {name=l16 lab=B2}
C {lab_pin.sym} 1270 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1270 0 0 1 {name=l18 lab=VSS}
T {0.6 um a unit, off cap under 10%} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C3[6:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l19 lab=N}
C {lab_pin.sym} 0 230 0 1 {name=l20 lab=S3}
T {7 units} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=M3 L=0.15 W=4.2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 170 0 1 {name=l21 lab=S3}
C {lab_pin.sym} 230 200 0 0 {name=l22 lab=B3}
C {lab_pin.sym} 270 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 270 200 0 1 {name=l24 lab=VSS}
T {0.6 um a unit, off cap under 10%} 280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=C4[13:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l25 lab=N}
C {lab_pin.sym} 500 230 0 1 {name=l26 lab=S4}
T {14 units} 530 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=M4 L=0.15 W=8.4 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l27 lab=S4}
C {lab_pin.sym} 730 200 0 0 {name=l28 lab=B4}
C {lab_pin.sym} 770 230 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 770 200 0 1 {name=l30 lab=VSS}
T {0.6 um a unit, off cap under 10%} 780 240 0 0 0.2 0.2 {}
T {Units per bit 1, 2, 4, 7, 14, not binary: an off switch leaves its node floating on a fixed
wiring and junction load to VSS that takes a larger share of a small bit's weight, so binary
counts stepped 3.9% at the carries 7 to 8 and 15 to 16 on the extracted core (ss_cold).
These counts were set from the measured tuning curve of the extracted core.} 0 320 0 0 0.25 0.25 {}
