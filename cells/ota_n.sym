v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -110 100 110 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VDD dir=inout}
L 4 -120 -80 -100 -80 {}
T {VDD} -90 -86 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
L 4 -120 -60 -100 -60 {}
T {VSS} -90 -66 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=EN dir=in}
L 4 -120 -40 -100 -40 {}
T {EN} -90 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INP dir=in}
L 4 -120 -20 -100 -20 {}
T {INP} -90 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INN dir=in}
L 4 -120 0 -100 0 {}
T {INN} -90 -6 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=OUT dir=out}
L 4 120 20 100 20 {}
T {OUT} 90 14 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VBN dir=in}
L 4 -120 40 -100 40 {}
T {VBN} -90 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VBP dir=in}
L 4 -120 60 -100 60 {}
T {VBP} -90 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VCM dir=in}
L 4 -120 80 -100 80 {}
T {VCM} -90 74 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 0 -130 0 0 0.25 0.25 {}
