Cicada-Ramp supply current with EN held low
.include ../spice/cicada_ramp.spice
.include harness.sp
vsupply vdd_src 0 {vdd}
vcode codev 0 32
ven en_src 0 0
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
.control
save i(vsupply) v(clk_ref)
tran 5n 4.5u
wrdata standby.txt i(vsupply) v(clk_ref)
.endc
.end
