clock_gen gap, edges, enable and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../../build/cells/clock_gen.spice

.param per=312.5n
.subckt dut VDD EN CLK PH1 PH1B PH2 PH2B
x1 VDD 0 EN CLK PH1 PH1B PH2 PH2B clock_gen
c1 PH1 0 100f
c2 PH1B 0 100f
c3 PH2 0 100f
c4 PH2B 0 100f
.ends

* enable rises at 1 us, clock through 1 kOhm with 1 ns edges
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
vck ck0 0 pulse(0 {vdd} 0.1u 1n 1n {per/2-1n} {per})
rck ck0 ck 1k
xa vdd en ck ph1_50 ph1b_50 ph2_50 ph2b_50 dut

* 40 and 60 percent duty, own supplies
vdd40 vdd40 0 {vdd}
vck40 ck40 0 pulse(0 {vdd} 0.1u 1n 1n {0.4*per-1n} {per})
xb vdd40 en ck40 ph1_40 ph1b_40 ph2_40 ph2b_40 dut
vdd60 vdd60 0 {vdd}
vck60 ck60 0 pulse(0 {vdd} 0.1u 1n 1n {0.6*per-1n} {per})
xc vdd60 en ck60 ph1_60 ph1b_60 ph2_60 ph2b_60 dut

.tran 0.02n 4.7u 0 0.2n

.control
set num_threads=1
run
let fails = 0
let half = v(vdd)[0]/2
let top = 0.9*v(vdd)[0]
let bot = 0.1*v(vdd)[0]

* enable low with the clock running
meas tran off_ph1 max v(ph1_50) from=0.2u to=0.99u
meas tran off_ph2 max v(ph2_50) from=0.2u to=0.99u
meas tran off_ph1b min v(ph1b_50) from=0.2u to=0.99u
meas tran off_ph2b min v(ph2b_50) from=0.2u to=0.99u
let off_err_mv = max(max(off_ph1, off_ph2), max(v(vdd)[0] - off_ph1b, v(vdd)[0] - off_ph2b))*1e3
echo "off_err_mv = $&off_err_mv"
if off_err_mv gt 0.1*v(vdd)[0]*1e3
  let fails = fails + 1
end

* gaps: every off edge of one phase pair before any on edge of the other, at mid-supply
let per = 312.5e-9
let gap_ns = 0
foreach d 50 40 60
  let off1 = -1
  let off1b = -1
  let on2 = -1
  let on2b = -1
  let off2 = -1
  let off2b = -1
  let on1 = -1
  let on1b = -1
  meas tran off1 when v(ph1_$d)=$&half fall=1 td=4u
  meas tran off1b when v(ph1b_$d)=$&half rise=1 td=4u
  meas tran on2 when v(ph2_$d)=$&half rise=1 td=4u
  meas tran on2b when v(ph2b_$d)=$&half fall=1 td=4u
  meas tran off2 when v(ph2_$d)=$&half fall=1 td=4u
  meas tran off2b when v(ph2b_$d)=$&half rise=1 td=4u
  meas tran on1 when v(ph1_$d)=$&half rise=1 td=4u
  meas tran on1b when v(ph1b_$d)=$&half fall=1 td=4u
  let found = off1 gt 0 & off1b gt 0 & on2 gt 0 & on2b gt 0 & off2 gt 0 & off2b gt 0 & on1 gt 0 & on1b gt 0
  if found = 0
    echo "error: missing phase edges at duty $d"
    let fails = fails + 1
  end
  let on2 = on2 + (on2 lt off1)*per
  let on2b = on2b + (on2b lt off1)*per
  let on1 = on1 + (on1 lt off2)*per
  let on1b = on1b + (on1b lt off2)*per
  let g12 = min(min(on2 - off1, on2 - off1b), min(on2b - off1, on2b - off1b))*1e9
  let g21 = min(min(on1 - off2, on1 - off2b), min(on1b - off2, on1b - off2b))*1e9
  let gpp = min(on2 - off1, on1 - off2)*1e9
  let gbb = min(on2b - off1b, on1b - off2b)*1e9
  let gmin = min(g12, g21)
  echo "gap_ph_$d = $&gpp ns"
  echo "gap_phb_$d = $&gbb ns"
  echo "gap_all_$d = $&gmin ns"
  if $d = 50
    let gap_ns = gmin
  end
  if gmin lt 2
    let fails = fails + 1
  end
end
echo "gap_ns = $&gap_ns"

* edges at the 100 fF loads
meas tran tr1a when v(ph1_50)=$&bot rise=1 td=4u
meas tran tr1b when v(ph1_50)=$&top rise=1 td=4u
meas tran tf1a when v(ph1_50)=$&top fall=1 td=4u
meas tran tf1b when v(ph1_50)=$&bot fall=1 td=4u
meas tran trba when v(ph1b_50)=$&bot rise=1 td=4u
meas tran trbb when v(ph1b_50)=$&top rise=1 td=4u
let rise_ns = (tr1b - tr1a)*1e9
let fall_ns = (tf1b - tf1a)*1e9
let rise_b_ns = (trbb - trba)*1e9
echo "ph1_rise_ns = $&rise_ns"
echo "ph1_fall_ns = $&fall_ns"
echo "ph1b_rise_ns = $&rise_b_ns"
meas tran m1 when v(ph1_50)=$&half fall=1 td=4u
meas tran m1b when v(ph1b_50)=$&half rise=1 td=4u
meas tran m2 when v(ph1_50)=$&half rise=1 td=4u
meas tran m2b when v(ph1b_50)=$&half fall=1 td=4u
let skew_ns = max(abs(m1b - m1), abs(m2b - m2))*1e9
echo "ph1_ph1b_skew_ns = $&skew_ns"

* supply current over ten periods, load included
let idd = -i(vdd)
meas tran iavg avg idd from=1.5u to=4.625u
let supply_ua = iavg*1e6
echo "supply_ua = $&supply_ua"

echo "clock_fails = $&fails"
if fails gt 0
  echo "CLOCK_GEN FAILED"
end
.endc
.end
