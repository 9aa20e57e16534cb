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

Fixed error follows the charge current (open)
---------------------------------------------
Lowering the mirror ratio K from 10.5 to 10, to centre code 32 at typical, lowered the
frequency at code 64 by 4.8% but left code 16 within 0.2%. E went from -0.24 to -1.05 and the
code spread from 3.6% to 5.5%. At 4 MHz the half period is 125 ns, so the 20 to 40 ns that the
pair takes to recover after each switching event is a large share of it, and that time does not
scale with the current. Faster recovery after switching is the fix; it also serves the slope
nonlinearity.

Frequency depends on the clock's duty (open)
--------------------------------------------
Between CLK_REF duty 40% and 60% the frequency at typical moves by 0.99%. The block bench
``benches/blocks/vi_loop_tb.sp``, with a stand-in mirror load, showed under 20 ppm, so the dependence comes
from the whole circuit: the mirror gate line and the bias lines see the clock edges. It has not
been traced further.

Floating dummy units of the drawn array
---------------------------------------
The first extraction of the drawn core left each dummy MIM unit of the ring with its plates tied
to each other and to nothing else. ngspice found a singular matrix at those nodes, gmin and source
stepping failed, and the block bench ran for 1 min 42 s without oscillating. The ring's top and
bottom rows now carry a metal 2 line beside each capm that joins every dummy to VSS.

Timing-node wiring of the drawn mirror
--------------------------------------
With the charge-mirror units interleaved over all ten rows, each row carried six drain lines
side by side over its whole length, and the extraction gave X 432 fF and Y 504 fF, 172 fF of it
between X and Y, against the 50 fF that the schematic had assumed. M8, MSX and MSY now share the
middle rows, the replica's and the precharge diode's units fill the rows above and below, the X
and Y lines run only as far as their last unit and lie four tracks apart, and X and Y sit at the
two ends of the spine. X and Y came to 231 and 235 fF, 17 fF of it between them.

Block bench of the drawn core
-----------------------------
A first block figure, the timing capacitance in units from the ramp slope and the charge current,
read 34.3 units at tt and 68.5 at ss_cold with I_REF at 3 uA: with V_G fixed on the supply the on
node sat so high at 1.62 V that the charge sources left saturation. At 1.5 uA it read 33.8 and
48.8, and taken as a ratio of the slopes at codes 32 and 48 still 47.3 at ss_cold, because there
the ramp bends over most of its length after each switching event (the slope nonlinearity that
``slope_linearity`` records). A slope cannot resolve one unit without the replica loop, so the
block row is the frequency at code 32 in a window that a bit's units wired to the next bit
leave, and the extraction's match (lvs) holds each unit to its bit.
