v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enable inverter} 50 -320 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enable inverter} 50 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M6 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long l, low leakage on n} 50 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -80 0 1 {name=l9 lab=N}
C {lab_pin.sym} -20 -50 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 20 -20 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=M30 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long l, low leakage on gate} 50 30 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 20 0 1 {name=l13 lab=GATE}
C {lab_pin.sym} -20 50 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 20 80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=M7 W=2 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {moderate inversion at i_ref} 350 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 -230 0 1 {name=l17 lab=DRAIN}
C {lab_pin.sym} 280 -200 0 0 {name=l18 lab=GATE}
C {lab_pin.sym} 320 -170 0 1 {name=l19 lab=N}
C {lab_pin.sym} 320 -200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 W=30 L=30 MF=27 model=cap_mim_m3_1 spiceprefix=X}
T {c_f3 over 30 c_ref} 350 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 -30 0 1 {name=l21 lab=N}
C {lab_pin.sym} 300 30 0 1 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=R1 W=0.35 L=700 mult=1 model=res_high_po spiceprefix=X}
T {zero near the n pole} 350 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 170 0 1 {name=l23 lab=GATE}
C {lab_pin.sym} 300 230 0 1 {name=l24 lab=CZ}
C {lab_pin.sym} 280 200 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 350 0 0 {name=C3 W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {sets the compensation zero} 350 330 0 0 0.15 0.15 {}
C {lab_pin.sym} 300 320 0 1 {name=l26 lab=CZ}
C {lab_pin.sym} 300 380 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M31 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {shorts r1 during precharge} 650 180 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 170 0 1 {name=l28 lab=GATE}
C {lab_pin.sym} 580 200 0 0 {name=l29 lab=PV}
C {lab_pin.sym} 620 230 0 1 {name=l30 lab=CZ}
C {lab_pin.sym} 620 200 0 1 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 350 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {shorts r1 during precharge; well on the gate, clear of vdd} 650 330 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 320 0 1 {name=l32 lab=CZ}
C {lab_pin.sym} 580 350 0 0 {name=l33 lab=PREB}
C {lab_pin.sym} 620 380 0 1 {name=l34 lab=GATE}
C {lab_pin.sym} 620 350 0 1 {name=l35 lab=GATE}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size, small injection} 650 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -230 0 1 {name=l36 lab=N}
C {lab_pin.sym} 580 -200 0 0 {name=l37 lab=PH1}
C {lab_pin.sym} 620 -170 0 1 {name=l38 lab=CA}
C {lab_pin.sym} 620 -200 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size, small injection} 650 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 -80 0 1 {name=l40 lab=CA}
C {lab_pin.sym} 580 -50 0 0 {name=l41 lab=PH2}
C {lab_pin.sym} 620 -20 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 620 -50 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size, small injection} 850 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -230 0 1 {name=l44 lab=N}
C {lab_pin.sym} 780 -200 0 0 {name=l45 lab=PH2}
C {lab_pin.sym} 820 -170 0 1 {name=l46 lab=CB}
C {lab_pin.sym} 820 -200 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum size, small injection} 850 -70 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -80 0 1 {name=l48 lab=CB}
C {lab_pin.sym} 780 -50 0 0 {name=l49 lab=PH1}
C {lab_pin.sym} 820 -20 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 820 -50 0 1 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {resets the delay node} 1150 -320 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -330 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 1080 -300 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 1120 -270 0 1 {name=l54 lab=X}
C {lab_pin.sym} 1120 -300 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=M10 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starts the ramp} 1150 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -230 0 1 {name=l56 lab=X}
C {lab_pin.sym} 1080 -200 0 0 {name=l57 lab=EN}
C {lab_pin.sym} 1120 -170 0 1 {name=l58 lab=XS}
C {lab_pin.sym} 1120 -200 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M11 W=2 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nmos unit, 1 ua ramp} 1150 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 -130 0 1 {name=l60 lab=XS}
C {lab_pin.sym} 1080 -100 0 0 {name=l61 lab=VBN}
C {lab_pin.sym} 1120 -70 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1120 -100 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 50 0 0 {name=C2 W=48 L=48 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {core one-shot ends just after the v-to-i one-shot} 1150 30 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 20 0 1 {name=l64 lab=X}
C {lab_pin.sym} 1100 80 0 1 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long l, slow input} 1350 -320 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -330 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1280 -300 0 0 {name=l67 lab=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l68 lab=XB}
C {lab_pin.sym} 1320 -300 0 1 {name=l69 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=M13 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long l, slow input} 1350 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -230 0 1 {name=l70 lab=XB}
C {lab_pin.sym} 1280 -200 0 0 {name=l71 lab=X}
C {lab_pin.sym} 1320 -170 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1320 -200 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nor, series pmos} 1550 -320 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -330 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1480 -300 0 0 {name=l75 lab=ENB}
C {lab_pin.sym} 1520 -270 0 1 {name=l76 lab=NR}
C {lab_pin.sym} 1520 -300 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {nor, series pmos} 1550 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -230 0 1 {name=l78 lab=NR}
C {lab_pin.sym} 1480 -200 0 0 {name=l79 lab=XB}
C {lab_pin.sym} 1520 -170 0 1 {name=l80 lab=PRE}
C {lab_pin.sym} 1520 -200 0 1 {name=l81 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nor pull-down} 1550 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -130 0 1 {name=l82 lab=PRE}
C {lab_pin.sym} 1480 -100 0 0 {name=l83 lab=ENB}
C {lab_pin.sym} 1520 -70 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1520 -100 0 1 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nor pull-down} 1550 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l86 lab=PRE}
C {lab_pin.sym} 1480 0 0 0 {name=l87 lab=XB}
C {lab_pin.sym} 1520 30 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M26 W=2 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nmos unit, 1 ua} 2050 -20 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -30 0 1 {name=l98 lab=PS}
C {lab_pin.sym} 1980 0 0 0 {name=l99 lab=VBN}
C {lab_pin.sym} 2020 30 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=M25 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {on only during pre} 2050 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -130 0 1 {name=l102 lab=PD}
C {lab_pin.sym} 1980 -100 0 0 {name=l103 lab=PV}
C {lab_pin.sym} 2020 -70 0 1 {name=l104 lab=PS}
C {lab_pin.sym} 2020 -100 0 1 {name=l105 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -250 0 0 {name=M24 W=2 L=2 nf=1 mult=2 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror unit} 2050 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 -280 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1980 -250 0 0 {name=l107 lab=PD}
C {lab_pin.sym} 2020 -220 0 1 {name=l108 lab=PD}
C {lab_pin.sym} 2020 -250 0 1 {name=l109 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -350 0 0 {name=M27 W=0.42 L=0.5 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {mirror off after pre} 2250 -370 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -380 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 2180 -350 0 0 {name=l111 lab=PV}
C {lab_pin.sym} 2220 -320 0 1 {name=l112 lab=PD}
C {lab_pin.sym} 2220 -350 0 1 {name=l113 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -250 0 0 {name=M23 W=2 L=2 nf=1 mult=16 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8 ua, charges the gate network within the one-shot} 2250 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -280 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 2180 -250 0 0 {name=l115 lab=PD}
C {lab_pin.sym} 2220 -220 0 1 {name=l116 lab=PG}
C {lab_pin.sym} 2220 -250 0 1 {name=l117 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -100 0 0 {name=M22 W=34 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {replica of m7, sized to its level at 8 ua} 2250 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 2220 -130 0 1 {name=l118 lab=PG}
C {lab_pin.sym} 2180 -100 0 0 {name=l119 lab=PG}
C {lab_pin.sym} 2220 -70 0 1 {name=l120 lab=VREF}
C {lab_pin.sym} 2220 -100 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {precharge switch} 2450 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -130 0 1 {name=l122 lab=GATE}
C {lab_pin.sym} 2380 -100 0 0 {name=l123 lab=PV}
C {lab_pin.sym} 2420 -70 0 1 {name=l124 lab=PG}
C {lab_pin.sym} 2420 -100 0 1 {name=l125 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M33 W=8 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {precharges c_f3 from the reference pin and holds it against m7} 2450 80 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 70 0 1 {name=l126 lab=N}
C {lab_pin.sym} 2380 100 0 0 {name=l127 lab=PV}
C {lab_pin.sym} 2420 130 0 1 {name=l128 lab=VREF}
C {lab_pin.sym} 2420 100 0 1 {name=l129 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -250 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge switch; well on the gate, clear of vdd} 2450 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} 2420 -280 0 1 {name=l130 lab=PG}
C {lab_pin.sym} 2380 -250 0 0 {name=l131 lab=PREB}
C {lab_pin.sym} 2420 -220 0 1 {name=l132 lab=GATE}
C {lab_pin.sym} 2420 -250 0 1 {name=l133 lab=GATE}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=VREF}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=PH1}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=PH1B}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=PH2}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=PH2B}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=GATE}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=N}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=DRAIN}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=CA}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=CB}
C {opin.sym} -400 -120 0 0 {name=p15 lab=PRE}
C {opin.sym} -400 -100 0 0 {name=p16 lab=PREB}
C {sky130_fd_pr/res_high_po.sym} 2800 -300 0 0 {name=RP W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
T {quiet high level for preb, which reaches m7 gate through the switch overlaps; about 50k} 2850 -320 0 0 0.15 0.15 {}
C {lab_pin.sym} 2800 -330 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 2800 -270 0 1 {name=l135 lab=VDDP}
C {lab_pin.sym} 2780 -300 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -150 0 0 {name=MCP W=20 L=8 nf=1 mult=4 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {about 5 pf, tau 250 ns} 2850 -170 0 0 0.15 0.15 {}
C {lab_pin.sym} 2820 -180 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 2780 -150 0 0 {name=l138 lab=VDDP}
C {lab_pin.sym} 2820 -120 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2820 -150 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -300 0 0 {name=MV8 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {short one-shot for the v-to-i loop} 3250 -320 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -330 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 3180 -300 0 0 {name=l302 lab=EN}
C {lab_pin.sym} 3220 -270 0 1 {name=l303 lab=XV}
C {lab_pin.sym} 3220 -300 0 1 {name=l304 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -200 0 0 {name=MV10 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 1 {name=l305 lab=XV}
C {lab_pin.sym} 3180 -200 0 0 {name=l306 lab=EN}
C {lab_pin.sym} 3220 -170 0 1 {name=l307 lab=XVS}
C {lab_pin.sym} 3220 -200 0 1 {name=l308 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -100 0 0 {name=MV11 W=2 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {1 ua} 3250 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 3220 -130 0 1 {name=l309 lab=XVS}
C {lab_pin.sym} 3180 -100 0 0 {name=l310 lab=VBN}
C {lab_pin.sym} 3220 -70 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 3220 -100 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 50 0 0 {name=CV W=44 L=44 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {about 3.5 us with 1 ua; the amplifier settles inside it} 3250 30 0 0 0.15 0.15 {}
C {lab_pin.sym} 3200 20 0 1 {name=l313 lab=XV}
C {lab_pin.sym} 3200 80 0 1 {name=l314 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -300 0 0 {name=MV12 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -330 0 1 {name=l315 lab=VDD}
C {lab_pin.sym} 3380 -300 0 0 {name=l316 lab=XV}
C {lab_pin.sym} 3420 -270 0 1 {name=l317 lab=XVB}
C {lab_pin.sym} 3420 -300 0 1 {name=l318 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -200 0 0 {name=MV13 W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 1 {name=l319 lab=XVB}
C {lab_pin.sym} 3380 -200 0 0 {name=l320 lab=XV}
C {lab_pin.sym} 3420 -170 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 3420 -200 0 1 {name=l322 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=MV14 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 3580 -300 0 0 {name=l324 lab=ENB}
C {lab_pin.sym} 3620 -270 0 1 {name=l325 lab=NRV}
C {lab_pin.sym} 3620 -300 0 1 {name=l326 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MV15 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=l327 lab=NRV}
C {lab_pin.sym} 3580 -200 0 0 {name=l328 lab=XVB}
C {lab_pin.sym} 3620 -170 0 1 {name=l329 lab=PV}
C {lab_pin.sym} 3620 -200 0 1 {name=l330 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -100 0 0 {name=MV16 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -130 0 1 {name=l331 lab=PV}
C {lab_pin.sym} 3580 -100 0 0 {name=l332 lab=ENB}
C {lab_pin.sym} 3620 -70 0 1 {name=l333 lab=VSS}
C {lab_pin.sym} 3620 -100 0 1 {name=l334 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MV17 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l335 lab=PV}
C {lab_pin.sym} 3580 0 0 0 {name=l336 lab=XVB}
C {lab_pin.sym} 3620 30 0 1 {name=l337 lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=l338 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -300 0 0 {name=MV18 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {complement from the quiet rail; the preb output carries the short one-shot} 3850 -320 0 0 0.15 0.15 {}
C {lab_pin.sym} 3820 -330 0 1 {name=l339 lab=VDDP}
C {lab_pin.sym} 3780 -300 0 0 {name=l340 lab=PV}
C {lab_pin.sym} 3820 -270 0 1 {name=l341 lab=PREB}
C {lab_pin.sym} 3820 -300 0 1 {name=l342 lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -200 0 0 {name=MV19 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -230 0 1 {name=l343 lab=PREB}
C {lab_pin.sym} 3780 -200 0 0 {name=l344 lab=PV}
C {lab_pin.sym} 3820 -170 0 1 {name=l345 lab=VSS}
C {lab_pin.sym} 3820 -200 0 1 {name=l346 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M34 W=2 L=2 nf=1 mult=8 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l401 lab=NS}
C {lab_pin.sym} 2380 400 0 0 {name=l402 lab=VBN}
C {lab_pin.sym} 2420 430 0 1 {name=l403 lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l404 lab=VSS}
T {returns the gate replica's current, which m22 passes into the reference pin} 2450 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l405 lab=VREF}
C {lab_pin.sym} 2380 250 0 0 {name=l406 lab=PV}
C {lab_pin.sym} 2420 280 0 1 {name=l407 lab=NS}
C {lab_pin.sym} 2420 250 0 1 {name=l408 lab=VSS}
