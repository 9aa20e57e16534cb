Cicada-Ramp precharge of the mirror gate line and of M7's gate, code 32
.include ../spice/cicada_ramp.spice
.include harness.sp
vsupply vdd_src 0 {vdd}
vcode codev 0 32
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
.control
set wr_singlescale
set wr_vecnames
save v(tri_p) v(tri_n) v(sq) v(xdut.pre) v(xdut.pg) v(xdut.xcore.gl) v(xdut.xcore.pf) v(xdut.iref) v(xdut.xvi.gate) v(xdut.xcore.vddc) v(xdut.vg)
tran 5n 30u
wrdata precharge.txt v(tri_p) v(tri_n) v(sq) v(xdut.pre) v(xdut.pg) v(xdut.xcore.gl) v(xdut.xcore.pf) v(xdut.iref) v(xdut.xvi.gate) v(xdut.xcore.vddc) v(xdut.vg)
.endc
.end
