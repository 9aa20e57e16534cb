Design notes
============

Each entry is a failure met while building the first circuit, with its cause and its fix. An
entry without a fix is still open and stands in ``signoff/pending``.

Swing far below V_SW
--------------------
The first timing core ran at 6.2 MHz with a swing of 0.09 V across the capacitor. The resistor
of the PTAT switching-current cell had been drawn as eight triode devices in parallel instead of in
series, so M3b ran at about 70 times the intended current and A' sat 0.3 V low. The devices are now
in series.

No model for a narrow long device at ss and -40 C
-------------------------------------------------
An nfet_01v8 of W = 0.42 um and L = 20 um stops ngspice at ss and -40 C (Pclm is not positive in
its bin). The start-up sense device uses L = 8 um, and no device of that size remains.

Pure triode loads saturate after each switching event
-----------------------------------------------------
With loads made of triode devices alone, A' of about 0.55 V left the load close to saturation, so
it could sink little more than 2I. After each switching event the charge moved onto A or B
drained slowly, the on device stayed in triode for up to 100 ns, the ramps bent (22% of swing) and
at 1.62 V every third cycle ran long. Each load is now a 12 kOhm res_high_po in series with a
triode nfet_01v8 (W = 2.5 um, L = 3 um) on V_G. The fixed part is linear, so the recovery takes
about 20 ns, and the swing at typical came to 0.306 V. The PTAT resistor copies the same
structure.

Replica loop latched with V_G low
---------------------------------
With a weak start-up pull-up the replica amplifier held V_G near 0.7 V for more than 10 us. At that
V_G neither the replica load nor the load under M3c could sink 2I, so A' and the drain of M3c
both rose to the supply and SB and SC were compared near the rail, where the error has no
dependable sign. M3c now drains to VSS, so SC no longer follows V_G, and V_G is held at the rail
during the enable precharge and whenever the PTAT cell carries no current.

Replica loop too slow to start
------------------------------
The first ota_n carried 0.5 uA in its tail and slewed V_G at about 0.02 V/us, so V_G took about
28 us to settle and the function window saw 3 to 9 MHz. The tail and the folding currents were
raised four times. An eight-fold increase made the loop ring, because node SB, fed by the small
switching current, sets a second pole near 1 MHz.

Replica amplifier out of range at ss and -40 C (open)
-----------------------------------------------------
At ss, -40 C and 1.62 V the sources of M3b and M3c sit near 1.42 V, above the input range of
ota_n, and the V_G that the loads would need is above the 1.26 V that ota_n's output stack reaches
there. The loop stops regulating and the swing grows to 0.38 V, so the frequency at code 32 falls
to 1.60 MHz. Two trials did not close it: NMOS followers in front of ota_n brought the inputs into
range but left V_G pinned at the output limit (1.52 MHz), and wider load devices lowered the V_G
that ss needs but left V_G slewing for more than 14 us from the rail at ff. The fix needs an
amplifier output that reaches about 1.5 V at 1.62 V together with input level shifting.

Supply ripple locks the oscillator (open)
-----------------------------------------
With 100 mVpp of 20 MHz ripple the period locks to eight or ten ripple periods (400 or 500 ns
against 485 ns clean), an 18% deviation. Each 1 ns supply edge moves both timing nodes by about
45 mV through the drain capacitance of the charge sources, whose wells and gate line follow VDD.
The on node then kicks the drain of the on device, which is the gate of the off device, by 50 to
90 mV for a few nanoseconds, so a ramp within that distance of its threshold switches at the edge.
A run of the timing core alone, with an ideal amplifier and ideal bias (a design-time deck that
the project does not keep), locked only from 513 to 500 ns, so most of the effect comes through
the loop and bias nodes of the whole circuit. Filtering the supply of
the charge sources and shrinking their drain area are the next trials.

Code 127 decoded as 63 in the benches
-------------------------------------
The bench decoded the control word with floor(code / 2^k + 0.01), which turns 127/128 into 1 and
gave bit 6 the value -1, so code 127 ran at code 63's frequency. The harness now rounds with
floor((code + 0.5) / 2^k).

Slow settling tail after enable (open)
--------------------------------------
At typical the frequency still rose by 2% between 12 us and 18 us after enable. The enable
precharge of sc_network leaves M7's gate at about 0.34 V against 0.9 V, because its 1.5 uA
replica cannot charge the 3.2 pF compensation network within the 1.3 us one-shot, and the V-to-I
loop then settles for about 15 us. The measurement windows now open 16 us after enable, and the
start-up row (first cycle within 5% of the settled period) is still met. A stronger precharge
source is the fix.

Fixed error and turn step came from the array switches
-------------------------------------------------------
E was -1.05 at tt and moved by units between corners, the slope nonlinearity was 2.3% at tt,
and the capacitor voltage appeared to step back by 80 mV at each turn. A probe of one period at
tt (the function deck with time points forced every 0.25 ns) saved both plates of bit 5 as well as
X and Y. Before a turn X - Y was -0.2925 V while the plates read -0.2800 V, so 12.5 mV stood
across the two switch groups at the ramp current of 11 uA (about 1.1 kOhm at code 32, 35 kOhm
for a unit). During the turn the capacitor current peaked at 52 uA, and X - Y jumped by 91 mV while
the plates moved by only 10 mV. The step was the switches' drop, not charge lost from the
capacitor, and 2 I R_sw of it stays for the whole ramp, which is the R_sw term of E.

Three trials were made on the step at tt (code 32, settled deck). NMOS diode clamps of
4/0.15 um on A, B and the replica node cut the drain peak from 1.14 V to 0.82 V and left the
step at 92 mV. Dummy pair devices of M1's size that cross-couple the gate swings equally onto X
and Y cut it to 68 mV. Array switches of 2 um a unit in place of 0.6 um cut it to 32 mV, took E to
0.065 at tt and 0.075 at ss_cold, and the slope nonlinearity at tt to 1.25%. Wider switches
(4 and 6 um) left the step near 25 mV and made the slope worse (3.6% and 5.3%), and 1 um gave
-0.45 for E. The switches are now 2 um a unit.

Slope at ff_hot after the turn (open)
-------------------------------------
With 2 um switches the slope nonlinearity at ff_hot rose from 0.76% to 2.9% (1 um: 1.44%,
1.4 um: 2.17%). A probe at ff_hot showed no step at the turn, but the on-side drain stays near
0.96 V and the on node falls by 0.29 V over about 40 ns, because the device that turns on is in
triode (V_SD about 0.09 V) and the common mode of X and Y slews through the load resistance. The
parasitic capacitance of the ramping node then adds C_pX dY/dt to the ramp current, so the ramp
runs 40% faster in its first 10 ns. The larger switch junctions slow that common-mode settling. A
faster common-mode discharge at the turn, or less capacitance on X and Y, is the next trial.

Frequency depends on the clock's duty (open)
--------------------------------------------
Between CLK_REF duty 40% and 60% the frequency at typical moves by 0.99%. The block bench
``benches/blocks/vi_loop_tb.sp``, with a stand-in mirror load, showed under 20 ppm, so the dependence comes
from the whole circuit: the mirror gate line and the bias lines see the clock edges. It has not
been traced further.
