.include ../spice/cicada_ramp.spice
.include harness.sp
.param centre='min(max(vdd, 1.67), 1.93)' ripple=0.1 tclean=16u tphase=26u tseg=5u

* supply at a clean level, then a 20 MHz trapezoid held inside the range, at four phases in turn
vrip0 rip0 0 pulse({-ripple/2} {ripple/2} {tphase} 1n 1n 24n 50n)
vrip1 rip1 0 pulse({-ripple/2} {ripple/2} {tphase+tseg+12.5n} 1n 1n 24n 50n)
vrip2 rip2 0 pulse({-ripple/2} {ripple/2} {tphase+2*tseg+25n} 1n 1n 24n 50n)
vrip3 rip3 0 pulse({-ripple/2} {ripple/2} {tphase+3*tseg+37.5n} 1n 1n 24n 50n)
bsupply vdd_src 0 v={centre} + (time>={tphase} && time<{tphase+tseg} ? v(rip0) : 0) + (time>={tphase+tseg} && time<{tphase+2*tseg} ? v(rip1) : 0) + (time>={tphase+2*tseg} && time<{tphase+3*tseg} ? v(rip2) : 0) + (time>={tphase+3*tseg} ? v(rip3) : 0)
vcode codev 0 {rcode}
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {centre})
vclk clk_src 0 pulse(0 {centre} 50n 1n 1n {duty/fref-1n} {1/fref})
.control
save v(tri_p) v(tri_n) v(sq)
tran 5n 46u
wrdata wave.txt v(tri_p) v(tri_n) v(sq)
.endc
