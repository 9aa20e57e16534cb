Design notes
============

Each entry is a failure met while designing the circuit or its layout, with its cause and its fix.
An entry marked open has no fix yet and stands in ``signoff/pending``.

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
a quarter of the cell's pair (9.6 mirror units against ten for MSC), which centres the swing at code 32.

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

Random offset of ota_n
----------------------
The first re-biased ota_n (tops W = 12 um, L = 2 um, pair W = 20 um, L = 5 um, mirror W = 8 um,
L = 10 um) had a random offset of 7.1 mV at 3 sigma (block bench ``benches/blocks/ota_n_tb.sp``,
tt, 30 samples), 2.4% of V_SW. Tops of 40/4 um, a pair of 40/6 um and a mirror of 16/10 um gave
4.2 mV. In that design each saturated top of 40/4 um at 3.4 uA referred 0.93 mV to the input,
against 0.38 mV for the mirror and 0.21 mV for the pair (per device, from the operating point):
with V_SD held near 0.2 V a saturated top cannot run at a low gm/I, and a long top needs
W = 80 um on VBP.

The tops are now 20/20 um in triode, gated by VBPL from a local copy: two VBN units (M16) into a
top copy of 14.5/20 um (M18) whose V_SD is set by a cascode copy on VBPC (M17), so the tops carry
1.38 times its current at their own V_SD. VBP is no longer used by ota_n; the pin stays so that
the symbol does not change. The pair is 200/4 um, the mirror 48/20 um and the cascodes 96/4 um,
because the tops' output conductance now passes the cascodes' threshold offset on. Tops over
tail current: 1.30 at tt, 1.26 at ss_cold, 1.33 at ff_hot.

.. list-table::
   :header-rows: 1

   * - vos_3sigma_mv (``ota_n_tb.sp``; corners with the kit's model files in place of the .lib line)
     - tt
     - ss_cold
     - ff_hot
   * - 30 samples
     - 1.09
     - 1.00
     - 1.28
   * - 100 samples
     - 1.13
     - 1.07
     - 1.25
   * - before (30 samples)
     - 4.16
     - 3.82
     - 4.70

Trials, at the loop's operating point (tt 1.8 V, ss_cold and ff_hot 1.62 V, 30 samples), with the
replica margin from copies of the stability decks:

.. list-table::
   :header-rows: 1

   * - trial
     - offset, 3 sigma (tt, ss_cold, ff_hot)
     - replica margin
   * - local triode tops 16/20, pair 80/6, mirror 24/20, tops 2.5 units
     - 1.20, 1.06, 1.45 mV
     - 67, 66, 72 deg; tops below the tail at ss_cold (0.96)
   * - pair 100/8, mirror 48/20, tops 3 units, R1 12 um
     - 1.15, 1.02, 1.38 mV
     - 54, 53, 60 deg
   * - same, R1 40 um
     - same
     - 70, 69, 76 deg
   * - two tops of 40/20 in series
     - 1.13 mV at ff_hot
     - VBPL settled 16.5 us after enable (6.2 us single), dropped
   * - R2 270 um
     - 1.14, 1.10, 1.23 mV
     - gain at the bench point at ss_cold, 1.62 V: 60.0 dB, so R2 stays 220 um

At 1.62 V the output reaches 1.32 V at tt and 1.34 V at ss_cold (block bench), 40 mV below the
saturated tops, so the bench's gain point at tt and 1.62 V (out 1.1 to 1.3 V) reads 58.9 dB
against 67.7 dB. At the loop's V_G the gain is 78.4, 84.4 and 70.8 dB at tt, ss_cold and ff_hot.

Replica loop margin lost to the larger pair
-------------------------------------------
With a pair of 100/8 um and a mirror of 48/20 um the replica loop kept 54 degrees at tt
(``stability``, probed). SB is driven by M3B at the PTAT mirror's 0.44 uA (8.3 uS), the pair's
gate capacitance grew from 1.1 pF to about 3.5 pF, and the mirror pole fell near the crossover.
R1 went from 12 um to 40 um (zero near 0.4 MHz): 70.4, 69.8 and 76.2 degrees at tt, ss_cold and
ff_hot. A hold capacitor of 42 by 42 um, meant to keep V_G's impedance at 20 MHz as before,
delayed the first cycle at ss_cold to 19.4 us against 18.3 us (``startup``), so C4 stays 32 by
32 um.

Start-up at ff_hot held up by the tail
--------------------------------------
With the tops on while disabled the first settled cycle at ff_hot came at 24.1 us against 14.0 us
(``startup``). TAIL sat at the rail during the disable; after enable, with the pair off, its fall
through the pair's gate-to-body capacitance (body on the tail) pulled SB to -0.35 V, and the PTAT
mirror's 0.44 uA took until 16 us to raise it. TAIL is now held at VSS and the tops are off while
disabled.

Block bench of the replica loop
-------------------------------
``benches/blocks/replica_stb.sp`` loaded ota_n with the first circuit's stand-in loads: V_G 1.50 V
and 60 or 85 degrees at tt. It now holds the replica (M3D, one load unit, M3B), the reference
M3C on V_SW and both four-unit cell loads, at the whole circuit's currents at tt. It leaves out
the PTAT cell's path from V_G to SB's current. At tt it reads V_G 0.780 V, 69.7 degrees and a
crossover of 414 kHz, against 0.784 V, 70.4 degrees and 391 kHz in the whole-circuit stability
bench on the extracted core.

The ota_n figures above were run on the circuit before the start-up changes of the entry
"Start-up transients after the one-shots".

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

Supply ripple locks the oscillator
----------------------------------
With 100 mVpp of 20 MHz ripple the period locked to eight or ten ripple periods (400 or 500 ns
against 485 ns clean), an 18% deviation. The ripple-path bench (``ripple_paths``, tt, first
circuit) found the paths that the plan's probe table names: 126 mV on the V_REF pin, 214 mV on
M7's gate with a mean shift of -23 mV, 164 mV on IREF, 100 mV on the gate line, a kick of 49 mV
on X and Y and 195 mV on the on-side drain at each supply edge, and a clean period spread of
0.50%. The fixes, each at its source:

- 10 pF MIM hold capacitors behind V_REF, V_SW and V_CM (``ref_hold``).
- ota_p's input pair in its own well on the tail, the tail held by 2 pF to VSS.
- ota_p's PMOS side (output stage, cascode bias, tail source) on a local rail VDDA, 10 kOhm and
  20 pF from VDD, with its PMOS bias made locally from VBN on that rail, so that no bias line
  crosses between VDD and VDDA.
- The pfet switches on M7's gate in a well on the gate, and their gate line PREB driven from a
  quiet rail (50 kOhm, 5 pF), because PREB reached the gate through their overlap.
- The charge sources, M8, the replica charge sources and the precharge diode on VDDC,
  260 Ohm and about 200 pF from VDD (52 ns); every capacitor of the mirror gate line sits on VDDC.

The first pass left 3.6 mV on M7's gate, 21 mV on VDDC and a 20 mV kick on X and Y
(``ripple_paths``, tt). The present design, from ``ripple_paths`` (20 MHz ripple peak to peak,
mean shift in brackets, mV; the shift of V_G includes its settling drift between the windows):

=========================  ===================  ==============  ==============  ==============
node                       first circuit, tt    tt              ss_cold         ff_hot
=========================  ===================  ==============  ==============  ==============
V_REF pin                  126 (0.0)            0.04 (0.0)      0.04 (0.0)      0.02 (0.0)
N                          4.7 (+2.3)           0.10 (+0.07)    0.11 (-0.17)    0.10 (+0.08)
M7's gate                  214 (-23)            2.2 (+0.06)     1.6 (-0.08)     3.8 (+0.04)
VDDC minus gate line       (no VDDC)            0.34 (-0.66)    1.27 (+0.37)    0.26 (-0.83)
V_G                        24 (-77)             8.9 (-57)       10 (-18)        9.1 (-20)
SB                         44 (-24)             3.1 (+9.9)      8.9 (+5.9)      3.5 (+3.5)
kick on X, one edge        49                   21              17              20
kick on the on-side drain  195                  91              81              76
clean period spread (%)    0.50                 4.1             0.42            2.5
=========================  ===================  ==============  ==============  ==============

Replica sources on the old mirror reference
-------------------------------------------
After M8 became two degenerated units of 20/10, MSD and MSC (480/2, no degeneration) drew
about 90 uA each from the gate line's level, VDDC sagged by 100 mV and the swing loop lost its
range. They are now each forty units' worth of the same device (800/10, eight fingers) with
the unit resistor over forty, 2I as before.

PMOS precharge switches cannot pass the gate line
-------------------------------------------------
The bypass and precharge switches of the gate line were pfets on PREB. The line settles 1.1
to 1.2 V below VDD, under a pfet threshold, so the switches opened before the line arrived and
the precharge diode sat 0.2 V below the line (``precharge``, tt). They are nfets on PRE now.

Mirror gate line settles slowly
-------------------------------
With the source degeneration the reference M8 presents about 90 kOhm (1/gm plus its
resistor), not the 30 kOhm of the plan, and the line holds about 110 pF (the replica sources
carry 2I each). Its slowest mode is therefore the line capacitance times M8's resistance and
both filter resistors, about 12 us, and a 10 mV precharge error still shows as a drift of the
period after 16 us (``precharge``, tt). The filter resistors were cut to 20 kOhm and 5 kOhm,
which still attenuates 6.4 MHz about a thousandfold. The plan's 1.5 us cannot hold with a
mirror to the sigma rule: the line must then be smaller (replica sources at a quarter of the
current) and the precharge accurate.

V-to-I loop overshoots after the one-shot
-----------------------------------------
At the end of the enable one-shot M7's gate fell from its precharged 0.94 V to 0.3 V and
came back only after 5 us, with IREF floating meanwhile, which moved the gate line by 40 mV
(``precharge``, tt). The precharged gate sat 30 to 70 mV high, so M7 pushed N 80 mV above
V_REF against the weak clamp of N, and ota_p left the one-shot sinking its full output
current into a node of 60 fF. The V-to-I loop now has its own one-shot of about 2 us, the
clamp of N is four times wider, the gate replica sits at the settled level, and the gate line
stays bypassed and held by the precharge diode for about 5 us, until the loop has settled.

No drain room for M7 at ss_cold
-------------------------------
With M8 as two degenerated units of 20/10 on VDDC, its gate-source voltage at ss_cold is about
1.30 V, so at 1.62 V its diode left M7's drain at 0.29 V against N at 0.28 V. M7 went into
triode, its gate ran to the rail and the V-to-I loop had no gain (``stability``, ss_cold).
M8's gate is now a follower (2/1 nfet, 8 uA) below its drain, which moves M7's drain to
about 1.0 V at ss_cold and 1.34 V at tt, and holds M8's drain near the charge sources' own
drain level. A 1.5 pF capacitor from M7's drain to VDDC sets the dominant pole of that local
loop. The V-to-I loop's margin is 71, 63 and 54 degrees at ss_cold, tt and ff_hot
(``stability``).

Period deviation with supply ripple
-----------------------------------
Row ripple_period, bench ``ripple`` at tt; the first circuit read 21.6%.

1. Hold capacitors, ota_p's tail wells and quiet rail, VDDC and the two-section gate line:
   8.9% (``ripple``, tt). The rippled periods lock to 500 ns, ten ripple periods, and the clean
   periods still drift from 466 to 498 ns, because V_G was held at the rail for the whole 8 us
   gate-line one-shot and the replica loop then slewed for 20 us. ``ripple_paths`` at tt shows
   V_G's mean moving by -70 mV under ripple and SB's by +12 mV (ota_n, whose input wells and
   PMOS side still sit on VDD), and a 20 mV kick on X and Y at each supply edge from the
   wells and gates of the array switches, which sit on VDD; the charge-source gate drive
   (VDDC minus the gate line) carries 0.3 mV.
2. PREB, which only releases V_G now, follows the short one-shot of the V-to-I loop:
   6.4% (``ripple``, tt). The clean window still drifts by 4%, and the lock to 500 ns remains.
3. A wider level-shift follower, so that M8 keeps its drain room at ff_hot: 5.7% at tt, 3.0%
   at ss_cold and 5.1% at ff_hot (``ripple``). The clean periods at tt still rise from 462 to
   500 ns between 16 and 26 us, and the rippled ones sit at 500 ns. The row stays open; what
   remains is the settling tail, the replica loop's rectification and the kick through the
   array switches, none of them in this converter.

The same design reads 3.0% at tt, 5.4% at ss_cold and 0.75% at ff_hot at code 33
(``ripple_detuned``), against 23%, 60% and 23% for the first circuit.

4. The start-up changes, the floorplan with 262 fF on X and Y and the new ota_n: 4.75% at tt,
   2.61% at ss_cold and 1.27% at ff_hot (signoff run of 2026-12-20, extracted core), and
   7.55%, 1.61% and 2.78% at code 33. The clean periods at tt still scatter with the clock's
   phase, and the kick through the array switches is unchanged.

5. to 7. Quiet rails, cascodes, VCAS on VDDC and a V_G filter: see Drain level moves after a
   supply step. The clean-clone run of a9e99d1 read 3.63%, 3.30% and 1.62%, and 1.54%, 2.15% and
   1.67% at code 33; the clean period spread at tt is 0.10% (``ripple_paths``, schematic).

8. The ``ripple`` and ``ripple_detuned`` decks ran ``tran 5n`` with no maximum step, so every
   reading above carries the numerical period scatter of R42. Both now run at a 1 ns maximum
   step. The check at half the step, whole circuit with the core's extraction, array switches of
   4 um nfets and 1 um pfets and the 1.25 pF VCAS bypass:

.. list-table::
   :header-rows: 1

   * - maximum step
     - clean period, tt
     - row, tt
     - clean period, ss_cold
     - row, ss_cold
     - clean period, ff_hot
     - row, ff_hot
   * - none (5 ns points)
     - 484.11 ns
     - 3.64%
     - 509.22 ns
     - 3.72%
     - 427.48 ns
     - 1.90%
   * - 1 ns
     - 491.74 ns
     - 1.69%
     - 516.89 ns
     - 2.47%
     - 436.14 ns
     - 0.54%
   * - 0.5 ns
     - 492.06 ns
     - 1.67%
     - 517.35 ns
     - 2.41%
     - 436.34 ns
     - 0.52%
   * - 0.25 ns
     -
     -
     - 517.47 ns
     - 2.41%
     -
     -

   Halving 1 ns moves the clean period by 0.064, 0.088 and 0.045% and the row by at most 0.06
   point. ``ripple_detuned`` at ss_cold reads 532.76 ns and 1.62% at 1 ns, 533.23 ns and 1.53%
   at 0.5 ns. The supply kick of the same runs does not settle with the step (199, 64 and 77 mV
   at ss_cold for 1, 0.5 and 0.25 ns), because a late edge meets the cell at its turn, where a
   fraction of a nanosecond moves the drain by tens of millivolts. At the converged step the row
   missed at ss_cold alone; the circuit with 2 um nfets and pfets read 2.06% there in the same
   deck.

9. Single 100 mV supply edges at ss_cold (1.72 to 1.62 V and back, code 32, each against a
   clean run at the starting level, 1 ns step) give the shift of the next turn, in ns:

.. list-table::
   :header-rows: 1

   * - edge before the turn
     - 3 ns
     - 8 ns
     - 15 ns
     - 25 ns
     - 40 ns
     - 70 ns
     - 130 ns
   * - falling, 4 um and 1 um switches
     - +0.03
     - +0.20
     - -0.45
     - -3.36
     - -6.99
     - -7.94
     - -6.41
   * - falling, 2 um switches
     - +0.23
     - +0.27
     - -0.59
     - -3.59
     - -7.09
     - -8.01
     - -6.48
   * - rising, 4 um and 1 um switches
     - +0.14
     - -0.23
     - +0.86
     - +9.43
     - +10.04
     - +9.74
     - +7.20
   * - rising, 2 um switches
     - +0.15
     - -0.21
     - +1.16
     - +9.88
     - +10.20
     - +9.90
     - +7.32

   The switches do not change the response; they moved the clean period from 522.4 to 516.9 ns
   (10.45 and 10.34 ripple periods), and with it the order in which the edges meet the turns. A
   falling edge 25 ns or more before a turn brings it 3 to 8 ns early, and the following half
   periods shorten by about 8 ns each for a microsecond. A probe of the edge 70 ns before a turn
   (node voltages and the currents of one charge unit, both cascodes, M1, M2 and the loads saved)
   showed, 40 ns after the edge: VDDC down 49.2 mV, VCAS 4.5 mV behind it and the gate line PG
   2.5 mV behind it, the charge units' current down 1.7%, the cascodes' down 4.6% (X) and 3.1%
   (Y), the on device's down 1.57 uA, of which the load took 1.14 uA and the drain's own
   capacitance the rest, and the on-side drain down 24.4 mV. The cascodes' current fell first (1.8% against 0.2% rise of the units' at 10 ns), as
   VCAS and CX stayed behind VDDC while X held; CX then rose against VDDC by 6.8 mV at 60 ns,
   which takes the long units' V_SD (88 mV at ss_cold and 1.72 V, 4.4 U_T) toward their triode
   edge. VCAS stayed behind VDDC by up to 11 mV for 700 ns: about 11% of the step from its
   capacitance to nodes that do not follow VDDC (38 fF to VBN, 37 fF to VSS, 30 fF to SD and SC,
   10 fF to X and Y, against 1.34 pF to VDDC), and its diode's current falling by 3 to 5% with VBN
   and MKN's drain.
   The same edge with one node at a time held ideal, on copies of the extraction: shift of the
   next turn and the turn after it, in ns:

.. list-table::
   :header-rows: 1

   * - held
     - next turn
     - turn after
     - ``ripple`` at ss_cold
   * - nothing
     - -7.94
     - -15.67
     - 2.47%
   * - VDDC at a quiet source
     - -1.34
     - -2.26
     - 1.64%
   * - VCAS at VDDC - 0.843 V
     - -2.71
     - -9.34
     - 1.62%
   * - PG at VDDC - 1.327 V
     - -10.45
     - -19.66
     -
   * - VCAS and PG
     - -2.35
     - -8.49
     -
   * - V_G at 0.950 V
     - -6.56
     - -16.43
     -
   * - VQW and VQD at a quiet source
     - -7.84
     - -15.50
     -

   So the path is VCAS behind VDDC, not the switches' rails. The drift that remains with VCAS
   held, about 6 ns a half period for a microsecond and also with V_G and PG held, was not traced.

10. VCAS's bypass to VDDC is now a 50 by 50 um MIM (about 5 pF), and its spine line sits between
    CBS and VDDC instead of beside VBN, which took the coupling to VBN from 38 to 13 fF. Trials
    on copies of the extraction at ss_cold first: 1.87% with the bypass at 5 pF, 2.08% at 10 pF
    (VCAS then settles for longer, and the clean periods from 16 us read lower), 1.92% at 5 pF
    with twice the diode's current through half its resistor. The redrawn core (``signoff sim``,
    1 ns step) reads 1.28%, 1.83% and 0.34% at tt, ss_cold and ff_hot. At ss_cold the rippled
    periods spread by 2.2% peak to peak and sit 0.7% above the clean reference, whose ten periods
    from 16 us still rise by 1.1% (Replica loop settles slowly at ss_cold).

Mirror ratio sigma
------------------
The first M8 had 48 um2 of gate, about 2% sigma. M8 is now two units and each charge source
twenty units of pfet_01v8 20/10 (two fingers, shared drain), each unit with a res_high_po of
0.69/170 (about 81 kOhm) in its source, which drops 62 mV at 0.75 uA. The DC Monte Carlo of
these devices alone (``make mirror-mc``, 200 samples, fixed seeds) gives a sigma of the charge
current over M8's current of 0.225% at tt and 0.234% at ss_cold, against the rule of 0.43%.
Its 200 samples take about six minutes of CPU at each corner, because the kit's models expand
slowly per instance, so it is a make target and not a bench.

Drop of the filtered rail VDDC (open)
-------------------------------------
VDDC is 260 Ohm and about 200 pF from VDD (52 ns). It carries the charge sources, M8, the
precharge diode and the replica sources, which still run at 2I each, so it draws about 95 uA
and drops 25 mV at tt, 31 mV at ss_cold and 25 mV at ff_hot (``precharge``), against 15 mV.
At a quarter of the current in the replica sources, as the plan has it, the rail draws about
55 uA and drops about 15 mV; the resistor and capacitor were sized for that.

With the replica's sources at their present share the rail drops 13 mV at ss_cold and 1.62 V
(probe of the supply deck, schematic core: 1.6068 V), inside the 15 mV; its 20 MHz ripple is 23.7 mV peak to
peak at tt against the plan's 5 mV (see Cascode sources carried VDDC's ripple into X and Y).

Code 127 decoded as 63 in the benches
-------------------------------------
The bench decoded the control word with floor(code / 2^k + 0.01), which turns 127/128 into 1 and
gave bit 6 the value -1, so code 127 ran at code 63's frequency. The harness now rounds with
floor((code + 0.5) / 2^k).

Slow settling tail after enable (open)
--------------------------------------
At typical the frequency still rose by 2% between 12 us and 18 us after enable, because the
1.3 us one-shot left M7's gate at 0.34 V against 0.9 V. The V-to-I loop now has a one-shot of
about 3.5 us at tt with an 8 uA replica of M7 (``precharge``, tt: M7's gate within 23 mV of its
settled level at the end of the core one-shot, and the loop settled by 8 us). The gate line
is precharged by a diode of 53 of M8's units at about 40 uA, with both filter resistors
bypassed, during a core one-shot of 8.0 us at tt, 11.8 us at ss_cold and 5.3 us at ff_hot. Its
error at the end of that one-shot (``precharge``) is -14 mV at tt, +52 mV at ss_cold and
-91 mV at ff_hot, because the diode's current comes from VBN and does not track I_REF over
the corners; the line then settles by about 16 us at every corner. At ff_hot the core one-shot
ends before the V-to-I loop has recovered from its own release (M7's gate at 0.13 to 0.29 V
between 4 and 6 us), so IREF rises to the rail and the line moves again. Both one-shots and
the precharge currents should come from one source that tracks I_REF, not from VBN.

The frequency does not stay within 0.1% before the end of the 30 us run at any corner
(``precharge``: 28.9 us at ss_cold, beyond the run at tt), because V_G, released from the rail
at the end of the short one-shot, still slews from 1.52 V to 1.45 V between 18 and 28 us at tt.
The first settled cycle at code 64 comes at 18.8 us at tt, 15.1 us at ss_cold and 16.0 us at
ff_hot (``startup``), against 10.6, 10.6 and 7.4 us for the first circuit.

At ss_cold the bypass MPRE ties M7's drain to the precharged line, which sits at 0.30 V
there, next to N, so M7 leaves saturation during the core one-shot and its gate rises to
1.27 V (``precharge``, ss_cold). With the level-shifted reference MPRE is no longer needed and
should go; that change was not yet simulated.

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
Between CLK_REF duty 40% and 60% the frequency at typical moved by 0.99%, and by 0.44% after
the gate line got its second section and the references their hold capacitors (``duty``, tt). The block bench
``benches/blocks/vi_loop_tb.sp``, with a stand-in mirror load, showed under 20 ppm, so the dependence comes
from the whole circuit: the mirror gate line and the bias lines see the clock edges. After the
start-up changes it read 0.20% at tt, 0.195% at ss_cold and 0.024% at ff_hot (``duty``), and in
the signoff run of 2026-12-20 with the new floorplan and ota_n 0.18%, 0.010% and 0.074%. It has
not been traced further.

Supply step after the rework
----------------------------
The supply step at tt grew from 0.63% to 4.9% (``supply``, tt: 2.053 MHz at 1.62 V and
2.153 MHz at 1.98 V). Both frequencies are read at 16 us, while V_G still slews from the rail
and the gate line's precharge error decays differently at the two supplies, so the figure
holds the settling tail as much as the supply dependence. Probed since: see "Supply step and
swing at 1.62 V".

Replica sources on the degenerated mirror
-----------------------------------------
The replica's charge sources were sized as L = 2 um devices on VDD in the swing loop and as forty
degenerated units on VDDC in the V-to-I path. On the units, MSD and MSC are 9.6 and ten units of
W = 20 um, L = 10 um, each with one source resistor. With a short resistor (W = 0.69 um,
L = 17.7 um) the on-side drain settled 41 mV above A' and the swing was 0.326 V at tt (function deck
probed). The resistor's end resistance does not scale with its length, so the replica sources
carried less than their share. Resistors as wide as the units are long (W = 5.73 um, L = 147 um and
141 um) took the swing to 0.305 V and the drain to 17 mV above A'.

At ss_cold the window bench then read 0.260 V at 1.62 V and 0.307 V at 1.98 V. Both loops were
still settling at 16 us, because the core's precharge one-shot lasts until about 14 us at ss_cold,
and SB and SC only met (within 1.5 mV) from about 18 us. The ramp top sat at 1.406 V and VDDC at
1.604 V, so the replica's sources at SB and SC near 1.43 V have less room than the cell's. This is
open and stands in ``signoff/pending``.

Crossed corners
---------------
``make crossings`` ran every block bench once at six crossings beyond the locked corners: ss at
-40 C and 1.98 V, ff at 125 C and 1.62 V, ss at -40 C with res and cap low, ff at 125 C with
res and cap high, ss at 125 C and 1.62 V, and ff at -40 C and 1.98 V. No block stopped working.
bias_gen, clock_gen and code_logic reported no failed check. The comparator's delay stayed within
3.3 to 4.3 ns and its duty error within 0.16%. ota_n kept 54 to 84 dB of gain, an output range of
at least 0.31 to 1.30 V (against a V_G of 0.63 to 0.94 V) and a random offset of 3.8 to 4.8 mV at
3 sigma. The V-to-I loop kept 55.9 to 73.5 degrees in its block bench. The block bench of the
replica loop, ``replica_stb``, still loads the amplifier with the first circuit's stand-in loads
(V_G near 1.5 V at tt), so it reads no crossing at ff, 125 C, 1.62 V and at ss, 125 C, 1.62 V. Its
figures there say nothing about the present loop, and the whole-circuit runs below stand in.

``make crossings`` ran again after the new ota_n and the replica block bench on the present loads
(2026-12-20). Again no block stopped working. The comparator's delay stayed within 3.3 to 4.3 ns.
ota_n kept a random offset of 1.04 to 1.26 mV at 3 sigma. Its gain at the bench's own point
(output 1.1 to 1.3 V) fell to 51.7 dB at ff, 125 C, 1.62 V and to 42.6 dB with 23.7 mV of
systematic offset at ss, 125 C, 1.62 V, where that point lies at or above the output's top (1.27
and 1.26 V); the loop's own V_G there (0.60 to 0.94 V) stays inside the range, and the replica
block bench kept 75.4 and 88.8 degrees at those two crossings and 60.2 to 89.6 degrees at all
six. The V-to-I loop kept 55.9 to 73.5 degrees. The bench point of ota_n is listed here as what
failed at the crossings; no row of the project's own was added for it, because the loop does not
operate there.

The whole circuit was run once outside CI at four crossings with ``signoff sim --at``, before the
new ota_n. The stability
bench gave 54.0 and 90.0 degrees (V-to-I and replica) at ff_hot with 1.62 V, 69.1 and 91.6 at
ss_cold with 1.98 V, 60.1 and 92.2 at ss and 125 C, and 64.1 and 86.7 at ff and -40 C. The window
bench (which runs 1.62 V and 1.98 V itself) met all four window rows at ss and 125 C (swing 0.309 V)
and at ff and -40 C (swing 0.287 V). The passives crossed against the transistors were run on the
blocks only.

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

Drawing of the degenerated mirror and the filtered rail
-------------------------------------------------------
Each mirror unit of the merged schematic has its own 170 um res_high_po in its source, so no two
units share a source: each unit is a two-finger device under its resistor, drawn as a nine-fold
snake (Magic extracts it 1.22 um shorter than its segments, which the script adds back), in a
grid of 16 columns. MSD and MSC (fingers of 96 and 100 um) and the rail capacitor MCDC (40 um)
broke the latch-up rule (every diffusion within 15 um of a tap) by up to 35 um, so each is drawn
as parallel devices of fingers no wider than 25 um, which the match merges. RDC is 6 um wide,
off the kit's steps, and is drawn by the 5.73 um generator held to 6 um. A two-segment snake of
RF1 extracted 2% long, past the match's 1%, so the other resistors stay straight.

The first drawing shorted PF, and then SSD, to VDDC: a net that is both above and below a row
took the lower line for both, and a body contact beside the last source stripe touched that
stripe's via. A row now keeps its upper and lower lines apart, a body that differs from the
source is reached past the end of the device, and the script stops when two lines to the spine
meet. Lines to the spine from the right would cross the metal 3 pads by which the switches and
the band join it from the left, so no row of the core lies at their height.

The extraction of the merged core gives X 478 fF and Y 455 fF (26 fF between them), mostly to
VSS, against the 50 fF that the schematic had assumed: the units are 26 um apart, so each timing
line runs about 1.1 mm through the mirror rows, and the 2 um switches widen the switch rows.

Block row of the merged core (open)
-----------------------------------
``core_frequency`` judges the core alone at code 32 with I_REF at 1.5 uA and V_G held by the
bench, in a window (1.6 to 2.8 MHz) that a bit's units wired to the next bit leave. The merged
loads made the old operating point useless. Three attempts (``core`` bench):

1. V_G on the supply, as drawn before the merge: 2.48 MHz at tt, 4.57 MHz at ff_hot; the four
   load units on the full supply leave a swing of 0.19 V at tt.
2. V_G at 0.75 V: 2.24 MHz at ff_hot (swing 0.27 V); at ss_cold no full cycle came within 2.4 us.
3. V_G at 0.80 V, the level that gives the 0.30 V swing at tt: 1.75 MHz at tt, 2.61 MHz at
   ff_hot and 1.29 MHz at ss_cold, where the swing is 0.33 V.

With V_G fixed, the swing follows the load corner, which the replica loop removes in the whole
circuit. The row stays open at ss_cold with 1.29 MHz; a bench that holds the swing (V_G from a
copy of the replica loop, or per corner) is the next step.

Measurement windows shorter than the settling
---------------------------------------------
The precharge one-shot of the core lasts about 8 us at tt and up to 14 us at ss_cold, and the
loops settle after it, so the windows that open at 16 us still see the settling at ss_cold (the
window bench at ss_cold read SB and SC within 1.5 mV only from about 18 us). In the CI run on the
extracted core the modes bench found no settled period within the 7.7 us that it leaves after EN
toggles at tt, which voided all four figures of that run, and the codes bench found only five
periods in the 2 us segment after the step to code 18. Shorter one-shots whose precharge tracks
I_REF, then windows that open as soon as the loops have settled, were the next trial (see
"Start-up transients after the one-shots"): the slowest corner now settles by about 15 us, so
the windows still open at 16 us. The modes bench leaves 21 us after the clock restarts and
after EN toggles, the row's limit plus a margin, and the codes bench's segments are 15% longer,
so that each holds enough periods for its reading.

Timing nodes of the drawn core
------------------------------
The extracted X and Y carry about 478 and 455 fF against the 50 fF that the schematic assumed,
because the units of the array are 26 um apart and each timing line runs through the mirror rows.
On the extracted core E rose from 0.065 to 0.74 at tt (3.01 at ss_cold, 1.51 at ff_hot) and the
slope nonlinearity from 1.25% to 3.33% at tt. A floorplan that keeps the array next to the pair is
the next trial.

Start-up transients after the one-shots
---------------------------------------
One probe run at each corner (code 32, schematic core, 40 us) saved the one-shots, the gate
line at PG, PF and GL, IREF, M7's gate, N, V_REF, V_G, SB and SC. It showed three faults:

- The gate replica of M7 (M22, 8 uA) returns its current through the reference pin, whose
  source has 10 kOhm, so during the V-to-I one-shot V_REF and N sat 70 mV high at tt and 120 mV
  at ff_hot. When the one-shot ended, ota_p pulled M7's gate from 0.92 V to 0.52 V and the
  V-to-I loop took about 4 us to recover while 48 pF at N discharged through the SC resistor.
- The diode that precharges V_G stayed on for the whole core one-shot, while its pull-up
  followed the short one: from 4.5 to 8.5 us at tt V_G sat at 0.60 V against the 0.79 V the
  loads need, and the oscillator ran at 1.05 MHz.
- At the end of the core one-shot IREF, tied to the precharged line by MPRE, had to rise from
  0.57 V to 1.30 V before the follower conducted, so GL dipped by 60 to 90 mV and the line
  settled for another 4 to 5 us (tt and ss_cold; 185 mV at ff_hot, where the one-shot ended
  inside the V-to-I loop's own recovery).

Trials, each at tt, ss_cold and ff_hot with the same probe, read as the time after which the
mean frequency over any 3 us stays within 1% of its final value (the clean periods themselves
scatter by a few percent with the 6.4 MHz clock phase):

.. list-table::
   :header-rows: 1

   * - trial
     - tt
     - ss_cold
     - ff_hot
   * - circuit before these trials
     - 17.7 us
     - beyond 19 us
     - about 15 us
   * - 1. a sink of eight VBN units returns the replica's current from the pin during the
       V-to-I one-shot; the V_G diode ends with that one-shot; the core one-shot ends about
       0.3 us after it (C2 48 by 48 um)
     - 12.0 us
     - 14.7 us
     - 10.0 us
   * - 2. as 1, with MPRE removed and the diode current doubled, so that the M8 loop corrects
       the line during the core one-shot: the loop rang at about 1 MHz, because the follower
       then drives the 108 pF line and IREF carries only 1.5 pF
     - worse
     - worse
     - worse
   * - 3. as 1, with the line precharged by the diode only during the V-to-I one-shot, then
       driven by the M8 loop alone with 10 pF switched onto IREF until the core one-shot ends
       (C2 55 and 62 um): no step at the release, but during the first phase M7 carries the
       replica's current, a third of I_REF at tt, so the loop first pulls the line the wrong way
     - 11.0 to 11.5 us
     - 15.5 us
     - 15.7 us
   * - 4. as 1 or 3, with the replica current raised to 17 times I_REF (M23 52 units, the
       sink 26): the pin still moved by 11 mV at tt and 15 mV at ff_hot, so the V-to-I loop
       still stepped at its release
     - 10.0 to 11.2 us
     - 14.2 us
     - 15.5 to 16.7 us

Trial 1 is built. What remains is the V_G tail at ss_cold, where the replica loop settles with a
time constant of about 3 us from the diode's level (0.83 V against the 0.92 V the loads need).
The measurement windows still open at 16 us, after the slowest corner has settled. The modes
bench now leaves 15 us after the clock restarts and after EN toggles (it left 7.7 us), and
prints each recovery it can measure; it read 1.2, 0.40, 11.2 and 9.6 us at tt, 1.9, 0.41, 10.7
and 6.5 us at ss_cold and 1.0, 0.52, 8.2 and 7.1 us at ff_hot for the code step, the step back,
the clock restart and EN toggled (``modes``, extracted core, windows of 12 and 18 us before
they were made equal). With the new ota_n the clock restart at tt took longer than the 15 us that
the bench then left, so the windows after the clock restart and after EN toggles are now 21 us:
1.19, 0.40, 15.8 and 10.2 us at tt, 1.38, 0.27, 16.4 and 6.84 us at ss_cold and 1.42, 0.32, 10.8
and 7.53 us at ff_hot (``modes``, extracted core). After the clock stops the oscillator first
runs fast and then stalls, and the gate line and V_G come back from far outside their windows.

Timing-node floorplan of the drawn core
---------------------------------------
M8, MSX and MSY form a block of four rows of eleven units beside the switches, each row pair
facing one channel of drain lines; MSX and MSY take crossed halves of the block, and M8's two
units stand in the middle column of the outer rows. The precharge diode's units fill rows of
their own above. The pair sits right below the block, with the clear devices, and each switch
stripe is taken at the end facing its line. The extraction gives X 262 fF and Y 265 fF (3.1 fF
between them), against 478 and 455 fF before. About 165 fF on each node lies inside the devices
as the kit's generators draw them (extracted alone): switch stripes 88 fF, mirror units 54 fF,
pair halves 23 fF. The wiring fell from about 312 to 97 fF.

Timing-node capacitance above the aim (open)
--------------------------------------------
The aim of 120 fF on X and Y is missed: 262 and 265 fF, of which the devices hold about 165 fF.
Source stripes of the switches with 10% metal-1 cover cut the coupling per 16 um finger pair from
2.45 to 1.32 fF (about 37 fF less on X), but add local-interconnect resistance along the stripes
that a capacitance-only extraction cannot judge, so that step waits for an RC extraction.

With the start-up circuit as it was before the entry "Start-up transients after the one-shots",
``e_factor`` on the new extraction read E 0.20 at tt and 2.67 at ss_cold (0.81 and 3.08 on the
old floorplan, -0.31 and 0.555 on the schematic, all the same day), and ``linearity`` at tt read
3.00% and a turn step of 29.6 mV (3.27% and 27.9 mV before). Three drawings with the same X and Y
but other places for A, B and SC gave E from 0.09 to 0.43 at tt, the phase dependence of these
figures. The timing-node wiring is no longer the main cause of either figure.

Supply step and swing at 1.62 V
-------------------------------
Row supply_step, bench ``supply`` (extracted core). With the start-up circuit of the entry
above it read 2.98% at tt, 12.2% at ss_cold and 1.72% at ff_hot (2.29%, 15.8% and 1.91% before).
The frequency falls as the supply rises: 1.926 and 1.869 MHz at tt, 2.083 and 1.828 MHz at
ss_cold. Probes at 1.62 V and 1.98 V (schematic core, code 32) show SB and SC equal at both
supplies, yet the swing across the timing nodes is 0.297 and 0.313 V at tt and 0.261 and 0.325 V
at ss_cold, so the cell stops copying the replica at 1.62 V. At ss_cold and 1.62 V the ramp turns
at 1.39 V against 1.47 V at 1.98 V: in the last 150 ns of each ramp the slope of the ramping node
falls by 23% (2.09 to 1.60 mV/ns) and the on device's current from 35 to 30 uA, while the
charge sources lose only 6% (18.2 to 17.1 uA, VDDC 0.21 V above the node) and the off device
carries 0.4 uA only in the last 10 ns. The rest of the missing current has not been traced.

1. Start-up circuit of the entry above: 2.98%, 12.2% and 1.72%.
2. Low-threshold pair (pfet_01v8_lvt for M1, M2 and the replica's M3b, M3c, M3d), to give the
   charge sources room at the ramp top: the common mode of the timing nodes fell by 0.42 V, but
   the swing collapsed to 0.19 V at tt and the frequency to 2.86 MHz; not kept.
3. Array switches with 4 um pfets and 1 um nfets, since the nfet half carries nothing at the
   ramp top at 1.62 V: 2.7% at tt and 12.8% at ss_cold (probes), against 3.7% and 14%; not kept.
4. V_SW = V_REF = 0.25 V, which the plan leaves open, for 50 mV more room at the ramp top
   (``supply``, ``window`` and ``linearity`` at ss_cold with the bench's references at 0.25 V):
   6.1% at ss_cold, the swing 0.243 V at 1.62 V and 0.272 V at 1.98 V, the slope nonlinearity
   still 12.6%. Room explains half of the supply step at most, and capacitor_swing is locked
   around 0.30 V, so the references stay at 0.30 V.

In the signoff run of 2026-12-20 with the new ota_n the row read 3.15%, 12.9% and 1.97%.

The cascodes, the shorter pair and the low-threshold array switches took the row to 0.47%, 0.81%
and 1.57% (clean-clone run of a9e99d1); see the entries from Charge current lost at the ramp top
on. With VCAS's bypass at 5 pF (Period deviation with supply ripple, item 10) it reads 1.24%,
0.47% and 1.47% (clean-clone run of bb094e9), within 1.5% at every corner; the
supply deck still has no maximum step.

Frequency at code 32 and its decomposition (open)
-------------------------------------------------
``make decompose`` on the extracted core with the start-up circuit above:

.. list-table::
   :header-rows: 1

   * - term
     - tt
     - ss_cold
     - ff_hot
     - tt, -40 C
     - tt, 125 C
   * - f at code 32
     - 1.904 MHz
     - 2.140 MHz
     - 2.026 MHz
     - 1.924 MHz
     - 1.941 MHz
   * - mirror
     - 1.004
     - 0.995
     - 1.020
     - 1.000
     - 1.011
   * - V-to-I converter
     - 1.103
     - 1.091
     - 1.117
     - 1.104
     - 1.102
   * - swing
     - 0.974
     - 1.166
     - 1.039
     - 0.976
     - 0.995
   * - fixed error (E)
     - 0.992 (0.25)
     - 0.969 (1.02)
     - 0.973 (0.87)
     - 0.991 (0.31)
     - 0.972 (0.91)
   * - left by the four
     - 0.889
     - 0.873
     - 0.880
     - 0.901
     - 0.901

The V-to-I term rose from 1.009 on the schematic to about 1.10: the drawn C_REF halves carry the
wiring from the array to the SC network, about 10% of their 0.8 pF. The term that moves most
between corners is the swing at ss_cold (the 1.62 V swing of the entry above). The 11% left by
the four terms is not explained: in the circuit the charge current is 1.000 times ten times
M8's current (probe, tt, schematic core), and ten times more capacitance on IREF (50 by 50 um)
cut the clock ripple on IREF from 8.4 to 2.6 mV and on GL from 5.7 to 1.9 mV without moving
the frequency (1.860 and 1.855 MHz), so neither the mirror nor rectified clock ripple holds it.
With tt near 1.90 MHz and ss_cold near 2.14 MHz the corners span 12%, more than the
specification's window of 10% before mismatch, so no change of the nominal ratio alone meets
the row; the swing at 1.62 V comes first.

Attempts on the row (8 mismatch samples at each corner unless said):

1. Swing loop in range at ss_cold (entry "Frequency at code 32 low at ss_cold"): 1.915 and
   1.820 MHz in two samples at ss_cold.
2. The drawn core on the new floorplan, the start-up changes and the new ota_n (signoff run of
   2026-12-20): 1.898 to 1.931 MHz at tt, 2.128 to 2.177 MHz at ss_cold and 1.979 to 2.050 MHz
   at ff_hot. The offset of ota_n no longer spreads the samples much (0.033 MHz at tt).
3. IREF's capacitance raised 3.4 times to test rectified clock ripple as the missing 11%
   (probe, tt): 1.855 against 1.860 MHz, no change; not kept.

Codes bench too short at code 20
--------------------------------
In the first run after the start-up changes the codes bench stopped at tt: the segment at code
20 (2.19 us) held only five periods after the step, and the reading needs two to skip and four to
average. Every segment is now 15% longer (the run ends at 62.5 us); ``codes`` at tt then read a
spread of 2.02% (signoff sim), and 2.09% in the signoff run of 2026-12-20. The decompose bench
stopped in the same way at tt and 125 C: the code-32 segment (3.5 us) held five periods there and
the reading took six; it now takes five (``make decompose``). codes_below_16 read
0.44%, 0.14% and 0.45% in that run, against 0.49%, 4.68% and 0.60% before the start-up changes.

Figures that moved between two runs of one circuit
--------------------------------------------------
The signoff run of 2026-12-20 and the clean-clone ``.ci/run`` on the same circuit an hour later
gave clock_duty 0.18% and 0.39% at tt, ripple_period 1.27% and 6.12% at ff_hot, turn_step 16.2
and 9.97 mV at ff_hot and supply_step 1.97% and 1.49% at ff_hot. Magic wrote the same
capacitors in another order each time, so the simulator's arithmetic, and with it the
oscillator's phase against the 3.2 MHz clock, differed between the runs; the clean periods
scatter by a few percent with that phase (R15), so figures read from ten periods, or from the
worst of a few, move with it. The extraction's capacitors are now put in a fixed order
(``layout/order_caps.py``, run by ``make layout``), so that a run can be repeated exactly. The
scatter itself is not removed: clock_duty, the ripple rows and the turn step need longer
windows, or the clock phase swept, before their figures can be read to the limits' precision.
The first clean-clone run with the fixed order read clock_duty 0.40%, 0.033% and 0.023%,
ripple_period 5.14%, 2.67% and 6.15% and turn_step 29.2, 35.1 and 15.8 mV at tt, ss_cold and
ff_hot.

First model fault stopped the bench
-----------------------------------
The first planted circuit fault for the model labelled the gates of bit 5's output inverter in
code_logic CODE5, so that one device of each bit-5 switch always conducts and codes 16 and 64
carry 32 units more. The model bench at tt stopped with an error (five periods between 19.5 and
22.5 us, where the code-16 reading needs ten), and a bench that stops catches nothing. The
planted fault is now bit 0's gate fed from CODE4 (``tests/faults/code_bit0_input.patch``), which
adds one unit at code 16 only: at tt the bench read E = 1.81, a spread of 7.82% and a model
error of 2.40% (signoff sim on a patched copy), against 0.12, 0.56% and 0.54% clean. It was first
aimed at code_linearity_model, but that row already fails at ss_cold (4.06%) without the fault,
so signoff's fault check (clean-clone ``.ci/run`` of 2026-12-20) refused it as able to catch
nothing; it is now aimed at model_agreement, which the clean circuit meets at every corner.

The eleven percent in no measured ratio
---------------------------------------
The model bench measures the array's unit as the ramp sees it (wiring, switch junctions and
bottom plate included), c_arr, from the core's frequencies
at codes 16 and 64 with the charge current known: 233.6, 269.1 and 204.0 fF at tt, ss_cold and
ff_hot, 13 to 15% above the bare unit on a ramp. The decomposition divides by the bare unit in
the V-to-I term (which carries the C_REF halves' wiring, 9 to 12%) and by nothing for the
array, so the array's share is the 11% that it leaves. With c_arr in place the model meets the
whole circuit at code 32 within 0.54, 0.69 and 0.74% (``make model-curves`` of 2026-12-20).

Counter read unknown with the model
-----------------------------------
The first counter bench around the model read COUNT as unknown in every case with a window. The
bench set RST_N low by an initial value, which gives no falling edge, and the model's SQ starts
only about 10 us after EN, when RST_N had already risen. The SQ-domain flops therefore never saw
a reset. A stand-in with SQ running from time zero had hidden this, because SQ edges under a low
RST_N reset the flops. The bench now drives RST_N low at 1 ns.

Reset test counted every output unknown
---------------------------------------
The first reset test counted all 22 outputs unknown on the clean counter. RST_N started low by
an initial value, so no reset event occurred before the first sample. RST_N now starts unknown
and is driven low at 10 ns.

Counter bench too slow at the model's default step
--------------------------------------------------
At the model's default step of 5 ns the 320 ms overflow case ran for minutes. SQ's edges fall on
the model's turns, whatever the step, so the bench passes +step_ns=100 and runs in about 90 s.

Counter flow: route violations at the die edge
----------------------------------------------
With the flow's default core margin of 1 um, output pins on metal 3 at the die edge came too close
to VDD on metal 3 (metal spacing, for example VDD against COUNT[17]). The detailed router took 21
iterations and 7 min 43 s to clear them. With ``CORE_MARGIN = 5`` the router reaches 0 violations
in three iterations, and the whole flow takes about 3 minutes.

Counter flow: violation count not read
--------------------------------------
The first run stopped with "no violation count in 5_2_route.log". The router prints
"Number of violations = 0." with a full stop, and the script's pattern expected the number at the
end of the line. The script now reads the number after "= " and still checks it against the count
in ``5_route_drc.rpt``.

Model supply slope moved with the bench
---------------------------------------
When the model bench stopped simulating the V-to-I converter at the other supply (its current
moves by 0.03 to 0.22% over the range) and fed the other supply's core from the measured I_REF,
with M7's drain moved by the supply step and the run cut to 19.5 us, s_vdd moved from -2.5 to
-7.3 %/V at tt and from +4.9 to +2.8 %/V at ff_hot, while ss_cold stayed at -37 %/V. The slope
comes from five periods at each supply, and a period scatters by up to about 1% with the
oscillator's phase against the clock (R15), which over a 0.18 V step is about 5 %/V. Not fixed:
no row reads s_vdd, and the datasheet gives both readings. Ten periods at each supply would
halve the scatter at the cost of about 4 us more at both supplies.

CI past its 30 minutes
----------------------
The architecture asks CI to finish within 30 minutes on 8 cores. Before the model and the counter
it took 21.5 minutes (spec step 1055 s). With them, four clean-clone runs of ``.ci/run`` on this
machine took 31.2, 29.6, 35.0 and 37.6 minutes (spec step 1369, 1306, 1588 and 1694 s on
circuits that give the same figures, faults step 354 to 443 s), so the machine's own speed moved
by about 30% between runs. In the last run the model bench ran 6.8 minutes at its slowest corner
and held two to three ngspice runs for most of it; the freq bench's 24 mismatch runs remain the
largest share. The model bench already dropped its V-to-I run at the other supply (about 2 CPU
minutes a corner). Not fixed: the model bench's V-to-I run could start beside the core from the
design value of I_REF, and the counter bench's overflow case could run the model at a coarser
step, which together would save about 3 minutes.

Charge current lost at the ramp top
-----------------------------------
Rows supply_step, slope_linearity and capacitor_swing at ss_cold. Probe: the supply bench's deck
at ss_cold with X, Y, A, B, VDDC, V_G, SB, SC and PG saved (schematic core, code 32, copies of the
run folder run with plain ngspice). At 1.62 V the slope of X - Y over the last tenth of each ramp
(88 to 98% of the time between turning points) fell 20.8% below its mid-ramp slope (45 to 55%),
against 0.5% at 1.98 V, and the supply step read 13.9%. SB and SC stayed within 0.5 mV at both
supplies, so the replica holds; the current that leaves the capacitor near the top is taken by the
charge sources themselves, whose V_SD falls to about 0.12 V there while their drain capacitance
grows from 10 to 15 fF a unit to over 400 fF (single-device AC points, ss, -40 C).

Each charge source now feeds its timing node through a pfet_01v8_lvt cascode (MKX, MKY: W = 80 um,
L = 0.5 um, well on VDDC), whose gate VCAS is made by a diode of the same kind under 220 um of
res_high_po from VDDC and a 2 uA sink from VBN. V_SW and V_REF moved to 0.25 V. Attempts, each the
supply bench at ss_cold on the schematic core:

1. Cascode, pair unchanged (W = 52 um, L = 0.35 um): 3.40%. The ramp top sits at 1.397 V
   (V_SW + V_SG(2I), with V_SG(2I) = 1.13 V), which left the cascode 0.071 V at the top, and the
   slope still fell 9.1% there.
2. Less drop under VCAS (160 um of res_high_po): the cascode kept 0.122 V, but the long devices
   were left about 0.06 V and the slope fell 9.5%. Not kept.
3. Pair at L = 0.2 um (W = 30 um, two fingers; M3b, M3c and M3d scaled with it): 2.03%. DC
   points of one device at 2I (25.6 uA, ss, -40 C) give V_SG = 1.116 V at W = 52 um,
   L = 0.35 um, 1.055 V at a quarter of the current density (W = 208 um) and 1.042 V at
   W = 30 um, L = 0.2 um. The short device keeps the on device above 0.1 V of V_SD at ff_hot
   (its V_SG at I_sw is 0.381 V against V_SW = 0.25 V) and puts a seventh of the wide device's
   gate on A and B. The top fell to 1.327 V, the cascode kept 0.133 V, and the slope over the
   last tenth rose 1.3% above mid-ramp at 1.62 V. A pair at a quarter of the density was not
   simulated: the netlist edit of that run changed only the finger count, which the probe copy
   showed afterwards.

The window bench now prints the slope change over the last tenth of each ramp (worst and mean) and
the least V_SD of the ramping node's cascode (CX - X) and of its source with the degeneration
(VDDC - CX) at the ramp top, at 1.62 V. The saturation voltages are not in the bench, because the
extracted devices carry no names to save; a DC point of the schematic at the ss_cold top gives
about 0.07 V for the cascode and 0.08 V for a source unit.

Supply step from the array switches
-----------------------------------
With the cascode the ramp held its slope to the turn, yet the supply step stayed at 1.98% at
ss_cold and 1.10% at tt (schematic core). At 1.62 V the new ramp stalled for about 50 ns after each
turn, at 1.98 V it did not. DC points of one transmission gate (pfet_01v8 and nfet_01v8,
W = 2 um, L = 0.15 um, well and gate drive at the supply) with both terminals near 1.05 V, where the
on node sits at ss_cold, give 45.6 kOhm at 1.62 V and 10.2 kOhm at 1.98 V. The switch resistance
is a 1/N term of the frequency, and it moved with the supply through the gate drive and the
pfets' back gate. A pfet_01v8_lvt of W = 2 um, L = 0.35 um in the same place gives 6.5 and
7.4 kOhm. With the pfet half of every switch made pfet_01v8_lvt (W = 2 um, L = 0.35 um), the
supply step read 1.36% at ss_cold and 0.25% at tt (schematic core).

Frequency re-centred with the mirror ratio
------------------------------------------
With the cascodes, the short pair and V_SW = 0.25 V the frequency at code 32 was 1.84 MHz at every
corner (schematic core, 1.62 V), 8% low. Twenty-two units for each charge source (K = 11) alone
left it at 1.82 MHz: the swing grew from 0.260 to 0.288 V (tt), because the on-side load then
carries more than four times the replica's current and the loads are not linear in current. With
the replica's sources also scaled to 11.6 and 12.1 units (MSD, MSC) the frequency read 2.009 MHz
at tt and the swing 0.261 V. The charge-source block of the drawn core is now four rows of twelve
places: 22 units on each node, M8's two units and two empty places in the middle columns.

Cascode sources carried VDDC's ripple into X and Y
--------------------------------------------------
The edge probe (``make kick-paths``, schematic core, tt) with the cascodes in place gave 7.8 fC
into each of X and Y through the charge-source path at every 100 mV edge, 31 mV on the on-side
drain against the ramping node. VDDC carries 23.7 mV peak to peak of the 20 MHz ripple
(``ripple_paths``), about five times the plan's 5 mV, and the long sources' drain capacitance
(junction to the VDDC well and overlap to the gate line) couples it to CX and CY, which the
cascode, a common-gate stage, passes on to X and Y. A larger VDDC filter was not possible: the
drop is already 13 mV of its 15 mV at about 50 uA, and the rail's MOS capacitor is about 200 pF.
VCAS is now bypassed to VDDC by a 1.25 pF MIM instead of to VSS, so the cascodes' sources follow
VDDC and the sources' own capacitance carries no ripple. The charge through the source path fell
to 1.4 fC and the drain minus the ramping node to 4.3 and 4.4 mV for the two signs (tt); the
ripple row went from 3.31% to 2.82% at tt and from 5.20% to 2.11% at ff_hot (schematic core,
the ripple deck before the single edges were added).

Disabled circuit drew 75 to 206 uA
----------------------------------
With EN low X and Y went to VSS and B to VDD, so the drain junction of M2, in the well that Y ties
to its source, was forward-biased: 137, 75 and 206 uA at tt, ss_cold and ff_hot (bench
``standby`` on the landed circuit, schematic). A, B, X and Y now go to VSS; X and A are released
by ENB, Y and B by ENBL, which core_ctl makes from EN through about 50 kOhm and 0.15 pF, so the Y
side is released about 8 ns later and the first ramp starts from a known side. A first cut also
held VCAS at VSS while disabled; that kept the cascode bias diode on through its 220 um resistor,
and the disabled circuit drew 11.2, 7.4 and 17.4 uA (``standby``, whole circuit with the core's
extraction, tt, ss_cold, ff_hot). A probe that gave each block its own supply source (DC point,
EN low, tt) put 10.5 uA in the core and 0.66 uA in core_ctl, every other block under 11 nA. VCAS
is now left to the diode while disabled and falls to its level in about 0.3 us at enable; the
disabled circuit draws 0.74 uA at tt and 2.5 uA at ff_hot, and start-up at ss_cold reads 12.1 us.

Quiet rails of the array switches
---------------------------------
The array switches' wells and gate drivers sat on VDD, and each supply edge put 51.5 fC into the
ramping side through them (``make kick-paths``, tt, landed circuit). The switches' n-wells now sit
on VQW, 380 kOhm and about 2.7 pF from VDD (1 us), and code_logic runs from VQD, 150 kOhm and about
8 pF (1.2 us); neither carries DC current. Each rail is switched to VDD during the enable
precharge, so it is at the supply when the core starts, and X and Y are held at VSS while EN is
low. A probe of a 1 us supply ramp with EN tied to the supply (whole circuit with the core's
extraction, tt and ff_hot) kept X and Y at most 2.6 and 11 mV above VQW while VQW lagged the
supply by up to 1.0 V, so no switch junction is forward-biased while the rail comes up.

On-device room at ff_hot with the short pair
--------------------------------------------
Row node_window_on_device. With the pair at L = 0.2 um the on device kept 0.099 V of V_SD at
ff_hot and 1.62 V (window bench, whole circuit with the core's extraction), under the row's
0.1 V: V_SD of the on device is V_SG(I_sw) - V_SW, and the short device's V_SG at I_sw is lower
than the DC point of one device suggested. The pair and the replica's M3b, M3c and M3d are now at
L = 0.25 um (M1, M2, M3b W = 37.5 um, two fingers; M3c, M3d W = 9.4 um): 0.179 V at ff_hot, and at
ss_cold the cascode keeps 0.097 V at the ramp top (0.130 V at L = 0.2 um) and the supply step
reads 0.44% (1.13%).

Frequency high at ff_hot
------------------------
Row frequency_code32. With the replica's share trimmed at tt the frequency at code 32 reads about
2.04 MHz at tt, 1.95 at ss_cold and 2.25 at ff_hot (L = 0.2 um; 2.29 MHz at ff_hot with
L = 0.25 um). ``decompose`` at tt and ff_hot (whole circuit with the core's extraction, L =
0.2 um) puts the difference in the swing: V_SW / swing is 0.951 at tt and 1.053 at ff_hot (0.263
and 0.237 V), and N / (N + E) is 0.986 and 0.961 (E = 0.47 and 1.29). Probes of the schematic
core split it: tt at 125 C runs 4 to 5% above tt at 27 C, ff at 27 C 1 to 2% above. SB - SC reads
-3.0 mV at 1.62 V and -5.4 mV at 1.98 V at ff_hot in the transient, but DC points of ota_n alone at
ff_hot with its output held at V_G give 17 and 13 uV, so that is not the amplifier's offset but
the replica's nodes averaging the cell's turns. Over the last tenth of each ramp the slope falls
11% at tt and 15% at ff_hot, with the cascode saturated at both, which is the off device
conducting before the turn; at 125 C it starts earlier, so the cell turns below the replica's
threshold. Not fixed; the row stays open.

Drain level moves after a supply step
-------------------------------------
Row supply_kick. The ripple bench's single edges (about 100 ns apart, compared with the clean
waveform up to the next edge or turn) read 39, 48 and 15 mV at tt, ss_cold and ff_hot (whole
circuit with the core's extraction, L = 0.2 um), while the edge probe (``make kick-paths``, 10 ns
after each edge) reads 4.3 and 4.4 mV at tt. The ramp's slope moves only 1 to 3% after an edge,
but the on-side drain drifts by 12 to 17 mV within 60 ns of a 100 mV step, in the step's
direction (per-edge reading of the ripple run at tt). Attempts on the kick:

1. Quiet well and driver rails for the array switches and the cascodes (VCAS on VSS): the drain
   minus the ramping node fell from 150 to 31 mV within 10 ns of an edge (``make kick-paths``,
   schematic core, tt).
2. VCAS bypassed to VDDC: 4.3 mV within 10 ns; 39 mV in the bench's comparison.
3. A 9.6 kOhm and 5 pF filter between ota_n and V_G, against V_G's 5.5 mV of 20 MHz ripple:
   25.6 mV in the bench and 3.25% on ripple_period at tt (3.46% without). The drain still drifted
   by 13 to 17 mV after a falling edge, so V_G is not the path; not kept.

The probe of item 9 of Period deviation with supply ripple traced part of the drift at ss_cold:
the charge current falls after a falling edge because VCAS and the gate line stay behind VDDC,
and the on-side drain follows the on device's current. The drift that remains with VCAS held was
not traced. With VCAS's bypass at 5 pF the row reads
19.8, 28.6 and 9.6 mV at tt, ss_cold and ff_hot (``signoff sim``, 1 ns step), a figure that
does not settle with the step (item 8 there).

Replica loop settles slowly at ss_cold
--------------------------------------
Row codes_below_16 read 1.90% at ss_cold in the clean-clone run of a9e99d1 (0.45% before the
cascodes). The frequencies at codes 16, 0, 1 and 15 (3.85, 3.81, 3.78 and 3.77 MHz) fall in the
order of the bench's segments, and the function and start-up benches at ss_cold drift down by 2
to 3% between 14 and 26 us too, so it is not the clamp. A probe of the function deck at ss_cold
with the loop and bias nodes saved shows V_G rising from its precharge (0.83 V) to 0.951 V when
the core's one-shot ends near 8 us and settling to 0.934 V only by 28 us, with SB - SC going from
-3.2 mV at 14 us to zero; VQW, VQD, VCAS, VDDC, PG and IREF are flat from 12 us on. The slow pole
is node SB, fed by the PTAT cell's small current. Not fixed. With the ``odd_codes`` deck at a
0.5 ns maximum step the row reads 0.75% at ss_cold, within its limit (see Code spread read at a
coarse step); the tail itself remains.

CI time with the new core
-------------------------
The clean-clone ``.ci/run`` of a9e99d1 spent 53 minutes in the spec step of ``cicada_ramp``
(3183 s), against 22 to 28 minutes before, on the same 8 cores. A freq sample (23.5 us) took 4.2
minutes and the function run (29.5 us) 5.7 minutes. The core gained four charge units, four
cascodes, their bias, a MIM and the quiet rails' devices outside it, and the ripple deck saves A, B
and the supply. The plan's 30 minutes is not met; nothing was cut to meet it.

The clean-clone ``.ci/run`` of 9a9a662, with the codes, e_factor, odd_codes and model decks at a
0.5 ns maximum step, took 50 minutes on 8 cores and 280 CPU-minutes of user time (spec step 2015
s, faults step 829 s). Measured alone at tt, the codes run costs about 22 CPU-minutes, an
e_factor run 7, an odd_codes run 10 (15 to 16 at ss_cold and ff_hot), and a model bench run
about 21 (``make model-curves``, five runs in 107 CPU-minutes). The 200 CPU-minutes that a 2-core
machine allows in CI's 120 minutes are not met, and no bench was cut to meet them.

The clean-clone ``.ci/run`` of bb094e9, with the ripple decks also at a 1 ns maximum step, took
60 minutes on 8 cores and 340 CPU-minutes of user time (spec step 2216 s, faults step 1261 s).
A ripple run at 1 ns took 317 to 341 CPU-seconds at code 32 (one run at each corner, beside
other runs).

Code spread read at a coarse step
---------------------------------
Rows code_linearity_transistors and fixed_error. The ``codes`` and ``e_factor`` decks ran
``tran 5n`` with no maximum step, which reads the frequency high, and more so the higher it is.
At tt, code 16 read 4.049 MHz against 3.931 MHz at a 1 ns maximum step (+3.0%) and code 64
1.042 MHz against 1.031 MHz (+1.0%). So the codes bench read a spread of 3.24% and E 0.62 where
the circuit gives 4.86% and 1.07, and the row was taken as met. Both decks now run at a 0.5 ns
maximum step. The check at half the step, ``e_factor`` deck on the whole circuit with the core's
extraction before the switch change of the next entry:

.. list-table::
   :header-rows: 1

   * - maximum step
     - f at code 16, tt
     - f at code 64, tt
     - E, tt
     - f at code 16, ff_hot
     - f at code 64, ff_hot
     - E, ff_hot
   * - none (5 ns points)
     - 4.0494 MHz
     - 1.0416 MHz
     - 0.622
     - 4.4910 MHz
     - 1.1948 MHz
     - 1.399
   * - 1 ns
     - 3.9312 MHz
     - 1.0307 MHz
     - 1.056
     -
     -
     -
   * - 0.5 ns
     - 3.9271 MHz
     - 1.0304 MHz
     - 1.073
     - 4.3495 MHz
     - 1.1812 MHz
     - 1.896
   * - 0.25 ns
     - 3.9279 MHz
     - 1.0303 MHz
     - 1.067
     - 4.3475 MHz
     - 1.1811 MHz
     - 1.905

From 1 ns to 0.5 ns code 16 moved by 0.10%, from 0.5 ns to 0.25 ns by 0.02% at tt and 0.05% at
ff_hot, so 0.5 ns is the step. At ss_cold it reads 3.7428 and 0.9755 MHz and E 0.92. A 29 us
``e_factor`` run costs 163 CPU-seconds with no maximum step, 267 at 1 ns, 412 at 0.5 ns and 708
at 0.25 ns (tt). The codes bench at 0.5 ns read a spread of 4.86% at tt on the same circuit
(``signoff sim``). The ``odd_codes`` deck, also a code-16 reading, read codes_below_16 as 1.31% at
tt in the clean-clone run of 8a39a0b with no maximum step; at 0.5 ns it reads 0.04%, 0.75% and
0.05% at tt, ss_cold and ff_hot (copies of that run's decks; 0.16% at tt on the switches as they
were), so it runs at 0.5 ns too. The other transient benches still run with no maximum step (R42),
so their frequencies carry the same bias.

Fixed error held by the switches at the ramp top
------------------------------------------------
Rows code_linearity_transistors and fixed_error at tt. With the converged step E read 1.07 at
tt, 0.92 at ss_cold and 1.90 at ff_hot, so the spread from 16 to 64 was 4.86% at tt.

An AC point of the extracted core (X at 0.8, 1.0 and 1.2 V, Y at 0.9 V, every bit deselected,
tt) gave 490 to 531 fF on X. With one group of devices at a time moved to a copy of X held at
its DC level, the share at 1.0 V was: the array nfets 136 fF, the array pfets 68 fF, the
cascode MKX 85 fF, the pair device M1 42 fF, and 171 fF for the wiring, the clear device and
the rest. A selected unit adds 227 to 229 fF.

One run of the ``e_factor`` deck (0.5 ns step, tt) with zero-volt sources between X, Y and
their array switches saved X, Y, A, B, the array currents and the drain currents of M1, M2, MKX
and MKY. In mid-ramp at code 16 MKX gave 15.6 uA, the array took 14.7 uA, M1 nothing and the
other capacitance of X 0.9 uA, and on the other side the array returned 13.2 uA into Y, whose
device M2 carried 29.2 uA with MKY's 15.6 uA. The mid-ramp slopes at codes 16 and 64 (3.874 and
1.059 mV/ns) give 2.03 units of fixed capacitance, but the periods give E = 1.07. The
difference is made at each turn. As the common mode falls the array carries +26 and -47 uA
through its switches, X - Y steps back by 67 mV at code 16 (15 mV at code 64), and the new ramp
runs fast while the new on node settles, for about 15 ns at code 16 and 36 ns at code 64. The
swing also reads 0.2587 V at code 16 against 0.2628 V at code 64. Each turn thus saves time
that grows with the timing nodes' capacitance, and E is the difference of the two.

Trials on a copy of the extraction, each the ``e_factor`` deck at tt with a 1 ns step (E 1.056 as
drawn):

.. list-table::
   :header-rows: 1

   * - change
     - E
     - swing at codes 16 and 64
   * - 100 fF more from X and from Y to VSS
     - 0.905
     - 0.251, 0.260 V
   * - the extraction's capacitance at X and Y halved (about 85 fF less on each)
     - 1.102
     - 0.263, 0.264 V
   * - cascodes MKX and MKY and their copies at half width
     - 1.089
     -
   * - units of 1.5 times the area, switches scaled with them
     - 1.192
     - 0.272, 0.272 V
   * - units of 1.5 times the area, switches kept
     - 1.049
     - 0.279, 0.277 V
   * - array switches at half width
     - 0.730
     - 0.270, 0.272 V
   * - array nfets at half width
     - 1.101
     -
   * - array nfets at 1.5 and 2 times the width
     - 0.978, 0.963
     - 0.253, 0.260 V (1.5)
   * - array pfets at half width
     - 0.781
     - 0.264, 0.269 V
   * - array pfets at L = 0.5 um
     - 0.991
     - 0.255, 0.259 V
   * - array nfets at 1.5 times, pfets at half width
     - 0.763
     - 0.259, 0.266 V
   * - array nfets at twice, pfets at half width
     - 0.678
     - 0.252, 0.263 V

Less fixed capacitance alone raised E at tt, because the time saved at each turn fell faster than
the charge it takes on the ramp, and larger units did the same. E followed the switches'
resistance at the ramp top, where the low-threshold pfet carries the current (a 2 um unit
switch is 4.6 kOhm at 1.1 V and 1.1 kOhm at 0.7 V at tt, the nfet giving most of the latter), and
moved the other way with the nfet, which sets the resistance at the on node's level. None of the
trials moved E at ff_hot by more than 0.14 on its own (0.5 ns step). The pfets at half width alone
raised the swing at 1.62 V to 0.2623 V at tt (window bench), at the edge of capacitor_swing, and
the nfets at twice the width bring it back. The array switches are now 4 um nfets and 1 um
pfets a unit (fingers of 2 to 16 um in the layout). That adds about 124 fF to X and to Y (627
against 503 fF with every bit deselected, AC point as above), which slope_linearity and
turn_step pay for.

On the redrawn core (``signoff sim``, whole circuit with the core's extraction, 0.5 ns step) E
reads 0.670 at tt, 0.630 at ss_cold and 1.616 at ff_hot, and the codes bench a spread of 3.11% at
tt (4.86% before). fixed_error stays open, and ff_hot is still the corner that sets E.

The clean-clone run of 8a39a0b shows what the split costs elsewhere. The higher resistance at the
ramp top raised turn_step at ss_cold from 26.3 to 37.5 mV and supply_kick from 28.8 to 124 mV at
tt and from 56.1 to 142 mV at ss_cold, worst after a falling edge 5 to 40 ns before a turn.
ripple_period at ss_cold went from 3.30 to 3.72% and supply_step at ff_hot from 1.57 to 1.71%. The
frequency rose by about 1 to 1.5%, which moved function_corners at ff_hot from 27 to 28 cycles,
the top of its window, and core_frequency at ff_hot from 2.78 to 2.80 MHz, past its 2.8 MHz. The
rows met before stay met, and codes_below_16 at ss_cold came within its limit. Those ripple and
kick figures were read with no maximum step; at 1 ns, ripple_period at ss_cold read 2.06% before
the split and 2.47% after it, with the same response to a single supply edge (Period deviation
with supply ripple, items 8 and 9).

Model agreement read with two errors that cancelled
---------------------------------------------------
Row model_agreement. Every deck of the model bench ran ``tran 5n`` with no maximum step. The
comparison run of the whole circuit read f at code 32 high, and the core's runs read code 16
further high than code 64, so E came out low and the model's frequency high by about as much,
and the row read 0.50, 0.54 and 0.81%. With the comparison deck alone at a 0.5 ns maximum
step and the blocks as they were, the row read 2.10% at tt and 2.68% at ff_hot (``signoff sim
... model`` on the present circuit). Every deck of the bench now runs at 0.5 ns. The check at
half the step, at tt:

.. list-table::
   :header-rows: 1

   * - maximum step
     - e_units
     - c_arr
     - r_swing
     - s_vdd
     - t_first
     - circuit at code 32
     - model at code 32
   * - 0.5 ns
     - 0.668
     - 229.68 fF
     - 1.0362
     - 0.0072 /V
     - 11.52 us
     - 2.0323 MHz
     - 2.0412 MHz
   * - 0.25 ns
     - 0.670
     - 229.77 fF
     - 1.0358
     - 0.0072 /V
     - 11.05 us
     - 2.0319 MHz
     - 2.0409 MHz

Both frequencies moved by 0.02%. t_first, the end of the first settled cycle, moved by one
cycle, because it is the first cycle that falls within 5% of the settled ones, not a mean. I_REF,
k_mirror and c_u did not move. At 0.5 ns the row reads 0.44, 0.40 and 0.69% at tt, ss_cold and
ff_hot, and code_linearity_model 3.03, 3.49 and 7.03%, with e_units 0.668, 0.772 and 1.618
(``signoff sim ... model``, array switches of 4 um nfets and 1 um pfets).

In the clean-clone run of 8a39a0b the bench's command took 29 of the 30 minutes that signoff allows,
10 of them in the V-to-I deck, which the core's decks wait for. That deck holds the timing cell
still, and its I_REF reads 1.45681 uA at a 5 ns maximum step against 1.45678 uA at 0.5 ns and
1.45676 uA at 0.25 ns (tt), so it now runs at 5 ns, and the bench and the codes bench get 60 minutes
(``minutes`` in ``signoff/cicada_ramp.toml``). ``make model-curves`` then read 0.44, 0.40 and
0.69%.
