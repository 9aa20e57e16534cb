v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enable inverter} 50 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enable inverter} 50 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M22 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output clamp when off} 50 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M23 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sinks off when disabled} 50 80 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=NB}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M24 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {top mirror off when disabled} 50 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=XP}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M25 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cascode bias off when disabled} 50 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=VBPC}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M10 W=4 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pmos unit, 1 ua} 350 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -230 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 280 -200 0 0 {name=l26 lab=VBPL}
C {lab_pin.sym} 320 -170 0 1 {name=l27 lab=NB}
C {lab_pin.sym} 320 -200 0 1 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M11 W=8 L=20 nf=1 mult=2 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same unit as the sinks} 350 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -130 0 1 {name=l29 lab=NB}
C {lab_pin.sym} 280 -100 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 320 -70 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M12 W=1 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {narrow diode sets top vsd} 350 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -30 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 280 0 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 320 30 0 1 {name=l35 lab=VBPC}
C {lab_pin.sym} 320 0 0 1 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M13 W=2 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nmos unit, 1 ua} 350 80 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 70 0 1 {name=l37 lab=VBPC}
C {lab_pin.sym} 280 100 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 320 130 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M0 W=4 L=2 nf=1 mult=2 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two pmos units, 2 ua} 650 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -230 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 580 -200 0 0 {name=l42 lab=VBPL}
C {lab_pin.sym} 620 -170 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 620 -200 0 1 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -50 0 0 {name=M1 W=120 L=10 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {big area for 1.5 mv 3 sigma; own well on the tail} 650 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -80 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 580 -50 0 0 {name=l46 lab=INP}
C {lab_pin.sym} 620 -20 0 1 {name=l47 lab=FP}
C {lab_pin.sym} 620 -50 0 1 {name=l48 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -50 0 0 {name=M2 W=120 L=10 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {big area for 1.5 mv 3 sigma; own well on the tail} 850 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -80 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 780 -50 0 0 {name=l50 lab=INN}
C {lab_pin.sym} 820 -20 0 1 {name=l51 lab=FN}
C {lab_pin.sym} 820 -50 0 1 {name=l52 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M3 W=8 L=20 nf=1 mult=3 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {low gm, big area sink} 1150 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 270 0 1 {name=l53 lab=FP}
C {lab_pin.sym} 1080 300 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 1120 330 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1120 300 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M4 W=8 L=20 nf=1 mult=3 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {low gm, big area sink} 1350 280 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 270 0 1 {name=l57 lab=FN}
C {lab_pin.sym} 1280 300 0 0 {name=l58 lab=NB}
C {lab_pin.sym} 1320 330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1320 300 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=M5 W=8 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vgs keeps fold node mid} 1150 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 120 0 1 {name=l61 lab=XP}
C {lab_pin.sym} 1080 150 0 0 {name=l62 lab=VCM}
C {lab_pin.sym} 1120 180 0 1 {name=l63 lab=FP}
C {lab_pin.sym} 1120 150 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=M6 W=8 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vgs keeps fold node mid} 1350 130 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 120 0 1 {name=l65 lab=OUT}
C {lab_pin.sym} 1280 150 0 0 {name=l66 lab=VCM}
C {lab_pin.sym} 1320 180 0 1 {name=l67 lab=FN}
C {lab_pin.sym} 1320 150 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M7 W=10 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide for small vdsat} 1150 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -30 0 1 {name=l69 lab=TP}
C {lab_pin.sym} 1080 0 0 0 {name=l70 lab=VBPC}
C {lab_pin.sym} 1120 30 0 1 {name=l71 lab=XP}
C {lab_pin.sym} 1120 0 0 1 {name=l72 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M8 W=10 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide for small vdsat} 1350 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -30 0 1 {name=l73 lab=TN}
C {lab_pin.sym} 1280 0 0 0 {name=l74 lab=VBPC}
C {lab_pin.sym} 1320 30 0 1 {name=l75 lab=OUT}
C {lab_pin.sym} 1320 0 0 1 {name=l76 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=M9 W=40 L=16 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {moderate inversion, big area} 1150 -170 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -180 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 1080 -150 0 0 {name=l78 lab=XP}
C {lab_pin.sym} 1120 -120 0 1 {name=l79 lab=TP}
C {lab_pin.sym} 1120 -150 0 1 {name=l80 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -150 0 0 {name=M14 W=40 L=16 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {moderate inversion, big area} 1350 -170 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -180 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 1280 -150 0 0 {name=l82 lab=XP}
C {lab_pin.sym} 1320 -120 0 1 {name=l83 lab=TN}
C {lab_pin.sym} 1320 -150 0 1 {name=l84 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -100 0 0 {name=C1 W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {kicks the slow sink gate line at enable} 1650 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 -130 0 1 {name=l85 lab=NB}
C {lab_pin.sym} 1600 -70 0 1 {name=l86 lab=EN}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=INN}
C {opin.sym} -400 -300 0 0 {name=p6 lab=OUT}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=VBN}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=VBP}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=VCM}
C {sky130_fd_pr/res_high_po.sym} 1900 -200 0 0 {name=RA W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
T {local rail, about 10k} 1950 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 -230 0 1 {name=l501 lab=VDD}
C {lab_pin.sym} 1900 -170 0 1 {name=l502 lab=VDDA}
C {lab_pin.sym} 1880 -200 0 0 {name=l503 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -50 0 0 {name=MCA W=30 L=8 nf=1 mult=10 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rail capacitor, about 20 pf, tau 200 ns} 1950 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 -80 0 1 {name=l504 lab=VSS}
C {lab_pin.sym} 1880 -50 0 0 {name=l505 lab=VDDA}
C {lab_pin.sym} 1920 -20 0 1 {name=l506 lab=VSS}
C {lab_pin.sym} 1920 -50 0 1 {name=l507 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MBN W=2 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nmos unit, 1 ua} 1950 80 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 70 0 1 {name=l508 lab=VBPL}
C {lab_pin.sym} 1880 100 0 0 {name=l509 lab=VBN}
C {lab_pin.sym} 1920 130 0 1 {name=l510 lab=VSS}
C {lab_pin.sym} 1920 100 0 1 {name=l511 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 250 0 0 {name=MBP W=4 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {local pmos bias on the quiet rail} 1950 230 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 220 0 1 {name=l512 lab=VDDA}
C {lab_pin.sym} 1880 250 0 0 {name=l513 lab=VBPL}
C {lab_pin.sym} 1920 280 0 1 {name=l514 lab=VBPL}
C {lab_pin.sym} 1920 250 0 1 {name=l515 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1900 400 0 0 {name=MBE W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {local bias off when disabled} 1950 380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 370 0 1 {name=l516 lab=VDDA}
C {lab_pin.sym} 1880 400 0 0 {name=l517 lab=EN}
C {lab_pin.sym} 1920 430 0 1 {name=l518 lab=VBPL}
C {lab_pin.sym} 1920 400 0 1 {name=l519 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1900 550 0 0 {name=MCB W=10 L=10 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {bias line decoupled to its rail} 1950 530 0 0 0.15 0.15 {}
C {lab_pin.sym} 1920 520 0 1 {name=l520 lab=VDDA}
C {lab_pin.sym} 1880 550 0 0 {name=l521 lab=VBPL}
C {lab_pin.sym} 1920 580 0 1 {name=l522 lab=VDDA}
C {lab_pin.sym} 1920 550 0 1 {name=l523 lab=VDDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 700 0 0 {name=CT W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {tail decoupled to vss, about 2 pf} 1950 680 0 0 0.15 0.15 {}
C {lab_pin.sym} 1900 670 0 1 {name=l524 lab=TAIL}
C {lab_pin.sym} 1900 730 0 1 {name=l525 lab=VSS}
