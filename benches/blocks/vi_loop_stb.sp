* vi loop gain, loop broken at the gate of m7 (large l to the amplifier output, large c from the test source)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* other corners: ss with .temp -40 and vdd=1.62, ff with .temp 125 and vdd=1.98
* the compensation at the gate sits in sc_network, so a second sc_network copy loads the amplifier output
* the switched-capacitor resistor is replaced by its average value 1/(c_ref f_ref)
.param vdd=1.8
.include ../../build/cells/ota_p.spice
.include ../../build/cells/sc_network.spice
vdd vdd 0 {vdd}
ven en 0 {vdd}
ibn vdd vbn 1u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibp vbp 0 1u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcms cms 0 0.9
rcm cms vcm 10k
vrefs refs 0 0.3
rref refs vref 10k
cref vref 0 1p
xota vdd 0 en vref n outa vbn vbp vcm ota_p
lbrk outa gate 1T
cbrk gate tst 1T
vtst tst 0 dc 0 ac 1
xsc vdd 0 en vbn vref 0 vdd 0 vdd gate n drain ca cb pre preb sc_network
xca ca 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
xcb cb 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
rsc n 0 195.3k
xm8 drain drain vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=13 ad=8.7 as=8.7 pd=60.58 ps=60.58
cm8 drain vdd 80p
xscl vdd 0 en vbn vref 0 vdd 0 vdd outa nl drainl cal cbl prel prebl sc_network
rscl nl 0 195.3k
xm8l drainl drainl vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=13 ad=8.7 as=8.7 pd=60.58 ps=60.58
cm8l drainl vdd 80p
.control
set num_threads=1
op
echo "op: n $&v(n) gate $&v(gate) drain $&v(drain) pre $&v(pre)"
ac dec 40 10 100meg
let t = -v(outa)/v(gate)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
meas ac a0_db find tdb at=10
let vi_pm_deg = 180 + ph_ugf
echo "vi_pm_deg = $&vi_pm_deg"
echo "vi_ugf_hz = $&ugf_hz"
meas ac f180 when tph=-180 fall=1
meas ac gm_db find tdb at=f180
.endc
.end
