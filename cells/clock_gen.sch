v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -660 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -640 0 0 {name=p4 lab=CLK_REF}
C {opin.sym} -250 -700 0 0 {name=p5 lab=PH1}
C {opin.sym} -250 -680 0 0 {name=p6 lab=PH1B}
C {opin.sym} -250 -660 0 0 {name=p7 lab=PH2}
C {opin.sym} -250 -640 0 0 {name=p8 lab=PH2B}
T {input and enable} -20 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MI1P W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDD}
T {small inverter} 100 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MI1N W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 -380 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -350 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -380 0 1 {name=l8 lab=VSS}
T {half the pmos width} 100 -385 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MI2P W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=CLK_REF}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=CKB}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VDD}
T {input buffer} 100 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=MI2N W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l13 lab=CKB}
C {lab_pin.sym} -20 -80 0 0 {name=l14 lab=CLK_REF}
C {lab_pin.sym} 20 -50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l16 lab=VSS}
T {half the pmos width} 100 -85 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MI3P W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=CKB}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=CK}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=VDD}
T {input buffer} 100 95 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MI3N W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l21 lab=CK}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=CKB}
C {lab_pin.sym} 20 250 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l24 lab=VSS}
T {half the pmos width} 100 215 0 0 0.15 0.15 {}
T {phase 1} 300 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -500 0 0 {name=MX1PA W=2 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -530 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 300 -500 0 0 {name=l26 lab=CKB}
C {lab_pin.sym} 340 -470 0 1 {name=l27 lab=mx1_1}
C {lab_pin.sym} 340 -500 0 1 {name=l28 lab=VDD}
T {series pmos, 3x width} 420 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -400 0 0 {name=MX1PB W=2 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -430 0 1 {name=l29 lab=mx1_1}
C {lab_pin.sym} 300 -400 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 340 -370 0 1 {name=l31 lab=mx1_2}
C {lab_pin.sym} 340 -400 0 1 {name=l32 lab=VDD}
T {series pmos, 3x width} 420 -405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 -300 0 0 {name=MX1PC W=2 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -330 0 1 {name=l33 lab=mx1_2}
C {lab_pin.sym} 300 -300 0 0 {name=l34 lab=F2}
C {lab_pin.sym} 340 -270 0 1 {name=l35 lab=N1}
C {lab_pin.sym} 340 -300 0 1 {name=l36 lab=VDD}
T {series pmos, 3x width} 420 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -200 0 0 {name=MX1NA W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -230 0 1 {name=l37 lab=N1}
C {lab_pin.sym} 300 -200 0 0 {name=l38 lab=CKB}
C {lab_pin.sym} 340 -170 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 340 -200 0 1 {name=l40 lab=VSS}
T {parallel, minimum} 420 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -100 0 0 {name=MX1NB W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l41 lab=N1}
C {lab_pin.sym} 300 -100 0 0 {name=l42 lab=ENB}
C {lab_pin.sym} 340 -70 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 340 -100 0 1 {name=l44 lab=VSS}
T {parallel, minimum} 420 -105 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MX1NC W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l45 lab=N1}
C {lab_pin.sym} 300 0 0 0 {name=l46 lab=F2}
C {lab_pin.sym} 340 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 340 0 0 1 {name=l48 lab=VSS}
T {parallel, minimum} 420 -5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 100 0 0 {name=MA1P W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 300 100 0 0 {name=l50 lab=N1}
C {lab_pin.sym} 340 130 0 1 {name=l51 lab=A1}
C {lab_pin.sym} 340 100 0 1 {name=l52 lab=VDD}
T {predriver} 420 95 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=MA1N W=0.5 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l53 lab=A1}
C {lab_pin.sym} 300 220 0 0 {name=l54 lab=N1}
C {lab_pin.sym} 340 250 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 340 220 0 1 {name=l56 lab=VSS}
T {half the pmos width} 420 215 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 360 0 0 {name=MO1P W=6 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 330 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 300 360 0 0 {name=l58 lab=A1}
C {lab_pin.sym} 340 390 0 1 {name=l59 lab=PH1}
C {lab_pin.sym} 340 360 0 1 {name=l60 lab=VDD}
T {drives 100 ff} 420 355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 480 0 0 {name=MO1N W=3 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 450 0 1 {name=l61 lab=PH1}
C {lab_pin.sym} 300 480 0 0 {name=l62 lab=A1}
C {lab_pin.sym} 340 510 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 340 480 0 1 {name=l64 lab=VSS}
T {half the pmos width} 420 475 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -500 0 0 {name=MT1N W=0.5 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -530 0 1 {name=l65 lab=T1}
C {lab_pin.sym} 740 -500 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 780 -470 0 1 {name=l67 lab=N1}
C {lab_pin.sym} 780 -500 0 1 {name=l68 lab=VSS}
T {matches the predriver delay} 860 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -380 0 0 {name=MT1P W=1.0 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -410 0 1 {name=l69 lab=T1}
C {lab_pin.sym} 740 -380 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 780 -350 0 1 {name=l71 lab=N1}
C {lab_pin.sym} 780 -380 0 1 {name=l72 lab=VDD}
T {always on, twice the nmos} 860 -385 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 -200 0 0 {name=MB1P W=6 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -230 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 740 -200 0 0 {name=l74 lab=T1}
C {lab_pin.sym} 780 -170 0 1 {name=l75 lab=PH1B}
C {lab_pin.sym} 780 -200 0 1 {name=l76 lab=VDD}
T {drives 100 ff} 860 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -80 0 0 {name=MB1N W=3 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -110 0 1 {name=l77 lab=PH1B}
C {lab_pin.sym} 740 -80 0 0 {name=l78 lab=T1}
C {lab_pin.sym} 780 -50 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 780 -80 0 1 {name=l80 lab=VSS}
T {half the pmos width} 860 -85 0 0 0.15 0.15 {}
T {phase 2} 1300 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -500 0 0 {name=MX2PA W=2 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -530 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1300 -500 0 0 {name=l82 lab=CK}
C {lab_pin.sym} 1340 -470 0 1 {name=l83 lab=mx2_1}
C {lab_pin.sym} 1340 -500 0 1 {name=l84 lab=VDD}
T {series pmos, 3x width} 1420 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -400 0 0 {name=MX2PB W=2 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -430 0 1 {name=l85 lab=mx2_1}
C {lab_pin.sym} 1300 -400 0 0 {name=l86 lab=ENB}
C {lab_pin.sym} 1340 -370 0 1 {name=l87 lab=mx2_2}
C {lab_pin.sym} 1340 -400 0 1 {name=l88 lab=VDD}
T {series pmos, 3x width} 1420 -405 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -300 0 0 {name=MX2PC W=2 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -330 0 1 {name=l89 lab=mx2_2}
C {lab_pin.sym} 1300 -300 0 0 {name=l90 lab=F1}
C {lab_pin.sym} 1340 -270 0 1 {name=l91 lab=N2}
C {lab_pin.sym} 1340 -300 0 1 {name=l92 lab=VDD}
T {series pmos, 3x width} 1420 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -200 0 0 {name=MX2NA W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -230 0 1 {name=l93 lab=N2}
C {lab_pin.sym} 1300 -200 0 0 {name=l94 lab=CK}
C {lab_pin.sym} 1340 -170 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1340 -200 0 1 {name=l96 lab=VSS}
T {parallel, minimum} 1420 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -100 0 0 {name=MX2NB W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -130 0 1 {name=l97 lab=N2}
C {lab_pin.sym} 1300 -100 0 0 {name=l98 lab=ENB}
C {lab_pin.sym} 1340 -70 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1340 -100 0 1 {name=l100 lab=VSS}
T {parallel, minimum} 1420 -105 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=MX2NC W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l101 lab=N2}
C {lab_pin.sym} 1300 0 0 0 {name=l102 lab=F1}
C {lab_pin.sym} 1340 30 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1340 0 0 1 {name=l104 lab=VSS}
T {parallel, minimum} 1420 -5 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 100 0 0 {name=MA2P W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 70 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1300 100 0 0 {name=l106 lab=N2}
C {lab_pin.sym} 1340 130 0 1 {name=l107 lab=A2}
C {lab_pin.sym} 1340 100 0 1 {name=l108 lab=VDD}
T {predriver} 1420 95 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 220 0 0 {name=MA2N W=0.5 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 190 0 1 {name=l109 lab=A2}
C {lab_pin.sym} 1300 220 0 0 {name=l110 lab=N2}
C {lab_pin.sym} 1340 250 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1340 220 0 1 {name=l112 lab=VSS}
T {half the pmos width} 1420 215 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 360 0 0 {name=MO2P W=6 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 330 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1300 360 0 0 {name=l114 lab=A2}
C {lab_pin.sym} 1340 390 0 1 {name=l115 lab=PH2}
C {lab_pin.sym} 1340 360 0 1 {name=l116 lab=VDD}
T {drives 100 ff} 1420 355 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 480 0 0 {name=MO2N W=3 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 450 0 1 {name=l117 lab=PH2}
C {lab_pin.sym} 1300 480 0 0 {name=l118 lab=A2}
C {lab_pin.sym} 1340 510 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1340 480 0 1 {name=l120 lab=VSS}
T {half the pmos width} 1420 475 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -500 0 0 {name=MT2N W=0.5 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -530 0 1 {name=l121 lab=T2}
C {lab_pin.sym} 1740 -500 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 1780 -470 0 1 {name=l123 lab=N2}
C {lab_pin.sym} 1780 -500 0 1 {name=l124 lab=VSS}
T {matches the predriver delay} 1860 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -380 0 0 {name=MT2P W=1.0 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -410 0 1 {name=l125 lab=T2}
C {lab_pin.sym} 1740 -380 0 0 {name=l126 lab=VSS}
C {lab_pin.sym} 1780 -350 0 1 {name=l127 lab=N2}
C {lab_pin.sym} 1780 -380 0 1 {name=l128 lab=VDD}
T {always on, twice the nmos} 1860 -385 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -200 0 0 {name=MB2P W=6 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -230 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 1740 -200 0 0 {name=l130 lab=T2}
C {lab_pin.sym} 1780 -170 0 1 {name=l131 lab=PH2B}
C {lab_pin.sym} 1780 -200 0 1 {name=l132 lab=VDD}
T {drives 100 ff} 1860 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -80 0 0 {name=MB2N W=3 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 -110 0 1 {name=l133 lab=PH2B}
C {lab_pin.sym} 1740 -80 0 0 {name=l134 lab=T2}
C {lab_pin.sym} 1780 -50 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1780 -80 0 1 {name=l136 lab=VSS}
T {half the pmos width} 1860 -85 0 0 0.15 0.15 {}
T {non-overlap delay from the outputs} 2300 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -500 0 0 {name=MD10P W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -530 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 2280 -500 0 0 {name=l138 lab=PH1}
C {lab_pin.sym} 2320 -470 0 1 {name=l139 lab=D11}
C {lab_pin.sym} 2320 -500 0 1 {name=l140 lab=VDD}
T {long l sets the gap} 2400 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -380 0 0 {name=MD10N W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -410 0 1 {name=l141 lab=D11}
C {lab_pin.sym} 2280 -380 0 0 {name=l142 lab=PH1}
C {lab_pin.sym} 2320 -350 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2320 -380 0 1 {name=l144 lab=VSS}
T {same as the pmos} 2400 -385 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -500 0 0 {name=MD11P W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -530 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 2680 -500 0 0 {name=l146 lab=D11}
C {lab_pin.sym} 2720 -470 0 1 {name=l147 lab=D12}
C {lab_pin.sym} 2720 -500 0 1 {name=l148 lab=VDD}
T {long l sets the gap} 2800 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -380 0 0 {name=MD11N W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -410 0 1 {name=l149 lab=D12}
C {lab_pin.sym} 2680 -380 0 0 {name=l150 lab=D11}
C {lab_pin.sym} 2720 -350 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2720 -380 0 1 {name=l152 lab=VSS}
T {same as the pmos} 2800 -385 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -500 0 0 {name=MD12P W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -530 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 3080 -500 0 0 {name=l154 lab=D12}
C {lab_pin.sym} 3120 -470 0 1 {name=l155 lab=D13}
C {lab_pin.sym} 3120 -500 0 1 {name=l156 lab=VDD}
T {long l sets the gap} 3200 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -380 0 0 {name=MD12N W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -410 0 1 {name=l157 lab=D13}
C {lab_pin.sym} 3080 -380 0 0 {name=l158 lab=D12}
C {lab_pin.sym} 3120 -350 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 3120 -380 0 1 {name=l160 lab=VSS}
T {same as the pmos} 3200 -385 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -500 0 0 {name=MD13P W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -530 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 3480 -500 0 0 {name=l162 lab=D13}
C {lab_pin.sym} 3520 -470 0 1 {name=l163 lab=F1}
C {lab_pin.sym} 3520 -500 0 1 {name=l164 lab=VDD}
T {long l sets the gap} 3600 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -380 0 0 {name=MD13N W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -410 0 1 {name=l165 lab=F1}
C {lab_pin.sym} 3480 -380 0 0 {name=l166 lab=D13}
C {lab_pin.sym} 3520 -350 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 3520 -380 0 1 {name=l168 lab=VSS}
T {same as the pmos} 3600 -385 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=MD20P W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -230 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 2280 -200 0 0 {name=l170 lab=PH2}
C {lab_pin.sym} 2320 -170 0 1 {name=l171 lab=D21}
C {lab_pin.sym} 2320 -200 0 1 {name=l172 lab=VDD}
T {long l sets the gap} 2400 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -80 0 0 {name=MD20N W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -110 0 1 {name=l173 lab=D21}
C {lab_pin.sym} 2280 -80 0 0 {name=l174 lab=PH2}
C {lab_pin.sym} 2320 -50 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2320 -80 0 1 {name=l176 lab=VSS}
T {same as the pmos} 2400 -85 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -200 0 0 {name=MD21P W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 2680 -200 0 0 {name=l178 lab=D21}
C {lab_pin.sym} 2720 -170 0 1 {name=l179 lab=D22}
C {lab_pin.sym} 2720 -200 0 1 {name=l180 lab=VDD}
T {long l sets the gap} 2800 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -80 0 0 {name=MD21N W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -110 0 1 {name=l181 lab=D22}
C {lab_pin.sym} 2680 -80 0 0 {name=l182 lab=D21}
C {lab_pin.sym} 2720 -50 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2720 -80 0 1 {name=l184 lab=VSS}
T {same as the pmos} 2800 -85 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -200 0 0 {name=MD22P W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -230 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 3080 -200 0 0 {name=l186 lab=D22}
C {lab_pin.sym} 3120 -170 0 1 {name=l187 lab=D23}
C {lab_pin.sym} 3120 -200 0 1 {name=l188 lab=VDD}
T {long l sets the gap} 3200 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -80 0 0 {name=MD22N W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -110 0 1 {name=l189 lab=D23}
C {lab_pin.sym} 3080 -80 0 0 {name=l190 lab=D22}
C {lab_pin.sym} 3120 -50 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 3120 -80 0 1 {name=l192 lab=VSS}
T {same as the pmos} 3200 -85 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=MD23P W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 3480 -200 0 0 {name=l194 lab=D23}
C {lab_pin.sym} 3520 -170 0 1 {name=l195 lab=F2}
C {lab_pin.sym} 3520 -200 0 1 {name=l196 lab=VDD}
T {long l sets the gap} 3600 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -80 0 0 {name=MD23N W=0.42 L=1.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -110 0 1 {name=l197 lab=F2}
C {lab_pin.sym} 3480 -80 0 0 {name=l198 lab=D23}
C {lab_pin.sym} 3520 -50 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 3520 -80 0 1 {name=l200 lab=VSS}
T {same as the pmos} 3600 -85 0 0 0.15 0.15 {}
