v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CR W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 10 pf behind the v_ref pin} 50 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VREF}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CS W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 10 pf behind the v_sw pin} 350 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=VSW}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CM W=70 L=70 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 10 pf behind the v_cm pin} 650 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=VCM}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VSS}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VREF}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VSW}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VCM}
