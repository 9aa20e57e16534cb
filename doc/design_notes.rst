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

Replica amplifier out of range at ss and -40 C
-----------------------------------------------
At ss, -40 C and 1.62 V the sources of M3b and M3c sit near 1.42 V and the swing grew to 0.36 V
(window bench, ss_cold). Two trials did not close it: NMOS followers in front of ota_n brought
the inputs into range but left V_G pinned at the output limit (1.52 MHz), and wider load devices
lowered the V_G that ss needs but left V_G slewing for more than 14 us from the rail at ff.

A DC probe of the replica with the loop opened at V_G showed two causes. The loads of 12 kOhm and
a W = 2.5 um, L = 3 um triode device needed V_G of 1.33 V at ss_cold, 1.35 V at tt and 1.46 V at
ff_hot, above the 1.26 V that ota_n reached at 1.62 V. In ota_n the tail (2.9 uA) carried more
than one fold source (1.7 uA), so a fold node collapsed whenever the pair was unbalanced, and the
two stacked tops were held in triode by the cascode bias. The input range itself was never short:
the fold nodes sit about 0.2 V under VDD, so the pair stays saturated far above 1.42 V.

ota_n now has one top device per side at three bias units, above the whole tail of two units, and
the cascode bias copies a cascode at its own current under a 0.2 V drop in a res_high_po, which
sets the tops' V_SD. The input pair sits in its own p-well (deep n-well) tied to the tail, and the
tail has 1 pF of MIM to VSS. The loads were redesigned, and V_G is precharged to a level in its
window (see the entries below). The window bench now prints the loop's operating point at 1.62 V
and 1.98 V, with the amplifier's range read from its own nodes:

.. list-table::
   :header-rows: 1

   * - figure (window bench, 1.62 V)
     - tt
     - ss_cold
     - ff_hot
   * - V_G
     - 0.79 V
     - 0.92 V
     - 0.63 V
   * - SB, SC
     - 1.276, 1.276 V
     - 1.428, 1.429 V
     - 1.055, 1.057 V
   * - ota_n output range
     - 0.32 to 1.32 V
     - 0.27 to 1.37 V
     - 0.39 to 1.23 V
   * - ota_n input range
     - 0.61 to 1.88 V
     - 0.65 to 1.98 V
     - 0.58 to 1.74 V
   * - smallest room of V_G, 1.62 V and 1.98 V
     - 0.47 V
     - 0.46 V
     - 0.24 V

At ff_hot SC sits 2.7 mV above SB at 1.62 V and 4.9 mV at 1.98 V, the systematic offset of ota_n
there, which lowers the swing by about 1%.

Loads with too little trim range
--------------------------------
With the replica in range, the product of charge current and poly resistance still moves by about
+-22% over the corners: the current follows the MIM corner (about +15% at ss_cold in the whole
circuit) and the poly its corner and temperature. A load of poly in series with a triode device
must absorb all of it in the triode part. With the series poly cut far enough for ss_cold (V_G
of 1.0 V), the triode device at ff_hot carried 0.26 V and was close to saturation: a DC probe of
one load unit sank only 7% more current with its drain 0.3 V above the operating point. After
each turn the on-side drain then rose to 0.91 V and took about 90 ns to settle, and the V_SD of
the on device fell to 0.035 V (window bench, ff_hot). With more series poly, V_G at ss_cold rose
to 1.21 V, 0.15 V under the amplifier's limit, and the loop kept a 5 mV error there.

Each load is now four units, each a res_high_po of L = 90 um in series with a triode nfet_01v8
(W = 1.5 um, L = 2 um) that has a res_high_po of L = 160 um across it. The poly across the triode
device keeps the unit's incremental resistance bounded when the device saturates. The replica load
is one unit, so the quarter-current copy matches by construction. V_G needs 0.92 V at ss_cold
and 0.63 V at ff_hot, and a unit sinks 36 to 46% more current 0.3 V above its operating point
at every corner (DC probe). The PTAT cell's resistor copies the unit at 2.8 times its resistance.

The crossed corners were checked once with a DC probe of the replica (loop opened at V_G, charge
current scaled by the MIM corner, 1.62 V) against ota_n's output range there:

.. list-table::
   :header-rows: 1

   * - corner (1.62 V)
     - V_G needed
     - ota_n output range
   * - ss, 125 C, res and cap high
     - 0.94 V
     - 0.39 to 1.22 V
   * - ff, -40 C, res and cap low
     - 0.70 V
     - 0.30 to 1.36 V
   * - sf, -40 C
     - 0.77 V
     - 0.31 to 1.37 V
   * - sf, 125 C, res and cap low
     - 0.60 V
     - 0.42 to 1.21 V
   * - fs, -40 C, res and cap high
     - 0.91 V
     - 0.27 to 1.36 V
   * - fs, 125 C
     - 0.77 V
     - 0.38 to 1.21 V

Replica load copy off by the narrow-width effect
------------------------------------------------
The first quarter-current replica used a load device of a quarter of the cell's width (W = 1.5 um
against 6 um). Its narrow-width threshold shift made it 11% weaker than a quarter of the cell's
device (DC probe, tt), so the loop set V_G too high for the cell, B settled 39 mV below A' and
the swing was 0.272 V (window bench, tt). The loads are now built from one unit (previous entry).

Swing below V_SW from the on-side current
-----------------------------------------
The replica's load carries exactly 2I/4, but the cell's on-side load carries I plus the part of
the capacitor current that the timing nodes' grounded parasitics leave to the capacitor, about 4%
less at code 32. A probe at ff_hot showed B settled 38 mV below A' in the middle of each ramp, and
the swing was 0.289 V at tt and 0.266 V at ff_hot (window bench). The replica's charge source MSD is therefore 4% under
a quarter of the cell's pair (W = 115 um against 120 um), which centres the swing at code 32.

.. list-table::
   :header-rows: 1

   * - attempt (capacitor_swing, window bench)
     - tt
     - ss_cold
     - ff_hot
   * - 1. quarter-current replica, units matched by construction
     - 0.289 V
     - 0.297 V
     - 0.266 V
   * - 2. replica current 3% low, series poly cut for ss_cold
     - 0.300 V
     - 0.304 V
     - 0.274 V
   * - 3. parallel poly in each unit, replica current 4% low
     - 0.303 V
     - 0.305 V
     - 0.294 V

V_G precharged to the rail
--------------------------
V_G was held at VDD during the enable precharge, so the loop settled from far above its window.
During the precharge V_G is now taken to the V_GS of an nfet_01v8 diode (W = 8 um, L = 2 um) fed
through a res_high_po from VDD. The diode's threshold follows the load devices', so the level sits
near the V_G that the loads need at every corner. A first version fed the diode with 8 uA, which
charged the 24 pF on ota_n's output to only 0.53 V at tt and 0.69 V at ss_cold within the one-shot
(startup bench, probed). At about 45 uA V_G reaches 0.83 V at ss_cold against the 0.92 V that the
loads need there. The start-up pull-up of V_G, which acts only while the PTAT cell carries no
current, stays. First full cycle at code 64 (startup bench): 9.8 us at tt, 12.3 us at ss_cold and
9.2 us at ff_hot. At ss_cold V_G overshoots to 0.99 V when the charge current appears at 3.5 us
and settles with a time constant of a few microseconds.

Swing and references at 0.30 V
------------------------------
V_SW and V_REF stay at 0.30 V. With the swing regulated, the window bench at ss_cold and 1.62 V
gives 0.162 V from the ramp top to VDD, and the charge sources keep a V_SD of 0.16 V at the ramp
top against a saturation voltage of 0.064 V. The need of saturation voltage, 3 U_T (0.060 V at
-40 C) and the 15 mV that the filtered rail VDDC may drop is 0.139 V, so about 20 mV are left,
and the larger share of every offset at 0.25 V (0.6% for 1.5 mV instead of 0.5%) is not spent.
The margin is small. If VDDC drops more than 15 mV, or the swing sits at its upper limit with mismatch, 0.25 V
is the next step, with the replica's operating point measured again.

Random offset of ota_n (open)
-----------------------------
The first re-biased ota_n (tops W = 12 um, L = 2 um, pair W = 20 um, L = 5 um, mirror W = 8 um,
L = 10 um) had a random offset of 7.1 mV at 3 sigma (block bench ``benches/blocks/ota_n_tb.sp``,
tt, 30 samples), 2.4% of V_SW, because the short tops carry about as much transconductance as
the pair. Tops of W = 40 um, L = 4 um, a pair of W = 40 um, L = 6 um and a mirror of W = 16 um,
L = 10 um give 4.2 mV, with 79 dB of gain and 90 degrees in the replica loop (stability bench at
tt, ss_cold and ff_hot). Tops of L = 8 um gave 1.8 mV but carried less current than the tail at
W = 48 um. They need W = 80 um, which puts about 11 pF more on VBP, so the budget's 1.5 mV is
still open.

Frequency at code 32 low at ss_cold (open)
------------------------------------------
With the swing loop in range the supply step at ss_cold fell from 8.7% to 0.07% (supply bench,
1.909 MHz at 1.62 V and 1.908 MHz at 1.98 V). Two mismatch samples of the freq bench at ss_cold,
run before the offset of ota_n was cut, read 1.915 and 1.820 MHz against the lower limit of
1.90 MHz. A probe of the second sample gave a swing of 0.311 V (2% above V_SW) and a 2.3 mV
difference between SB and SC, so the swing loop explains about 2% of its 5% shortfall. Of the nominal shortfall at ss_cold (4.5%), the swing of
0.305 V takes 1.7%, and the rest lies in the charge current and the fixed error. The replica's
share under mismatch comes from the offset of ota_n and the matching of the quarter-current
replica, which mismatch samples of the window bench have not yet measured.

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
