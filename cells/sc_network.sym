v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
B 4 -80 -10 80 330 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
T {VDD} -70 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
T {VSS} -70 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=EN dir=in}
T {EN} -70 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VBN dir=in}
T {VBN} -70 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=VREF dir=in}
T {VREF} -70 84 0 0 0.2 0.2 {}
B 5 -82.5 107.5 -77.5 112.5 {name=PH1 dir=in}
T {PH1} -70 104 0 0 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=PH1B dir=in}
T {PH1B} -70 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=PH2 dir=in}
T {PH2} -70 144 0 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=PH2B dir=in}
T {PH2B} -70 164 0 0 0.2 0.2 {}
B 5 -82.5 187.5 -77.5 192.5 {name=GATE dir=in}
T {GATE} -70 184 0 0 0.2 0.2 {}
B 5 -82.5 207.5 -77.5 212.5 {name=N dir=inout}
T {N} -70 204 0 0 0.2 0.2 {}
B 5 -82.5 227.5 -77.5 232.5 {name=DRAIN dir=inout}
T {DRAIN} -70 224 0 0 0.2 0.2 {}
B 5 -82.5 247.5 -77.5 252.5 {name=CA dir=inout}
T {CA} -70 244 0 0 0.2 0.2 {}
B 5 -82.5 267.5 -77.5 272.5 {name=CB dir=inout}
T {CB} -70 264 0 0 0.2 0.2 {}
B 5 77.5 287.5 82.5 292.5 {name=PRE dir=out}
T {PRE} 70 284 0 1 0.2 0.2 {}
B 5 77.5 307.5 82.5 312.5 {name=PREB dir=out}
T {PREB} 70 304 0 1 0.2 0.2 {}
T {@symname} -40 335 0 0 0.2 0.2 {}
T {@name} -40 -25 0 0 0.2 0.2 {}
