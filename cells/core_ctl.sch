v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p4 lab=PRE}
C {ipin.sym} -400 160 0 0 {name=p5 lab=PREB}
C {ipin.sym} -400 200 0 0 {name=p6 lab=VBN}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VG}
C {iopin.sym} -400 280 0 0 {name=p8 lab=SB}
C {iopin.sym} -400 320 0 0 {name=p9 lab=IREF}
C {iopin.sym} -400 360 0 0 {name=p10 lab=PG}
C {iopin.sym} -400 400 0 0 {name=p11 lab=PD}
C {opin.sym} -400 440 0 0 {name=p12 lab=VQW}
C {opin.sym} -400 480 0 0 {name=p13 lab=VQD}
C {opin.sym} -400 520 0 0 {name=p14 lab=ENBL}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MPRE W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l16 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 670 0 1 {name=l17 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 640 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {filter bypass during precharge; nmos, because the line sits below a pmos threshold} 60 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MOFF W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 830 0 1 {name=l21 sig_type=std_logic lab=PG}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 800 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {mirror off while disabled} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MPDS W=8 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l28 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 1150 0 1 {name=l29 sig_type=std_logic lab=PD}
C {lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 1120 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {precharge switch, nmos for the low line} 60 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MPDN W=58 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 1 {name=l32 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 1310 0 1 {name=l33 sig_type=std_logic lab=PDN}
C {lab_pin.sym} -20 1280 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 1280 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {precharge current; with the 8 ua follower bias about 40 ua into the diode} 60 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MPDE W=10 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l36 sig_type=std_logic lab=PDN}
C {lab_pin.sym} 20 1470 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1440 0 0 {name=l38 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 20 1440 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {precharge current gate} 60 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=MT1 W=2 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 190 0 1 {name=l98 sig_type=std_logic lab=T1}
C {lab_pin.sym} 980 160 0 0 {name=l99 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1020 160 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {ptat mirror, long l for matching} 1060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MT2 W=2 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 350 0 1 {name=l102 sig_type=std_logic lab=T2}
C {lab_pin.sym} 980 320 0 0 {name=l103 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1020 320 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {ptat mirror} 1060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=MT3 W=2 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 450 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 510 0 1 {name=l106 sig_type=std_logic lab=SB}
C {lab_pin.sym} 980 480 0 0 {name=l107 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1020 480 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {i_sw / e into m3b} 1060 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 640 0 0 {name=MT4 W=16 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 610 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 670 0 1 {name=l110 sig_type=std_logic lab=K}
C {lab_pin.sym} 980 640 0 0 {name=l111 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1020 640 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {eight-fold copy for the start-up sense} 1060 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN1 W=2 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l113 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1020 830 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l115 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1020 800 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {ptat unit} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=MN2 W=2 L=2 nf=1 mult=8 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l117 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1020 990 0 1 {name=l118 sig_type=std_logic lab=RX}
C {lab_pin.sym} 980 960 0 0 {name=l119 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1020 960 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {eight ptat units, ln 8} 1060 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1120 0 0 {name=RX1 W=0.69 L=254 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1090 0 1 {name=l121 sig_type=std_logic lab=RX}
C {lab_pin.sym} 1000 1150 0 1 {name=l122 sig_type=std_logic lab=RXA}
C {lab_pin.sym} 980 1120 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {ptat resistor, series poly part of a load copy} 1060 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1280 0 0 {name=RX2 W=0.69 L=452 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1250 0 1 {name=l124 sig_type=std_logic lab=RXA}
C {lab_pin.sym} 1000 1310 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1280 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {ptat resistor, poly across mrx} 1060 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1440 0 0 {name=MRX W=1.75 L=6.6 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 1 {name=l127 sig_type=std_logic lab=RXA}
C {lab_pin.sym} 1020 1470 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1440 0 0 {name=l129 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1020 1440 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {ptat resistor, triode part on v_g} 1060 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=MKN W=0.42 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 1 {name=l131 sig_type=std_logic lab=K}
C {lab_pin.sym} 1020 1630 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1600 0 0 {name=l133 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 1600 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {sense pull-down, about 50 nA} 1060 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1760 0 0 {name=MKI W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1730 0 1 {name=l135 sig_type=std_logic lab=KB}
C {lab_pin.sym} 1020 1790 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1760 0 0 {name=l137 sig_type=std_logic lab=K}
C {lab_pin.sym} 1020 1760 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {sense inverter} 1060 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MKP W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l140 sig_type=std_logic lab=KB}
C {lab_pin.sym} 1480 0 0 0 {name=l141 sig_type=std_logic lab=K}
C {lab_pin.sym} 1520 0 0 1 {name=l142 sig_type=std_logic lab=VDD}
T {sense inverter} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MSN1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 130 0 1 {name=l143 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1520 190 0 1 {name=l144 sig_type=std_logic lab=SUN}
C {lab_pin.sym} 1480 160 0 0 {name=l145 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1520 160 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {start-up nand} 1560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=MSN2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l147 sig_type=std_logic lab=SUN}
C {lab_pin.sym} 1520 350 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 320 0 0 {name=l149 sig_type=std_logic lab=KB}
C {lab_pin.sym} 1520 320 0 1 {name=l150 sig_type=std_logic lab=VSS}
T {start-up nand} 1560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 480 0 0 {name=MSP1 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 450 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 510 0 1 {name=l152 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1480 480 0 0 {name=l153 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1520 480 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {start-up nand} 1560 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 640 0 0 {name=MSP2 W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 610 0 1 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 670 0 1 {name=l156 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1480 640 0 0 {name=l157 sig_type=std_logic lab=KB}
C {lab_pin.sym} 1520 640 0 1 {name=l158 sig_type=std_logic lab=VDD}
T {start-up nand} 1560 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MSG W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 830 0 1 {name=l160 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1480 800 0 0 {name=l161 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1520 800 0 1 {name=l162 sig_type=std_logic lab=VDD}
T {takes v_g to the rail while the ptat cell is dead} 1560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 960 0 0 {name=MGP W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 990 0 1 {name=l164 sig_type=std_logic lab=GP}
C {lab_pin.sym} 1480 960 0 0 {name=l165 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 1520 960 0 1 {name=l166 sig_type=std_logic lab=VDD}
T {precharge current into v_g} 1560 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1120 0 0 {name=MST W=0.42 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1090 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1150 0 1 {name=l168 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1480 1120 0 0 {name=l169 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1520 1120 0 1 {name=l170 sig_type=std_logic lab=VDD}
T {starts the ptat cell} 1560 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1120 0 0 {name=RGP W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1090 0 1 {name=l171 sig_type=std_logic lab=GP}
C {lab_pin.sym} 2000 1150 0 1 {name=l172 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1980 1120 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {about 45 uA at 1.8 v, fills the amplifier's 24 pF within the one-shot} 2060 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1280 0 0 {name=MGD W=8 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1250 0 1 {name=l174 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1980 1280 0 0 {name=l175 sig_type=std_logic lab=VG}
C {lab_pin.sym} 2020 1310 0 1 {name=l176 sig_type=std_logic lab=GD}
C {lab_pin.sym} 2020 1280 0 1 {name=l177 sig_type=std_logic lab=VSS}
T {precharge level, a diode near the v_g that the loads need} 2060 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1440 0 0 {name=MGE W=4 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1410 0 1 {name=l178 sig_type=std_logic lab=GD}
C {lab_pin.sym} 1980 1440 0 0 {name=l179 sig_type=std_logic lab=PVH}
C {lab_pin.sym} 2020 1470 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1440 0 1 {name=l181 sig_type=std_logic lab=VSS}
T {diode on during the v-to-i one-shot only} 2060 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1280 0 0 {name=MPVP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1250 0 1 {name=l401 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 1280 0 0 {name=l402 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2420 1310 0 1 {name=l403 sig_type=std_logic lab=PVH}
C {lab_pin.sym} 2420 1280 0 1 {name=l404 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1440 0 0 {name=MPVN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1410 0 1 {name=l405 sig_type=std_logic lab=PVH}
C {lab_pin.sym} 2380 1440 0 0 {name=l406 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 2420 1470 0 1 {name=l407 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1440 0 1 {name=l408 sig_type=std_logic lab=VSS}
T {v-to-i one-shot, high} 2460 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 0 0 0 {name=RED W=0.69 L=105 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -30 0 1 {name=l409 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3000 30 0 1 {name=l410 sig_type=std_logic lab=ED}
C {lab_pin.sym} 2980 0 0 0 {name=l411 sig_type=std_logic lab=VSS}
T {enable delay, about 50 kOhm} 3060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=CED W=4 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 130 0 1 {name=l412 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 190 0 1 {name=l413 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 160 0 0 {name=l414 sig_type=std_logic lab=ED}
C {lab_pin.sym} 3020 160 0 1 {name=l415 sig_type=std_logic lab=VSS}
T {about 0.15 pF; with red the y side is released about 8 ns after the x side} 3060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 320 0 0 {name=MEDP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 290 0 1 {name=l416 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 350 0 1 {name=l417 sig_type=std_logic lab=ENBL}
C {lab_pin.sym} 2980 320 0 0 {name=l418 sig_type=std_logic lab=ED}
C {lab_pin.sym} 3020 320 0 1 {name=l419 sig_type=std_logic lab=VDD}
T {late enable, low once enabled} 3060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 480 0 0 {name=MEDN W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 450 0 1 {name=l420 sig_type=std_logic lab=ENBL}
C {lab_pin.sym} 3020 510 0 1 {name=l421 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 480 0 0 {name=l422 sig_type=std_logic lab=ED}
C {lab_pin.sym} 3020 480 0 1 {name=l423 sig_type=std_logic lab=VSS}
T {late enable, low once enabled} 3060 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 640 0 0 {name=RQW W=0.69 L=800 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 610 0 1 {name=l424 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3000 670 0 1 {name=l425 sig_type=std_logic lab=VQW}
C {lab_pin.sym} 2980 640 0 0 {name=l426 sig_type=std_logic lab=VSS}
T {well rail filter, about 380 kOhm; the wells draw no dc current} 3060 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=CQW W=40 L=8 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l427 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 830 0 1 {name=l428 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 800 0 0 {name=l429 sig_type=std_logic lab=VQW}
C {lab_pin.sym} 3020 800 0 1 {name=l430 sig_type=std_logic lab=VSS}
T {about 2.7 pF to vss, 1 us with rqw} 3060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 960 0 0 {name=MQW W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 930 0 1 {name=l431 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 990 0 1 {name=l432 sig_type=std_logic lab=VQW}
C {lab_pin.sym} 2980 960 0 0 {name=l433 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 3020 960 0 1 {name=l434 sig_type=std_logic lab=VDD}
T {well rail charged during the enable precharge} 3060 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 1120 0 0 {name=RQD W=0.69 L=315 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1090 0 1 {name=l435 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3000 1150 0 1 {name=l436 sig_type=std_logic lab=VQD}
C {lab_pin.sym} 2980 1120 0 0 {name=l437 sig_type=std_logic lab=VSS}
T {driver rail filter, about 150 kOhm; the drivers are static} 3060 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1280 0 0 {name=CQD W=40 L=8 nf=1 mult=3 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1250 0 1 {name=l438 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1310 0 1 {name=l439 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 1280 0 0 {name=l440 sig_type=std_logic lab=VQD}
C {lab_pin.sym} 3020 1280 0 1 {name=l441 sig_type=std_logic lab=VSS}
T {about 8 pF, holds the switch gates through a code step} 3060 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1440 0 0 {name=MQD W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1410 0 1 {name=l442 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 1470 0 1 {name=l443 sig_type=std_logic lab=VQD}
C {lab_pin.sym} 2980 1440 0 0 {name=l444 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 3020 1440 0 1 {name=l445 sig_type=std_logic lab=VDD}
T {driver rail charged during the enable precharge} 3060 1430 0 0 0.2 0.2 {}
