Cicada-Ramp codes outside the specified range
.include ../spice/cicada_ramp.spice
.include harness.sp
vsupply vdd_src 0 {vdd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
vcode codev 0 pwl(0 16 20u 16 20.001u 0 24u 0 24.001u 1 28u 1 28.001u 15 32u 15 32.001u 65 40u 65 40.001u 127)
* the oscillator needs a maximum step: with none the numerical scatter at code 16 reads as a clamp error of up to 1.3%
.control
save v(tri_p) v(tri_n) v(sq)
tran 5n 56u 0 0.5n
wrdata wave.txt v(tri_p) v(tri_n) v(sq)
.endc
.end
