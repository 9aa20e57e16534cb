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
C {ipin.sym} -400 -240 0 0 {name=p9 lab=VCM}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 440 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 20 470 0 1 {name=l11 lab=VBPC}
C {lab_pin.sym} 20 440 0 1 {name=l12 lab=VDD}
T {cascodes off when disabled} -60 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=R2 W=0.69 L=220 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 630 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 0 690 0 1 {name=l14 lab=VBPT}
C {lab_pin.sym} -20 660 0 0 {name=l15 lab=VSS}
T {sets the v_sd of the tops, about 0.2 v} -60 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M13 W=110 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l16 lab=VBPT}
C {lab_pin.sym} -20 880 0 0 {name=l17 lab=VBPC}
C {lab_pin.sym} 20 910 0 1 {name=l18 lab=VBPC}
C {lab_pin.sym} 20 880 0 1 {name=l19 lab=VDD}
T {as the cascodes, at their current} -60 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M12 W=4 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l20 lab=VBPC}
C {lab_pin.sym} -20 1100 0 0 {name=l21 lab=VBN}
C {lab_pin.sym} 20 1130 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l23 lab=VSS}
T {two bias units, as a cascode} -60 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 880 0 0 {name=M1 W=200 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 850 0 1 {name=l24 lab=FL}
C {lab_pin.sym} 300 880 0 0 {name=l25 lab=INP}
C {lab_pin.sym} 340 910 0 1 {name=l26 lab=TAIL}
C {lab_pin.sym} 340 880 0 1 {name=l27 lab=TAIL}
T {own p-well in deep n-well, tied to the tail} 260 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 880 0 0 {name=M2 W=200 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 850 0 1 {name=l28 lab=FR}
C {lab_pin.sym} 620 880 0 0 {name=l29 lab=INN}
C {lab_pin.sym} 660 910 0 1 {name=l30 lab=TAIL}
C {lab_pin.sym} 660 880 0 1 {name=l31 lab=TAIL}
T {own p-well in deep n-well, tied to the tail} 580 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1100 0 0 {name=M11 W=4 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l32 lab=TAIL}
C {lab_pin.sym} 300 1100 0 0 {name=l33 lab=VBN}
C {lab_pin.sym} 340 1130 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 340 1100 0 1 {name=l35 lab=VSS}
T {tail, two bias units} 260 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1100 0 0 {name=C2 W=20 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 640 1070 0 1 {name=l36 lab=TAIL}
C {lab_pin.sym} 640 1130 0 1 {name=l37 lab=VSS}
T {tail decoupled to vss} 580 1145 0 0 0.15 0.15 {}
C {capa.sym} 640 1320 0 0 {name=C3 m=1 value=40f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1290 0 1 {name=l38 lab=TAIL}
C {lab_pin.sym} 640 1350 0 1 {name=l39 lab=VDD}
T {p-well to deep n-well estimate} 580 1365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M3 W=20 L=20 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l41 lab=VBPL}
C {lab_pin.sym} 980 30 0 1 {name=l42 lab=FL}
C {lab_pin.sym} 980 0 0 1 {name=l43 lab=VDD}
T {1.38 times m18, in triode, long for offset} 900 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M4 W=20 L=20 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1260 0 0 0 {name=l45 lab=VBPL}
C {lab_pin.sym} 1300 30 0 1 {name=l46 lab=FR}
C {lab_pin.sym} 1300 0 0 1 {name=l47 lab=VDD}
T {1.38 times m18, in triode, long for offset} 1220 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=M5 W=96 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l48 lab=FL}
C {lab_pin.sym} 940 220 0 0 {name=l49 lab=VBPC}
C {lab_pin.sym} 980 250 0 1 {name=l50 lab=NL}
C {lab_pin.sym} 980 220 0 1 {name=l51 lab=VDD}
T {large, as the tops pass its v_t offset on} 900 265 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 220 0 0 {name=M6 W=96 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 190 0 1 {name=l52 lab=FR}
C {lab_pin.sym} 1260 220 0 0 {name=l53 lab=VBPC}
C {lab_pin.sym} 1300 250 0 1 {name=l54 lab=OUT}
C {lab_pin.sym} 1300 220 0 1 {name=l55 lab=VDD}
T {large, as the tops pass its v_t offset on} 1220 265 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=M7 W=8 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 630 0 1 {name=l56 lab=NL}
C {lab_pin.sym} 940 660 0 0 {name=l57 lab=VCM}
C {lab_pin.sym} 980 690 0 1 {name=l58 lab=SL}
C {lab_pin.sym} 980 660 0 1 {name=l59 lab=VSS}
T {cascode at vcm} 900 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 660 0 0 {name=M8 W=8 L=1 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 630 0 1 {name=l60 lab=OUT}
C {lab_pin.sym} 1260 660 0 0 {name=l61 lab=VCM}
C {lab_pin.sym} 1300 690 0 1 {name=l62 lab=SR}
C {lab_pin.sym} 1300 660 0 1 {name=l63 lab=VSS}
T {cascode at vcm} 1220 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=M9 W=48 L=20 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l64 lab=SL}
C {lab_pin.sym} 940 880 0 0 {name=l65 lab=NL}
C {lab_pin.sym} 980 910 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 980 880 0 1 {name=l67 lab=VSS}
T {long l, low gm for offset} 900 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 880 0 0 {name=M10 W=48 L=20 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 850 0 1 {name=l68 lab=SR}
C {lab_pin.sym} 1260 880 0 0 {name=l69 lab=NL}
C {lab_pin.sym} 1300 910 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1300 880 0 1 {name=l71 lab=VSS}
T {long l, low gm for offset} 1220 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l72 lab=OUT}
C {lab_pin.sym} 1580 440 0 0 {name=l73 lab=ENB}
C {lab_pin.sym} 1620 470 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1620 440 0 1 {name=l75 lab=VSS}
T {output low when disabled} 1540 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 660 0 0 {name=R1 W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 630 0 1 {name=l76 lab=OUT}
C {lab_pin.sym} 1600 690 0 1 {name=l77 lab=CZ}
C {lab_pin.sym} 1580 660 0 0 {name=l78 lab=VSS}
T {zero near 0.4 mhz for phase lead} 1540 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 880 0 0 {name=C1 W=60 L=60 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 850 0 1 {name=l79 lab=CZ}
C {lab_pin.sym} 1600 910 0 1 {name=l80 lab=VSS}
T {dominant pole, bottom plate on vss} 1540 925 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1100 0 0 {name=C4 W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 1 {name=l81 lab=OUT}
C {lab_pin.sym} 1600 1130 0 1 {name=l82 lab=VSS}
T {holds v_g against the kick of the load drains} 1540 1145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M18 W=14.5 L=20 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1900 0 0 0 {name=l84 lab=VBPL}
C {lab_pin.sym} 1940 30 0 1 {name=l85 lab=DB}
C {lab_pin.sym} 1940 0 0 1 {name=l86 lab=VDD}
T {top copy at two units, its v_sd set by m17} 1860 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 220 0 0 {name=M17 W=110 L=4 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 190 0 1 {name=l87 lab=DB}
C {lab_pin.sym} 1900 220 0 0 {name=l88 lab=VBPC}
C {lab_pin.sym} 1940 250 0 1 {name=l89 lab=VBPL}
C {lab_pin.sym} 1940 220 0 1 {name=l90 lab=VDD}
T {as the cascodes, at its current} 1860 265 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 440 0 0 {name=M16 W=4 L=2 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 410 0 1 {name=l91 lab=VBPL}
C {lab_pin.sym} 1900 440 0 0 {name=l92 lab=VBN}
C {lab_pin.sym} 1940 470 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1940 440 0 1 {name=l94 lab=VSS}
T {two bias units} 1860 485 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 660 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 630 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1900 660 0 0 {name=l96 lab=EN}
C {lab_pin.sym} 1940 690 0 1 {name=l97 lab=VBPL}
C {lab_pin.sym} 1940 660 0 1 {name=l98 lab=VDD}
T {tops off when disabled} 1860 705 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 880 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'W*0.29'" as="'W*0.29'" pd="'2*(W+0.29)'" ps="'2*(W+0.29)'" nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 850 0 1 {name=l99 lab=TAIL}
C {lab_pin.sym} 1900 880 0 0 {name=l100 lab=ENB}
C {lab_pin.sym} 1940 910 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1940 880 0 1 {name=l102 lab=VSS}
T {tail low when disabled; from the rail its fall drags sb down through the pair} 1860 925 0 0 0.15 0.15 {}
T {vbp is left unconnected: the tops take their gate from the local copy m16 to m18} -400 -200 0 0 0.15 0.15 {}
