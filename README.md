# HANOC

HANOC is a capacitance-to-digital converter IP for a wearable patch chip on SKY130. It reads a
skin-contact sensor of 1 to 30 pF from an unregulated 1.4 to 1.95 V supply, with no voltage
reference. Two identical relaxation oscillators swap the sensor Cx and an 8 pF MIM reference CREF,
and a SystemVerilog controller counts OSC2 periods inside M periods of OSC1, so the count is
M Cx/CREF. A double-swap test mode reads the gain mismatch of the two oscillators with any load,
and a Python tester procedure turns its two counts into the TRIM and CTRIM codes.

```
             EN                        TRIM[4:0]      CTRIM[4:0]
             |                             |              |
        +----v-----+  VBP, VBN   +---------v--------------v----------------------+
        |hanoc_bias|------------>| hanoc_core                                    |
        | beta     |             |  OSC1 (hanoc_osc) <--N1--+                     |
        | multiplier             |                          | hanoc_switchbox     |
        +----------+             |  OSC2 (hanoc_osc) <--N2--+  direct or swapped  |<--- CX (sensor,
                                 |                          |                     |     1 to 30 pF)
                                 |               CREF (hanoc_cref, 8 pF MIM, CTRIM)|
                                 +----+----------------+---------^--------^--------+
                                      | OSC1           | OSC2    | RUN    | SWAP
                                 +----v----------------v---------+--------+--------+
   CLK, RST_N, START, TEST,  --->| hanoc_ctrl (SystemVerilog)                      |---> BUSY, DONE, SWAPPED,
   M_SEL[2:0]                    |  window counter on OSC1, up-counter on OSC2,    |     OVF, OPEN, TIMEOUT,
                                 |  sequencer on CLK                               |     COUNT, COUNT_B
                                 +-------------------------------------------------+
```

## Results

Every figure below comes from the run named beside it. All transistor figures are from the
schematic with estimated wire loads. The core is not drawn yet, so there is no extracted column, and
the real-number model is not built yet, so there is no model column. The pending list
(signoff/pending) holds every row that is not met or not built, and CI prints it.

| row | limit | tt | slow | fast | view |
|---|---|---|---|---|---|
| count_20p_typical: count at 20 pF, M = 32, after trim | 76 to 84 counts | 79 | | | schematic |
| count_20p: the same at every corner | 75 to 85 counts | 79 | 78 | 79 | schematic (row asks extracted) |
| zero_cap_period: zero-load period over T(8 pF) | at most 5 % | 1.52 | 2.65 | 1.33 | schematic (row asks extracted) |
| residual_mismatch: worst of 20 seeds after trim | at most 0.5 % | 0.205 | | | schematic |
| oscillator_startup: later oscillator after 1.4 V | at most 50 us | 23.4 | 36.9 | 14.1 | schematic |
| bias_startup: bias current to 90 % after 1.4 V | at most 50 us | 7.2 | 0 | 0 | schematic |
| power: converting 30 pF, analog part | at most 50 uW | 14.4 | | | schematic |
| switchbox_ron (project row) | at most 2000 ohm | | 1544 | | schematic |
| testmode_load_agnostic (project row), M = 64 | at most 1 step | 0.29 | | | schematic |
| enob, enob_stretch, model_agreement | 7.5 bits, 8.5 bits, 1 % | not built | | | model |
| logic_bench, logic_reset, flow rows | 0 failures, 0 unknowns, 0 violations, slack at least 0 | not built | | | logic |

All figures come from one run, `signoff run -j 8 signoff/hanoc.toml` at commit b3096ca, which ended in
SIGNOFF OPEN (every failure on the pending list) after 39 minutes on 8 cores. The convert bench takes
its trim counts at M = 256 from the transistors' periods through the counter's window arithmetic and
runs the 20 pF conversion with the controller co-simulated. The trim bench does the same for its
counts. The test-mode row runs the controller co-simulated in test mode.

## Set-up and use

The machine needs ngspice with the d_cosim Icarus bridge (ivlng.so), Icarus Verilog, Python 3, the
SKY130 kit under `$PDK_ROOT` (sky130A) and `signoff`, the project's sign-off tool. Two commands set up
a fresh machine and use it:

```
make convert     # trims with the 8 pF standard at M = 256, converts 20 pF at M = 32 at tt, prints count
make test        # Python tests, then signoff run on every configuration in signoff/
```

`make convert` takes about 10 minutes on one core (3.3 minutes at tt in a clone whose path holds
capitals, commit 8d87f8d: 79 counts). `make test` is what CI runs (.ci/run). At commit 8d87f8d, in a
fresh clone whose path holds capitals, with an empty HOME, it passed its 88 tests and ended in SIGNOFF
OPEN after 14 minutes on 8 cores (68 minutes of processor time). Its last lines are each
configuration's SIGNOFF line and the groups that failed; the pending list is printed before the runs.
The project runs from any path: every deck that co-simulates the controller links the compiled
controller into its run folder under a lower-case name, because ngspice lowercases the path it is
given. `make convert-cosim` runs the convert bench with a co-simulated test-mode pass at M = 256
instead, about 55 minutes at tt. At commit b3096ca it read nA = 315 and nB = 208 (schematic, tt),
the same pair that the window arithmetic gives, chose TRIM 16 and CTRIM 15, and converted 20 pF to 79.

Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, which is the state of this first schematic release.

Other targets: `make trim-table` measures the TRIM gain table that the tester procedure uses
(hanoc/trim_gain_tt.json), and `make plots` draws the figures in doc/.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level hanoc.spice |
| rtl/ | the controller, hanoc_ctrl.sv |
| hanoc/ | the tester procedure (tester.py), waveform measurements and deck builders |
| benches/ | ngspice decks and command benches, one per row or characterisation |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | Python tests, own cases (tests/cases) and planted faults (tests/faults) |
| doc/ | datasheet, design review, design notes and plots |

The datasheet is doc/datasheet.rst.
