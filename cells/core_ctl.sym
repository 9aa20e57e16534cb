v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
B 4 -80 -10 80 310 {}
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
B 5 -82.5 127.5 -77.5 132.5 {name=VG dir=inout}
T {VG} -70 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=SB dir=inout}
T {SB} -70 144 0 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=IREF dir=inout}
T {IREF} -70 164 0 0 0.2 0.2 {}
B 5 -82.5 187.5 -77.5 192.5 {name=PG dir=inout}
T {PG} -70 184 0 0 0.2 0.2 {}
B 5 -82.5 207.5 -77.5 212.5 {name=PD dir=inout}
T {PD} -70 204 0 0 0.2 0.2 {}
B 5 -82.5 227.5 -77.5 232.5 {name=VQW dir=out}
T {VQW} -70 224 0 0 0.2 0.2 {}
B 5 -82.5 247.5 -77.5 252.5 {name=VQD dir=out}
T {VQD} -70 244 0 0 0.2 0.2 {}
B 5 -82.5 267.5 -77.5 272.5 {name=ENBL dir=out}
T {ENBL} -70 264 0 0 0.2 0.2 {}
T {@symname} -40 295 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
