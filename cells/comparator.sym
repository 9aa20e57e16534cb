v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -100 100 100 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=VDD dir=inout}
L 4 -120 -70 -100 -70 {}
T {VDD} -90 -76 0 0 0.2 0.2 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VSS dir=inout}
L 4 -120 -50 -100 -50 {}
T {VSS} -90 -56 0 0 0.2 0.2 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=EN dir=in}
L 4 -120 -30 -100 -30 {}
T {EN} -90 -36 0 0 0.2 0.2 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=INP dir=in}
L 4 -120 -10 -100 -10 {}
T {INP} -90 -16 0 0 0.2 0.2 {}
B 5 -122.5 7.5 -117.5 12.5 {name=INN dir=in}
L 4 -120 10 -100 10 {}
T {INN} -90 4 0 0 0.2 0.2 {}
B 5 117.5 27.5 122.5 32.5 {name=OUT dir=out}
L 4 120 30 100 30 {}
T {OUT} 90 24 0 1 0.2 0.2 {}
B 5 -122.5 47.5 -117.5 52.5 {name=VBN dir=in}
L 4 -120 50 -100 50 {}
T {VBN} -90 44 0 0 0.2 0.2 {}
B 5 -122.5 67.5 -117.5 72.5 {name=VBP dir=in}
L 4 -120 70 -100 70 {}
T {VBP} -90 64 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 0 -120 0 0 0.25 0.25 {}
