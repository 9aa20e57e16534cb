Cicada-Ramp node window, capacitor swing and swing-loop operating point at 1.62 V and 1.98 V
.include ../spice/cicada_ramp.spice
.include harness.sp
vsupply vdd_src 0 {vdd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
vcode codev 0 32
.control
* the amplifier's limits are read from its own nodes: output from the cascode sources, inputs from the pair and tail
* a reset drops the saved device quantities, so they are saved again after each one
alterparam vdd=1.62
reset
save v(tri_p) v(tri_n) v(sq) v(xdut.a) v(xdut.b) v(xdut.vg) v(xdut.sb) v(xdut.sc) v(xdut.xcore.cx) v(xdut.xcore.cy) v(xdut.xcore.vddc)
save v(xdut.xrep.xamp.fl) v(xdut.xrep.xamp.fr) v(xdut.xrep.xamp.sr) v(xdut.xrep.xamp.tail)
save @m.xdut.xrep.xamp.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xrep.xamp.xm11.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xrep.xamp.xm6.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xrep.xamp.xm8.msky130_fd_pr__nfet_01v8[vdsat]
tran 5n 23.5u
wrdata wave_low.txt v(tri_p) v(tri_n) v(sq) v(xdut.a) v(xdut.b) v(xdut.vg) v(xdut.sb) v(xdut.sc) v(xdut.xrep.xamp.fl) v(xdut.xrep.xamp.fr) v(xdut.xrep.xamp.sr) v(xdut.xrep.xamp.tail) @m.xdut.xrep.xamp.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xrep.xamp.xm11.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xrep.xamp.xm6.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xrep.xamp.xm8.msky130_fd_pr__nfet_01v8[vdsat] v(xdut.xcore.cx) v(xdut.xcore.cy) v(xdut.xcore.vddc)
alterparam vdd=1.98
reset
save v(tri_p) v(tri_n) v(sq) v(xdut.a) v(xdut.b) v(xdut.vg) v(xdut.sb) v(xdut.sc) v(xdut.xcore.cx) v(xdut.xcore.cy) v(xdut.xcore.vddc)
save v(xdut.xrep.xamp.fl) v(xdut.xrep.xamp.fr) v(xdut.xrep.xamp.sr) v(xdut.xrep.xamp.tail)
save @m.xdut.xrep.xamp.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xrep.xamp.xm11.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xrep.xamp.xm6.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xrep.xamp.xm8.msky130_fd_pr__nfet_01v8[vdsat]
tran 5n 23.5u
wrdata wave_high.txt v(tri_p) v(tri_n) v(sq) v(xdut.a) v(xdut.b) v(xdut.vg) v(xdut.sb) v(xdut.sc) v(xdut.xrep.xamp.fl) v(xdut.xrep.xamp.fr) v(xdut.xrep.xamp.sr) v(xdut.xrep.xamp.tail) @m.xdut.xrep.xamp.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xrep.xamp.xm11.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xrep.xamp.xm6.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xrep.xamp.xm8.msky130_fd_pr__nfet_01v8[vdsat] v(xdut.xcore.cx) v(xdut.xcore.cy) v(xdut.xcore.vddc)
.endc
.end
