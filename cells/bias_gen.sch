v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -480 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -460 0 0 {name=p3 lab=EN}
C {opin.sym} -300 -480 0 0 {name=p4 lab=VBN}
C {opin.sym} -300 -460 0 0 {name=p5 lab=VBP}
T {enable} -420 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -420 -300 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -380 -270 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} -380 -300 0 1 {name=l4 lab=VDD}
T {small inverter} -300 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -180 0 0 {name=MI2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -210 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -420 -180 0 0 {name=l6 lab=EN}
C {lab_pin.sym} -380 -150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -380 -180 0 1 {name=l8 lab=VSS}
T {small inverter} -300 -185 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -40 0 0 {name=ME1 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -70 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -420 -40 0 0 {name=l10 lab=EN}
C {lab_pin.sym} -380 -10 0 1 {name=l11 lab=VBP}
C {lab_pin.sym} -380 -40 0 1 {name=l12 lab=VDD}
T {holds vbp at vdd when off} -300 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 80 0 0 {name=ME2 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 50 0 1 {name=l13 lab=VBN}
C {lab_pin.sym} -420 80 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} -380 110 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -380 80 0 1 {name=l16 lab=VSS}
T {holds vbn at vss when off} -300 75 0 0 0.15 0.15 {}
T {beta multiplier core} -20 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 W=4 L=2 nf=1 mult=3 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 20 -270 0 1 {name=l19 lab=VBN}
C {lab_pin.sym} 20 -300 0 1 {name=l20 lab=VDD}
T {three pmos units, 3 ua} 100 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 W=2 L=2 nf=1 mult=3 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l21 lab=VBN}
C {lab_pin.sym} -20 -100 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 20 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l24 lab=VSS}
T {three nmos units, sets vbn} 100 -105 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP2 W=4 L=2 nf=1 mult=3 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 320 -270 0 1 {name=l27 lab=VBP}
C {lab_pin.sym} 320 -300 0 1 {name=l28 lab=VDD}
T {three pmos units, sets vbp} 400 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MN2 W=2 L=2 nf=1 mult=12 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l29 lab=VBP}
C {lab_pin.sym} 280 -100 0 0 {name=l30 lab=VBN}
C {lab_pin.sym} 320 -70 0 1 {name=l31 lab=NR}
C {lab_pin.sym} 320 -100 0 1 {name=l32 lab=VSS}
T {ratio 4 to mn1} 400 -105 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 60 0 0 {name=R1 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 30 0 1 {name=l33 lab=NR}
C {lab_pin.sym} 320 90 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 300 60 0 0 {name=l35 lab=VSS}
T {about 19k, 1 ua per unit at tt} 360 50 0 0 0.15 0.15 {}
T {start-up} 580 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MS5 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l36 lab=VBP}
C {lab_pin.sym} 580 -300 0 0 {name=l37 lab=ENB}
C {lab_pin.sym} 620 -270 0 1 {name=l38 lab=NA}
C {lab_pin.sym} 620 -300 0 1 {name=l39 lab=VDD}
T {cuts the detector when off} 700 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -180 0 0 {name=MS3 W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -210 0 1 {name=l40 lab=NA}
C {lab_pin.sym} 580 -180 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 620 -150 0 1 {name=l42 lab=NS}
C {lab_pin.sym} 620 -180 0 1 {name=l43 lab=VDD}
T {off once vbp - vbn is small} 700 -185 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MS4 W=0.42 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l44 lab=NS}
C {lab_pin.sym} 580 -60 0 0 {name=l45 lab=VBN}
C {lab_pin.sym} 620 -30 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 620 -60 0 1 {name=l47 lab=VSS}
T {weak sink, releases near full current} 700 -65 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MS6 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l48 lab=NS}
C {lab_pin.sym} 580 60 0 0 {name=l49 lab=ENB}
C {lab_pin.sym} 620 90 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 620 60 0 1 {name=l51 lab=VSS}
T {clears ns when off} 700 55 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -180 0 0 {name=MS1 W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -210 0 1 {name=l52 lab=VBP}
C {lab_pin.sym} 820 -180 0 0 {name=l53 lab=NS}
C {lab_pin.sym} 860 -150 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 860 -180 0 1 {name=l55 lab=VSS}
T {kick, pulls vbp low} 940 -185 0 0 0.15 0.15 {}
T {decoupling} 1080 -380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=CP W=10 L=10 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1080 -300 0 0 {name=l57 lab=VBP}
C {lab_pin.sym} 1120 -270 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 1120 -300 0 1 {name=l59 lab=VDD}
T {vbp moscap to vdd, about 0.8p} 1200 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -100 0 0 {name=CN model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l60 lab=VBN}
C {lab_pin.sym} 1120 -70 0 1 {name=l61 lab=VSS}
T {vbn to vss, about 0.8p} 1160 -110 0 0 0.15 0.15 {}
