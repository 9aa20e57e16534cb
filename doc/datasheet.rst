Cicada-Ramp datasheet
=====================

Operation
---------

Cicada-Ramp produces the PWM triangle of a buck controller. A cross-coupled pair of
pfet_01v8 devices, M1 and M2 (W = 37.5 um, L = 0.25 um), each in its own n-well tied to its source,
charges a floating capacitor C = N C_u from two equal currents I. While M1 is on, X sits at V_SG(2I) and Y ramps
up until M2 turns on, and then the roles change. TRI_P and TRI_N are the timing nodes X and
Y, so TRI_P - TRI_N is a triangle of +-V_SW, and the frequency is

    f = I / (4 C V_SW) = K M V_REF F_REF / (4 V_SW N)

with I = K I_REF and I_REF = M C_u V_REF F_REF. V_REF and V_SW are both 0.25 V. With M = 8 and
K = 10 the product f N would be 64 MHz; K is 11, which takes up the swing's excess over V_SW and
the fixed error E at typical (see Frequency error decomposition).

The drains A and B of the pair go to loads of four units each. A unit is a res_high_po in series
with an nfet_01v8 in triode, with a second res_high_po across the triode device so that the unit
stays nearly linear when the device saturates after a turn. The common gate V_G of the triode
devices trims the loads.

The replica loop (ota_n) sets V_G. Device M3d copies the on device and a single load unit copies
the on-state drain level A'. Device M3b, with its gate on A' and fed with I_sw / e from a PTAT
cell, copies the switching point of the off device. Device M3c, with its gate on V_SW, copies the
on node shifted by V_SW. The amplifier holds the sources of M3b and M3c equal, so the capacitor
voltage turns at +-V_SW. The replica's charge sources carry 11.6 and 12.1 mirror units against the cell's 22, a share
found on the schematic at tt that sets the swing at V_SW there; the loads are not linear in
current, so the share is a trim, not a quarter. The PTAT cell's resistor copies a load unit, so I_sw tracks n U_T / R_L. At enable V_G
is precharged to the V_GS of a diode that tracks the load devices, inside the loop's window,
for as long as the V-to-I converter's one-shot lasts. ota_n is a folded cascode whose PMOS tops
run in triode from a local bias copy, for a random offset of about 1.1 mV at 3 sigma (block
bench ``ota_n_tb.sp`` on the schematic, tt, 30 samples).

The V-to-I converter (ota_p and sc_network) holds node N at V_REF through follower M7. Two
halves of C_REF (four units each) discharge N on alternate phases of the non-overlapping clock,
and a 49 pF C_F3 smooths N. M7's drain current, through a level-shift follower, is the reference
of the charge mirror. The mirror is built from equal units of W = 20 um, L = 10 um, each with a
res_high_po of about 81 kOhm in its source: two units for M8, twenty-two for each charge source.
The gate line has two RC sections. The charge sources, M8 and the replica's sources sit on VDDC, a
rail filtered from VDD by 260 Ohm and about 200 pF (52 ns). Each charge source reaches its timing
node through a pfet_01v8_lvt cascode (W = 80 um, L = 0.5 um, well on VDDC), so the long devices
keep a fixed V_SD up to the ramp top at 1.62 V. The cascodes' gate VCAS comes from a diode of the
same kind under 220 um of res_high_po from VDDC and is bypassed to VDDC by about 5 pF, over thirty
times its capacitance to nodes that do not follow VDDC, so the cascodes' sources follow VDDC
through a supply edge and the long devices keep their V_SD. The input pair of ota_p sits in its own
well tied to its tail, and V_REF, V_SW and V_CM are each held by 10 pF behind their pins. At
enable one one-shot precharges M7's gate from a replica whose current is returned from the V_REF
pin, and a second one, ending just after the first, the mirror gate line, through a diode of 53
mirror units with the filter resistors bypassed. The mean frequency settled within 1% by about
12, 15 and 10 us at tt, ss_cold and ff_hot (probes on the schematic core, before the present
ota_n).

A two-stage comparator on A and B gives SQ, which is high while TRI_P - TRI_N rises.
code_logic makes codes below 16 act as 16 and drives the transmission gates of the array (a 4 um
nfet_01v8 and a 1 um pfet_01v8_lvt of L = 0.35 um a unit), which switch both plates of each bit,
so deselected units float. The switch resistance is a 1/N term of the frequency. The pfet, which
conducts at the ramp top, is narrow and the nfet, which conducts at the on node's level, wide,
because that split holds the fixed error E lowest (see the design notes). The low-threshold pfets
keep the resistance nearly independent of the supply. The switches' n-wells sit on VQW and code_logic runs
from VQD, two rails filtered from VDD (1 us and 1.2 us) that carry no DC current and are switched
to VDD during the enable precharge.

With EN low, A, B, X and Y are held at VSS and every current is off. At enable the X side is
released first and the Y side (ENBL) about 8 ns later, so the first ramp starts from a known side.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V; VSS is the substrate
   * - EN
     - in
     - enable, active high; low turns every current off and holds A, B, X and Y at VSS
   * - CLK_REF
     - in
     - 3.2 MHz reference, CMOS levels, duty 40 to 60%
   * - CODE0 to CODE6
     - in
     - control word, specified from 16 to 64; codes below 16 act as 16
   * - V_REF, V_SW
     - in
     - 0.25 V each, from the system bandgap
   * - V_CM
     - in
     - 0.90 V, gate bias of the NMOS cascodes of both amplifiers
   * - TRI_P, TRI_N
     - out
     - timing nodes X and Y, loaded directly by the PWM comparator
   * - SQ
     - out
     - square output, high while TRI_P - TRI_N rises

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - VDD
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 125 C
   * - process corners benched
     - tt at 1.8 V and 27 C, ss at 1.62 V and -40 C, ff at 1.98 V and 125 C
   * - V_REF, V_SW
     - 0.25 V, each through 10 kOhm
   * - V_CM
     - 0.90 V through 10 kOhm
   * - CLK_REF
     - 3.2 MHz, duty 40 to 60%, 1 ns edges
   * - CODE
     - 16 to 64 specified; 0 to 15 act as 16
   * - loads
     - TRI_P and TRI_N: the PWM comparator's input pair (two nfet_01v8 gates of 2 um by 1 um);
       SQ: one minimum inverter

Blocks
------

Only the total supply power is measured (power bench); the blocks' own currents are not.

.. list-table::
   :header-rows: 1

   * - block
     - kind
     - contents
   * - bias_gen
     - schematic
     - beta multiplier on res_high_po, start-up device, enable; VBN and VBP for 1 uA units
   * - clock_gen
     - schematic
     - non-overlapping PH1 and PH2 with complements
   * - code_logic
     - schematic
     - clamp below 16 and array drivers
   * - ota_p
     - schematic
     - folded cascode, pfet_01v8_lvt pair in its own well, PMOS on a local filtered rail
   * - sc_network
     - schematic
     - C_REF switches, C_F3, M7, one-shots and precharge of M7's gate
   * - ota_n
     - schematic
     - folded cascode, nfet_01v8 pair in its own p-well on the tail, triode PMOS tops from a
       local bias copy, 2 pF on the output
   * - ref_hold
     - schematic
     - 10 pF MIM behind V_REF, V_SW and V_CM
   * - core_ctl
     - schematic
     - enable, precharge and start-up switches of the core, PTAT cell, V_G precharge diode, the
       late enable ENBL, the quiet rails VQW and VQD
   * - ramp_core
     - drawn
     - timing pair, loads, replica devices, degenerated mirror with its cascodes and their
       bias, VDDC filter, gate-line filter, C_REF units, 7-bit array with its switches and a ring
       of dummy units
   * - comparator
     - schematic
     - pfet_01v8_lvt pair, push-pull second stage, two inverters

Results
-------

Every row below ran in the clean-clone ``.ci/run`` of 2026-12-21 on commit bb094e9. The codes,
e_factor, odd_codes and model decks run at a 0.5 ns maximum step and the ripple decks at 1 ns. The
other transient decks still have none, so their frequencies read high, by 2.0% at code 32 and tt
(function bench against the model bench's whole-circuit run). The source of each figure is one of:

- W: the whole circuit in ngspice, ramp_core extracted from its layout (capacitance only) and
  every other block as a schematic;
- M: the real-number model in Icarus, its parameters from block simulations on the same netlists
  at that corner, against the whole circuit at code 32 (see Model);
- R: the counter's RTL in Icarus, driven by the model's SQ;
- F: the routed counter from OpenROAD, timed at the cell library's slow and fast corners;
- C: ramp_core alone, extracted, with V_G held by the bench (``signoff/ramp_core.toml``).

Rows up to counter_route are the specification's; the rest answer the design review. Rows marked
pending are listed with their attempts in ``signoff/pending`` and ``doc/design_notes.rst``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
     - status
   * - function_typical
     - 19 to 28 cycles in 12 us
     - 24
     -
     -
     - W
     - met
   * - function_corners
     - 19 to 28 cycles in 12 us
     - 24
     - 23
     - 28
     - W
     - met
   * - frequency_code32
     - 1.90 to 2.10 MHz
     - 1.982 to 2.156 MHz
     - 1.827 to 2.075 MHz
     - 2.231 to 2.473 MHz
     - W, 8 mismatch samples
     - pending
   * - supply_step
     - at most 1.5%
     - 1.24%
     - 0.47%
     - 1.47%
     - W
     - met
   * - ripple_period
     - at most 2%
     - 1.28%
     - 1.83%
     - 0.34%
     - W
     - met
   * - slope_linearity
     - at most 1.5% of swing
     - 2.18%
     - 2.29%
     - 3.86%
     - W
     - pending
   * - code_linearity_transistors
     - at most 4%
     - 3.24%
     -
     -
     - W
     - met
   * - startup
     - at most 20 us
     - 11.6 us
     - 11.1 us
     - 9.41 us
     - W
     - met
   * - power
     - at most 0.9 mW
     - 0.165 mW
     -
     -
     - W
     - met
   * - tempco (stretch)
     - at most 300 ppm/C
     - 307 ppm/C
     -
     -
     - W
     - missed, gates nothing
   * - vi_loop_stability
     - at least 45 deg
     - 60.3 deg
     - 67.4 deg
     - 51.2 deg
     - W, ac
     - met
   * - replica_loop_stability
     - at least 45 deg
     - 73.0 deg
     - 70.4 deg
     - 78.0 deg
     - W, ac
     - met
   * - bias_startup
     - at most 5 us
     - 1.38 us
     - 1.22 us
     - 1.12 us
     - W
     - met
   * - model_agreement
     - at most 2%
     - 0.48%
     - 0.32%
     - 0.70%
     - M
     - met
   * - code_linearity_model
     - at most 4%
     - 3.09%
     - 3.62%
     - 7.07%
     - M
     - pending
   * - counter_bench
     - 0 failed checks
     - 0
     -
     -
     - R
     - met
   * - counter_reset
     - 0 unknown outputs
     - 0
     -
     -
     - R
     - met
   * - counter_setup_slack
     - at least 0 ns
     - 7.12 ns
     -
     -
     - F
     - met
   * - counter_hold_slack
     - at least 0 ns
     - 0.089 ns
     -
     -
     - F
     - met
   * - counter_route
     - 0 violations
     - 0
     -
     -
     - F
     - met
   * - node_window_top
     - at least 0.1 V
     - 0.409 V
     - 0.254 V
     - 0.666 V
     - W at 1.62 V
     - met
   * - node_window_on_device
     - at least 0.1 V
     - 0.413 V
     - 0.593 V
     - 0.176 V
     - W at 1.62 V
     - met
   * - node_window_bottom
     - at least 0.2 V
     - 0.781 V
     - 0.922 V
     - 0.612 V
     - W at 1.62 V
     - met
   * - capacitor_swing
     - 0.2375 to 0.2625 V
     - 0.256 V
     - 0.255 V
     - 0.226 V
     - W at 1.62 V
     - pending
   * - fixed_error
     - -0.25 to 0.25
     - 0.709
     - 0.654
     - 1.616
     - W
     - pending
   * - clock_duty
     - at most 0.1%
     - 0.050%
     - 0.512%
     - 0.510%
     - W
     - pending
   * - codes_below_16
     - at most 1%
     - 0.11%
     - 0.85%
     - 0.08%
     - W
     - met
   * - recovery_code_step
     - at most 20 us
     - 0.97 us
     - 2.02 us
     - 1.25 us
     - W
     - met
   * - recovery_code_back
     - at most 20 us
     - 0.47 us
     - 0.26 us
     - 0.27 us
     - W
     - met
   * - recovery_enable
     - at most 20 us
     - 11.4 us
     - 6.20 us
     - 8.48 us
     - W
     - met
   * - recovery_clock
     - at most 20 us
     - 15.2 us
     - 16.6 us
     - 11.0 us
     - W
     - met
   * - ripple_detuned_code
     - at most 2%
     - 1.16%
     - 1.28%
     - 0.25%
     - W
     - met
   * - turn_step
     - at most 10 mV
     - 23.3 mV
     - 37.5 mV
     - 9.98 mV
     - W
     - pending
   * - supply_kick
     - at most 5 mV
     - 19.8 mV
     - 28.6 mV
     - 9.59 mV
     - W
     - pending
   * - standby_current
     - at most 10 uA
     - 0.74 uA
     - 0.53 uA
     - 2.49 uA
     - W
     - met
   * - core_frequency (ramp_core)
     - 1.6 to 2.8 MHz
     - 1.72 MHz
     - 1.31 MHz
     - 2.798 MHz
     - C
     - pending

The main operating points from the same run are below.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - ss_cold
     - ff_hot
   * - frequency at code 32 (function bench)
     - 2.070 MHz
     - 1.969 MHz
     - 2.338 MHz
   * - frequency at code 16 and code 64 (e_factor bench)
     - 3.991 and 1.030 MHz
     - 3.791 and 0.977 MHz
     - 4.417 and 1.186 MHz
   * - swing across the capacitor at 1.62 V and at 1.98 V (window bench)
     - 0.256 and 0.257 V
     - 0.255 and 0.270 V
     - 0.226 and 0.224 V
   * - V_G at 1.62 V (window bench)
     - 0.810 V
     - 0.937 V
     - 0.690 V
   * - slope over the last tenth of each ramp against mid-ramp, worst and mean, at 1.62 V (window bench)
     - -12.1% and -9.0%
     - -15.4% and -10.4%
     - -9.3% and -7.4%
   * - V_SD of the ramping node's cascode and of its source with degeneration at the ramp top, 1.62 V (window bench)
     - 0.190 and 0.204 V
     - 0.098 and 0.138 V
     - 0.344 and 0.314 V
   * - supply current with EN low (standby bench)
     - 0.74 uA
     - 0.53 uA
     - 2.49 uA
   * - supply power, code 32
     - 0.165 mW
     -
     -

The cascodes hold the charge current to the ramp top at ss_cold and 1.62 V, where the slope of the
landed circuit fell 21% over the last tenth of each ramp (probe on the schematic). What the window
bench still reads over that tenth at ff_hot, with the cascode saturated by 0.34 V, is the off device
starting to conduct before the turn; at ss_cold, where it reads most, the cascode keeps 0.098 V at
the ramp top. The swing at ff_hot sits 10% under
V_SW, which sets the frequency, the capacitor_swing miss and part of code_linearity_model there
(``doc/design_notes.rst``).

Frequency budget at V_SW = 0.25 V
---------------------------------

The plan's budget at V_SW = V_REF = 0.25 V is 2.9% of PVT error (replica residual 1.2%, E spread
over the corners 0.8%, SC settling, averaging and duty 0.4%, charge-source output resistance 0.3%,
leakage at 125 C 0.2%) and 2.0% of mismatch at 3 sigma (mirror ratio 1.3%, capacitor ratio 0.1%,
each amplifier's offset 0.6%, replica matching 1.2%), 4.9% in all. Measured on the circuit above:

.. list-table::
   :header-rows: 1

   * - term
     - budget
     - measured
     - run
   * - replica residual (swing against V_SW, tt to ff_hot)
     - 1.2%
     - +2% at tt, -10% at ff_hot
     - window bench, bb094e9
   * - E over the corners, E / 32
     - 0.8%
     - 3.0% (E 0.65 to 1.62)
     - e_factor bench, bb094e9
   * - duty of CLK_REF, 40 to 60%
     - 0.4% with settling
     - 0.05 to 0.51%
     - duty bench, bb094e9
   * - mismatch, 8 samples (half their range)
     - 2.0% at 3 sigma
     - 4.2% at tt, 6.3% at ss_cold, 5.2% at ff_hot
     - freq bench, bb094e9

Both parts are over budget, the PVT part mostly through the swing at ff_hot and E, so the
frequency at code 32 misses at every corner with its samples (row frequency_code32, pending). The
mirror Monte Carlo (``make mirror-mc``) was not rerun with 22 units and the cascodes.

Frequency error decomposition
-----------------------------

The frequency at code 32 is the product of four measured ratios and what they leave
(``make decompose``, bench ``decompose``): the mirror's ratio I / (K I_REF), measured at DC with the
timing nodes held at their mid-ramp level; the V-to-I converter's I_REF / (M C_u V_REF F_REF);
the swing loop's V_SW / swing; and the fixed error's N / (N + E), with E from codes 16 and 64. The
table below comes from ``make decompose`` of 2026-12-20 on the landed circuit before the cascodes
(V_SW = 0.30 V, K = 10); its last row is c_u / c_arr from ``make model-curves`` of the same day (see
Model). Neither target was rerun on the present circuit. Two runs of the bench on the present
core with the pair at L = 0.2 um (``signoff sim ... decompose``, tt and ff_hot, K = 10 in the
reading, so the mirror and left-over terms there carry the factor 1.1 between them) gave
V_SW / swing of 0.951 and 1.053 and N / (N + E) of 0.986 and 0.961 (E 0.47 and 1.29).

.. list-table::
   :header-rows: 1

   * - ratio
     - tt
     - ss_cold
     - ff_hot
     - tt, -40 C
     - tt, 125 C
   * - f at code 32
     - 1.927 MHz
     - 2.142 MHz
     - 2.021 MHz
     - 1.934 MHz
     - 1.933 MHz
   * - mirror
     - 1.005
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
     - 0.988
     - 1.163
     - 1.043
     - 0.989
     - 0.984
   * - fixed error (E)
     - 0.990 (0.32)
     - 0.969 (1.01)
     - 0.971 (0.97)
     - 0.993 (0.22)
     - 0.973 (0.90)
   * - left by the four
     - 0.889
     - 0.876
     - 0.877
     - 0.893
     - 0.906
   * - c_u / c_arr (model bench)
     - 0.882
     - 0.870
     - 0.882
     - 0.892
     - 0.904

The V-to-I term carries the wiring of the drawn C_REF halves, about 10%. What the four ratios
leave is the array's unit as the ramp sees it against the bare unit: c_u / c_arr from the model
bench matches it within 0.7% at every corner. The swing term moves most between corners, and at
ss_cold it is the swing's fall at 1.62 V. E here is read from the whole circuit. On the present
circuit the model bench reads it from the core fed from a DC reference, 0.682, 0.802 and 1.628 at
tt, ss_cold and ff_hot.

Model
-----

``model/cicada_ramp.sv`` is a real-number SystemVerilog model with the ports of the top level
(CODE as a 7-bit bus, VDD, VSS, V_REF, V_SW, V_CM, TRI_P and TRI_N as reals). It reads like its
equations::

    f = I / (4 C V_swing) * (1 + s_vdd (VDD - vdd0))
    I = k_mirror I_REF,  I_REF = g_vi M c_u V_REF F_REF,  C = (N + e_units) c_arr,  V_swing = r_swing V_SW

N is CODE with codes below 16 taken as 16, M is 8, and F_REF comes from the last CLK_REF period.
One node ramps from v_base - V_swing to v_base + V_swing while the other holds v_base, so
TRI_P - TRI_N is the triangle, and SQ is high while it rises. EN low takes both nodes to VSS and
SQ low; the first full cycle after EN ends t_first later. A clock idle for two periods stops the
model's ramp. The transistor circuit does not stop with it: its swing collapses while SQ runs
faster, the oscillator then stalls, and after the clock returns the swing overshoots for several
microseconds (bench ``modes``). V_CM is not used. The model has no temperature input: a
parameter file belongs to one corner and temperature, and its supply dependence is a line
through the corner's supply.

The model bench (``benches/model.py``, bench ``model``) simulates the blocks at the corner that
signoff gives and writes ``model.params`` into its run folder.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - simulation
   * - k_mirror
     - I / I_REF
     - ramp_core alone at DC, reference at I_REF, timing nodes and drains held at v_base
   * - g_vi, c_u
     - I_REF / (M c_u V_REF F_REF); one cap_mim_m3_1 unit
     - the circuit with the timing nodes and drains held still, I_REF averaged over 11 clock
       periods from 16 us; a unit on a 0.1 V/us ramp
   * - e_units, c_arr, r_swing, v_base
     - E; the array's unit as the ramp sees it; swing / V_SW; mean level of a timing node
     - the timing core with M8 fed from a DC source of that I_REF (M7's drain held at its level),
       codes 32, 16 and 64
   * - s_vdd
     - relative frequency slope with VDD
     - the core at the other end of the supply range (1.98 V at tt and ss_cold, 1.62 V at ff_hot)
       from the same DC reference; I_REF itself moves by 0.03, 0.22 and 0.07% at tt, ss_cold and
       ff_hot over that step (first version of the bench, clean-clone ``.ci/run`` of 2026-12-20),
       which the model leaves out
   * - t_first
     - EN to the end of the first settled cycle
     - the whole circuit at code 32, the one parameter taken from it

With A = 48 / (1/f64 - 1/f16) from the core, c_arr = k_mirror I_REF / (4 A V_swing), where
V_swing is half the peak-to-peak of TRI_P - TRI_N at code 32. The bench then runs the model in
Icarus at every code from 16 to 64 (mean of 20 periods of SQ each) and prints
``model.fn_spread_pct``, and ``model.freq_error_pct`` against the whole circuit at code 32
(mean of 10 periods from 16 us) at the same corner. It stops with an error when a simulation,
a measure or a parse fails.

The parameters, results and plots below come from ``make model-curves`` of 2026-12-21 (five runs
of the model bench on the extracted core with the 5 pF bypass of VCAS),
whose runs at tt, ss_cold and ff_hot give the model rows of the results table. Every deck of the
bench runs at a 0.5 ns maximum step, the V-to-I deck at 5 ns. s_vdd is read from five periods at
each supply.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - ss_cold
     - ff_hot
     - tt, -40 C
     - tt, 125 C
   * - k_mirror
     - 10.89
     - 10.87
     - 10.96
     - 10.88
     - 10.93
   * - g_vi
     - 1.105
     - 1.093
     - 1.120
     - 1.105
     - 1.105
   * - c_u
     - 206.0 fF
     - 234.1 fF
     - 180.0 fF
     - 206.0 fF
     - 206.0 fF
   * - c_arr
     - 229.6 fF
     - 274.2 fF
     - 199.5 fF
     - 232.9 fF
     - 227.7 fF
   * - e_units
     - 0.68
     - 0.80
     - 1.63
     - 0.45
     - 1.25
   * - r_swing
     - 1.037
     - 1.026
     - 0.910
     - 1.045
     - 0.993
   * - s_vdd
     - +0.94 %/V
     - +0.72 %/V
     - +3.43 %/V
     - -4.15 %/V
     - +3.34 %/V
   * - v_base
     - 0.961 V
     - 1.121 V
     - 0.740 V
     - 1.087 V
     - 0.780 V
   * - t_first
     - 11.5 us
     - 11.4 us
     - 8.9 us
     - 11.7 us
     - 12.7 us
   * - f at code 32, model
     - 2.039 MHz
     - 1.927 MHz
     - 2.313 MHz
     - 2.005 MHz
     - 2.119 MHz
   * - f at code 32, whole circuit
     - 2.029 MHz
     - 1.934 MHz
     - 2.297 MHz
     - 2.000 MHz
     - 2.110 MHz
   * - model_agreement (at most 2%)
     - 0.48%
     - 0.32%
     - 0.70%
     - 0.26%
     - 0.46%
   * - code_linearity_model (at most 4%)
     - 3.09%
     - 3.62%
     - 7.07%
     - 2.07%
     - 5.53%

The array's unit as the ramp sees it, c_arr, is 10 to 17% above the bare unit, while the C_REF halves
carry 9 to 12% (g_vi). That difference is what the decomposition above leaves in no measured
ratio. The spread from 16 to 64 follows E alone; it passes 4% where E passes about 0.85, at
ff_hot and at 125 C.

The longer records that CI does not run on transistors come from the same five parameter sets
(``make model-curves``, its table printed by ``model/curves.py``):

.. list-table::
   :header-rows: 1

   * - model record
     - tt
     - ss_cold
     - ff_hot
     - tt, -40 C
     - tt, 125 C
   * - f at codes 0 to 16
     - 3.995 MHz
     - 3.763 MHz
     - 4.413 MHz
     - 3.955 MHz
     - 4.085 MHz
   * - f at code 64
     - 1.030 MHz
     - 0.976 MHz
     - 1.185 MHz
     - 1.010 MHz
     - 1.080 MHz
   * - f at code 127
     - 0.522 MHz
     - 0.495 MHz
     - 0.605 MHz
     - 0.511 MHz
     - 0.550 MHz
   * - spread of N f, codes 16 to 127
     - 3.60%
     - 4.21%
     - 8.21%
     - 2.41%
     - 6.42%
   * - f(1.98 V) / f(1.62 V) - 1, code 32
     - +0.34%
     - +0.26%
     - +1.25%
     - -1.48%
     - +1.21%
   * - period deviation, 100 mVpp sine at 20 MHz
     - 0.001%
     - 0.001%
     - 0.006%
     - 0.001%
     - 0.006%
   * - period deviation, worst from 10 kHz to 20 MHz
     - 0.047%
     - 0.036%
     - 0.17%
     - 0.21%
     - 0.17%

.. image:: model_codes.png

Frequency against code from the model at each corner (lines, codes 0 to 127), with the timing
core's points at codes 16, 32 and 64 (circles) and the whole circuit at code 32 (crosses).

.. image:: model_supply_temp.png

Frequency at code 32 against VDD (the model's line through each corner's supply; at tt it runs
through 1.8 and 1.98 V and gives +0.34% from 1.62 to 1.98 V, where the supply bench finds -1.24%)
and against temperature at tt.

.. image:: model_ripple.png

Largest period deviation from the clean period under a 100 mVpp sine on VDD, over one ripple
cycle and at least 20 periods, from 10 kHz to 20 MHz. The model holds only the static slope
s_vdd, so this is the slow-ripple limit (0.047% at tt, 0.21% at tt and -40 C); the supply edges'
kicks, which set the transistor ripple rows (1.28% at tt), are not in it.

No jitter figure is given: none was estimated, neither from ``.noise`` nor otherwise.

Production-test counter
-----------------------

``rtl/ramp_counter.sv`` measures the frequency of SQ against the tester's clock CLK_TEST over
WINDOW CLK_TEST periods. A 12-bit Gray counter runs on SQ's rising edge, its output straight from
flops, and leaves reset through a two-flop synchroniser in the SQ domain. It is never cleared:
each measurement is a difference of readings, so a stopped SQ reads 0. In the CLK_TEST domain the
Gray word passes a two-flop synchroniser and is decoded to binary every cycle. Between the two
readings the counter adds each cycle's difference of that value to COUNT. The sum saturates at
all ones and sets OVERFLOW once the count reaches 2^20.

A rising START while idle opens the window and latches WINDOW. The window closes WINDOW cycles
later, or at once when WINDOW is 0. Both window edges pass the same two-stage delay line, so each
reading is taken two CLK_TEST cycles after its edge, and COUNT is the SQ edges in exactly WINDOW
CLK_TEST periods: COUNT = f_SQ WINDOW T_TEST within one count. DONE falls at the start and rises
with the second reading, WINDOW + 2 cycles after the edge that saw START rise, whether SQ runs or
not. COUNT and OVERFLOW hold until the next start. START while a measurement runs is ignored. The
CLK_TEST domain leaves reset through a two-flop synchroniser of its own. The SQ domain leaves it on
the second SQ edge, and those two edges are not counted.

Each cycle's step must stay below 2^12, so f_SQ / f_TEST must stay below 4093. A full count of
2^20 needs f_SQ / f_TEST above 16 at the largest WINDOW.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - CLK_TEST
     - in
     - tester clock, slower than SQ in use
   * - RST_N
     - in
     - reset, active low, asynchronous assert; each domain releases it through two flops
   * - START
     - in
     - CLK_TEST domain; a rising edge while idle starts a measurement
   * - WINDOW[15:0]
     - in
     - window length in CLK_TEST periods, latched at the start
   * - COUNT[19:0]
     - out
     - SQ rising edges in the window; all ones with OVERFLOW
   * - DONE
     - out
     - low from the start until the second reading; 0 after reset
   * - OVERFLOW
     - out
     - the count reached 2^20
   * - SQ
     - in
     - square output of the ramp generator

The bench ``tests/counter/counter_tb.sv`` drives the counter from the real-number model with
``tests/cases/model_tt.params``. CLK_TEST is 1201 ns, or 20011 ns for the overflow case. Each
expected value is f_SQ WINDOW T_TEST, with f_SQ measured from the model's SQ edges over the
window, widened to 10 us for short windows. DONE rose in every case.

.. list-table::
   :header-rows: 1

   * - case
     - code
     - WINDOW
     - f_SQ (MHz)
     - expected
     - COUNT
   * - code16_w100
     - 16
     - 100
     - 3.8316
     - 460.17
     - 461
   * - code16_w2000
     - 16
     - 2000
     - 3.8316
     - 9203.42
     - 9204
   * - code64_w100
     - 64
     - 100
     - 0.9633
     - 115.69
     - 115
   * - code64_w2000
     - 64
     - 2000
     - 0.9633
     - 2313.80
     - 2314
   * - window_0
     - 64
     - 0
     - 0.9633
     - 0
     - 0
   * - window_1, window_1_code16
     - 64, 16
     - 1
     - 0.9633, 3.8316
     - 1.16, 4.60
     - 1, 4
   * - start_while_busy (second START with WINDOW 40)
     - 16
     - 300
     - 3.8316
     - 1380.51
     - 1380
   * - sq_stops_mid (EN falls mid-window)
     - 16
     - 200
     - stops
     - 416 to 462 edges
     - 462
   * - en_low, clk_ref_stopped
     - 16
     - 100
     - 0
     - 0
     - 0
   * - after_restart
     - 16
     - 100
     - 3.8316
     - 460.17
     - 461
   * - overflow
     - 16
     - 16000
     - 3.8316
     - 1226775.75
     - 1048575, OVERFLOW 1

The reset test ``tests/counter/reset_tb.sv`` holds RST_N low with every other input unknown, then
random, releases it and runs one measurement; it counts each output (COUNT bits, DONE, OVERFLOW:
22) that is ever unknown from the assertion on. It misses a reset removed from the busy flag
(Icarus takes an unknown condition as false, so the counter stays idle and clean); the counter
bench catches that one, with no DONE in any case.

Physical design
~~~~~~~~~~~~~~~

The counter is synthesised, placed and routed by the stock OpenROAD-flow-scripts on sky130hd
(``make flow``, script ``flow/run.sh``, settings ``flow/config.mk``, constraints
``flow/ramp_counter.sdc``). The flow repairs both corners at once, with 0.1 ns hold and setup
margins and seed 1. The routed design is then timed one corner at a time, with parasitics
extracted by the kit's calibre rules and a 5% derate (early 0.95, late 1.05). The Liberty corners
are those of the cell library (ss 100 C 1.60 V, ff -40 C 1.95 V); it has no ff 125 C view.

CLK_TEST and SQ are asynchronous. The crossing from the SQ-domain Gray register to the first
synchroniser flop has no hold check and a maximum delay of one CLK_TEST period, ignoring clock
latency. The other direction, RST_N into the SQ reset synchroniser, is bounded the same way.
SQ's period is bounded only in settled operation, so a measurement is started only after
start-up, with CLK_REF running.

.. list-table::
   :header-rows: 1

   * - clock
     - period
     - basis
   * - CLK_TEST
     - 20 ns
     - tester clock, 50 MHz at most
   * - SQ
     - 200 ns
     - SQ is at most 4.5 MHz (222 ns) at any corner once settled, with CLK_REF running; 10% margin

.. list-table::
   :header-rows: 1

   * - port
     - timing
   * - RST_N, START, WINDOW[15:0]
     - CLK_TEST, input delay 0.2 to 4.0 ns
   * - COUNT[19:0], DONE, OVERFLOW
     - CLK_TEST, output delay 0 to 4.0 ns, 10 fF load

.. list-table::
   :header-rows: 1

   * - corner
     - Liberty
     - RC
     - worst setup slack
     - worst hold slack
   * - slow
     - ss_100C_1v60
     - max calibre
     - 7.1153 ns
     - 0.1809 ns
   * - fast
     - ff_n40C_1v95
     - min calibre
     - 14.6072 ns
     - 0.0893 ns

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - cells after synthesis
     - 567
   * - routed logic cells
     - 633 (98 sequential, 407 combinational, 48 inverters, 68 repair buffers, 12 clock buffers)
   * - die
     - 126.0 x 126.0 um, design area 6,570 um2 (50%)
   * - detailed-route violations
     - 0
   * - flow wall time
     - 3 min on 2 cores

The worst hold check is the removal of the SQ-domain reset onto the Gray register at the fast
corner. No DRC, LVS, equivalence check or gate-level simulation of the routed counter was run.

.. image:: ramp_counter_layout.png

The routed counter, from ``make flow-plot`` (``layout/plot.py`` draws neither metal 5 nor the
pins).

Layout
------

.. image:: ramp_core_layout.png

ramp_core is drawn by ``layout/ramp_core.tcl`` on the kit's device generators. The array is nine
rows of sixteen 10 um by 10 um units inside a ring of shorted dummy units, with the C_REF halves
among the array's units. The pair is laid out ABBA with each quarter in its own well on its source.
Each mirror unit has its own source resistor. M8 and the charge sources form a block of four rows
of twelve places beside the array's switches, MSX and MSY in crossed halves with their centroids
on the same column, M8's two units in the outer rows and two empty places in the inner rows. The
cascodes MKX and MKY stand at the left ends of their channels, the same way round, and the
replica's cascodes in the rows of their sources; the precharge diode's units have rows of their
own. The pair sits right below the block. Below the last row are two MIMs, the reference's hold
capacitor and VCAS's bypass to VDDC. The decks simulate the flat extraction of
``layout/ramp_core_pex.tcl``, in which parallel fingers and units are merged; with every finger as
its own device a whole-circuit run took 9.5 minutes against 3.8 minutes. The extracted timing
nodes carry 200 and 206 fF of wiring (1.2 fF between them), and the charge sources' drains sit on
CX and CY behind the cascodes. The picture above is generated by ``layout/plot.py``
(``make layout-plot``) from the drawn GDS.
