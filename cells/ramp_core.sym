v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
B 4 -80 -10 80 700 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
T {VDD} -70 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
T {VSS} -70 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=EN dir=in}
T {EN} -70 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=PRE dir=in}
T {PRE} -70 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=PREB dir=in}
T {PREB} -70 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=VBN dir=in}
T {VBN} -70 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=VSW dir=in}
T {VSW} -70 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=VG dir=inout}
T {VG} -70 144 0 0 0.2 0.2 {}
B 5 77.5 167.5 82.5 172.5 {name=SB dir=out}
T {SB} 70 164 0 1 0.2 0.2 {}
B 5 77.5 187.5 82.5 192.5 {name=SC dir=out}
T {SC} 70 184 0 1 0.2 0.2 {}
B 5 -82.5 207.5 -77.5 212.5 {name=CA dir=inout}
T {CA} -70 204 0 0 0.2 0.2 {}
B 5 -82.5 227.5 -77.5 232.5 {name=CB dir=inout}
T {CB} -70 224 0 0 0.2 0.2 {}
B 5 -82.5 247.5 -77.5 252.5 {name=IREF dir=inout}
T {IREF} -70 244 0 0 0.2 0.2 {}
B 5 -82.5 267.5 -77.5 272.5 {name=D0 dir=in}
T {D0} -70 264 0 0 0.2 0.2 {}
B 5 -82.5 287.5 -77.5 292.5 {name=D1 dir=in}
T {D1} -70 284 0 0 0.2 0.2 {}
B 5 -82.5 307.5 -77.5 312.5 {name=D2 dir=in}
T {D2} -70 304 0 0 0.2 0.2 {}
B 5 -82.5 327.5 -77.5 332.5 {name=D3 dir=in}
T {D3} -70 324 0 0 0.2 0.2 {}
B 5 -82.5 347.5 -77.5 352.5 {name=D4 dir=in}
T {D4} -70 344 0 0 0.2 0.2 {}
B 5 -82.5 367.5 -77.5 372.5 {name=D5 dir=in}
T {D5} -70 364 0 0 0.2 0.2 {}
B 5 -82.5 387.5 -77.5 392.5 {name=D6 dir=in}
T {D6} -70 384 0 0 0.2 0.2 {}
B 5 -82.5 407.5 -77.5 412.5 {name=DB0 dir=in}
T {DB0} -70 404 0 0 0.2 0.2 {}
B 5 -82.5 427.5 -77.5 432.5 {name=DB1 dir=in}
T {DB1} -70 424 0 0 0.2 0.2 {}
B 5 -82.5 447.5 -77.5 452.5 {name=DB2 dir=in}
T {DB2} -70 444 0 0 0.2 0.2 {}
B 5 -82.5 467.5 -77.5 472.5 {name=DB3 dir=in}
T {DB3} -70 464 0 0 0.2 0.2 {}
B 5 -82.5 487.5 -77.5 492.5 {name=DB4 dir=in}
T {DB4} -70 484 0 0 0.2 0.2 {}
B 5 -82.5 507.5 -77.5 512.5 {name=DB5 dir=in}
T {DB5} -70 504 0 0 0.2 0.2 {}
B 5 -82.5 527.5 -77.5 532.5 {name=DB6 dir=in}
T {DB6} -70 524 0 0 0.2 0.2 {}
B 5 77.5 547.5 82.5 552.5 {name=X dir=out}
T {X} 70 544 0 1 0.2 0.2 {}
B 5 77.5 567.5 82.5 572.5 {name=Y dir=out}
T {Y} 70 564 0 1 0.2 0.2 {}
B 5 77.5 587.5 82.5 592.5 {name=A dir=out}
T {A} 70 584 0 1 0.2 0.2 {}
B 5 77.5 607.5 82.5 612.5 {name=B dir=out}
T {B} 70 604 0 1 0.2 0.2 {}
B 5 77.5 627.5 82.5 632.5 {name=PG dir=inout}
T {PG} 70 624 0 1 0.2 0.2 {}
B 5 77.5 647.5 82.5 652.5 {name=PD dir=inout}
T {PD} 70 644 0 1 0.2 0.2 {}
B 5 -82.5 667.5 -77.5 672.5 {name=VQW dir=inout}
T {VQW} -70 664 0 0 0.2 0.2 {}
B 5 -82.5 687.5 -77.5 692.5 {name=ENBL dir=in}
T {ENBL} -70 684 0 0 0.2 0.2 {}
T {@symname} -40 705 0 0 0.2 0.2 {}
