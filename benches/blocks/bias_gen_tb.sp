bias_gen start-up, enable, ripple and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../../build/cells/bias_gen.spice

* unit mirrors, plus about 1 pF of consumer gates on each line
.subckt units VDD VBN VBP ND NP
xn ND VBN 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp NP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cn VBN 0 1p
cp VBP VDD 1p
.ends

* enable step with the supply up
vsa sa 0 {vdd}
vea ea 0 pwl(0 0 5u 0 5.001u {vdd})
xa sa 0 ea vbna vbpa bias_gen
vua ua 0 {vdd}
xua ua vbna vbpa na pa units
vna na 0 0.9
vpa pa 0 0.5

* supply ramps of 1, 10 and 100 us with EN tied to the supply
vsb sb 0 pwl(0 0 5u 0 6u {vdd})
xb sb 0 sb vbnb vbpb bias_gen
xub sb vbnb vbpb nb pb units
vnb nb 0 0.9
vpb pb 0 0

vsc sc 0 pwl(0 0 5u 0 15u {vdd})
xc sc 0 sc vbnc vbpc bias_gen
xuc sc vbnc vbpc nc pc units
vnc nc 0 0.9
vpc pc 0 0

vsd sd 0 pwl(0 0 5u 0 105u {vdd})
xd sd 0 sd vbnd vbpd bias_gen
xud sd vbnd vbpd nd pd units
vnd nd 0 0.9
vpd pd 0 0

* enable pulse, then off from 30 us
vse se 0 {vdd}
vee ee 0 pwl(0 0 5u 0 5.001u {vdd} 30u {vdd} 30.001u 0)
xe se 0 ee vbne vbpe bias_gen
vue ue 0 {vdd}
xue ue vbne vbpe ne pe units
vne ne 0 0.9
vpe pe 0 0.5

* 20 MHz, 100 mVpp, 1 ns edges from 112 us, same mean as before
vsf sf1 0 pwl(0 {vdd} 112u {vdd} 112.001u {vdd-0.05})
vsf2 sf sf1 pulse(0 0.1 112.001u 1n 1n 11.5n 25n)
vef ef 0 {vdd}
xf sf 0 ef vbnf vbpf bias_gen
xuf sf vbnf vbpf nf pf units
vnf nf 0 0.9
vpf pf 0 0.5

.save i(vsa) i(vse) i(vna) i(vpa) i(vnb) i(vpb) i(vnc) i(vpc) i(vnd) i(vpd) i(vne) i(vpe) i(vnf) i(vpf)
.save v(se) v(sf) v(vbne) v(vbpe) v(vbpf) v(vbnf)
.save @m.xa.xms3.msky130_fd_pr__pfet_01v8[id] @m.xa.xms1.msky130_fd_pr__nfet_01v8[id]
.tran 5n 130u 0 20n

.control
set num_threads=1
run
let fails = 0

* unit currents at rest
let ina = -i(vna)
let ipa = i(vpa)
let isa = -i(vsa)
meas tran inom avg ina from=90u to=110u
meas tran ipnom avg ipa from=90u to=110u
meas tran idd avg isa from=90u to=110u
let unit_n_ua = inom*1e6
let unit_p_ua = ipnom*1e6
let supply_ua = idd*1e6
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "supply_ua = $&supply_ua"
let ikick = abs(@m.xa.xms3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xa.xms1.msky130_fd_pr__nfet_01v8[id])
meas tran istart avg ikick from=90u to=110u
let startup_static_na = istart*1e9
echo "startup_static_na = $&startup_static_na"
if supply_ua gt 15
  let fails = fails + 1
end

* 90 percent of the final current, every start case must reach it and stay
let ref = 0.9*inom
let inb = -i(vnb)
let inc = -i(vnc)
let ind = -i(vnd)
let ta = 1
let tb = 1
let tc = 1
let td = 1
meas tran ta when ina=$&ref cross=1
meas tran tb when inb=$&ref cross=1
meas tran tc when inc=$&ref cross=1
meas tran td when ind=$&ref cross=1
if ta = 1 | tb = 1 | tc = 1 | td = 1
  echo "error: a start case never reached 90 percent"
  let fails = fails + 1
end
meas tran fa avg ina from=120u to=130u
meas tran fb avg inb from=120u to=130u
meas tran fc avg inc from=120u to=130u
meas tran fd avg ind from=120u to=130u
let rest_err = max(max(abs(fa/inom - 1), abs(fb/inom - 1)), max(abs(fc/inom - 1), abs(fd/inom - 1)))
if rest_err gt 0.02
  echo "error: a start case rests away from the nominal current"
  let fails = fails + 1
end
let settle_en_us = (ta - 5u)*1e6
let settle_ramp1_us = (tb - 5u)*1e6
let settle_ramp10_us = (tc - 15u)*1e6
let settle_ramp100_us = (td - 105u)*1e6
echo "settle_en_us = $&settle_en_us"
echo "settle_ramp1_us = $&settle_ramp1_us"
echo "settle_ramp10_us = $&settle_ramp10_us"
echo "settle_ramp100_us = $&settle_ramp100_us"
* en from its edge, the 1 us ramp from its start, the 10 us ramp from its end
let settle_us = max(max(settle_en_us, settle_ramp1_us), settle_ramp10_us)
echo "settle_us = $&settle_us"
if settle_us gt 5
  let fails = fails + 1
end

* enable low
let ise = -i(vse)
let ine = -i(vne)
let ipe = i(vpe)
let vbpe_drop = v(se) - v(vbpe)
meas tran ioff avg ise from=60u to=100u
meas tran inoff avg ine from=60u to=100u
meas tran ipoff avg ipe from=60u to=100u
meas tran vbnoff max v(vbne) from=60u to=100u
meas tran vbpoff max vbpe_drop from=60u to=100u
let off_supply_na = ioff*1e9
let off_unit_na = max(abs(inoff), abs(ipoff))*1e9
let off_vbn_mv = vbnoff*1e3
let off_vbp_drop_mv = vbpoff*1e3
echo "off_supply_na = $&off_supply_na"
echo "off_unit_na = $&off_unit_na"
echo "off_vbn_mv = $&off_vbn_mv"
echo "off_vbp_drop_mv = $&off_vbp_drop_mv"
if off_supply_na gt 10 | off_unit_na gt 10
  let fails = fails + 1
end

* ripple against the clean stretch just before it
let inf = -i(vnf)
let ipf = i(vpf)
let vsgf = v(sf) - v(vbpf)
meas tran nclean avg inf from=95u to=110u
meas tran pclean avg ipf from=95u to=110u
meas tran nrip avg inf from=115u to=130u
meas tran prip avg ipf from=115u to=130u
meas tran nmax max inf from=115u to=130u
meas tran nmin min inf from=115u to=130u
meas tran vsgmax max vsgf from=115u to=130u
meas tran vsgmin min vsgf from=115u to=130u
meas tran vbnmax max v(vbnf) from=115u to=130u
meas tran vbnmin min v(vbnf) from=115u to=130u
let ripple_n_shift_pct = (nrip/nclean - 1)*100
let ripple_p_shift_pct = (prip/pclean - 1)*100
let ripple_n_pp_pct = (nmax - nmin)/nclean*100
let ripple_vsg_pp_mv = (vsgmax - vsgmin)*1e3
let ripple_vbn_pp_mv = (vbnmax - vbnmin)*1e3
echo "ripple_n_shift_pct = $&ripple_n_shift_pct"
echo "ripple_p_shift_pct = $&ripple_p_shift_pct"
echo "ripple_n_pp_pct = $&ripple_n_pp_pct"
echo "ripple_vsg_pp_mv = $&ripple_vsg_pp_mv"
echo "ripple_vbn_pp_mv = $&ripple_vbn_pp_mv"

echo "bias_fails = $&fails"
if fails gt 0
  echo "BIAS_GEN FAILED"
end
.endc
.end
