v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 180 -60 180 -60 -10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=VDD dir=inout}
T {VDD} -50 5 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=VSS dir=inout}
T {VSS} -50 25 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=EN dir=in}
T {EN} -50 45 0 0 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=CLK_REF dir=in}
T {CLK_REF} -50 65 0 0 0.15 0.15 {}
B 5 57.5 87.5 62.5 92.5 {name=PH1 dir=out}
T {PH1} 50 85 0 1 0.15 0.15 {}
B 5 57.5 107.5 62.5 112.5 {name=PH1B dir=out}
T {PH1B} 50 105 0 1 0.15 0.15 {}
B 5 57.5 127.5 62.5 132.5 {name=PH2 dir=out}
T {PH2} 50 125 0 1 0.15 0.15 {}
B 5 57.5 147.5 62.5 152.5 {name=PH2B dir=out}
T {PH2B} 50 145 0 1 0.15 0.15 {}
T {@symname} -40 185 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
