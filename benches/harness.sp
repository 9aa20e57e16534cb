.param vdd=1.8 duty=0.5 fref=3.2e6 ten=0.2u vref=0.25 vsw=0.25 vcm=0.9

* supply source resistance and the load supply, kept apart so that power counts the ramp generator alone
rsupply vdd_src vdd 0.5
vload vload 0 {vdd}

* references through their source impedances
vref ref_src 0 {vref}
rref ref_src v_ref 10k
vsw sw_src 0 {vsw}
rsw sw_src v_sw 10k
vcm cm_src 0 {vcm}
rcm cm_src v_cm 10k
ren en_src en 1k
rclk clk_src clk_ref 100

* control word, from the code on node codev, each bit through 1 kOhm
bc0 c0_src 0 v={vdd}*(floor((v(codev)+0.5)/1)-2*floor((v(codev)+0.5)/2))
bc1 c1_src 0 v={vdd}*(floor((v(codev)+0.5)/2)-2*floor((v(codev)+0.5)/4))
bc2 c2_src 0 v={vdd}*(floor((v(codev)+0.5)/4)-2*floor((v(codev)+0.5)/8))
bc3 c3_src 0 v={vdd}*(floor((v(codev)+0.5)/8)-2*floor((v(codev)+0.5)/16))
bc4 c4_src 0 v={vdd}*(floor((v(codev)+0.5)/16)-2*floor((v(codev)+0.5)/32))
bc5 c5_src 0 v={vdd}*(floor((v(codev)+0.5)/32)-2*floor((v(codev)+0.5)/64))
bc6 c6_src 0 v={vdd}*(floor((v(codev)+0.5)/64)-2*floor((v(codev)+0.5)/128))
rc0 c0_src code0 1k
rc1 c1_src code1 1k
rc2 c2_src code2 1k
rc3 c3_src code3 1k
rc4 c4_src code4 1k
rc5 c5_src code5 1k
rc6 c6_src code6 1k
rcodev codev 0 1meg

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
