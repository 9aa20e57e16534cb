Cicada-Ramp fixed error E from codes 16 and 64
.include ../spice/cicada_ramp.spice
.include harness.sp
vsupply vdd_src 0 {vdd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
vcode codev 0 pwl(0 16 19u 16 19.001u 64)
* the oscillator needs a maximum step: with none f reads up to 3% high at code 16, and halving 0.5 ns moves it by 0.02%
.control
save v(tri_p) v(tri_n) v(sq)
tran 5n 29u 0 0.5n
wrdata wave.txt v(tri_p) v(tri_n) v(sq)
.endc
.end
