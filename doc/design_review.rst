Design review
=============

The plan was reviewed against the specification before design work began, and again later by
reading alone. Each finding is kept below with the test or the run that covers it. Severity is
that of the finding when it was raised. A bench named here is a ``[[bench]]`` of
``signoff/cicada_ramp.toml``, and a row is a ``[[spec]]`` row, locked or the project's own.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - V_SW = 0.5 V fits no PMOS pair: pfet_01v8 pushes the ramp top to the rail at ss, -40 C, and
       pfet_01v8_lvt leaves the on device in triode at ff, 125 C.
     - critical
     - V_SW = V_REF = 0.30 V, pfet_01v8 pair with each well on its source, and at least 0.1 V
       across the on device.
     - bench ``window`` at 1.62 V, every corner; rows ``node_window_top``,
       ``node_window_on_device``, ``node_window_bottom``
   * - R2
     - Bottom plates, switch junctions and bench loads gave E of 0.8 to 1.0, a 3.7 to 5.1% code
       spread.
     - critical
     - Deselected units float with both plates switched, and the schematic carries a
       bottom-plate estimate of 3 fF a unit.
     - bench ``codes`` (row ``code_linearity_transistors``), bench ``e_factor`` (row
       ``fixed_error``), every corner
   * - R3
     - The frequency and code-linearity budgets disagreed about E.
     - major
     - K = 10 and M = 8 as planned, which leaves f at code 32 within 2% of 2.00 MHz at typical
       with E included, so only the corner spread of E stays in the frequency budget.
     - row ``frequency_code32``, every corner, 8 mismatch samples
   * - R4
     - A fixed switching current cancels the pair's overdrive at one temperature only.
     - major
     - The current of M3b comes from a PTAT cell whose resistor is a triode copy of the load.
     - row ``capacitor_swing`` at every corner; bench ``tempco``
   * - R5
     - One C_REF step of 45 mV on node N, averaged through the device law, and a duty-dependent
       charge.
     - major
     - C_REF in two halves on alternate phases, C_F3 of 49 pF, M7 in moderate inversion.
     - bench ``duty`` (40% and 60%), row ``clock_duty``
   * - R6
     - A 0.6% mirror ratio needs 2,000 um2 per unit in the headroom available.
     - major
     - The budget takes 1.3% for the mirror. The first circuit uses units of 12 um2 at L = 2 um
       for output resistance and headroom, which spends more than that.
     - row ``frequency_code32`` with 8 mismatch samples
   * - R7
     - The counter could hang with SQ stopped.
     - major
     - Window and DONE timed in the CLK_TEST domain.
     - not built yet (``signoff/pending``: counter)
   * - R8
     - Codes below 16 left only the node parasitics.
     - major
     - code_logic makes codes below 16 act as 16.
     - bench ``odd_codes`` (codes 0, 1, 15, 65, 127), row ``codes_below_16``
   * - R9
     - A free-running 10 us window could count 18 cycles of a good part.
     - major
     - A 12 us window that opens at a rising zero crossing after settling.
     - rows ``function_typical`` and ``function_corners``
   * - R10
     - At code 32 every period sees the same ripple phase, and the clean run was at another DC
       level.
     - major
     - Four ripple phases and a clean run at the same DC level in the same deck.
     - row ``ripple_period``
   * - R11
     - Start-up at ss, -40 C came to about 22 us.
     - major
     - M7's gate, the mirror gate line and V_G are precharged at enable.
     - row ``startup``, every corner
   * - R12
     - The mode changes had no figure.
     - minor
     - Each is timed in one bench.
     - bench ``modes``; rows ``recovery_code_step``, ``recovery_code_back``,
       ``recovery_enable``, ``recovery_clock``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - case
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - The replica loop can latch with V_G at 0 V and the PTAT cell off, so the ramp never
       restarts.
     - major
     - Held for the plan, and seen in the first circuit in another form (see the design notes).
       A start-up device takes V_G to the rail while the PTAT cell carries no current, V_G is held
       at the rail during the enable precharge, and M3c drains to VSS, so the loop settles from
       above.
     - row ``recovery_enable`` (EN low pulls V_G to 0 V, so enable starts from V_G at 0 V) and
       row ``startup``, every corner; row ``recovery_clock`` for a clock stop. A stop of
       milliseconds is not simulated.
   * - 2
     - The ripple bench subtracted the clock's own ripple pattern.
     - major
     - Each rippled period is compared with the mean of 10 clean periods (a multiple of five).
     - row ``ripple_period``
   * - 3
     - Four rows that the specification sets on extracted transistors ran on the schematic.
     - major
     - Not built yet: the drawn ramp_core does not exist. The rows run on schematics with
       estimated loads and say so.
     - ``signoff/pending``: layout-ramp_core
   * - 4
     - At code 32 the oscillator can lock to the 20 MHz ripple and hide a deviation.
     - major
     - The ripple test also runs at code 33, whose period is about 15 ns clear of a multiple of
       50 ns at the nominal frequency.
     - row ``ripple_detuned_code``, every corner
   * - 5
     - The replica left out n U_T of load voltage, so the swing was low and PTAT.
     - major
     - M3b runs at I_sw / e from the PTAT cell.
     - row ``capacitor_swing``, every corner
   * - 6
     - The counter's two readings spanned WINDOW + k cycles.
     - major
     - Not built yet. Both readings must be taken the same number of CLK_TEST cycles after their
       window edge, and the bench must check COUNT against WINDOW alone within one count.
     - ``signoff/pending``: counter

Review of the first circuit
---------------------------

The first circuit was read as netlists and probed at tt with 100 mVpp of 20 MHz supply ripple.
The sections on supply and clock ripple, the swing loop range, the frequency error decomposition
and mirror matching answer these findings, and R25 came from the waveforms of every turn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R13
     - With ripple the period locked to 400 ns against 504 ns clean. The reference pins, M7's gate
       and IREF carried the ripple and moved their means, and each 1 ns edge kicked X and Y.
     - critical
     - Hold capacitors behind V_REF, V_SW and V_CM, amplifier input pairs in wells tied to their
       tails, the charge sources on the filtered rail VDDC, two RC sections on the mirror gate
       line. The period deviation is still open (see the design notes).
     - bench ``ripple_paths`` (ripple and mean shift of each node, kick of one edge), every corner;
       rows ``ripple_period`` and ``ripple_detuned_code``
   * - R14
     - The swing loop left its range at ss, -40 C: ota_n's inputs sat above its input range and
       the V_G that the loads need above its output limit.
     - critical
     - V_G kept inside the amplifier's output range and the inputs inside theirs at every corner,
       with V_G precharged inside its window.
     - bench ``window`` with the loop's operating points; rows ``capacitor_swing`` and
       ``replica_loop_stability``, every corner; ``make crossings``
   * - R15
     - The clean periods spread by 4% with the 3.2 MHz clock.
     - major
     - Two RC sections on the mirror gate line.
     - bench ``ripple_paths`` (clean period-to-period spread)
   * - R16
     - Nothing named the term that moves the frequency by 1084 ppm/C.
     - major
     - The frequency at code 32 is split into four measured ratios.
     - bench ``decompose`` and ``make decompose`` (every corner, and -40 and 125 C at tt)
   * - R17
     - M8 had 48 um2 of gate, about 2% sigma of mirror error.
     - major
     - Equal degenerated units, the charge current to M8's current held to 0.43% sigma.
     - ``make mirror-mc`` (200 samples at tt and ss, -40 C); row ``frequency_code32`` with
       8 samples
   * - R18
     - The frequency still rose 2% from 12 to 18 us after enable.
     - major
     - Both filter nodes and M7's gate precharged close to their settled levels; the gate
       replica's current returned from the reference pin, V_G released with the V-to-I
       one-shot, and the core one-shot ended just after it. The mean frequency over 3 us stays
       within 1% from 12.0, 14.7 and 10.0 us at tt, ss_cold and ff_hot (probes); the windows
       still open at 16 us (see the design notes).
     - bench ``precharge`` (the gate line's error at the end of the one-shot); rows ``startup``
       and the four recovery rows
   * - R19
     - Two empty files named ``0`` stood in the tree.
     - minor
     - Removed.
     - the tree
   * - R20
     - A capacitor on M7's gate costs the V-to-I loop its phase margin or its start-up time.
     - critical
     - The ripple at M7's gate is removed at its sources.
     - row ``vi_loop_stability``, every corner; bench ``ripple_paths`` at M7's gate
   * - R21
     - ota_p's input pair coupled 2 to 2.5 pF of each gate to the supply through its well.
     - major
     - Input devices in wells tied to their tail, the tail decoupled to VSS, hold capacitors
       behind the pins.
     - bench ``ripple_paths`` at V_REF, V_SW, V_CM and N
   * - R22
     - An area rule for M8 left 2.1 to 3.5% of mirror error at 3 sigma, and wider units added
       drain junction to the timing nodes.
     - major
     - A sigma rule shown by Monte Carlo, degenerated units and shared drains.
     - ``make mirror-mc``; row ``fixed_error``
   * - R23
     - A mirror to that rule holds about 100 pF on its gate line, which the one-shot could not
       precharge.
     - critical
     - Both filter nodes precharged with the filter resistors bypassed, by a diode of M8's units.
     - bench ``precharge``; row ``startup``, every corner
   * - R24
     - A VDDC drop, or a cascode, leaves too little saturation margin for the charge sources at
       ss, -40 C and 1.62 V.
     - major
     - VDDC only (52 ns), the replica sources at a quarter of the current. V_SW = V_REF stay at
       0.30 V, with about 17 mV of margin at ss, -40 C and 1.62 V. At that corner the cell's
       swing still falls to 0.26 V at 1.62 V against 0.325 V at 1.98 V while the replica holds,
       which is the open supply step (see the design notes).
     - bench ``window`` (V_SD and saturation voltage of each charge source at the ramp top)
   * - R25
     - The capacitor voltage seemed to step back by 76 to 80 mV at each turn, and E was the
       small difference of two large terms.
     - critical
     - Probed again: the step was the drop across the array switches (about 35 kOhm a unit), not
       charge lost from the capacitor. The switches are now 2 um a unit, which took E to 0.07 at
       tt. The remaining step and the slope at ff_hot are open (see the design notes).
     - bench ``linearity`` (turn step and drain peak); rows ``turn_step``, ``fixed_error``,
       ``slope_linearity``, every corner

Review of the landed circuit and of the third plan
--------------------------------------------------

The landed circuit (corners, drawn core, model and counter) was probed at tt and ss_cold on the
schematic core with device currents saved, and the sections on supply and clock ripple and on
headroom at the ramp top that followed were read once more by a reviewer with no part in them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R26
     - One 100 mV, 1 ns supply edge kicked X and Y by 33 mV and the on-side drain by 161 mV. The
       array switches' wells and gate drivers sat on VDD, and the charge that an edge pushes into
       X or Y leaves through the on device into its drain, the gate of the off device.
     - critical
     - The switches' wells on VQW and code_logic on VQD, two rails filtered from VDD with no DC
       current; charge-source cascodes whose gate is bypassed to VDDC. The charge per path before
       and after is in the design notes.
     - ``make kick-paths``; rows ``supply_kick``, ``ripple_period``, ``ripple_detuned_code``,
       every corner
   * - R27
     - At ss_cold and 1.62 V the capacitor current fell from 16.5 to 14.0 uA before each turn,
       and the cell turned early (supply step 12.8%, slope 12.9%).
     - critical
     - Cascoded charge sources, V_SW = V_REF = 0.25 V, the pair at L = 0.25 um, the array
       switches' pfets of low threshold.
     - bench ``window`` (slope over the last tenth of each ramp); rows ``supply_step``,
       ``slope_linearity``, ``capacitor_swing``, every corner
   * - R28
     - With EN low, B was pulled to VDD in the well that Y ties to its source, and the disabled
       circuit drew 137, 75 and 206 uA.
     - major
     - A, B, X and Y held at VSS; the Y side released about 8 ns after the X side.
     - row ``standby_current``, every corner; row ``recovery_enable``
   * - R29
     - The current missing at the ramp top went into the long charge sources' channel
       capacitance as they left saturation (51 fF at 0.25 V, over 400 fF at 0.13 V a unit), not
       into junctions.
     - critical
     - A short low-threshold cascode holds the long devices at a fixed V_SD.
     - bench ``window`` (slope change and the V_SD of cascode and source at the top)
   * - R30
     - The budget for degeneration and VDDC drop contradicted the mirror's own rule.
     - major
     - One room budget at ss_cold and 1.62 V. The room came from V_SW = 0.25 V and a shorter
       pair (L = 0.25 um; 1.042 V of V_SG at 2I at L = 0.2 um against 1.116 V at 0.35 um, DC
       points), not from a quarter of the density; L = 0.2 um left the on device 0.099 V at
       ff_hot.
     - bench ``window`` (``cascode_vsd_top_v``, ``source_vsd_top_v``)
   * - R31
     - Charge sources on a quiet well would see VDDC's ripple on the back gate, and M8 off VDDC
       would see the rail's drop in the mirror ratio.
     - major
     - Only the array switches sit on the quiet well; the charge sources, M8 and the cascodes
       stay on VDDC.
     - row ``supply_kick``; ``make kick-paths``; row ``frequency_code32``
   * - R32
     - Separate limits on X, Y and the drain could not bind, and a continuous ripple run cannot
       isolate one kick.
     - major
     - One row on the on-side drain minus the ramping node, from single edges of each sign at
       mid-ramp and before a turn, against the clean waveform.
     - row ``supply_kick``, every corner
   * - R41
     - After a supply edge the charge current drifts for a microsecond; ripple_period missed at
       ss_cold.
     - critical
     - VCAS bypass to VDDC at 5 pF, its spine line off VBN; the drift with VCAS held remains.
     - rows ``ripple_period``, ``supply_kick``
   * - R42
     - The codes, e_factor and model decks lacked a maximum step, read code 16 3% fast and hid a
       4.86% code spread.
     - critical
     - A 0.5 ns maximum step; switches of 4 um nfets and 1 um pfets a unit.
     - rows ``code_linearity_transistors``, ``model_agreement``
