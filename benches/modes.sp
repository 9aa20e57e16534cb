Cicada-Ramp recovery after a code step, CLK_REF stopped and EN toggled mid-ramp
.include ../spice/cicada_ramp.spice
.include harness.sp
vsupply vdd_src 0 {vdd}
vcode codev 0 pwl(0 16 16u 16 16.001u 64 22u 64 22.001u 16)
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} 52u {vdd} 52.001u 0 53u 0 53.001u {vdd})
* the clock stops low for 5 us
vclkrun clk_run 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
vclkgate clk_gate 0 pwl(0 1 26u 1 26.001u 0 31u 0 31.001u 1)
bclk clk_src 0 v=v(clk_run)*v(clk_gate)
.control
save v(tri_p) v(tri_n) v(sq)
tran 5n 74u
wrdata wave.txt v(tri_p) v(tri_n) v(sq)
.endc
.end
