* replica loop stability around ota_n
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param isw=0.1u
.include ../../build/cells/ota_n.spice

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
ven en 0 {vdd}
vcm vcm_src 0 0.9
rcm vcm_src vcm 10k

* bias units
ibn vbias vbn 1u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad='2*0.29' as='2*0.29' pd='2*2.29' ps='2*2.29'
ibp vbp 0 1u
xbp vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 W=4 L=2 ad='4*0.29' as='4*0.29' pd='2*4.29' ps='2*4.29'

xota vdd 0 en inp inn vg vbn vbp vcm ota_n
* triode load gates on v_g
cvg vg 0 2p

* loop broken at the load gate, closed at dc
lbreak vg vgl 1g
cbreak vgl inj 1
vinj inj 0 dc 0 ac 1

* replica load and switching-node follower m3b
* ideal currents that fade within 50 mV of the rail, as a mirror would
ba vbias ap i='6u * (1 - exp(-max(v(vbias, ap), 0) / 0.05))'
xm6 ap vgl 0 0 sky130_fd_pr__nfet_01v8 W=1 L=12 ad='1*0.29' as='1*0.29' pd='2*1.29' ps='2*1.29'
cap ap 0 10f
bsw_p vbias inp i='isw * (1 - exp(-max(v(vbias, inp), 0) / 0.05))'
xm3b 0 ap inp inp sky130_fd_pr__pfet_01v8 W=4 L=0.35 ad='4*0.29' as='4*0.29' pd='2*4.29' ps='2*4.29'
* well and wire of each follower source
cinp inp 0 40f

* reference follower, gate at the level that a' must take
vlevel level 0 0.5
bsw_n vbias inn i='isw * (1 - exp(-max(v(vbias, inn), 0) / 0.05))'
xm3c 0 level inn inn sky130_fd_pr__pfet_01v8 W=4 L=0.35 ad='4*0.29' as='4*0.29' pd='2*4.29' ps='2*4.29'
cinn inn 0 40f

.control
set num_threads=1
foreach isw 0.1u 0.5u
  alterparam isw=$isw
  reset
  op
  echo "isw = $isw"
  print v(vg) v(ap) v(inp) v(inn)
  let vg_v = v(vg)
  echo "vg_v = $&vg_v"
  ac dec 40 10 1g
  let loop = -v(vg) / v(vgl)
  let loop_db = db(loop)
  let loop_ph = 180 * cph(loop) / pi
  meas ac ugf_hz when loop_db=0 fall=1
  meas ac ph_ugf find loop_ph when loop_db=0 fall=1
  meas ac dc_gain_db find loop_db at=10
  let fixture = abs(v(inp) / v(vgl))
  meas ac replica_gain find fixture at=10
  let replica_pm_deg = 180 + ph_ugf
  let replica_ugf_khz = ugf_hz / 1000
  echo "replica_pm_deg = $&replica_pm_deg"
  echo "replica_ugf_khz = $&replica_ugf_khz"
end
.endc

.end
