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

signoff simulates every bench on the drawn and extracted blocks (bias, core and switch box,
capacitance only), so the transistor figures below are extracted ones. They come from run E: the
README's test command (`make test`, as CI runs it, through .ci/run with an empty HOME) on a fresh
clone at commit b1992f3, on 8 cores, which ended in SIGNOFF OPEN for signoff/hanoc.toml (every
failure on the pending list) and SIGNOFF PASS for signoff/hanoc_core.toml. The model rows come from
the real-number model (rtl/hanoc_model.sv) with its parameters measured on the extracted core at each
corner by the same bench (`make model` and `make agree` with MODEL_CORNER=tt, slow or fast, which run
benches/long.toml outside CI, because in CI they took it from 30 to 101 minutes), and the
logic rows from the controller's RTL in Icarus and its routed netlist, all on the work that followed
run E (commit cac02b0 and the changes committed after it). Run F gives the residual_mismatch and testmode_load_agnostic
figures: `signoff sim signoff/hanoc.toml trim --corner tt --samples 20` and `... testmode --corner tt`
on the circuit of commit 357ce13 with the benches of the change that follows it, whose test counts
open their window as the controller does. In run F the convert bench still counts 78 at tt. The pending list (signoff/pending) holds
every row that is not met, and CI prints it.

| row | limit | tt | slow | fast | view |
|---|---|---|---|---|---|
| count_20p_typical: count at 20 pF, M = 32, after trim | 76 to 84 | 78 |  |  | extracted |
| count_20p: the same at every corner | 75 to 85 | 78 | 78 | 78 | extracted |
| zero_cap_period: zero-load period over T(8 pF) | at most 5 % | 4.13 | 4.98 | 3.98 | extracted |
| zero_cap_period (core alone): the same, core configuration | at most 5 % | 4.13 | 4.98 | 3.98 | extracted |
| residual_mismatch: worst of 20 seeds after trim, R1/R2 from period slopes (pending) | at most 0.5 % | 0.625 %, not met | | | extracted |
| oscillator_startup: later oscillator after 1.4 V | at most 50 us | 24.8 | 26.4 | 19.8 | extracted |
| bias_startup: bias current to 90 % after 1.4 V | at most 50 us | 0 | 0 | 0 | extracted |
| power: converting 30 pF, analog part | at most 50 uW | 47.0 |  |  | extracted |
| switchbox_ron: project row, 0 to 0.55 V | at most 2000 ohm |  | 1544 |  | extracted |
| testmode_load_agnostic: project row, M = 64 | at most 1 step | 0.105 (run F) |  |  | extracted |
| linearity_inl: project row, rms after the best line | at most 20 fF | 2.28 | 19.0 | 3.98 | extracted |
| supply_reading_shift: project row, 1.4 against 1.95 V | at most 50 fF | 78.8, not met (pending) |  |  | extracted |
| open_sensor_count: project row, swapped count over 12 M | at least 1.5 | 2.36 | 2.36 | 2.21 | extracted |
| open_sensor_latch: project row, Q and QB both low | at most 1 ns | 0.159 | 0.478 | 0.127 | extracted |
| enob: M = 256, 1 to 30 pF, outside CI (pending) | at least 7.5 bits | 9.25 | 8.43 | 9.18 | model |
| enob_stretch: the same | at least 8.5 bits (stretch) | 9.25 | 8.43, not met | 9.18 | model |
| model_agreement: Tx/TREF at 20 pF, model against transistors, outside CI (pending) | at most 1 % | 0.050 | 0.128 | 0.003 | model, extracted |
| logic_bench: self-checking bench around the model | 0 failures | 0 | | | RTL |
| logic_reset: unknown outputs after reset | 0 | 0 | | | RTL |
| flow_route, flow_setup_slack, flow_hold_slack | 0, at least 0 ns, at least 0 ns | 0, 79.8 ns, 0.209 ns | | | routed, slow and fast Liberty |

Two rows are met with little margin: the zero-load period at slow (4.98 % against 5) and the
linearity at slow (19.0 fF against 20). The residual mismatch is not met: R1/R2, each R the slope
of an oscillator's period against its load at 1, 8 and 30 pF, reads 0.625 % at worst after the
tester's codes (seed 12; trim bench on 20 seeds at tt, run F on the circuit of commit 357ce13, extracted), because
the two oscillators' zero-load offsets differ and the trim near 7 pF turns that difference into gain
(design notes, Gain mismatch after the trim, from period slopes). Three recorded attempts on the
circuit read 0.619 to 1.03 % and were not kept, so the row stands unmet at 0.625 %. The supply shift is not met: the
reading follows the zero-load offset, which the comparator's trip delay moves with the supply
(design notes, Supply shift on the drawn core).

The model reads ENOB from 146 conversions at M = 256. A conversion below CREF runs swapped and is
mapped onto the direct count scale with the counts of a test-mode conversion run in the field (1 pF,
M = 1024), which cancels the gain ratio of the two oscillators. With the plain mapping (M²/n) the
2.79 % residual gain mismatch that the model carries at slow and fast leaves 6.31 and 6.23 bits
(datasheet, Model). The power row counts the analog part alone (47.0 uW). The routed controller adds
6.0 uW at CLK 1 MHz (flow bench, tt Liberty), 53.0 uW in all against the specification's 50 uW, which
is on the pending list.

The trim's load independence (row load_residual of benches/long.toml) runs outside CI as
`make load-residual`: on this oscillator 6 of its 20 seeds read above 0.5 % at 1 pF, up to 0.88 %,
while 30 pF reads at most 0.31 % (commit a4ef994, extracted; design notes, Gain at 1 pF after a trim
at 8 pF). The same seeds with their typical codes read up to 2.79 % at slow and at fast (`make
residual-corners`, extracted), the residual that the model carries at those corners.
Near CREF the drawn core's two oscillators lock when Cx lies within about 0.03 % of CREF's effective
value (about 2.5 fF at 8 pF) and are pulled within about 0.15 % (`make lock-run` settings at tt and
slow on commit 4661704, extracted; design notes, Locking on the drawn core); the case is on the
pending list. At five crossed conditions of process, supply,
temperature and passives (`make crossings`, extracted, design notes, Crossings) every row was met
except the zero-load period at ss, 1.4 V, 0 C with low passives, 5.07 % against 5 %, which is on the
pending list.

## Set-up and use

The machine needs ngspice with the d_cosim Icarus bridge (ivlng.so), Icarus Verilog, Yosys, OpenROAD
with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3, the SKY130 kit under `$PDK_ROOT`
(sky130A) and `signoff`, the project's sign-off tool. Two commands set up
a fresh machine and use it:

```
make convert     # trims with the 8 pF standard at M = 256, converts 20 pF at M = 32 at tt, prints count
make test        # Python tests, then signoff run on every configuration in signoff/
```

`make convert` draws the layout and takes about 12 minutes on one core. `make test` is what CI runs
(.ci/run). Run E took 30 minutes on 8 cores (167 minutes of processor time) in a clone whose path
holds capitals, with the machine to itself; it passed its 186 tests and ended in SIGNOFF OPEN and
SIGNOFF PASS. The project runs from any path: every deck that co-simulates the controller links the
compiled controller into its run folder under a lower-case name, because ngspice lowercases the
path it is given. CI's last lines are each configuration's SIGNOFF line and the groups that failed,
and the pending list is printed before the runs. `make convert-cosim` runs the convert bench with
co-simulated test-mode passes at M = 256 instead, about an hour at tt. It was last run on the first
oscillator, not on this one.

Only a `signoff run` that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, which is the state of this release.

Other targets: `make layout` writes the drawn blocks to build/gds (layout/README.md), `make trim-table`
and `make cref-table` measure the TRIM and CTRIM tables and c0 that the tester procedure uses
(hanoc/trim_gain_tt.json, hanoc/cref_tt.json), `make lock-run`, `make load-residual` and `make
residual-corners` are the long runs above, `make crossings` runs the offset, startup, switchbox_ron and linearity benches at the
five crossed conditions of benches/crossings.toml, and `make layout-plot` draws
doc/hanoc_core_layout.png. `make model` and `make agree` (MODEL_CORNER=tt, slow or fast) run the
model's benches at one corner, `make model-plots` runs the model at every corner and draws
doc/model_counts.png, `make logic`, `make reset` and `make flow` run the logic bench, the reset test
and the controller's flow, and `make power-ctrl` runs the converter with the controller as the kit's
standard-cell transistors (too long for CI; it has not finished a conversion yet).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top level hanoc.spice |
| layout/ | the klayout.db script that draws bias, oscillator, switch box, CREF and core |
| rtl/ | the controller, hanoc_ctrl.sv, and the real-number model, hanoc_model.sv |
| hanoc/ | the tester procedure (tester.py), the model's parameter runs and ENOB arithmetic, waveform measurements and deck builders |
| benches/ | ngspice decks and command benches, one per row or characterisation |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | Python tests, own cases (tests/cases) and planted faults (tests/faults) |
| flow/ | the controller's stock OpenROAD flow settings and script, and its gate-level netlist in SPICE |
| doc/ | datasheet, design review, design notes and plots |

The datasheet is doc/datasheet.rst.
