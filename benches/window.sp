Cicada-Ramp node window and capacitor swing at 1.62 V
.include ../spice/cicada_ramp.spice
.include harness.sp
vsupply vdd_src 0 {vdd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
vcode codev 0 32
.control
save v(tri_p) v(tri_n) v(sq) v(xdut.a) v(xdut.b)
alterparam vdd=1.62
reset
tran 5n 23.5u
wrdata wave.txt v(tri_p) v(tri_n) v(sq) v(xdut.a) v(xdut.b)
.endc
.end
