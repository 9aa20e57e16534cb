* ota_p dc: offset and gain over the output range, supply current from a transient
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* other corners: ss with .temp -40 and vdd=1.62, ff with .temp 125 and vdd=1.98
.param vdd=1.8
.option savecurrents=0
.include ../../build/cells/ota_p.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
ibn vdd vbn 1u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 1u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcms cms 0 0.9
rcm cms vcm 10k
vrefs refs 0 0.3
rref refs inp 10k
cref inp 0 1p
* loop closed through an ideal level shift: out = inn + vsh
esh inn 0 out shx 1
vsh shx 0 0.8
xota vdd 0 en inp inn out vbn vbp vcm ota_p
.control
set num_threads=1
op
let vos = (v(inn) - v(inp)) * 1000
echo "op: out $&v(out) vos_mv $&vos"
dc vsh 0.35 1.1 0.01
let os = (v(inn) - v(inp))
let g = deriv(v(out)) / deriv(os)
meas dc vos_mv find os when v(out)=1.0
meas dc a_07 find g when v(out)=0.7
meas dc a_10 find g when v(out)=1.0
meas dc a_135 find g when v(out)=1.35
let vosm = vos_mv * 1000
echo "sys offset at out 1.0: $&vosm mV"
print v(out) os*1000 g > ota_dc_sweep.txt
tran 10n 20u
meas tran idd avg i(vdd) from=10u to=20u
.endc
.end
