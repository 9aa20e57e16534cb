Cicada-Ramp loop gain of the v-to-i loop and of the replica swing loop
.include ../spice/cicada_ramp.spice
.param vref=0.25 vsw=0.25 vcm=0.9

vdd vdd 0 {vdd}
ven en 0 {vdd}
vpre pre 0 0
vpreb preb 0 {vdd}
vref ref_src 0 {vref}
rref ref_src v_ref 10k
cref v_ref 0 1p
vsw sw_src 0 {vsw}
rsw sw_src v_sw 10k
vcm cm_src 0 {vcm}
rcm cm_src v_cm 10k
xbias vdd 0 en vbn vbp bias_gen

* v-to-i loop, broken at the gate of m7; the sc resistor is its mean value and a second copy loads the amplifier
xota vdd 0 en v_ref n gate_amp vbn vbp v_cm ota_p
lbreak gate_amp gate 1T
cbreak gate test 1T
vtest test 0 dc 0 ac 1
xsc vdd 0 en vbn v_ref 0 vdd 0 vdd gate n iref 0 0 pre_x preb_x sc_network
rsc n 0 {1/(1.6e-12*3.2e6)}
xscl vdd 0 en vbn v_ref 0 vdd 0 vdd gate_amp n_l iref_l 0 0 pre_l preb_l sc_network
rscl n_l 0 {1/(1.6e-12*3.2e6)}
xml iref_l iref_l vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=2 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
xcore vdd 0 en pre preb vbn v_sw vg sb sc 0 0 iref 0 0 0 0 0 vdd 0 vdd vdd vdd vdd vdd 0 vdd x y a b pg pd vdd 0 ramp_core
xctl vdd 0 en pre preb vbn vg sb iref pg pd vqw vqd enbl core_ctl

* replica loop, broken at v_g, with the mirror fed its mean current
xamp2 vdd 0 en sb2 sc2 vg_amp vbn vbp v_cm ota_n
lbreak2 vg_amp vg2 1T
cbreak2 vg2 test2 1T
vtest2 test2 0 dc 0 ac 1
iref2 iref2 0 1.28u
xcore2 vdd 0 en pre preb vbn v_sw vg2 sb2 sc2 0 0 iref2 0 0 0 0 0 vdd 0 vdd vdd vdd vdd vdd 0 vdd x2 y2 a2 b2 pg2 pd2 vdd 0 ramp_core
xctl2 vdd 0 en pre preb vbn vg2 sb2 iref2 pg2 pd2 vqw2 vqd2 enbl2 core_ctl

.control
save all
op
ac dec 40 10 100meg
let vi_loop = -v(gate_amp)/v(gate)
let replica_loop = -v(vg_amp)/v(vg2)
let vi_db = db(vi_loop)
let vi_ph = 180/pi*cph(vi_loop)
let replica_db = db(replica_loop)
let replica_ph = 180/pi*cph(replica_loop)
wrdata loops.txt vi_db vi_ph replica_db replica_ph
.endc
.end
