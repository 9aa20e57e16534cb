v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
B 4 -80 -10 80 90 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VSS dir=inout}
T {VSS} -70 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VREF dir=inout}
T {VREF} -70 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VSW dir=inout}
T {VSW} -70 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VCM dir=inout}
T {VCM} -70 64 0 0 0.2 0.2 {}
T {@symname} -40 75 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
