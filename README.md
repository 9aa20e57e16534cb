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

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make main` | netlists the schematics, runs the whole ramp generator at typical and code 32, prints its frequency and writes `build/cicada_ramp_tt.png` |
| `make test` | netlists the schematics and runs the tests of the project's own measurement code |

CI (`.ci/run`) runs `make test` and then `signoff run signoff/cicada_ramp.toml`, whole, and
prints `signoff/pending`.

The project needs these tools, which it does not install itself: `signoff` (the sign-off
command), ngspice, xschem and the sky130A kit under `$PDK_ROOT`. Python packages come from
`requirements.txt`. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Files

| path | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics and symbols |
| `spice/` | the levels above the leaves: `vi_conv`, `replica`, `cicada_ramp` |
| `benches/` | ngspice decks of every row, `harness.sp` around the whole circuit, `measure.py` for the figures |
| `benches/blocks/` | block benches used while designing the leaves, run by hand |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of `benches/measure.py` |
| `doc/` | datasheet, design review table, design notes |
