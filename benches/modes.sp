Cicada-Ramp recovery after a code step, EN toggled mid-ramp and CLK_REF stopped
.include ../spice/cicada_ramp.spice
.include harness.sp
vsupply vdd_src 0 {vdd}
vcode codev 0 pwl(0 16 16u 16 16.001u 64 24u 64 24.001u 16)
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} 28.3u {vdd} 28.301u 0 29.3u 0 29.301u {vdd})
* the clock stops low for 5 us
vclkrun clk_run 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
vclkgate clk_gate 0 pwl(0 1 37u 1 37.001u 0 42u 0 42.001u 1)
bclk clk_src 0 v=v(clk_run)*v(clk_gate)
.control
save v(tri_p) v(tri_n) v(sq)
tran 5n 52u
wrdata wave.txt v(tri_p) v(tri_n) v(sq)
.endc
.end
