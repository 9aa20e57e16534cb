v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 120 -60 120 -60 -10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=VDD dir=inout}
T {VDD} -50 5 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=VSS dir=inout}
T {VSS} -50 25 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=EN dir=in}
T {EN} -50 45 0 0 0.15 0.15 {}
B 5 57.5 67.5 62.5 72.5 {name=VBN dir=out}
T {VBN} 50 65 0 1 0.15 0.15 {}
B 5 57.5 87.5 62.5 92.5 {name=VBP dir=out}
T {VBP} 50 85 0 1 0.15 0.15 {}
T {@symname} -40 125 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
