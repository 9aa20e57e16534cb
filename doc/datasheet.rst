Cicada-Ramp datasheet
=====================

Operation
---------

Cicada-Ramp produces the PWM triangle of a buck controller. A cross-coupled pair of
pfet_01v8 devices, M1 and M2, each in its own n-well tied to its source, charges a floating
capacitor C = N C_u from two equal currents I. While M1 is on, X sits at V_SG(2I) and Y ramps
up until M2 turns on, and then the roles change. TRI_P and TRI_N are the timing nodes X and
Y, so TRI_P - TRI_N is a triangle of +-V_SW, and the frequency is

    f = I / (4 C V_SW) = K M V_REF F_REF / (4 V_SW N)

with I = K I_REF and I_REF = M C_u V_REF F_REF. With K = 10, M = 8 and V_REF = V_SW the
product f N is 64 MHz. The drains A and B of the pair go to loads made of a 12 kOhm
res_high_po in series with an nfet_01v8 in triode, whose common gate V_G trims the load. The fixed part keeps the load
far from saturation, so the pair recovers within about 20 ns after each switching event.

The replica loop (ota_n) sets V_G. Device M3d copies the on device and its load copies the
on-state drain level A'. Device M3b, with its gate on A' and fed with I_sw / e from a PTAT cell,
copies the switching point of the off device. Device M3c, with its gate on V_SW, copies the on
node shifted by V_SW. The amplifier holds the sources of M3b and M3c equal, so the capacitor
voltage turns at +-V_SW. The PTAT cell's resistor is a copy of the load, so I_sw tracks
n U_T / (R_A + R_B). M3c drains to VSS, so its source never follows V_G, and V_G is held at the
rail during enable precharge and while the PTAT cell carries no current. The loop therefore
settles from above.

The V-to-I converter (ota_p and sc_network) holds node N at V_REF through follower M7. Two
halves of C_REF (four units each) discharge N on alternate phases of the non-overlapping clock,
and a 49 pF C_F3 smooths N. M7's drain current is the reference of the charge mirror M8, whose
gate line is filtered by a 116 kOhm res_high_po. At enable, a one-shot of about 1.3 us
precharges M7's gate, the mirror gate line and V_G.

A two-stage comparator on A and B gives SQ, which is high while TRI_P - TRI_N rises.
code_logic makes codes below 16 act as 16 and drives the transmission gates of the array, which
switch both plates of each bit, so deselected units float.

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
     - enable, active high; low turns every current off, discharges the capacitor and holds B high
   * - CLK_REF
     - in
     - 3.2 MHz reference, CMOS levels, duty 40 to 60%
   * - CODE0 to CODE6
     - in
     - control word, specified from 16 to 64; codes below 16 act as 16
   * - V_REF, V_SW
     - in
     - 0.30 V each, from the system bandgap
   * - V_CM
     - in
     - 0.90 V, gate bias of the NMOS cascodes of both amplifiers
   * - TRI_P, TRI_N
     - out
     - timing nodes X and Y, loaded directly by the PWM comparator
   * - SQ
     - out
     - square output, high while TRI_P - TRI_N rises

Blocks
------

The supply currents below come from the block benches in ``benches/blocks``, run by hand at tt
while the blocks were designed, and for ramp_core from the whole-circuit runs.

.. list-table::
   :header-rows: 1

   * - block
     - contents
     - supply current at tt
   * - bias_gen
     - beta multiplier on res_high_po, start-up device, enable; VBN and VBP for 1 uA units
     - 6 uA
   * - clock_gen
     - non-overlapping PH1 and PH2 with complements, gap 5.3 ns at tt
     - 3.6 uA at 3.2 MHz
   * - code_logic
     - clamp below 16 and array drivers
     - leakage only
   * - ota_p
     - folded cascode, pfet_01v8_lvt pair
     - 7 uA
   * - sc_network
     - C_REF switches, C_F3, M7, enable one-shot and precharge
     - I_REF
   * - ota_n
     - folded cascode, nfet_01v8 pair, 21.6 pF output capacitor with a series zero
     - 1.2 uA in its block bench before its currents were raised four times; not measured since
   * - ramp_core
     - mirror, timing pair, loads, replica, PTAT cell, start-up, C_REF units, 7-bit array
     - the rest of the 117 uA that the power bench measures for the whole circuit at tt
   * - comparator
     - pfet_01v8_lvt pair, push-pull second stage, two inverters
     - 7 uA

Results
-------

Every figure below comes from the schematic with estimated wire loads (50 fF on each timing
node and 3 fF of bottom plate for each MIM unit). The layout is not drawn yet, so no figure is
from an extracted netlist. The figures were made by ``signoff run signoff/cicada_ramp.toml``
and are the same as in the README's table.

The table of rows, with the figure at each corner, is the README's. The main operating points
from the same run are below.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - ss_cold
     - ff_hot
   * - frequency at code 32
     - 1.99 MHz
     - 1.60 MHz
     - 1.99 MHz
   * - swing across the capacitor
     - 0.293 V
     - 0.359 V
     - 0.275 V
   * - frequency at code 16 and code 64
     - 4.14 and 0.98 MHz
     - 3.30 and 0.80 MHz
     - 3.92 and 1.00 MHz
   * - supply power, code 32
     - 0.21 mW
     -
     -
