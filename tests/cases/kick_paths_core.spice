* a made-up timing core for the kick-path rewrite
.subckt unit IN OUT VDD
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1
.ends unit
.subckt ramp_core VDD VSS EN X Y A B PG
XMSX0 X PG SSX0 VDD sky130_fd_pr__pfet_01v8 l=10 w=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XMKX X PG X1 VDD sky130_fd_pr__pfet_01v8 l=0.5 w=4
XMSNT0 X EN T0 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2
XM1 A B X X sky130_fd_pr__pfet_01v8 l=0.35 w=52
XM2 B A Y Y sky130_fd_pr__pfet_01v8 l=0.35 w=52
XRA AM A VSS sky130_fd_pr__res_high_po w=0.69 l=90
XCU0 T0 Y sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMCB B EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1
XBUF EN Y VDD unit
RLEAK PG VSS 1meg
.ends ramp_core
.subckt other X Y
XMSX0 X Y X Y sky130_fd_pr__pfet_01v8 l=1 w=1
.ends other
