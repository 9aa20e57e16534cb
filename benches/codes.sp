Cicada-Ramp code times frequency over the codes from 16 to 64
.include ../spice/cicada_ramp.spice
.include harness.sp
vsupply vdd_src 0 {vdd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
vcode codev 0 pwl(0u 16 14u 16 14.001u 17 16u 17 16.001u 18 18u 18 18.001u 20 20.1875u 20 20.1885u 24 22.8125u 24 22.8135u 31 26.2031u 31 26.2041u 32 29.7031u 32 29.7041u 33 33.3125u 33 33.3135u 48 38.5625u 48 38.5635u 63 45.4531u 63 45.4541u 64)
.control
save v(tri_p) v(tri_n) v(sq)
tran 5n 52.5u
wrdata wave.txt v(tri_p) v(tri_n) v(sq)
.endc
.end
