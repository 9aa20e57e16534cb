.include ../spice/cicada_ramp.spice
.include harness.sp
.param centre='min(max(vdd, 1.67), 1.93)' ripple=0.1 tclean=16u tphase=26u tseg=5u

* supply at a clean level, then single edges, then a 20 MHz trapezoid held inside the range, at four phases in turn
vrip0 rip0 0 pulse({-ripple/2} {ripple/2} {tphase} 1n 1n 24n 50n)
vrip1 rip1 0 pulse({-ripple/2} {ripple/2} {tphase+tseg+12.5n} 1n 1n 24n 50n)
vrip2 rip2 0 pulse({-ripple/2} {ripple/2} {tphase+2*tseg+25n} 1n 1n 24n 50n)
vrip3 rip3 0 pulse({-ripple/2} {ripple/2} {tphase+3*tseg+37.5n} 1n 1n 24n 50n)
* single edges of the full ripple step; the gaps grow from 94 to 106 ns, so that no half period from 225 to 290 ns keeps one phase against them
vkick kick 0 pwl(0 0 22.2u 0 22.201u {-ripple/2} 22.3u {-ripple/2} 22.301u {ripple/2} 22.394u {ripple/2} 22.395u {-ripple/2} 22.4883u {-ripple/2} 22.4893u {ripple/2}
+ 22.583u {ripple/2} 22.584u {-ripple/2} 22.6779u {-ripple/2} 22.6789u {ripple/2} 22.7732u {ripple/2} 22.7742u {-ripple/2} 22.8689u {-ripple/2} 22.8699u {ripple/2} 22.9648u {ripple/2} 22.9658u {-ripple/2} 23.0611u {-ripple/2} 23.0621u {ripple/2}
+ 23.1577u {ripple/2} 23.1587u {-ripple/2} 23.2546u {-ripple/2} 23.2556u {ripple/2} 23.3518u {ripple/2} 23.3528u {-ripple/2} 23.4494u {-ripple/2} 23.4504u {ripple/2} 23.5473u {ripple/2} 23.5483u {-ripple/2} 23.6455u {-ripple/2} 23.6465u {ripple/2}
+ 23.7441u {ripple/2} 23.7451u {-ripple/2} 23.8429u {-ripple/2} 23.8439u {ripple/2} 23.9421u {ripple/2} 23.9431u {-ripple/2} 24.0416u {-ripple/2} 24.0426u {ripple/2} 24.1415u {ripple/2} 24.1425u {-ripple/2} 24.2416u {-ripple/2} 24.2426u {ripple/2}
+ 24.3421u {ripple/2} 24.3431u {-ripple/2} 24.4429u {-ripple/2} 24.4439u {ripple/2} 24.5441u {ripple/2} 24.5451u {-ripple/2} 24.6455u {-ripple/2} 24.6465u {ripple/2} 24.7473u {ripple/2} 24.7483u {-ripple/2} 24.8494u {-ripple/2} 24.8504u {ripple/2}
+ 24.9518u {ripple/2} 24.9528u {-ripple/2} 25.0546u {-ripple/2} 25.0556u {ripple/2} 25.1577u {ripple/2} 25.1587u {-ripple/2} 25.2611u {-ripple/2} 25.2621u {ripple/2} 25.3648u {ripple/2} 25.3658u {-ripple/2} 25.4689u {-ripple/2} 25.4699u {ripple/2}
+ 25.5732u {ripple/2} 25.5742u {-ripple/2} 25.6779u {-ripple/2} 25.6789u {ripple/2} 25.783u {ripple/2} 25.784u {-ripple/2} 25.85u {-ripple/2} 25.851u 0)
bsupply vdd_src 0 v={centre} + v(kick) + (time>={tphase} && time<{tphase+tseg} ? v(rip0) : 0) + (time>={tphase+tseg} && time<{tphase+2*tseg} ? v(rip1) : 0) + (time>={tphase+2*tseg} && time<{tphase+3*tseg} ? v(rip2) : 0) + (time>={tphase+3*tseg} ? v(rip3) : 0)
vcode codev 0 {rcode}
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {centre})
vclk clk_src 0 pulse(0 {centre} 50n 1n 1n {duty/fref-1n} {1/fref})
* with no maximum step the clean periods scatter by about 2%; halving 1 ns moves the clean period by under 0.09%
.control
save v(tri_p) v(tri_n) v(sq) v(xdut.a) v(xdut.b) v(vdd_src)
tran 5n 46u 0 1n
wrdata wave.txt v(tri_p) v(tri_n) v(sq) v(xdut.a) v(xdut.b) v(vdd_src)
.endc
