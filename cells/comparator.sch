v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=INN}
C {opin.sym} -400 -300 0 0 {name=p6 lab=OUT}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=VBN}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=VBP}
T {vbn is not used} -400 -200 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {enable inverter} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 220 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 250 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 220 0 1 {name=l8 lab=VSS}
T {enable inverter} -60 265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M11 W=16 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 340 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 340 0 0 1 {name=l12 lab=VDD}
T {tail, four units} 260 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 440 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 410 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 300 440 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 340 470 0 1 {name=l15 lab=DL}
C {lab_pin.sym} 340 440 0 1 {name=l16 lab=VDD}
T {small, under 20 ff; body at vdd for headroom} 260 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 440 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 410 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 620 440 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 660 470 0 1 {name=l19 lab=DR}
C {lab_pin.sym} 660 440 0 1 {name=l20 lab=VDD}
T {small, under 20 ff; body at vdd for headroom} 580 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 880 0 0 {name=M3 W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 850 0 1 {name=l21 lab=DL}
C {lab_pin.sym} 300 880 0 0 {name=l22 lab=DL}
C {lab_pin.sym} 340 910 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 340 880 0 1 {name=l24 lab=VSS}
T {lvt diode keeps pair saturated} 260 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 880 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 850 0 1 {name=l25 lab=DR}
C {lab_pin.sym} 620 880 0 0 {name=l26 lab=DR}
C {lab_pin.sym} 660 910 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 660 880 0 1 {name=l28 lab=VSS}
T {lvt diode keeps pair saturated} 580 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 880 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l29 lab=X}
C {lab_pin.sym} 940 880 0 0 {name=l30 lab=DL}
C {lab_pin.sym} 980 910 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 980 880 0 1 {name=l32 lab=VSS}
T {mirror x2, pulls x down} 900 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 880 0 0 {name=M6 W=4 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 850 0 1 {name=l33 lab=PG}
C {lab_pin.sym} 1260 880 0 0 {name=l34 lab=DR}
C {lab_pin.sym} 1300 910 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1300 880 0 1 {name=l36 lab=VSS}
T {mirror x2} 1220 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M7 W=4 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l38 lab=PG}
C {lab_pin.sym} 1300 30 0 1 {name=l39 lab=PG}
C {lab_pin.sym} 1300 0 0 1 {name=l40 lab=VDD}
T {pmos mirror diode} 1220 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M8 W=4 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 980 30 0 1 {name=l43 lab=X}
C {lab_pin.sym} 980 0 0 1 {name=l44 lab=VDD}
T {pulls x up, matches m5 edge} 900 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 1620 30 0 1 {name=l47 lab=PG}
C {lab_pin.sym} 1620 0 0 1 {name=l48 lab=VDD}
T {m8 off when disabled} 1540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 850 0 1 {name=l49 lab=X}
C {lab_pin.sym} 1580 880 0 0 {name=l50 lab=ENB}
C {lab_pin.sym} 1620 910 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1620 880 0 1 {name=l52 lab=VSS}
T {out low when disabled} 1540 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1100 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l53 lab=DL}
C {lab_pin.sym} 300 1100 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 340 1130 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 340 1100 0 1 {name=l56 lab=VSS}
T {mirrors off when disabled} 260 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1100 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l57 lab=DR}
C {lab_pin.sym} 620 1100 0 0 {name=l58 lab=ENB}
C {lab_pin.sym} 660 1130 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 660 1100 0 1 {name=l60 lab=VSS}
T {mirrors off when disabled} 580 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M12 W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1900 0 0 0 {name=l62 lab=X}
C {lab_pin.sym} 1940 30 0 1 {name=l63 lab=XB}
C {lab_pin.sym} 1940 0 0 1 {name=l64 lab=VDD}
T {l 0.25 cuts hot leakage} 1860 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 220 0 0 {name=M13 W=0.5 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 190 0 1 {name=l65 lab=XB}
C {lab_pin.sym} 1900 220 0 0 {name=l66 lab=X}
C {lab_pin.sym} 1940 250 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1940 220 0 1 {name=l68 lab=VSS}
T {l 0.25 cuts hot leakage} 1860 265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=M14 W=2 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2220 0 0 0 {name=l70 lab=XB}
C {lab_pin.sym} 2260 30 0 1 {name=l71 lab=OUT}
C {lab_pin.sym} 2260 0 0 1 {name=l72 lab=VDD}
T {drives 25 ff, l 0.25 for leakage} 2180 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 220 0 0 {name=M15 W=1 L=0.25 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 190 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} 2220 220 0 0 {name=l74 lab=XB}
C {lab_pin.sym} 2260 250 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2260 220 0 1 {name=l76 lab=VSS}
T {drives 25 ff, l 0.25 for leakage} 2180 265 0 0 0.15 0.15 {}
