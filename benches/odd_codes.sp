Cicada-Ramp codes outside the specified range
.include ../spice/cicada_ramp.spice
.include harness.sp
vsupply vdd_src 0 {vdd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
vcode codev 0 pwl(0u 16 13.5u 16 13.501u 0 15u 0 15.001u 1 16.5u 1 16.501u 15 18u 15 18.001u 65 23.0781u 65 23.0791u 127)
.control
save v(tri_p) v(tri_n) v(sq)
tran 5n 33u
wrdata wave.txt v(tri_p) v(tri_n) v(sq)
.endc
.end
