v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 480 -60 480 -60 -10 {}
B 5 -62.5 7.5 -57.5 12.5 {name=VDD dir=inout}
T {VDD} -50 5 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=VSS dir=inout}
T {VSS} -50 25 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=CODE0 dir=in}
T {CODE0} -50 45 0 0 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=CODE1 dir=in}
T {CODE1} -50 65 0 0 0.15 0.15 {}
B 5 -62.5 87.5 -57.5 92.5 {name=CODE2 dir=in}
T {CODE2} -50 85 0 0 0.15 0.15 {}
B 5 -62.5 107.5 -57.5 112.5 {name=CODE3 dir=in}
T {CODE3} -50 105 0 0 0.15 0.15 {}
B 5 -62.5 127.5 -57.5 132.5 {name=CODE4 dir=in}
T {CODE4} -50 125 0 0 0.15 0.15 {}
B 5 -62.5 147.5 -57.5 152.5 {name=CODE5 dir=in}
T {CODE5} -50 145 0 0 0.15 0.15 {}
B 5 -62.5 167.5 -57.5 172.5 {name=CODE6 dir=in}
T {CODE6} -50 165 0 0 0.15 0.15 {}
B 5 57.5 187.5 62.5 192.5 {name=D0 dir=out}
T {D0} 50 185 0 1 0.15 0.15 {}
B 5 57.5 207.5 62.5 212.5 {name=D1 dir=out}
T {D1} 50 205 0 1 0.15 0.15 {}
B 5 57.5 227.5 62.5 232.5 {name=D2 dir=out}
T {D2} 50 225 0 1 0.15 0.15 {}
B 5 57.5 247.5 62.5 252.5 {name=D3 dir=out}
T {D3} 50 245 0 1 0.15 0.15 {}
B 5 57.5 267.5 62.5 272.5 {name=D4 dir=out}
T {D4} 50 265 0 1 0.15 0.15 {}
B 5 57.5 287.5 62.5 292.5 {name=D5 dir=out}
T {D5} 50 285 0 1 0.15 0.15 {}
B 5 57.5 307.5 62.5 312.5 {name=D6 dir=out}
T {D6} 50 305 0 1 0.15 0.15 {}
B 5 57.5 327.5 62.5 332.5 {name=DB0 dir=out}
T {DB0} 50 325 0 1 0.15 0.15 {}
B 5 57.5 347.5 62.5 352.5 {name=DB1 dir=out}
T {DB1} 50 345 0 1 0.15 0.15 {}
B 5 57.5 367.5 62.5 372.5 {name=DB2 dir=out}
T {DB2} 50 365 0 1 0.15 0.15 {}
B 5 57.5 387.5 62.5 392.5 {name=DB3 dir=out}
T {DB3} 50 385 0 1 0.15 0.15 {}
B 5 57.5 407.5 62.5 412.5 {name=DB4 dir=out}
T {DB4} 50 405 0 1 0.15 0.15 {}
B 5 57.5 427.5 62.5 432.5 {name=DB5 dir=out}
T {DB5} 50 425 0 1 0.15 0.15 {}
B 5 57.5 447.5 62.5 452.5 {name=DB6 dir=out}
T {DB6} 50 445 0 1 0.15 0.15 {}
T {@symname} -40 485 0 0 0.2 0.2 {}
T {@name} -40 -30 0 0 0.2 0.2 {}
