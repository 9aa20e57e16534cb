Cicada-Ramp code times frequency over the codes from 16 to 64
.include ../spice/cicada_ramp.spice
.include harness.sp
vsupply vdd_src 0 {vdd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
vcode codev 0 pwl(0u 16 18.25u 16 18.251u 17 20.5u 17 20.501u 18 22.75u 18 22.751u 20 25.25u 20 25.251u 24 28.25u 24 28.251u 31 32.125u 31 32.126u 32 36.125u 32 36.126u 33 40.25u 33 40.251u 48 46.25u 48 46.251u 63 54.125u 63 54.126u 64)
* the oscillator needs a maximum step: with none f reads up to 3% high at code 16, and halving 0.5 ns moves it by 0.02%
.control
save v(tri_p) v(tri_n) v(sq)
tran 5n 62.5u 0 0.5n
wrdata wave.txt v(tri_p) v(tri_n) v(sq)
.endc
.end
