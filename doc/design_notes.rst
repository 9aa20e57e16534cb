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

Period deviation with supply ripple (open)
------------------------------------------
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
Between CLK_REF duty 40% and 60% the frequency at typical moved by 0.99%, and by 0.44% after
the gate line got its second section and the references their hold capacitors (``duty``, tt). The block bench
``benches/blocks/vi_loop_tb.sp``, with a stand-in mirror load, showed under 20 ppm, so the dependence comes
from the whole circuit: the mirror gate line and the bias lines see the clock edges. It has not
been traced further.


Supply step after the rework (open)
-----------------------------------
The supply step at tt grew from 0.63% to 4.9% (``supply``, tt: 2.053 MHz at 1.62 V and
2.153 MHz at 1.98 V). Both frequencies are read at 16 us, while V_G still slews from the rail
and the gate line's precharge error decays differently at the two supplies, so the figure
holds the settling tail as much as the supply dependence. Not yet probed.
