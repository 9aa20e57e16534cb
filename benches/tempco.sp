Cicada-Ramp frequency at -40, 27 and 125 C
.include ../spice/cicada_ramp.spice
.include harness.sp
vsupply vdd_src 0 {vdd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
vcode codev 0 32
.control
save v(tri_p) v(tri_n) v(sq)
option temp=-40
tran 5n 23.5u
wrdata wave_cold.txt v(tri_p) v(tri_n) v(sq)
option temp=27
tran 5n 23.5u
wrdata wave_room.txt v(tri_p) v(tri_n) v(sq)
option temp=125
tran 5n 23.5u
wrdata wave_hot.txt v(tri_p) v(tri_n) v(sq)
.endc
.end
