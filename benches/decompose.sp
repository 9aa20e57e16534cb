Cicada-Ramp frequency error decomposition at code 32
.include ../spice/cicada_ramp.spice
.include harness.sp
.param xmid=1.0 iref_dc=1.5u
vsupply vdd_src 0 {vdd}
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
vcode codev 0 pwl(0 32 19.5u 32 19.501u 16 22.5u 16 22.501u 64)

* charge mirror alone: i_ref from the bench, and x, y, a and b held at the mid-ramp level so that the pair is off
xmir vdd 0 vdd 0 vdd vbn_mir v_sw vg_mir sb_mir sc_mir 0 0 iref_mir 0 0 0 0 0 vdd 0 vdd vdd vdd vdd vdd 0 vdd x_mir y_mir a_mir b_mir pg_mir pd_mir vdd 0 ramp_core
* VBN as the bias generator makes it, 1 uA into a W = 2 um, L = 2 um diode, for the cascodes' bias
ivbn_mir vdd vbn_mir 1u
xvbn_mir vbn_mir vbn_mir 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
vg_mir vg_mir 0 1.2
imir iref_mir 0 {iref_dc}
vx_mir x_mir 0 {xmid}
vy_mir y_mir 0 {xmid}
va_mir a_mir 0 {xmid}
vb_mir b_mir 0 {xmid}

* one array unit on a 0.1 V/us ramp
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
vunit unit 0 pwl(0 0 30u 3)

.control
save v(tri_p) v(tri_n) v(sq) v(v_ref) v(v_sw) i(vunit) @m.xdut.xvi.xsc.xm7.msky130_fd_pr__nfet_01v8_lvt[id]
tran 5n 30u
wrdata wave.txt v(tri_p) v(tri_n) v(sq)
meas tran mid_ramp avg v(tri_p) from=16u to=19.5u
meas tran iref avg @m.xdut.xvi.xsc.xm7.msky130_fd_pr__nfet_01v8_lvt[id] from=16u to=19.5u
meas tran vref avg v(v_ref) from=16u to=19.5u
meas tran vsw avg v(v_sw) from=16u to=19.5u
meas tran iunit avg i(vunit) from=1u to=29u
let unit = -iunit / 1e5
print iref unit vref vsw mid_ramp > values.txt
alterparam xmid = $&mid_ramp
alterparam iref_dc = $&iref
reset
op
let icharge = i(vx_mir)
print icharge >> values.txt
.endc
.end
