# Cicada-Ramp

Cicada-Ramp is the PWM ramp generator of a SKY130 buck controller. It is a relaxation
oscillator that produces a fully differential triangle of 2.00 MHz at code 32 (4 MHz at code
16 down to 1 MHz at code 64). Its charge current is set open loop by a switched-capacitor
V-to-I converter clocked from the 3.2 MHz system reference, and a replica loop sets the
capacitor swing to V_SW.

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
the replica comes from a PTAT cell whose resistor copies a load unit. The charge mirror is built
from degenerated units on a filtered rail VDDC, and each charge source reaches its timing node
through a low-threshold cascode whose gate follows VDDC, so the sources keep their V_SD up to the
ramp top and carry no supply ripple into X and Y. V_REF and V_SW are 0.25 V. The array switches'
wells and drivers sit on two quiet rails filtered from VDD. The timing core (ramp_core) is drawn
in Magic, and every whole-circuit deck simulates its extraction. The design is described in `doc/datasheet.rst`.

![TRI_P, TRI_N and SQ at typical](doc/cicada_ramp_tt.png)

The plot is the last 3 us of the function bench at tt and code 32 on the extracted core, drawn
with `benches/measure.py function ... --plot` (as `make main` does) from the clean-clone run of
2026-12-21 on commit bb094e9.

## Results

Every row ran in the clean-clone `.ci/run` of 2026-12-21 on commit bb094e9, which ended SIGNOFF
OPEN: the transistor rows on the whole circuit with the extracted core (capacitance only) and the
other blocks as schematics, the model rows on the real-number model whose parameters come from block
simulations at the same corner, the counter rows on its RTL in Icarus and on the routed counter from
OpenROAD. The codes, e_factor, odd_codes and model decks run at a 0.5 ns maximum step and the
ripple decks at 1 ns; the other transient decks have none yet, so their frequencies read high (2.0%
at code 32 and tt). The
datasheet's results table names the source of each figure. Frequency at code 32 is the range of its
8 mismatch samples. No row is signed off, and `signoff/pending` lists every miss with its attempts.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_typical | 19 to 28 cycles in 12 us | 24 | | | met |
| function_corners | 19 to 28 cycles in 12 us | 24 | 23 | 28 | met |
| frequency_code32 | 1.90 to 2.10 MHz | 1.982 to 2.156 | 1.827 to 2.075 | 2.231 to 2.473 | pending |
| supply_step | at most 1.5% | 1.24% | 0.47% | 1.47% | met |
| ripple_period | at most 2% | 1.28% | 1.83% | 0.34% | met |
| slope_linearity | at most 1.5% of swing | 2.18% | 2.29% | 3.86% | pending |
| code_linearity_transistors | at most 4% | 3.24% | | | met |
| startup | at most 20 us | 11.6 us | 11.1 us | 9.41 us | met |
| power | at most 0.9 mW | 0.165 mW | | | met |
| tempco (stretch) | at most 300 ppm/C | 307 ppm/C | | | missed, gates nothing |
| vi_loop_stability | at least 45 deg | 60.3 deg | 67.4 deg | 51.2 deg | met |
| replica_loop_stability | at least 45 deg | 73.0 deg | 70.4 deg | 78.0 deg | met |
| bias_startup | at most 5 us | 1.38 us | 1.22 us | 1.12 us | met |
| model_agreement | at most 2% | 0.48% | 0.32% | 0.70% | met |
| code_linearity_model | at most 4% | 3.09% | 3.62% | 7.07% | pending |
| counter_bench | 0 failed checks | 0 | | | met |
| counter_reset | 0 unknown outputs | 0 | | | met |
| counter_setup_slack | at least 0 ns | 7.12 ns (slow and fast Liberty) | | | met |
| counter_hold_slack | at least 0 ns | 0.089 ns (slow and fast Liberty) | | | met |
| counter_route | 0 violations | 0 | | | met |

The project's own rows answer the design review (`doc/design_review.rst`):

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| node_window_top | at least 0.1 V | 0.409 V | 0.254 V | 0.666 V | met |
| node_window_on_device | at least 0.1 V | 0.413 V | 0.593 V | 0.176 V | met |
| node_window_bottom | at least 0.2 V | 0.781 V | 0.922 V | 0.612 V | met |
| capacitor_swing | 0.2375 to 0.2625 V | 0.256 V | 0.255 V | 0.226 V | pending |
| fixed_error | -0.25 to 0.25 | 0.709 | 0.654 | 1.616 | pending |
| turn_step | at most 10 mV | 23.3 mV | 37.5 mV | 9.98 mV | pending |
| clock_duty | at most 0.1% | 0.050% | 0.512% | 0.510% | pending |
| codes_below_16 | at most 1% | 0.11% | 0.85% | 0.08% | met |
| recovery_code_step | at most 20 us | 0.97 us | 2.02 us | 1.25 us | met |
| recovery_code_back | at most 20 us | 0.47 us | 0.26 us | 0.27 us | met |
| recovery_enable | at most 20 us | 11.4 us | 6.20 us | 8.48 us | met |
| recovery_clock | at most 20 us | 15.2 us | 16.6 us | 11.0 us | met |
| ripple_detuned_code | at most 2% | 1.16% | 1.28% | 0.25% | met |
| supply_kick | at most 5 mV | 19.8 mV | 28.6 mV | 9.59 mV | pending |
| standby_current | at most 10 uA | 0.74 uA | 0.53 uA | 2.49 uA | met |

The drawn core is judged alone by `signoff run signoff/ramp_core.toml` (same run): DRC and LVS
pass, its extraction is simulated, the planted layout fault fails LVS, and its block row
core_frequency (1.6 to 2.8 MHz with V_G held by the bench) reads 1.72 MHz at tt, 1.31 MHz at
ss_cold and 2.798 MHz at ff_hot, so it is pending at ss_cold. What is pending, and why, is in
`signoff/pending` and `doc/design_notes.rst`.

## Use

Two commands do all the set-up on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make main` | netlists the schematics, draws and extracts the timing core, runs the whole ramp generator at typical and code 32, prints its frequency and writes `build/cicada_ramp_tt.png` |
| `make test` | netlists the schematics and runs the project's tests: the measurement code, the model, the model bench's parameter code, the counter's reset test and the flow script's readings |

Other targets:

| command | what it does |
|---|---|
| `make layout` | draws ramp_core in Magic into `build/layout/` and writes its merged flat extraction |
| `make decompose` | the frequency error decomposition at every corner and at -40 and 125 C at typical (`make -j5` runs them side by side) |
| `make mirror-mc` | DC Monte Carlo of M8 and the charge sources, 200 samples at tt and ss_cold |
| `make kick-paths` | the charge that one 100 mV supply edge puts into X, Y, A and B through each path, schematic core, at every corner |
| `make crossings` | every block bench once at the crossed corners |
| `make model-curves` | the model bench at every corner and at -40 and 125 C at typical, then the model's curves (`doc/model_*.png`) |
| `make flow` | the counter through the stock OpenROAD flow on sky130hd, with its slack and route figures |
| `make flow-plot` | the routed counter's picture, `doc/ramp_counter_layout.png` |

CI (`.ci/run`) runs `make test` and `make layout`, then `signoff run` whole on every configuration
in `signoff/` (`cicada_ramp.toml` and `ramp_core.toml`), and prints `signoff/pending`.

The project needs these tools, which it does not install itself: `signoff` (the sign-off
command), ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. Python
packages come from `requirements.txt`. Only a `signoff run` whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Files

| path | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols |
| `spice/` | the levels above the leaves: `vi_conv`, `replica`, `cicada_ramp` |
| `layout/` | Magic Tcl scripts that draw and extract ramp_core |
| `benches/` | ngspice decks of every row, `harness.sp` around the whole circuit, `measure.py` for the figures, `model.py` (the model bench) |
| `model/` | the real-number model `cicada_ramp.sv`, its sweep bench and `curves.py` for the datasheet |
| `rtl/` | the production-test counter `ramp_counter.sv` |
| `flow/` | the counter's OpenROAD flow: script, settings, constraints and per-corner timing |
| `benches/blocks/` | block benches used while designing the leaves, and `crossings.sh` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement code and the model, the counter's benches in `tests/counter/`, test inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design notes, plots |
