# Cicada-Ramp

Cicada-Ramp is the PWM ramp generator of a SKY130 buck controller. It is a relaxation
oscillator that produces a fully differential triangle of 2.00 MHz at code 32 (4 MHz at code
16 down to 1 MHz at code 64). Its charge current is set open loop by a switched-capacitor
V-to-I converter clocked from the 3.2 MHz system reference, and a replica loop holds the
capacitor swing at V_SW at every corner.

```
             CLK_REF                         V_REF             V_SW    V_CM
                |                              |                 |       |
          +-----v-----+  PH1, PH2   +----------v-----------+     |       |
          | clock_gen |------------>| sc_network + ota_p   |     |       |
          +-----------+             | (vi_conv)            |     |       |
                                    +----------+-----------+     |       |
 EN --> bias_gen (VBN, VBP)                    | I_REF (M7 -> M8)|       |
                                    +----------v-----------------v--+    |
 CODE[6:0] --> code_logic --D, DB-->| ramp_core: mirror, timing pair, |<--+ ota_n
                                    | replica and PTAT cell, C_REF,   |   (replica)
                                    | 7-bit MIM array                 |
                                    +---+---------+-----------+-----+
                                        |A, B     |X          |Y
                                  +-----v------+  v           v
                                  | comparator |  TRI_P       TRI_N
                                  +-----+------+
                                        v
                                        SQ
```

The timing pair M1 and M2 charges a floating capacitor, selected from a binary array of
cap_mim_m3_1 units, with I = K I_REF at each timing node. I_REF is drawn from node N by the
two halves of C_REF on alternate clock phases, so f N = K M V_REF F_REF / (4 V_SW). The replica
copies the on node, the switching node and the on node shifted by V_SW, and its loop sets the
gate V_G of the loads so that the swing across the capacitor is V_SW. The switching current of
the replica comes from a PTAT cell whose resistor copies the load. The design is described in
`doc/datasheet.rst`.

![TRI_P, TRI_N and SQ at typical](doc/cicada_ramp_tt.png)

The plot is the last 3 us of the function bench at tt (schematic, code 32), made by `make main`.

## Results

Every figure is from the schematic with estimated wire loads. The layout is not drawn yet, so no
row is signed off on extracted transistors as the specification asks. The figures were made by
`signoff run signoff/cicada_ramp.toml`, the run that CI makes, on 2026-12-19. Frequency at code
32 is the range of its 8 mismatch samples.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_typical | 19 to 28 cycles in 12 us | 23 | | | met |
| function_corners | 19 to 28 cycles in 12 us | 23 | 19 | 23 | met |
| frequency_code32 | 1.90 to 2.10 MHz | 1.95 to 2.03 | 1.59 to 1.64 | 1.96 to 2.04 | pending |
| supply_step | at most 1.5% | 0.63% | 8.7% | 0.57% | pending |
| ripple_period | at most 2% | 21.6% | 99% | 21.6% | pending |
| slope_linearity | at most 1.5% of swing | 2.2% | 16% | 0.76% | pending |
| code_linearity_transistors | at most 4% | 5.5% | | | pending |
| startup | at most 20 us | 10.6 us | 10.6 us | 7.4 us | met |
| power | at most 0.9 mW | 0.21 mW | | | met |
| tempco (stretch) | at most 300 ppm/C | 1084 ppm/C | | | unmet, gates nothing |
| vi_loop_stability | at least 45 deg | 57.7 deg | 62.1 deg | 53.0 deg | met |
| replica_loop_stability | at least 45 deg | 98.3 deg | no crossing | 96.0 deg | pending |
| bias_startup | at most 5 us | 1.38 us | 1.22 us | 1.12 us | met |
| model_agreement | at most 2% | | | | pending, model not built |
| code_linearity_model | at most 4% | | | | pending, model not built |
| counter_bench, counter_reset | 0 | | | | pending, counter not built |
| counter_setup_slack, counter_hold_slack, counter_route | 0 ns, 0 ns, 0 | | | | pending, counter not built |

The project's own rows answer the design review (`doc/design_review.rst`):

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| node_window_top | at least 0.1 V | 0.32 V | 0.11 V | 0.56 V | met |
| node_window_on_device | at least 0.1 V | 0.44 V | 0.53 V | 0.21 V | met |
| node_window_bottom | at least 0.2 V | 0.75 V | 1.00 V | 0.58 V | met |
| capacitor_swing | 0.285 to 0.315 V | 0.293 V | 0.359 V | 0.275 V | pending |
| fixed_error | -0.25 to 0.25 | -1.05 | -0.73 | 0.50 | pending |
| clock_duty | at most 0.1% | 0.99% | 0.04% | 0.37% | pending |
| codes_below_16 | at most 1% | 1.06% | 1.38% | 0.59% | pending |
| recovery_code_step | at most 20 us | 1.5 us | 2.5 us | 1.6 us | met |
| recovery_code_back | at most 20 us | 0.28 us | 0.50 us | 0.40 us | met |
| recovery_enable | at most 20 us | 6.5 us | 5.8 us | 6.0 us | met |
| recovery_clock | at most 20 us | 7.9 us | 3.2 us | 8.3 us | met |
| ripple_detuned_code | at most 2% | 23.1% | 60% | 22.7% | pending |

What is pending, and why, is listed in `signoff/pending`. `doc/design_notes.rst` gives the cause
of each miss.

## Use

Two commands do all the set-up on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make main` | netlists the schematics, draws and extracts the timing core, runs the whole ramp generator at typical and code 32, prints its frequency and writes `build/cicada_ramp_tt.png` |
| `make test` | netlists the schematics and runs the tests of the project's own measurement code |

Other targets:

| command | what it does |
|---|---|
| `make layout` | draws ramp_core in Magic into `build/layout/` and writes its merged flat extraction |
| `make decompose` | the frequency error decomposition at every corner and at -40 and 125 C at typical (`make -j5` runs them side by side) |
| `make mirror-mc` | DC Monte Carlo of M8 and the charge sources, 200 samples at tt and ss_cold |
| `make crossings` | every block bench once at the crossed corners |

CI (`.ci/run`) runs `make test` and `make layout`, then `signoff run` whole on every configuration
in `signoff/` (`cicada_ramp.toml` and `ramp_core.toml`), and prints `signoff/pending`.

The project needs these tools, which it does not install itself: `signoff` (the sign-off
command), ngspice, xschem, Magic, Netgen, KLayout and the sky130A kit under `$PDK_ROOT`. Python
packages come from `requirements.txt`. Only a `signoff run` whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Files

| path | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols |
| `spice/` | the levels above the leaves: `vi_conv`, `replica`, `cicada_ramp` |
| `layout/` | Magic Tcl scripts that draw and extract ramp_core |
| `benches/` | ngspice decks of every row, `harness.sp` around the whole circuit, `measure.py` for the figures |
| `benches/blocks/` | block benches used while designing the leaves, and `crossings.sh` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of `benches/measure.py`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design notes, plots |
