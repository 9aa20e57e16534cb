* vi loop transient: mean m8 current at 40% and 60% clock duty, ripple on n and drain, start-up from en
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* other corners: ss with .temp -40 and vdd=1.62, ff with .temp 125 and vdd=1.98
.param vdd=1.8
.param tper=312.5n tgap=5n tedge=1n ten=1u
.include ../../build/cells/ota_p.spice
.include ../../build/cells/sc_network.spice
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ibn vdd vbn pwl(0 0 {ten} 0 {ten+tedge} 1u)
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 pwl(0 0 {ten} 0 {ten+tedge} 1u)
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcms cms 0 0.9
rcm cms vcm 10k
vrefs refs 0 0.3
.model swm sw vt=0.9 vh=0.1 ron=1k roff=1e12

.subckt vib vdd en vbn vbp vcm refs duty=0.4
.param th={duty*tper} tl={(1-duty)*tper}
rref refs vref 10k
cref vref 0 1p
vph1 ph1 0 pulse(0 {vdd} {tgap} {tedge} {tedge} {th-2*tgap-tedge} {tper})
vph1b ph1b 0 pulse({vdd} 0 {tgap} {tedge} {tedge} {th-2*tgap-tedge} {tper})
vph2 ph2 0 pulse(0 {vdd} {th+tgap} {tedge} {tedge} {tl-2*tgap-tedge} {tper})
vph2b ph2b 0 pulse({vdd} 0 {th+tgap} {tedge} {tedge} {tl-2*tgap-tedge} {tper})
xota vdd 0 en vref n gate vbn vbp vcm ota_p
xsc vdd 0 en vbn vref ph1 ph1b ph2 ph2b gate n drain7 ca cb pre preb sc_network
xca ca 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
xcb cb 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
vi7 drain drain7 0
vi8 vdd s8 0
xm8 drain drain s8 vdd sky130_fd_pr__pfet_01v8 w=30 l=13 ad=8.7 as=8.7 pd=60.58 ps=60.58
cm8 drain vdd 80p
* stand-in for the mirror-line precharge in ramp_core: a copy of m8 at 1.536 ua, switched in by pre
irep drep 0 1.536u
xrep drep drep vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=13 ad=8.7 as=8.7 pd=60.58 ps=60.58
erep drepb 0 drep 0 1
srep drain drepb pre 0 swm
.ends

x40 vdd en vbn vbp vcm refs vib duty=0.4
x60 vdd en vbn vbp vcm refs vib duty=0.6
* kit mim value of one c_ref half
vcr cr 0 pwl(0 0 1u 1)
xcr cr 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
.save i(v.x40.vi8) i(v.x60.vi8) i(v.x40.vi7) i(v.x60.vi7) v(x40.n) v(x60.n) v(x40.drain) v(x60.drain) v(x40.gate) v(x40.pre) i(vcr) i(vdd) v(x40.vref) v(vdd)
.control
set num_threads=1
tran 1n 61u 0 4n
meas tran ccr avg i(vcr) from=0.2u to=0.8u
let chalf = -ccr/1e6
let imodel = 2*chalf*0.3*3.2e6
meas tran i8_40 avg i(v.x40.vi8) from=41u to=61u
meas tran i8_60 avg i(v.x60.vi8) from=41u to=61u
meas tran i8_40a avg i(v.x40.vi8) from=41u to=51u
meas tran i7_40 avg i(v.x40.vi7) from=41u to=61u
meas tran i7_60 avg i(v.x60.vi7) from=41u to=61u
meas tran n_40 avg v(x40.n) from=41u to=61u
meas tran npp_40 pp v(x40.n) from=41u to=61u
meas tran npp_60 pp v(x60.n) from=41u to=61u
meas tran dpp_40 pp v(x40.drain) from=41u to=61u
meas tran dpp_60 pp v(x60.drain) from=41u to=61u
let vhalf = v(vdd)[0]/2
let pre_w = -1
meas tran pre_w when v(x40.pre)=$&vhalf fall=1
let pre_us = (pre_w - 1u)*1e6
let err40 = (i8_40/1.536u - 1)*100
let err60 = (i8_60/1.536u - 1)*100
let merr40 = (i8_40/imodel - 1)*100
let merr60 = (i8_60/imodel - 1)*100
let duty_ppm = (i8_60/i8_40 - 1)*1e6
let drift_ppm = (i8_40a/i8_40 - 1)*1e6
let hi = 1.01*i8_40
let lo = 0.99*i8_40
let tup = -1
let tdn = -1
meas tran tup when i(v.x40.vi8)=$&hi cross=last
meas tran tdn when i(v.x40.vi8)=$&lo cross=last
let tst = tup
if tdn > tst
  let tst = tdn
end
let start_us = (tst - 1u)*1e6
meas tran idd avg i(vdd) from=41u to=61u
echo "vi: c_half_kit $&chalf i_model $&imodel"
echo "vi: i_m8 d40 $&i8_40 d60 $&i8_60 err_vs_1536n_pct $&err40 $&err60 err_vs_model_pct $&merr40 $&merr60"
echo "vi: i_m7 d40 $&i7_40 d60 $&i7_60 duty_ppm $&duty_ppm drift_ppm $&drift_ppm mean_n $&n_40"
let rn40 = npp_40*1000
let rn60 = npp_60*1000
let rd40 = dpp_40*1000
let rd60 = dpp_60*1000
echo "vi: ripple_n_mv $&rn40 $&rn60 ripple_drain_mv $&rd40 $&rd60"
echo "vi: pre_us $&pre_us start_m8_us $&start_us"
write vi_tran.raw i(v.x40.vi8) i(v.x40.vi7) v(x40.n) v(x40.gate) v(x40.pre) v(x40.drain) v(x40.vref)
.endc
.end
