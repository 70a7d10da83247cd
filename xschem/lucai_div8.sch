v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=RST_N}
C {opin.sym} -300 -120 0 0 {name=p5 lab=OUT}
C {sky130_stdcells/dfrbp_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -90 -20 0 0 {name=l1 lab=CK}
C {lab_pin.sym} -90 0 0 0 {name=l2 lab=HALF_N}
C {lab_pin.sym} -90 20 0 0 {name=l3 lab=RST_N}
C {lab_pin.sym} 90 -20 0 1 {name=l4 lab=HALF}
C {lab_pin.sym} 90 0 0 1 {name=l5 lab=HALF_N}
C {sky130_stdcells/dfrbp_1.sym} 300 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 210 -20 0 0 {name=l6 lab=HALF_N}
C {lab_pin.sym} 210 0 0 0 {name=l7 lab=QUARTER_N}
C {lab_pin.sym} 210 20 0 0 {name=l8 lab=RST_N}
C {lab_pin.sym} 390 -20 0 1 {name=l9 lab=QUARTER}
C {lab_pin.sym} 390 0 0 1 {name=l10 lab=QUARTER_N}
C {sky130_stdcells/dfrbp_1.sym} 600 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 -20 0 0 {name=l11 lab=QUARTER_N}
C {lab_pin.sym} 510 0 0 0 {name=l12 lab=EIGHTH_N}
C {lab_pin.sym} 510 20 0 0 {name=l13 lab=RST_N}
C {lab_pin.sym} 690 -20 0 1 {name=l14 lab=OUT}
C {lab_pin.sym} 690 0 0 1 {name=l15 lab=EIGHTH_N}
T {toggle through Q_N} -70 60 0 0 0.2 0.2 {}
T {RIPPLE DIVIDE BY 8} -70 -120 0 0 0.4 0.4 {}
T {clocked by x1 Q_N, f/4} 230 60 0 0 0.2 0.2 {}
T {clocked by x2 Q_N, f/8 at Q} 530 60 0 0 0.2 0.2 {}
