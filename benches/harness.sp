.param vdd=1.8 code=32 duty=0.5 fref=3.2e6 ten=0.2u ripple=0 rphase=0 tstop=24u
.param bit0='floor(code/1)-2*floor(code/2)' bit1='floor(code/2)-2*floor(code/4)'
.param bit2='floor(code/4)-2*floor(code/8)' bit3='floor(code/8)-2*floor(code/16)'
.param bit4='floor(code/16)-2*floor(code/32)' bit5='floor(code/32)-2*floor(code/64)'
.param bit6='floor(code/64)-2*floor(code/128)'

* supply, with an optional 20 MHz trapezoid held inside the range
vsupply vdd_src 0 dc {vdd} pulse({vdd-ripple/2} {vdd+ripple/2} {rphase} 1n 1n 24n 50n)
rsupply vdd_src vdd 0.5
vload vload 0 {vdd}

* references and clock through their source impedances
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_src en 1k
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n {duty/fref-1n} {1/fref})
rclk clk_src clk_ref 100
vref ref_src 0 0.3
rref ref_src v_ref 10k
vsw sw_src 0 0.3
rsw sw_src v_sw 10k
vcm cm_src 0 0.9
rcm cm_src v_cm 10k

* control word
vc0 c0_src 0 {vdd*bit0}
vc1 c1_src 0 {vdd*bit1}
vc2 c2_src 0 {vdd*bit2}
vc3 c3_src 0 {vdd*bit3}
vc4 c4_src 0 {vdd*bit4}
vc5 c5_src 0 {vdd*bit5}
vc6 c6_src 0 {vdd*bit6}
rc0 c0_src code0 1k
rc1 c1_src code1 1k
rc2 c2_src code2 1k
rc3 c3_src code3 1k
rc4 c4_src code4 1k
rc5 c5_src code5 1k
rc6 c6_src code6 1k

xdut vdd 0 en clk_ref code0 code1 code2 code3 code4 code5 code6 v_ref v_sw v_cm tri_p tri_n sq cicada_ramp

* pwm comparator input stage
xpwmp pwm_dp tri_p pwm_tail 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
xpwmn pwm_dn tri_n pwm_tail 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
ipwm pwm_tail 0 10u
rpwmp vload pwm_dp 20k
rpwmn vload pwm_dn 20k

* sq drives one minimum inverter
xsqp sq_b sq vload vload sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
xsqn sq_b sq 0 0 sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)'
csq sq_b 0 5f
