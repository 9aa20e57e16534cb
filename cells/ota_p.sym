v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
B 4 -80 -10 80 190 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VDD dir=inout}
T {VDD} -70 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
T {VSS} -70 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=EN dir=in}
T {EN} -70 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=INP dir=in}
T {INP} -70 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=INN dir=in}
T {INN} -70 84 0 0 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=OUT dir=out}
T {OUT} 70 104 0 1 0.2 0.2 {}
B 5 -82.5 127.5 -77.5 132.5 {name=VBN dir=in}
T {VBN} -70 124 0 0 0.2 0.2 {}
B 5 -82.5 147.5 -77.5 152.5 {name=VBP dir=in}
T {VBP} -70 144 0 0 0.2 0.2 {}
B 5 -82.5 167.5 -77.5 172.5 {name=VCM dir=in}
T {VCM} -70 164 0 0 0.2 0.2 {}
T {@symname} -40 195 0 0 0.2 0.2 {}
T {@name} -40 -25 0 0 0.2 0.2 {}
