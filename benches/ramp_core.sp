Ramp core alone: frequency at code 32 with V_G held at a closed-loop level
.param iref=1.5u vsw=0.3 vg=0.8
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5

* enable, the loads' gate and the references through their source impedances
ven en_src 0 pwl(0 0 0.1u 0 0.101u {vdd})
ren en_src en 1k
* the y side released 5 ns after the x side
venbl enbl_src 0 pwl(0 {vdd} 0.105u {vdd} 0.106u 0)
renbl enbl_src enbl 1k
vvg vg_src 0 {vg}
rvg vg_src vg 10k
vsw sw_src 0 {vsw}
rsw sw_src v_sw 10k
iiref iref 0 {iref}
riref iref 0 10meg
vlow low_src 0 0
rpre low_src pre 1k
* VBN as the bias generator makes it: 1 uA into a W = 2 um, L = 2 um diode
ivbn vdd vbn 1u
xvbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
rpreb vdd preb 1k
rca low_src ca 10k
rcb low_src cb 10k
rsb sb 0 10meg

* code 32, each bit through 1 kOhm
vhi hi_src 0 {vdd}
rd0 low_src d0 1k
rd1 low_src d1 1k
rd2 low_src d2 1k
rd3 low_src d3 1k
rd4 low_src d4 1k
rd5 hi_src d5 1k
rd6 low_src d6 1k
rdb0 hi_src db0 1k
rdb1 hi_src db1 1k
rdb2 hi_src db2 1k
rdb3 hi_src db3 1k
rdb4 hi_src db4 1k
rdb5 low_src db5 1k
rdb6 hi_src db6 1k

xdut vdd 0 en pre preb vbn v_sw vg sb sc ca cb iref d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 x y a b pg pd vdd enbl ramp_core

.control
save v(x) v(y)
tran 2n 3.6u
let d = v(y) - v(x)
* the second full cycle after enable, and the swing across the capacitor in it
meas tran ta when d=0 rise=2
meas tran tb when d=0 rise=3
meas tran dhi max d from=$&ta to=$&tb
meas tran dlo min d from=$&ta to=$&tb
let f_mhz = 1e-6 / (tb - ta)
let swing_v = (dhi - dlo) / 2
print f_mhz swing_v
.endc
.end
