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

RESULTS_TABLE

Runs are `signoff sim signoff/hanoc.toml BENCH --corner CORNER` on the schematic, from the commit
that holds this table. The same benches run in CI through `signoff run signoff/hanoc.toml`.

## Set-up and use

The machine needs ngspice with the d_cosim Icarus bridge (ivlng.so), Icarus Verilog, Python 3, the
SKY130 kit under `$PDK_ROOT` (sky130A) and `signoff`, the project's sign-off tool. Two commands set up
a fresh machine and use it:

```
make convert     # trims with the 8 pF standard at M = 256, converts 20 pF at M = 32 at tt, prints count
make test        # Python tests, then signoff run on every configuration in signoff/
```

`make convert` takes about 25 minutes on one core, most of it the co-simulated test mode at
M = 256. `make test` is what CI runs (.ci/run), about CI_MINUTES minutes on 8 cores.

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
