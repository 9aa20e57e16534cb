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
