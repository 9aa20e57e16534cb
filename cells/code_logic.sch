v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -780 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -760 0 0 {name=p3 lab=CODE0}
C {ipin.sym} -600 -740 0 0 {name=p4 lab=CODE1}
C {ipin.sym} -600 -720 0 0 {name=p5 lab=CODE2}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=CODE3}
C {ipin.sym} -600 -680 0 0 {name=p7 lab=CODE4}
C {ipin.sym} -600 -660 0 0 {name=p8 lab=CODE5}
C {ipin.sym} -600 -640 0 0 {name=p9 lab=CODE6}
C {opin.sym} -600 -620 0 0 {name=p10 lab=D0}
C {opin.sym} -600 -600 0 0 {name=p11 lab=D1}
C {opin.sym} -600 -580 0 0 {name=p12 lab=D2}
C {opin.sym} -450 -800 0 0 {name=p13 lab=D3}
C {opin.sym} -450 -780 0 0 {name=p14 lab=D4}
C {opin.sym} -450 -760 0 0 {name=p15 lab=D5}
C {opin.sym} -450 -740 0 0 {name=p16 lab=D6}
C {opin.sym} -450 -720 0 0 {name=p17 lab=DB0}
C {opin.sym} -450 -700 0 0 {name=p18 lab=DB1}
C {opin.sym} -450 -680 0 0 {name=p19 lab=DB2}
C {opin.sym} -450 -660 0 0 {name=p20 lab=DB3}
C {opin.sym} -450 -640 0 0 {name=p21 lab=DB4}
C {opin.sym} -450 -620 0 0 {name=p22 lab=DB5}
C {opin.sym} -450 -600 0 0 {name=p23 lab=DB6}
T {any of the top three bits} -20 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MHP0 W=2 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=CODE4}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=mh_0}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {series pmos, 2 um} 100 -605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MHP1 W=2 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l5 lab=mh_0}
C {lab_pin.sym} -20 -500 0 0 {name=l6 lab=CODE5}
C {lab_pin.sym} 20 -470 0 1 {name=l7 lab=mh_1}
C {lab_pin.sym} 20 -500 0 1 {name=l8 lab=VDD}
T {series pmos, 2 um} 100 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MHP2 W=2 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l9 lab=mh_1}
C {lab_pin.sym} -20 -400 0 0 {name=l10 lab=CODE6}
C {lab_pin.sym} 20 -370 0 1 {name=l11 lab=HB}
C {lab_pin.sym} 20 -400 0 1 {name=l12 lab=VDD}
T {series pmos, 2 um} 100 -405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MHN0 W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l13 lab=HB}
C {lab_pin.sym} -20 -300 0 0 {name=l14 lab=CODE4}
C {lab_pin.sym} 20 -270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l16 lab=VSS}
T {parallel, minimum} 100 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MHN1 W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l17 lab=HB}
C {lab_pin.sym} -20 -200 0 0 {name=l18 lab=CODE5}
C {lab_pin.sym} 20 -170 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l20 lab=VSS}
T {parallel, minimum} 100 -205 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MHN2 W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l21 lab=HB}
C {lab_pin.sym} -20 -100 0 0 {name=l22 lab=CODE6}
C {lab_pin.sym} 20 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l24 lab=VSS}
T {parallel, minimum} 100 -105 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=MH1P W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -10 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 20 0 0 {name=l26 lab=HB}
C {lab_pin.sym} 20 50 0 1 {name=l27 lab=H}
C {lab_pin.sym} 20 20 0 1 {name=l28 lab=VDD}
T {small inverter} 100 15 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MH1N W=0.5 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l29 lab=H}
C {lab_pin.sym} -20 140 0 0 {name=l30 lab=HB}
C {lab_pin.sym} 20 170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l32 lab=VSS}
T {half the pmos width} 100 135 0 0 0.15 0.15 {}
T {bit 0, cleared below 16} 580 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=MG0PA W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -630 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l34 lab=CODE0}
C {lab_pin.sym} 620 -570 0 1 {name=l35 lab=DB0}
C {lab_pin.sym} 620 -600 0 1 {name=l36 lab=VDD}
T {small, static load} 700 -605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 0 {name=MG0PB W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 580 -500 0 0 {name=l38 lab=H}
C {lab_pin.sym} 620 -470 0 1 {name=l39 lab=DB0}
C {lab_pin.sym} 620 -500 0 1 {name=l40 lab=VDD}
T {small, static load} 700 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=MG0NA W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l41 lab=DB0}
C {lab_pin.sym} 580 -400 0 0 {name=l42 lab=CODE0}
C {lab_pin.sym} 620 -370 0 1 {name=l43 lab=mg0_m}
C {lab_pin.sym} 620 -400 0 1 {name=l44 lab=VSS}
T {series, doubled} 700 -405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MG0NB W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l45 lab=mg0_m}
C {lab_pin.sym} 580 -300 0 0 {name=l46 lab=H}
C {lab_pin.sym} 620 -270 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l48 lab=VSS}
T {series, doubled} 700 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=MO0P W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -190 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 580 -160 0 0 {name=l50 lab=DB0}
C {lab_pin.sym} 620 -130 0 1 {name=l51 lab=D0}
C {lab_pin.sym} 620 -160 0 1 {name=l52 lab=VDD}
T {small, static load} 700 -165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=MO0N W=0.5 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l53 lab=D0}
C {lab_pin.sym} 580 -40 0 0 {name=l54 lab=DB0}
C {lab_pin.sym} 620 -10 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 620 -40 0 1 {name=l56 lab=VSS}
T {half the pmos width} 700 -45 0 0 0.15 0.15 {}
T {bit 1, cleared below 16} 980 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MG1PA W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 980 -600 0 0 {name=l58 lab=CODE1}
C {lab_pin.sym} 1020 -570 0 1 {name=l59 lab=DB1}
C {lab_pin.sym} 1020 -600 0 1 {name=l60 lab=VDD}
T {small, static load} 1100 -605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MG1PB W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 980 -500 0 0 {name=l62 lab=H}
C {lab_pin.sym} 1020 -470 0 1 {name=l63 lab=DB1}
C {lab_pin.sym} 1020 -500 0 1 {name=l64 lab=VDD}
T {small, static load} 1100 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MG1NA W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l65 lab=DB1}
C {lab_pin.sym} 980 -400 0 0 {name=l66 lab=CODE1}
C {lab_pin.sym} 1020 -370 0 1 {name=l67 lab=mg1_m}
C {lab_pin.sym} 1020 -400 0 1 {name=l68 lab=VSS}
T {series, doubled} 1100 -405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=MG1NB W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l69 lab=mg1_m}
C {lab_pin.sym} 980 -300 0 0 {name=l70 lab=H}
C {lab_pin.sym} 1020 -270 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1020 -300 0 1 {name=l72 lab=VSS}
T {series, doubled} 1100 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -160 0 0 {name=MO1P W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -190 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 980 -160 0 0 {name=l74 lab=DB1}
C {lab_pin.sym} 1020 -130 0 1 {name=l75 lab=D1}
C {lab_pin.sym} 1020 -160 0 1 {name=l76 lab=VDD}
T {small, static load} 1100 -165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=MO1N W=0.5 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l77 lab=D1}
C {lab_pin.sym} 980 -40 0 0 {name=l78 lab=DB1}
C {lab_pin.sym} 1020 -10 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1020 -40 0 1 {name=l80 lab=VSS}
T {half the pmos width} 1100 -45 0 0 0.15 0.15 {}
T {bit 2, cleared below 16} 1380 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=MG2PA W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -630 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1380 -600 0 0 {name=l82 lab=CODE2}
C {lab_pin.sym} 1420 -570 0 1 {name=l83 lab=DB2}
C {lab_pin.sym} 1420 -600 0 1 {name=l84 lab=VDD}
T {small, static load} 1500 -605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -500 0 0 {name=MG2PB W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1380 -500 0 0 {name=l86 lab=H}
C {lab_pin.sym} 1420 -470 0 1 {name=l87 lab=DB2}
C {lab_pin.sym} 1420 -500 0 1 {name=l88 lab=VDD}
T {small, static load} 1500 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=MG2NA W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -430 0 1 {name=l89 lab=DB2}
C {lab_pin.sym} 1380 -400 0 0 {name=l90 lab=CODE2}
C {lab_pin.sym} 1420 -370 0 1 {name=l91 lab=mg2_m}
C {lab_pin.sym} 1420 -400 0 1 {name=l92 lab=VSS}
T {series, doubled} 1500 -405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MG2NB W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l93 lab=mg2_m}
C {lab_pin.sym} 1380 -300 0 0 {name=l94 lab=H}
C {lab_pin.sym} 1420 -270 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 -300 0 1 {name=l96 lab=VSS}
T {series, doubled} 1500 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -160 0 0 {name=MO2P W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -190 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1380 -160 0 0 {name=l98 lab=DB2}
C {lab_pin.sym} 1420 -130 0 1 {name=l99 lab=D2}
C {lab_pin.sym} 1420 -160 0 1 {name=l100 lab=VDD}
T {small, static load} 1500 -165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=MO2N W=0.5 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=l101 lab=D2}
C {lab_pin.sym} 1380 -40 0 0 {name=l102 lab=DB2}
C {lab_pin.sym} 1420 -10 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1420 -40 0 1 {name=l104 lab=VSS}
T {half the pmos width} 1500 -45 0 0 0.15 0.15 {}
T {bit 3, cleared below 16} 1780 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -600 0 0 {name=MG3PA W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1780 -600 0 0 {name=l106 lab=CODE3}
C {lab_pin.sym} 1820 -570 0 1 {name=l107 lab=DB3}
C {lab_pin.sym} 1820 -600 0 1 {name=l108 lab=VDD}
T {small, static load} 1900 -605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -500 0 0 {name=MG3PB W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1780 -500 0 0 {name=l110 lab=H}
C {lab_pin.sym} 1820 -470 0 1 {name=l111 lab=DB3}
C {lab_pin.sym} 1820 -500 0 1 {name=l112 lab=VDD}
T {small, static load} 1900 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -400 0 0 {name=MG3NA W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l113 lab=DB3}
C {lab_pin.sym} 1780 -400 0 0 {name=l114 lab=CODE3}
C {lab_pin.sym} 1820 -370 0 1 {name=l115 lab=mg3_m}
C {lab_pin.sym} 1820 -400 0 1 {name=l116 lab=VSS}
T {series, doubled} 1900 -405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MG3NB W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l117 lab=mg3_m}
C {lab_pin.sym} 1780 -300 0 0 {name=l118 lab=H}
C {lab_pin.sym} 1820 -270 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 -300 0 1 {name=l120 lab=VSS}
T {series, doubled} 1900 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -160 0 0 {name=MO3P W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -190 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1780 -160 0 0 {name=l122 lab=DB3}
C {lab_pin.sym} 1820 -130 0 1 {name=l123 lab=D3}
C {lab_pin.sym} 1820 -160 0 1 {name=l124 lab=VDD}
T {small, static load} 1900 -165 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -40 0 0 {name=MO3N W=0.5 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 1 {name=l125 lab=D3}
C {lab_pin.sym} 1780 -40 0 0 {name=l126 lab=DB3}
C {lab_pin.sym} 1820 -10 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1820 -40 0 1 {name=l128 lab=VSS}
T {half the pmos width} 1900 -45 0 0 0.15 0.15 {}
T {bit 4, set below 16} 2180 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=MFP0 W=2 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -630 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 2180 -600 0 0 {name=l130 lab=CODE5}
C {lab_pin.sym} 2220 -570 0 1 {name=l131 lab=mf_0}
C {lab_pin.sym} 2220 -600 0 1 {name=l132 lab=VDD}
T {series pmos, 2 um} 2300 -605 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -500 0 0 {name=MFP1 W=2 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 1 {name=l133 lab=mf_0}
C {lab_pin.sym} 2180 -500 0 0 {name=l134 lab=CODE6}
C {lab_pin.sym} 2220 -470 0 1 {name=l135 lab=N56}
C {lab_pin.sym} 2220 -500 0 1 {name=l136 lab=VDD}
T {series pmos, 2 um} 2300 -505 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -400 0 0 {name=MFN0 W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l137 lab=N56}
C {lab_pin.sym} 2180 -400 0 0 {name=l138 lab=CODE5}
C {lab_pin.sym} 2220 -370 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2220 -400 0 1 {name=l140 lab=VSS}
T {parallel, minimum} 2300 -405 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -300 0 0 {name=MFN1 W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l141 lab=N56}
C {lab_pin.sym} 2180 -300 0 0 {name=l142 lab=CODE6}
C {lab_pin.sym} 2220 -270 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 2220 -300 0 1 {name=l144 lab=VSS}
T {parallel, minimum} 2300 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -160 0 0 {name=MG4P0 W=2 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -190 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 2180 -160 0 0 {name=l146 lab=CODE4}
C {lab_pin.sym} 2220 -130 0 1 {name=l147 lab=mg4_0}
C {lab_pin.sym} 2220 -160 0 1 {name=l148 lab=VDD}
T {series pmos, 2 um} 2300 -165 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -60 0 0 {name=MG4P1 W=2 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -90 0 1 {name=l149 lab=mg4_0}
C {lab_pin.sym} 2180 -60 0 0 {name=l150 lab=N56}
C {lab_pin.sym} 2220 -30 0 1 {name=l151 lab=DB4}
C {lab_pin.sym} 2220 -60 0 1 {name=l152 lab=VDD}
T {series pmos, 2 um} 2300 -65 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 40 0 0 {name=MG4N0 W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 10 0 1 {name=l153 lab=DB4}
C {lab_pin.sym} 2180 40 0 0 {name=l154 lab=CODE4}
C {lab_pin.sym} 2220 70 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2220 40 0 1 {name=l156 lab=VSS}
T {parallel, minimum} 2300 35 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 140 0 0 {name=MG4N1 W=0.42 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 110 0 1 {name=l157 lab=DB4}
C {lab_pin.sym} 2180 140 0 0 {name=l158 lab=N56}
C {lab_pin.sym} 2220 170 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2220 140 0 1 {name=l160 lab=VSS}
T {parallel, minimum} 2300 135 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 300 0 0 {name=MO4P W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 2180 300 0 0 {name=l162 lab=DB4}
C {lab_pin.sym} 2220 330 0 1 {name=l163 lab=D4}
C {lab_pin.sym} 2220 300 0 1 {name=l164 lab=VDD}
T {small, static load} 2300 295 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 420 0 0 {name=MO4N W=0.5 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 390 0 1 {name=l165 lab=D4}
C {lab_pin.sym} 2180 420 0 0 {name=l166 lab=DB4}
C {lab_pin.sym} 2220 450 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2220 420 0 1 {name=l168 lab=VSS}
T {half the pmos width} 2300 415 0 0 0.15 0.15 {}
T {bit 5, buffered} 2580 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -600 0 0 {name=MG5P W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -630 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 2580 -600 0 0 {name=l170 lab=CODE5}
C {lab_pin.sym} 2620 -570 0 1 {name=l171 lab=DB5}
C {lab_pin.sym} 2620 -600 0 1 {name=l172 lab=VDD}
T {small, static load} 2700 -605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -480 0 0 {name=MG5N W=0.5 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -510 0 1 {name=l173 lab=DB5}
C {lab_pin.sym} 2580 -480 0 0 {name=l174 lab=CODE5}
C {lab_pin.sym} 2620 -450 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2620 -480 0 1 {name=l176 lab=VSS}
T {half the pmos width} 2700 -485 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MO5P W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 2580 -300 0 0 {name=l178 lab=DB5}
C {lab_pin.sym} 2620 -270 0 1 {name=l179 lab=D5}
C {lab_pin.sym} 2620 -300 0 1 {name=l180 lab=VDD}
T {small, static load} 2700 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -180 0 0 {name=MO5N W=0.5 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -210 0 1 {name=l181 lab=D5}
C {lab_pin.sym} 2580 -180 0 0 {name=l182 lab=DB5}
C {lab_pin.sym} 2620 -150 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2620 -180 0 1 {name=l184 lab=VSS}
T {half the pmos width} 2700 -185 0 0 0.15 0.15 {}
T {bit 6, buffered} 2980 -660 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=MG6P W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 2980 -600 0 0 {name=l186 lab=CODE6}
C {lab_pin.sym} 3020 -570 0 1 {name=l187 lab=DB6}
C {lab_pin.sym} 3020 -600 0 1 {name=l188 lab=VDD}
T {small, static load} 3100 -605 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -480 0 0 {name=MG6N W=0.5 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -510 0 1 {name=l189 lab=DB6}
C {lab_pin.sym} 2980 -480 0 0 {name=l190 lab=CODE6}
C {lab_pin.sym} 3020 -450 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 3020 -480 0 1 {name=l192 lab=VSS}
T {half the pmos width} 3100 -485 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -300 0 0 {name=MO6P W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 2980 -300 0 0 {name=l194 lab=DB6}
C {lab_pin.sym} 3020 -270 0 1 {name=l195 lab=D6}
C {lab_pin.sym} 3020 -300 0 1 {name=l196 lab=VDD}
T {small, static load} 3100 -305 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -180 0 0 {name=MO6N W=0.5 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -210 0 1 {name=l197 lab=D6}
C {lab_pin.sym} 2980 -180 0 0 {name=l198 lab=DB6}
C {lab_pin.sym} 3020 -150 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 3020 -180 0 1 {name=l200 lab=VSS}
T {half the pmos width} 3100 -185 0 0 0.15 0.15 {}
