Cicada-Ramp code times frequency over the codes from 16 to 64
.include ../spice/cicada_ramp.spice
.include harness.sp
vsupply vdd_src 0 {vdd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
vcode codev 0 pwl(0u 16 18u 16 18.001u 17 20u 17 20.001u 18 22u 18 22.001u 20 24.1875u 20 24.1885u 24 26.8125u 24 26.8135u 31 30.2031u 31 30.2041u 32 33.7031u 32 33.7041u 33 37.3125u 33 37.3135u 48 42.5625u 48 42.5635u 63 49.4531u 63 49.4541u 64)
.control
save v(tri_p) v(tri_n) v(sq)
tran 5n 56.5u
wrdata wave.txt v(tri_p) v(tri_n) v(sq)
.endc
.end
