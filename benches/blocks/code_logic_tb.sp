code_logic all 128 codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../../build/cells/code_logic.spice

.param slot=40n

vdd vdd 0 {vdd}
* binary count, one code per 40 ns slot, 1 ns edges through 1 kOhm
vc0 s0 0 pulse(0 {vdd} {slot} 1n 1n {slot-1n} {2*slot})
vc1 s1 0 pulse(0 {vdd} {2*slot} 1n 1n {2*slot-1n} {4*slot})
vc2 s2 0 pulse(0 {vdd} {4*slot} 1n 1n {4*slot-1n} {8*slot})
vc3 s3 0 pulse(0 {vdd} {8*slot} 1n 1n {8*slot-1n} {16*slot})
vc4 s4 0 pulse(0 {vdd} {16*slot} 1n 1n {16*slot-1n} {32*slot})
vc5 s5 0 pulse(0 {vdd} {32*slot} 1n 1n {32*slot-1n} {64*slot})
vc6 s6 0 pulse(0 {vdd} {64*slot} 1n 1n {64*slot-1n} {128*slot})
r0 s0 c0 1k
r1 s1 c1 1k
r2 s2 c2 1k
r3 s3 c3 1k
r4 s4 c4 1k
r5 s5 c5 1k
r6 s6 c6 1k

x1 vdd 0 c0 c1 c2 c3 c4 c5 c6 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 code_logic

* switch gate loads, 2^i x 10 fF + 20 fF on each line
cd0 d0 0 30f
cd1 d1 0 40f
cd2 d2 0 60f
cd3 d3 0 100f
cd4 d4 0 180f
cd5 d5 0 340f
cd6 d6 0 660f
cb0 db0 0 30f
cb1 db1 0 40f
cb2 db2 0 60f
cb3 db3 0 100f
cb4 db4 0 180f
cb5 db5 0 340f
cb6 db6 0 660f

.save v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5) v(db6) i(vdd)
.tran 0.1n 5.12u 0 1n

.control
set num_threads=1
run
meas tran ileak avg i(vdd) from=5.09u to=5.115u
let static_na = abs(ileak)*1e9
echo "static_na = $&static_na"
linearize v(vdd) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5) v(db6)
let vsup = v(vdd)[0]
let fails = 0
let checks = 0
let bad_codes = 0
let code = 0
while code lt 128
  * sample 3 ns before the next code
  let idx = (code + 1)*400 - 30
  let clamp = (code lt 16)
  let wrong = 0
  let bit = 0
  while bit lt 7
    let raw = floor(code/(2^bit)) - 2*floor(code/(2^(bit + 1)))
    let want = raw*(1 - clamp) + clamp*(bit eq 4)
    let d = v(d$&bit)[idx]
    let db = v(db$&bit)[idx]
    let ok_d = want*(d gt 0.9*vsup) + (1 - want)*(d lt 0.1*vsup)
    let ok_db = (1 - want)*(db gt 0.9*vsup) + want*(db lt 0.1*vsup)
    let wrong = wrong + (1 - ok_d) + (1 - ok_db)
    let checks = checks + 2
    let bit = bit + 1
  end
  if wrong gt 0
    echo "code $&code: $&wrong wrong outputs"
    let bad_codes = bad_codes + 1
  end
  let fails = fails + wrong
  let code = code + 1
end
echo "outputs_checked = $&checks"
* a check line that errors leaves its count short
if checks ne 1792
  echo "error: only $&checks of 1792 outputs were checked"
  let fails = fails + 1
end
echo "bad_codes = $&bad_codes"
echo "code_fails = $&fails"
if fails gt 0
  echo "CODE_LOGIC FAILED"
  quit 1
end
.endc
.end
