Cicada-Ramp bias start-up from a supply ramp with EN tied high
.param vdd=1.8
vsupply vdd 0 pwl(0 0 1u {vdd})
xbias vdd 0 vdd vbn vbp bias_gen
* consumer gates on each bias line, and a unit mirror that reads the current
cbn vbn 0 4p
cbp vbp vdd 4p
vprobe vprobe 0 0.9
xprobe vprobe vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
.control
save i(vprobe)
tran 2n 8u
let iref = -i(vprobe)
meas tran ifinal avg iref from=7u to=8u
let i90 = 0.9*ifinal
meas tran t90 when iref=i90 rise=last
let settle_us = t90*1e6
echo "settle_us = $&settle_us"
let unit_ua = ifinal*1e6
echo "unit_ua = $&unit_ua"
.endc
.end
