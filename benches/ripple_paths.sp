Cicada-Ramp ripple paths at code 32
.include ../spice/cicada_ramp.spice
.include harness.sp
.param centre='min(max(vdd, 1.67), 1.93)' ripple=0.1 rcode=32 tripple=23u

* clean supply, then a 20 MHz trapezoid held inside the range; the offset source makes the first edge a 1 ns edge too
vcentre vdd_src rip_a {centre}
vrip rip_a rip_b pulse({-ripple/2} {ripple/2} {tripple} 1n 1n 24n 50n)
voff rip_b 0 pulse({ripple/2} 0 {tripple-25n} 1n 1n 1 2)
vcode codev 0 {rcode}
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {centre})
vclk clk_src 0 pulse(0 {centre} 50n 1n 1n {duty/fref-1n} {1/fref})
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(tri_p) v(tri_n) v(xdut.a) v(xdut.b) v(v_ref) v(v_sw) v(v_cm) v(xdut.xvi.n) v(xdut.xvi.gate) v(xdut.iref) v(xdut.pg) v(xdut.vg) v(xdut.sb) v(xdut.sc) v(xdut.xcore.gl) v(xdut.xcore.pf) v(xdut.xcore.vddc)
tran 1n 30u 0 1n
wrdata paths.txt v(vdd) v(tri_p) v(tri_n) v(xdut.a) v(xdut.b) v(v_ref) v(v_sw) v(v_cm) v(xdut.xvi.n) v(xdut.xvi.gate) v(xdut.iref) v(xdut.pg) v(xdut.vg) v(xdut.sb) v(xdut.sc) v(xdut.xcore.gl) v(xdut.xcore.pf) v(xdut.xcore.vddc)
.endc
.end
