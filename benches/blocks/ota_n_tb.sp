* ota_n block bench
* tt_mm so that the offset loop can switch mismatch on
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.param vdd=1.8
.include ../../build/cells/ota_n.spice

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
ven en 0 pwl(0 {vdd} 20u {vdd} 20.001u 0)
vcm vcm_src 0 0.9
rcm vcm_src vcm 10k

* bias units, held off while en is low
gbn vbias vbn cur='1u*(v(en) > 0.5*vdd)'
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad='2*0.29' as='2*0.29' pd='2*2.29' ps='2*2.29'
gbp vbp 0 cur='1u*(v(en) > 0.5*vdd)'
xbp vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 W=4 L=2 ad='4*0.29' as='4*0.29' pd='2*4.29' ps='2*4.29'
sbn vbn 0 enb 0 swoff
sbp vbp vbias enb 0 swoff
benb enb 0 v='vdd - v(en)'
.model swoff sw vt=0.9 vh=0.05 ron=1k roff=1t

* unity loop shifted so that out settles at vt
vinp inp 0 1.2
vvt vt 0 1.2
einn inn 0 vol='v(out) + v(inp) - v(vt)'
xota vdd 0 en inp inn out vbn vbp vcm ota_n
cload out 0 2p

.control
set num_threads=1
alterparam mismatch_factor=0
reset

* systematic offset
alter vinp dc=1.0
alter vvt dc=0.8
op
let vos = 1000 * (0.8 - v(out))
set vos_low = $&vos
alter vinp dc=1.2
alter vvt dc=1.2
op
let vos = 1000 * (1.2 - v(out))
set vos_mid = $&vos
alter vinp dc=1.45
alter vvt dc=1.45
op
let vos = 1000 * (1.45 - v(out))
set vos_high = $&vos
echo "vos at out 0.8, 1.2, 1.45 V (mV): $vos_low $vos_mid $vos_high"
let worst = (abs($vos_low) + abs($vos_mid) + abs(abs($vos_low) - abs($vos_mid))) / 2
let vos_sys_mv = (worst + abs($vos_high) + abs(worst - abs($vos_high))) / 2
echo "vos_sys_mv = $&vos_sys_mv"

* dc gain at out = 1.2 V
alter vinp dc=1.2
alter vvt dc=1.1
op
let err = 1.1 - v(out)
set err_a = $&err
alter vvt dc=1.3
op
let gain_db = db(0.2 / abs(1.3 - v(out) - $err_a))
echo "gain_db = $&gain_db"

* output range with under 0.5 mV of error, inputs at both ends
alter vinp dc=1.0
dc vvt 0 2 5m
let err = abs(v(vt) - v(out))
meas dc lo_a when err=0.5m fall=1
meas dc hi_a when err=0.5m rise=last
set lo_a = $&lo_a
set hi_a = $&hi_a
alter vinp dc=1.45
dc vvt 0 2 5m
let err = abs(v(vt) - v(out))
meas dc lo_b when err=0.5m fall=1
meas dc hi_b when err=0.5m rise=last
let out_min = ($lo_a + lo_b + abs($lo_a - lo_b)) / 2
let out_max = ($hi_a + hi_b - abs($hi_a - hi_b)) / 2
echo "out_min = $&out_min"
echo "out_max = $&out_max"

* supply current, then en low at 20 us
alter vinp dc=1.2
alter vvt dc=1.2
tran 20n 40u
meas tran idd_on avg i(vdd) from=15u to=19u
meas tran idd_off avg i(vdd) from=35u to=39u
meas tran out_off find v(out) at=39u
let idd_on_ua = -1e6 * idd_on
let idd_off_na = -1e9 * idd_off
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
echo "out_off = $&out_off"

* random offset, 3 sigma over fixed seeds
alterparam mismatch_factor=1
set k = 0
set sum = 0
set sumsq = 0
repeat 30
  setseed $k
  reset
  op
  let offset = 1000 * (1.2 - v(out))
  let next = $sum + offset
  set sum = $&next
  let next = $sumsq + offset * offset
  set sumsq = $&next
  let next = $k + 1
  set k = $&next
end
let offset_mean = $sum / 30
let vos_3sigma_mv = 3 * sqrt(($sumsq - 30 * offset_mean * offset_mean) / 29)
echo "offset_mean_mv = $&offset_mean"
echo "vos_3sigma_mv = $&vos_3sigma_mv"
.endc

.end
