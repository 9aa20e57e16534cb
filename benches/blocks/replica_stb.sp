* replica loop stability around ota_n, with the loads of ramp_core
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
* currents of the whole circuit at tt (stability bench, iref 1.536 uA): replica and reference 2i/4, cell loads i
.param isd=7.18u isc=7.42u icell=14.4u isw=0.436u
.include ../../build/cells/ota_n.spice

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
ven en 0 {vdd}
vcm vcm_src 0 0.9
rcm vcm_src vcm 10k
vsw vsw 0 0.3

* bias units
ibn vbias vbn 1u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad='2*0.29' as='2*0.29' pd='2*2.29' ps='2*2.29'
ibp vbp 0 1u
xbp vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 W=4 L=2 ad='4*0.29' as='4*0.29' pd='2*4.29' ps='2*4.29'

xota vdd 0 en sb sc vg vbn vbp vcm ota_n

* loop broken at v_g, closed at dc
lbreak vg vgl 1g
cbreak vgl inj 1
vinj inj 0 dc 0 ac 1

* ideal currents that fade within 50 mV of the rail, as a mirror would
bsd vbias sd i='isd * (1 - exp(-max(v(vbias, sd), 0) / 0.05))'
bsc vbias sc i='isc * (1 - exp(-max(v(vbias, sc), 0) / 0.05))'
bsw vbias sb i='isw * (1 - exp(-max(v(vbias, sb), 0) / 0.05))'

* replica: on-device copy m3d, one load unit on v_g, follower m3b onto sb
xm3d ar 0 sd sd sky130_fd_pr__pfet_01v8 W=13 L=0.35 ad='13*0.29' as='13*0.29' pd='2*13.29' ps='2*13.29'
xrr arm ar 0 sky130_fd_pr__res_high_po W=0.69 L=90
xm6 arm vgl 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad='1.5*0.29' as='1.5*0.29' pd='2*1.79' ps='2*1.79'
xrr2 0 arm 0 sky130_fd_pr__res_high_po W=0.69 L=160
xm3b 0 ar sb sb sky130_fd_pr__pfet_01v8 W=52 L=0.35 nf=4 ad='2*13*0.29' as='3*13*0.29' pd='4*13.29' ps='6*13.29'

* reference: m3c at 2i/4 on v_sw
xm3c 0 vsw sc sc sky130_fd_pr__pfet_01v8 W=13 L=0.35 ad='13*0.29' as='13*0.29' pd='2*13.29' ps='2*13.29'

* cell loads on v_g, four units a side, each side at i as in the balanced cell
bla vbias a i='icell * (1 - exp(-max(v(vbias, a), 0) / 0.05))'
xra am a 0 sky130_fd_pr__res_high_po W=0.69 L=90 mult=4 m=4
xm4 am vgl 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad='1.5*0.29' as='1.5*0.29' pd='2*1.79' ps='2*1.79' m=4
xra2 0 am 0 sky130_fd_pr__res_high_po W=0.69 L=160 mult=4 m=4
blb vbias b i='icell * (1 - exp(-max(v(vbias, b), 0) / 0.05))'
xrb bm b 0 sky130_fd_pr__res_high_po W=0.69 L=90 mult=4 m=4
xm5 bm vgl 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad='1.5*0.29' as='1.5*0.29' pd='2*1.79' ps='2*1.79' m=4
xrb2 0 bm 0 sky130_fd_pr__res_high_po W=0.69 L=160 mult=4 m=4

.control
set num_threads=1
op
print v(vg) v(ar) v(sb) v(sc) v(a)
let vg_v = v(vg)
echo "vg_v = $&vg_v"
ac dec 40 10 100meg
let loop = -v(vg) / v(vgl)
let loop_db = db(loop)
let loop_ph = 180 * cph(loop) / pi
meas ac ugf_hz when loop_db=0 fall=1
meas ac ph_ugf find loop_ph when loop_db=0 fall=1
meas ac dc_gain_db find loop_db at=10
let replica_pm_deg = 180 + ph_ugf
let replica_ugf_khz = ugf_hz / 1000
echo "replica_pm_deg = $&replica_pm_deg"
echo "replica_ugf_khz = $&replica_ugf_khz"
.endc

.end
