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
C {ipin.sym} -400 240 0 0 {name=p7 lab=VSW}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VG}
C {opin.sym} -400 320 0 0 {name=p9 lab=SB}
C {opin.sym} -400 360 0 0 {name=p10 lab=SC}
C {iopin.sym} -400 400 0 0 {name=p11 lab=CA}
C {iopin.sym} -400 440 0 0 {name=p12 lab=CB}
C {iopin.sym} -400 480 0 0 {name=p13 lab=IREF}
C {ipin.sym} -400 520 0 0 {name=p14 lab=D0}
C {ipin.sym} -400 560 0 0 {name=p15 lab=D1}
C {ipin.sym} -400 600 0 0 {name=p16 lab=D2}
C {ipin.sym} -400 640 0 0 {name=p17 lab=D3}
C {ipin.sym} -400 680 0 0 {name=p18 lab=D4}
C {ipin.sym} -400 720 0 0 {name=p19 lab=D5}
C {ipin.sym} -400 760 0 0 {name=p20 lab=D6}
C {ipin.sym} -400 800 0 0 {name=p21 lab=DB0}
C {ipin.sym} -400 840 0 0 {name=p22 lab=DB1}
C {ipin.sym} -400 880 0 0 {name=p23 lab=DB2}
C {ipin.sym} -400 920 0 0 {name=p24 lab=DB3}
C {ipin.sym} -400 960 0 0 {name=p25 lab=DB4}
C {ipin.sym} -400 1000 0 0 {name=p26 lab=DB5}
C {ipin.sym} -400 1040 0 0 {name=p27 lab=DB6}
C {opin.sym} -400 1080 0 0 {name=p28 lab=X}
C {opin.sym} -400 1120 0 0 {name=p29 lab=Y}
C {opin.sym} -400 1160 0 0 {name=p30 lab=A}
C {opin.sym} -400 1200 0 0 {name=p31 lab=B}
C {iopin.sym} -400 1240 0 0 {name=p32 lab=PG}
C {iopin.sym} -400 1280 0 0 {name=p33 lab=PD}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MEI W=0.42 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {enable inverter} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MEP W=0.84 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 190 0 1 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 160 0 0 {name=l7 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {enable inverter} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M8 W=24 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 350 0 1 {name=l10 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 320 0 0 {name=l11 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {four mirror units, moderate inversion at i_ref} 60 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=RF W=0.69 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 1 {name=l13 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 510 0 1 {name=l14 sig_type=std_logic lab=PG}
C {lab_pin.sym} -20 480 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {116k gate filter, tau about 1 us with the line} 60 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MPD W=96 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 990 0 1 {name=l25 sig_type=std_logic lab=PD}
C {lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 960 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {precharge diode, sixteen units at four times the unit current} 60 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MSX W=240 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1630 0 1 {name=l41 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 1600 0 0 {name=l42 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 1600 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {forty units, i = 10 i_ref} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=MSY W=240 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1790 0 1 {name=l45 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 1760 0 0 {name=l46 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 1760 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {forty units, i = 10 i_ref} 60 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MSD W=480 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 30 0 1 {name=l49 sig_type=std_logic lab=SD}
C {lab_pin.sym} 480 0 0 0 {name=l50 sig_type=std_logic lab=PG}
C {lab_pin.sym} 520 0 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {eighty units, 2i for the replica} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 160 0 0 {name=MSC W=480 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 190 0 1 {name=l53 sig_type=std_logic lab=SC}
C {lab_pin.sym} 480 160 0 0 {name=l54 sig_type=std_logic lab=PG}
C {lab_pin.sym} 520 160 0 1 {name=l55 sig_type=std_logic lab=VDD}
T {eighty units, 2i for the shifted copy} 560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 320 0 0 {name=M1 W=52 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l56 sig_type=std_logic lab=X}
C {lab_pin.sym} 520 350 0 1 {name=l57 sig_type=std_logic lab=A}
C {lab_pin.sym} 480 320 0 0 {name=l58 sig_type=std_logic lab=B}
C {lab_pin.sym} 520 320 0 1 {name=l59 sig_type=std_logic lab=X}
T {0.2 uA per square at 2i; own well on x} 560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 480 0 0 {name=M2 W=52 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l60 sig_type=std_logic lab=Y}
C {lab_pin.sym} 520 510 0 1 {name=l61 sig_type=std_logic lab=B}
C {lab_pin.sym} 480 480 0 0 {name=l62 sig_type=std_logic lab=A}
C {lab_pin.sym} 520 480 0 1 {name=l63 sig_type=std_logic lab=Y}
T {0.2 uA per square at 2i; own well on y} 560 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 640 0 0 {name=RA W=0.69 L=23 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 610 0 1 {name=l64 sig_type=std_logic lab=A}
C {lab_pin.sym} 500 670 0 1 {name=l65 sig_type=std_logic lab=AM}
C {lab_pin.sym} 480 640 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {12k fixed part of the load keeps it out of saturation} 560 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=M4 W=2.5 L=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l67 sig_type=std_logic lab=AM}
C {lab_pin.sym} 520 830 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 800 0 0 {name=l69 sig_type=std_logic lab=VG}
C {lab_pin.sym} 520 800 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {triode part of the load, trimmed by v_g} 560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 960 0 0 {name=RB W=0.69 L=23 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 930 0 1 {name=l71 sig_type=std_logic lab=B}
C {lab_pin.sym} 500 990 0 1 {name=l72 sig_type=std_logic lab=BM}
C {lab_pin.sym} 480 960 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {12k fixed part of the load keeps it out of saturation} 560 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1120 0 0 {name=M5 W=2.5 L=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1090 0 1 {name=l74 sig_type=std_logic lab=BM}
C {lab_pin.sym} 520 1150 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1120 0 0 {name=l76 sig_type=std_logic lab=VG}
C {lab_pin.sym} 520 1120 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {triode part of the load, trimmed by v_g} 560 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1280 0 0 {name=M3D W=52 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1250 0 1 {name=l78 sig_type=std_logic lab=SD}
C {lab_pin.sym} 520 1310 0 1 {name=l79 sig_type=std_logic lab=AR}
C {lab_pin.sym} 480 1280 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 1280 0 1 {name=l81 sig_type=std_logic lab=SD}
T {as m1, copies the on device} 560 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 1440 0 0 {name=RR W=0.69 L=23 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1410 0 1 {name=l82 sig_type=std_logic lab=AR}
C {lab_pin.sym} 500 1470 0 1 {name=l83 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 480 1440 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {replica load, as ra} 560 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1600 0 0 {name=M6 W=2.5 L=3 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l85 sig_type=std_logic lab=ARM}
C {lab_pin.sym} 520 1630 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1600 0 0 {name=l87 sig_type=std_logic lab=VG}
C {lab_pin.sym} 520 1600 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {replica load, as m4} 560 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1760 0 0 {name=M3C W=52 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1730 0 1 {name=l89 sig_type=std_logic lab=SC}
C {lab_pin.sym} 520 1790 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 1760 0 0 {name=l91 sig_type=std_logic lab=VSW}
C {lab_pin.sym} 520 1760 0 1 {name=l92 sig_type=std_logic lab=SC}
T {as m1, on node shifted by v_sw; drain to vss so that sc never follows v_g} 560 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M3B W=52 L=0.35 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l93 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1020 30 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l95 sig_type=std_logic lab=AR}
C {lab_pin.sym} 1020 0 0 1 {name=l96 sig_type=std_logic lab=SB}
T {as m2, copies the switching node} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1280 0 0 {name=MCX W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1250 0 1 {name=l171 sig_type=std_logic lab=X}
C {lab_pin.sym} 1520 1310 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1280 0 0 {name=l173 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 1280 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {discharges x while disabled} 1560 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1440 0 0 {name=MCY W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1410 0 1 {name=l175 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1520 1470 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1440 0 0 {name=l177 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1520 1440 0 1 {name=l178 sig_type=std_logic lab=VSS}
T {discharges y while disabled} 1560 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1600 0 0 {name=MCB W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1630 0 1 {name=l180 sig_type=std_logic lab=B}
C {lab_pin.sym} 1480 1600 0 0 {name=l181 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1520 1600 0 1 {name=l182 sig_type=std_logic lab=VDD}
T {holds b high while disabled} 1560 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1760 0 0 {name=CA W=10 L=10 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 1730 0 1 {name=l183 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1500 1790 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {c_ref half, four units} 1560 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CB W=10 L=10 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l185 sig_type=std_logic lab=CB}
C {lab_pin.sym} 2000 30 0 1 {name=l186 sig_type=std_logic lab=VSS}
T {c_ref half, four units} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 160 0 0 {name=CU0 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 130 0 1 {name=l187 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2000 190 0 1 {name=l188 sig_type=std_logic lab=B0}
T {bit 0, one unit} 2060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 320 0 0 {name=CU1 W=10 L=10 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 290 0 1 {name=l189 sig_type=std_logic lab=T1A}
C {lab_pin.sym} 2000 350 0 1 {name=l190 sig_type=std_logic lab=B1}
T {bit 1, two units} 2060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 480 0 0 {name=CU2 W=10 L=10 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 450 0 1 {name=l191 sig_type=std_logic lab=T2A}
C {lab_pin.sym} 2000 510 0 1 {name=l192 sig_type=std_logic lab=B2}
T {bit 2, four units} 2060 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 640 0 0 {name=CU3 W=10 L=10 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 610 0 1 {name=l193 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2000 670 0 1 {name=l194 sig_type=std_logic lab=B3}
T {bit 3, eight units} 2060 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=CU4 W=10 L=10 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 1 {name=l195 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2000 830 0 1 {name=l196 sig_type=std_logic lab=B4}
T {bit 4, sixteen units} 2060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 960 0 0 {name=CU5 W=10 L=10 MF=32 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 930 0 1 {name=l197 sig_type=std_logic lab=T5}
C {lab_pin.sym} 2000 990 0 1 {name=l198 sig_type=std_logic lab=B5}
T {bit 5, 32 units} 2060 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1120 0 0 {name=CU6 W=10 L=10 MF=64 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 1090 0 1 {name=l199 sig_type=std_logic lab=T6}
C {lab_pin.sym} 2000 1150 0 1 {name=l200 sig_type=std_logic lab=B6}
T {bit 6, 64 units} 2060 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=MSNT0 W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 770 0 1 {name=l219 sig_type=std_logic lab=X}
C {lab_pin.sym} 2520 830 0 1 {name=l220 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2480 800 0 0 {name=l221 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2520 800 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {switch, 1 units of 0.6 um} 2560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 960 0 0 {name=MSPT0 W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 930 0 1 {name=l223 sig_type=std_logic lab=T0}
C {lab_pin.sym} 2520 990 0 1 {name=l224 sig_type=std_logic lab=X}
C {lab_pin.sym} 2480 960 0 0 {name=l225 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 2520 960 0 1 {name=l226 sig_type=std_logic lab=VDD}
T {switch, 1 units of 0.6 um} 2560 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1120 0 0 {name=MSNB0 W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1090 0 1 {name=l227 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2520 1150 0 1 {name=l228 sig_type=std_logic lab=B0}
C {lab_pin.sym} 2480 1120 0 0 {name=l229 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2520 1120 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {switch, 1 units of 0.6 um} 2560 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1280 0 0 {name=MSPB0 W=0.6 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1250 0 1 {name=l231 sig_type=std_logic lab=B0}
C {lab_pin.sym} 2520 1310 0 1 {name=l232 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2480 1280 0 0 {name=l233 sig_type=std_logic lab=DB0}
C {lab_pin.sym} 2520 1280 0 1 {name=l234 sig_type=std_logic lab=VDD}
T {switch, 1 units of 0.6 um} 2560 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1440 0 0 {name=MSNT1 W=0.6 L=0.15 nf=1 mult=2 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1410 0 1 {name=l235 sig_type=std_logic lab=X}
C {lab_pin.sym} 2520 1470 0 1 {name=l236 sig_type=std_logic lab=T1A}
C {lab_pin.sym} 2480 1440 0 0 {name=l237 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2520 1440 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {switch, 2 units of 0.6 um} 2560 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1600 0 0 {name=MSPT1 W=0.6 L=0.15 nf=1 mult=2 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1570 0 1 {name=l239 sig_type=std_logic lab=T1A}
C {lab_pin.sym} 2520 1630 0 1 {name=l240 sig_type=std_logic lab=X}
C {lab_pin.sym} 2480 1600 0 0 {name=l241 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 2520 1600 0 1 {name=l242 sig_type=std_logic lab=VDD}
T {switch, 2 units of 0.6 um} 2560 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1760 0 0 {name=MSNB1 W=0.6 L=0.15 nf=1 mult=2 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1730 0 1 {name=l243 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2520 1790 0 1 {name=l244 sig_type=std_logic lab=B1}
C {lab_pin.sym} 2480 1760 0 0 {name=l245 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2520 1760 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {switch, 2 units of 0.6 um} 2560 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MSPB1 W=0.6 L=0.15 nf=1 mult=2 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l247 sig_type=std_logic lab=B1}
C {lab_pin.sym} 3020 30 0 1 {name=l248 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2980 0 0 0 {name=l249 sig_type=std_logic lab=DB1}
C {lab_pin.sym} 3020 0 0 1 {name=l250 sig_type=std_logic lab=VDD}
T {switch, 2 units of 0.6 um} 3060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=MSNT2 W=0.6 L=0.15 nf=1 mult=4 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 130 0 1 {name=l251 sig_type=std_logic lab=X}
C {lab_pin.sym} 3020 190 0 1 {name=l252 sig_type=std_logic lab=T2A}
C {lab_pin.sym} 2980 160 0 0 {name=l253 sig_type=std_logic lab=D2}
C {lab_pin.sym} 3020 160 0 1 {name=l254 sig_type=std_logic lab=VSS}
T {switch, 4 units of 0.6 um} 3060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 320 0 0 {name=MSPT2 W=0.6 L=0.15 nf=1 mult=4 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 290 0 1 {name=l255 sig_type=std_logic lab=T2A}
C {lab_pin.sym} 3020 350 0 1 {name=l256 sig_type=std_logic lab=X}
C {lab_pin.sym} 2980 320 0 0 {name=l257 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 3020 320 0 1 {name=l258 sig_type=std_logic lab=VDD}
T {switch, 4 units of 0.6 um} 3060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 480 0 0 {name=MSNB2 W=0.6 L=0.15 nf=1 mult=4 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 450 0 1 {name=l259 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3020 510 0 1 {name=l260 sig_type=std_logic lab=B2}
C {lab_pin.sym} 2980 480 0 0 {name=l261 sig_type=std_logic lab=D2}
C {lab_pin.sym} 3020 480 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {switch, 4 units of 0.6 um} 3060 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 640 0 0 {name=MSPB2 W=0.6 L=0.15 nf=1 mult=4 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 610 0 1 {name=l263 sig_type=std_logic lab=B2}
C {lab_pin.sym} 3020 670 0 1 {name=l264 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2980 640 0 0 {name=l265 sig_type=std_logic lab=DB2}
C {lab_pin.sym} 3020 640 0 1 {name=l266 sig_type=std_logic lab=VDD}
T {switch, 4 units of 0.6 um} 3060 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MSNT3 W=0.6 L=0.15 nf=1 mult=8 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l267 sig_type=std_logic lab=X}
C {lab_pin.sym} 3020 830 0 1 {name=l268 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2980 800 0 0 {name=l269 sig_type=std_logic lab=D3}
C {lab_pin.sym} 3020 800 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {switch, 8 units of 0.6 um} 3060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 960 0 0 {name=MSPT3 W=0.6 L=0.15 nf=1 mult=8 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 930 0 1 {name=l271 sig_type=std_logic lab=T3}
C {lab_pin.sym} 3020 990 0 1 {name=l272 sig_type=std_logic lab=X}
C {lab_pin.sym} 2980 960 0 0 {name=l273 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 3020 960 0 1 {name=l274 sig_type=std_logic lab=VDD}
T {switch, 8 units of 0.6 um} 3060 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1120 0 0 {name=MSNB3 W=0.6 L=0.15 nf=1 mult=8 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1090 0 1 {name=l275 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3020 1150 0 1 {name=l276 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2980 1120 0 0 {name=l277 sig_type=std_logic lab=D3}
C {lab_pin.sym} 3020 1120 0 1 {name=l278 sig_type=std_logic lab=VSS}
T {switch, 8 units of 0.6 um} 3060 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1280 0 0 {name=MSPB3 W=0.6 L=0.15 nf=1 mult=8 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1250 0 1 {name=l279 sig_type=std_logic lab=B3}
C {lab_pin.sym} 3020 1310 0 1 {name=l280 sig_type=std_logic lab=Y}
C {lab_pin.sym} 2980 1280 0 0 {name=l281 sig_type=std_logic lab=DB3}
C {lab_pin.sym} 3020 1280 0 1 {name=l282 sig_type=std_logic lab=VDD}
T {switch, 8 units of 0.6 um} 3060 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1440 0 0 {name=MSNT4 W=0.6 L=0.15 nf=1 mult=16 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1410 0 1 {name=l283 sig_type=std_logic lab=X}
C {lab_pin.sym} 3020 1470 0 1 {name=l284 sig_type=std_logic lab=T4}
C {lab_pin.sym} 2980 1440 0 0 {name=l285 sig_type=std_logic lab=D4}
C {lab_pin.sym} 3020 1440 0 1 {name=l286 sig_type=std_logic lab=VSS}
T {switch, 16 units of 0.6 um} 3060 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1600 0 0 {name=MSPT4 W=0.6 L=0.15 nf=1 mult=16 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 1 {name=l287 sig_type=std_logic lab=T4}
C {lab_pin.sym} 3020 1630 0 1 {name=l288 sig_type=std_logic lab=X}
C {lab_pin.sym} 2980 1600 0 0 {name=l289 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 3020 1600 0 1 {name=l290 sig_type=std_logic lab=VDD}
T {switch, 16 units of 0.6 um} 3060 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1760 0 0 {name=MSNB4 W=0.6 L=0.15 nf=1 mult=16 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1730 0 1 {name=l291 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3020 1790 0 1 {name=l292 sig_type=std_logic lab=B4}
C {lab_pin.sym} 2980 1760 0 0 {name=l293 sig_type=std_logic lab=D4}
C {lab_pin.sym} 3020 1760 0 1 {name=l294 sig_type=std_logic lab=VSS}
T {switch, 16 units of 0.6 um} 3060 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MSPB4 W=0.6 L=0.15 nf=1 mult=16 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l295 sig_type=std_logic lab=B4}
C {lab_pin.sym} 3520 30 0 1 {name=l296 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3480 0 0 0 {name=l297 sig_type=std_logic lab=DB4}
C {lab_pin.sym} 3520 0 0 1 {name=l298 sig_type=std_logic lab=VDD}
T {switch, 16 units of 0.6 um} 3560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 160 0 0 {name=MSNT5 W=0.6 L=0.15 nf=1 mult=32 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 130 0 1 {name=l299 sig_type=std_logic lab=X}
C {lab_pin.sym} 3520 190 0 1 {name=l300 sig_type=std_logic lab=T5}
C {lab_pin.sym} 3480 160 0 0 {name=l301 sig_type=std_logic lab=D5}
C {lab_pin.sym} 3520 160 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {switch, 32 units of 0.6 um} 3560 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 320 0 0 {name=MSPT5 W=0.6 L=0.15 nf=1 mult=32 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 290 0 1 {name=l303 sig_type=std_logic lab=T5}
C {lab_pin.sym} 3520 350 0 1 {name=l304 sig_type=std_logic lab=X}
C {lab_pin.sym} 3480 320 0 0 {name=l305 sig_type=std_logic lab=DB5}
C {lab_pin.sym} 3520 320 0 1 {name=l306 sig_type=std_logic lab=VDD}
T {switch, 32 units of 0.6 um} 3560 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 480 0 0 {name=MSNB5 W=0.6 L=0.15 nf=1 mult=32 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 450 0 1 {name=l307 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3520 510 0 1 {name=l308 sig_type=std_logic lab=B5}
C {lab_pin.sym} 3480 480 0 0 {name=l309 sig_type=std_logic lab=D5}
C {lab_pin.sym} 3520 480 0 1 {name=l310 sig_type=std_logic lab=VSS}
T {switch, 32 units of 0.6 um} 3560 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 640 0 0 {name=MSPB5 W=0.6 L=0.15 nf=1 mult=32 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 610 0 1 {name=l311 sig_type=std_logic lab=B5}
C {lab_pin.sym} 3520 670 0 1 {name=l312 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3480 640 0 0 {name=l313 sig_type=std_logic lab=DB5}
C {lab_pin.sym} 3520 640 0 1 {name=l314 sig_type=std_logic lab=VDD}
T {switch, 32 units of 0.6 um} 3560 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 800 0 0 {name=MSNT6 W=0.6 L=0.15 nf=1 mult=64 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 770 0 1 {name=l315 sig_type=std_logic lab=X}
C {lab_pin.sym} 3520 830 0 1 {name=l316 sig_type=std_logic lab=T6}
C {lab_pin.sym} 3480 800 0 0 {name=l317 sig_type=std_logic lab=D6}
C {lab_pin.sym} 3520 800 0 1 {name=l318 sig_type=std_logic lab=VSS}
T {switch, 64 units of 0.6 um} 3560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 960 0 0 {name=MSPT6 W=0.6 L=0.15 nf=1 mult=64 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 930 0 1 {name=l319 sig_type=std_logic lab=T6}
C {lab_pin.sym} 3520 990 0 1 {name=l320 sig_type=std_logic lab=X}
C {lab_pin.sym} 3480 960 0 0 {name=l321 sig_type=std_logic lab=DB6}
C {lab_pin.sym} 3520 960 0 1 {name=l322 sig_type=std_logic lab=VDD}
T {switch, 64 units of 0.6 um} 3560 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1120 0 0 {name=MSNB6 W=0.6 L=0.15 nf=1 mult=64 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1090 0 1 {name=l323 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3520 1150 0 1 {name=l324 sig_type=std_logic lab=B6}
C {lab_pin.sym} 3480 1120 0 0 {name=l325 sig_type=std_logic lab=D6}
C {lab_pin.sym} 3520 1120 0 1 {name=l326 sig_type=std_logic lab=VSS}
T {switch, 64 units of 0.6 um} 3560 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1280 0 0 {name=MSPB6 W=0.6 L=0.15 nf=1 mult=64 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1250 0 1 {name=l327 sig_type=std_logic lab=B6}
C {lab_pin.sym} 3520 1310 0 1 {name=l328 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3480 1280 0 0 {name=l329 sig_type=std_logic lab=DB6}
C {lab_pin.sym} 3520 1280 0 1 {name=l330 sig_type=std_logic lab=VDD}
T {switch, 64 units of 0.6 um} 3560 1270 0 0 0.2 0.2 {}
