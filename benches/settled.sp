.include ../spice/cicada_ramp.spice
.include harness.sp
vsupply vdd_src 0 {vdd}
vcode codev 0 32
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
.control
save v(tri_p) v(tri_n) v(sq) i(vsupply) v(xdut.a) v(xdut.b)
tran 5n 23.5u
wrdata wave.txt v(tri_p) v(tri_n) v(sq) i(vsupply) v(xdut.a) v(xdut.b)
.endc
