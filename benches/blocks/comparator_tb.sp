* comparator block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param toff=5.2u
.include ../../build/cells/comparator.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
* en drops at 5.2 us for the disabled check
ven en 0 pwl(0 {vdd} {toff} {vdd} {toff + 1n} 0)

* bias units, held off while en is low
gbn vbias vbn cur='1u*(v(en) > 0.5*vdd)'
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad='2*0.29' as='2*0.29' pd='2*2.29' ps='2*2.29'
gbp vbp 0 cur='1u*(v(en) > 0.5*vdd)'
xbp vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 W=4 L=2 ad='4*0.29' as='4*0.29' pd='2*4.29' ps='2*4.29'
sbn vbn 0 enb 0 swoff
sbp vbp vbias enb 0 swoff
benb enb 0 v='vdd - v(en)'
.model swoff sw vt=0.9 vh=0.05 ron=1k roff=1t

* timing-pair drains at 2 MHz, 0 to 0.5 V in opposition, 3 ns edges
vinp inp 0 pulse(0 0.5 100n 3n 3n 247n 500n)
vinn inn 0 pulse(0.5 0 100n 3n 3n 247n 500n)

xcmp vdd 0 en inp inn out vbn vbp comparator

* second copy on its own supply for the input capacitance, inputs balanced
vdd2 vdd2 0 {vdd}
vcin cin 0 dc 0.25 ac 1
vcref cref 0 0.25
xcmp2 vdd2 0 en cin cref out2 vbn vbp comparator
cout2 out2 0 25f
* one standard inverter and 20 fF of wire
xload out 0 0 vdd vdd sq sky130_fd_sc_hd__inv_1
cwire out 0 20f

.control
set num_threads=1
tran 0.1n 6u
let vd = v(inp) - v(inn)
let half = 0.5 * vdd

* delays from the input crossing, averaged over cycles 3 to 8
let rise_sum = 0
let fall_sum = 0
let k = 3
while k <= 8
  meas tran tin_r when vd=0 rise=$&k
  meas tran tout_r when v(out)=half rise=$&k
  meas tran tin_f when vd=0 fall=$&k
  meas tran tout_f when v(out)=half fall=$&k
  let rise_sum = rise_sum + tout_r - tin_r
  let fall_sum = fall_sum + tout_f - tin_f
  let k = k + 1
end
let delay_rise_ns = 1e9 * rise_sum / 6
let delay_fall_ns = 1e9 * fall_sum / 6
let duty_err_pct = 100 * (delay_fall_ns - delay_rise_ns) / 500
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "duty_err_pct = $&duty_err_pct"

* out must sit at a rail through each half period
meas tran out_hi_min min v(out) from=1.2u to=1.34u
meas tran out_lo_max max v(out) from=1.45u to=1.59u
echo "out_hi_min = $&out_hi_min"
echo "out_lo_max = $&out_lo_max"

* a ninth rising edge in cycle 8 would mean chatter
let t_extra = 0
meas tran t_extra when v(out)=half rise=10 from=1.1u to=4.1u
let extra_edges = t_extra > 0
echo "extra_edges = $&extra_edges"

meas tran idd_avg avg i(vdd) from=1u to=5u
meas tran idd_off avg i(vdd) from=5.5u to=6u
meas tran out_off find v(out) at=6u
let idd_ua = -1e6 * idd_avg
let idd_off_na = -1e9 * idd_off
echo "idd_ua = $&idd_ua"
echo "idd_off_na = $&idd_off_na"
echo "out_off = $&out_off"

ac lin 1 1meg 1meg
let cin_ff = 1e15 * imag(-i(vcin)) / (2 * pi * 1e6)
echo "cin_ff = $&cin_ff"

* dc threshold from slow ramps of inp around inn at 0.25 V
alterparam toff=100u
reset
alter @vinn[pulse] = [ 0.25 0.25 0 1n 1n 1 2 ]
alter @vinp[pulse] = [ 0.22 0.28 0 20u 20u 1n 50u ]
tran 10n 40u
let vd = v(inp) - v(inn)
let half = 0.5 * vdd
meas tran t_up when v(out)=half rise=1
meas tran t_dn when v(out)=half fall=1
meas tran vth_rise find vd at=t_up
meas tran vth_fall find vd at=t_dn
let vth_rise_mv = 1000 * vth_rise
let vth_fall_mv = 1000 * vth_fall
echo "vth_rise_mv = $&vth_rise_mv"
echo "vth_fall_mv = $&vth_fall_mv"
.endc

.end
