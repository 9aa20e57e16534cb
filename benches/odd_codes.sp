Cicada-Ramp codes outside the specified range
.include ../spice/cicada_ramp.spice
.include harness.sp
vsupply vdd_src 0 {vdd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
vcode codev 0 pwl(0 16 14u 16 14.001u 0 16u 0 16.001u 1 18u 1 18.001u 15 20u 15 20.001u 65 26u 65 26.001u 127)
.control
save v(tri_p) v(tri_n) v(sq)
tran 5n 38u
wrdata wave.txt v(tri_p) v(tri_n) v(sq)
.endc
.end
