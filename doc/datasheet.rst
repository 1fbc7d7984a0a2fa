HANOC capacitance-to-digital converter
======================================

HANOC reads a capacitive sensor of 1 to 30 pF for a wearable patch chip on SKY130. It runs from an
unregulated 1.4 to 1.95 V supply at 0 to 70 C and needs no voltage reference. Two relaxation
oscillators of the same design are loaded by the sensor Cx and by an 8 pF MIM reference CREF
through a switch box. The controller counts OSC2 periods inside a window of M periods of OSC1. With
the sensor on OSC1 the count is n = M g (Cx + c0)/(CREF + c0), where g = R1/R2 is the gain ratio of
the two oscillators and c0 their zero-load offset as a capacitance. The method follows the swappable
oscillator pair of "Capacitance-to-Digital Converter for Harvested Systems Down to 0.3 V With No
Trimming, Reference, and Voltage Regulation" (section II), and its double-swap calibration
(section IV).

Block diagram::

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

Every transistor figure below is from the drawn blocks (bias, core and switch box, extracted with
capacitance only), from the run named beside it. The ENOB figures come from the real-number model,
whose parameters are measured on the extracted core at the same corner (Model, below).

Operation
---------

A conversion starts on a rising edge of START. The controller latches TEST and M_SEL, brings both
oscillator nodes and both capacitors to VSS with RUN low, sets SWAP low and raises RUN. Both
oscillators start from VSS together. The window opens on the first OSC1 edge after both have
completed a period and closes M periods of OSC1 later. The direct count n is the number of OSC2
periods inside it. When n < M the controller repeats the measurement with the loads swapped and
reports that count with SWAPPED high, so the count is always at least M and its relative
resolution better than 1/M. Cx is then CREF n/M (direct) or CREF M/n (swapped).

.. list-table:: Window (the direct window alone, from the osc_period bench at tt)
   :header-rows: 1

   * - M_SEL
     - M
     - conversion at 30 pF, tt
   * - 0
     - 32
     - about 0.5 ms
   * - 3
     - 256
     - about 3.8 ms
   * - 5, 6, 7
     - 1024
     - about 15 ms

The count saturates at 16383 and sets OVF. A swapped count above 12 M (Cx below about 0.4 pF, an open
sensor) sets OPEN, while a 1 pF sensor reads about 6.5 M swapped at tt (the period at 8 pF from the
offset bench over that at 1 pF from the linearity bench). A phase longer than 65536 CLK cycles (a shorted sensor) ends with TIMEOUT.

Test mode and trim
------------------

With TEST high the controller counts direct (nA, on COUNT) and then swapped (nB, on COUNT_B) with the
same load. Their product is M² g² whatever the load, so g can be read without knowing Cx. The tester
procedure (``python -m hanoc.tester``) turns a record into codes::

    $ python -m hanoc.tester "nA=314 nB=209 M=256 TRIM=16 CTRIM=0 STANDARD_PF=8.0"

It sets TRIM from nA nB with the gain of every TRIM code measured at tt (hanoc/trim_gain_tt.json,
made by ``make trim-table``). When the load is the 8 pF standard in series with 200 ohm, it also sets
CTRIM from nA/nB. A second pass at the chosen codes (``--second-pass``) may step TRIM by one. It
refuses any pair whose smaller count is below 150, a count at its limit and codes out of range.

TRIM trims any gain mismatch g from -5.65 to +8.2 % before the trim, in steps of 0.31 to 0.60 %
(the table made by ``make trim-table`` at commit a4ef994, extracted oscillator at tt). Twenty
mismatch seeds at tt read g with a sigma of 0.73 % before the trim and chose codes 14 to 19
(``make residual-corners``, extracted). CTRIM chose code 5 at slow and 25 at fast (convert bench,
extracted).

At production test, the trim runs with the 8 pF standard at M = 256 and CTRIM = 0, so the two
oscillators run at clearly different frequencies during the trim. At tt this reads nA = 315 and nB = 208
(schematic, co-simulated controller, ``make convert-cosim`` at commit b3096ca), and the procedure
keeps TRIM at 16 and sets CTRIM to 15. In the field the test mode may be
rerun with the sensor connected to follow supply and temperature, but only at M = 1024. At
M = 256 a 1 pF sensor gives nA near 40, where one count moves TRIM by several codes.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.4 to 1.95 V, unregulated
   * - CX
     - analog
     - sensor, 1 to 30 pF to VSS, with up to 200 ohm in series
   * - EN
     - in
     - bias enable
   * - CLK
     - in
     - controller clock, 32.768 kHz to 1 MHz
   * - RST_N
     - in
     - asynchronous reset, low over at least one CLK rising edge; the controller leaves reset two
       CLK edges after RST_N rises
   * - START
     - in
     - a rising edge starts a conversion; hold it high over two CLK rising edges
   * - TEST, M_SEL[2:0]
     - in
     - test mode and window M = 32 x 2^M_SEL, latched at START
   * - TRIM[4:0], CTRIM[4:0]
     - in
     - oscillator gain trim and CREF trim, static during a conversion
   * - BUSY, DONE
     - out
     - conversion running, result valid
   * - SWAPPED, OVF, OPEN, TIMEOUT
     - out
     - result taken swapped, count saturated, sensor open, phase timed out
   * - COUNT[13:0], COUNT_B[13:0]
     - out
     - result; in test mode nA and nB

Characteristics
---------------

Each transistor figure is from the extracted blocks, in run E: ``make test`` through .ci/run on a
fresh clone at commit b1992f3 (README, Results), except residual_mismatch and
testmode_load_agnostic, which are from run F (README, Results): the trim bench that reads R1/R2
from period slopes on 20 seeds and the testmode bench, on the circuit of commit 357ce13 with test
counts that open their window as the controller does. The model figures are from ``make model`` and ``make agree``
(benches/long.toml, outside CI) and the logic and flow figures from ``signoff sim signoff/hanoc.toml
BENCH``, on the work that followed (commit cac02b0 and the changes committed after it); the flow times the routed controller at its own slow and fast Liberty
corners. Corners: tt is tt, 1.8 V, 27 C; slow is ss, 1.4 V, 0 C with high
resistors and capacitors; fast is ff, 1.95 V, 70 C with low resistors and capacitors.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - tt
     - slow
     - fast
   * - count_20p_typical: count at 20 pF, M = 32, after trim
     - 76 to 84
     - 78
     -
     -
   * - count_20p: the same at every corner
     - 75 to 85
     - 78
     - 78
     - 78
   * - zero_cap_period: zero-load period over T(8 pF)
     - at most 5 %
     - 4.13
     - 4.98
     - 3.98
   * - zero_cap_period (core alone): the same, core configuration
     - at most 5 %
     - 4.13
     - 4.98
     - 3.98
   * - residual_mismatch: worst of 20 seeds after trim, R1/R2 from period slopes
     - at most 0.5 %
     - 0.625 %, not met (run F)
     -
     -
   * - oscillator_startup: later oscillator after 1.4 V
     - at most 50 us
     - 24.8
     - 26.4
     - 19.8
   * - bias_startup: bias current to 90 % after 1.4 V
     - at most 50 us
     - 0
     - 0
     - 0
   * - power: converting 30 pF, analog part
     - at most 50 uW
     - 47.0
     -
     -
   * - switchbox_ron: project row, 0 to 0.55 V
     - at most 2000 ohm
     -
     - 1544
     -
   * - testmode_load_agnostic: project row, M = 64
     - at most 1 step
     - 0.105 (run F)
     -
     -
   * - linearity_inl: project row, rms after the best line
     - at most 20 fF
     - 2.28
     - 19.0
     - 3.98
   * - supply_reading_shift: project row, 1.4 against 1.95 V
     - at most 50 fF
     - 78.8, not met (pending)
     -
     -
   * - open_sensor_count: project row, swapped count over 12 M
     - at least 1.5
     - 2.36
     - 2.36
     - 2.21
   * - open_sensor_latch: project row, Q and QB both low
     - at most 1 ns
     - 0.159
     - 0.478
     - 0.127
   * - enob: M = 256, 1 to 30 pF (model)
     - at least 7.5 bits
     - 9.25
     - 8.43
     - 9.18
   * - enob_stretch: the same (model)
     - at least 8.5 bits, stretch
     - 9.25
     - 8.43, not met
     - 9.18
   * - model_agreement: Tx/TREF at 20 pF, model against extracted transistors
     - at most 1 %
     - 0.050
     - 0.128
     - 0.003
   * - logic_bench, logic_reset (RTL in Icarus)
     - 0 failures, 0 unknown outputs
     - 0, 0
     -
     -
   * - flow_route, flow_setup_slack, flow_hold_slack (routed controller)
     - 0, at least 0 ns, at least 0 ns
     - 0, 79.8 ns, 0.209 ns
     -
     -

Model
-----

The real-number model (rtl/hanoc_model.sv) describes each oscillator by its period against its load,

.. math::

   T_1(C) = t_{0,1} + k_1 C + q_1 C^2, \qquad
   T_2(C) = \frac{(t_{0,2} + k_2 C + q_2 C^2)(1 + r)}{g_\mathrm{trim}(\mathrm{TRIM})}

with C the sensor through the switch box and 200 ohm, or CREF's equivalent load at its CTRIM code,
g_trim the gain of each TRIM code relative to code 16 and r the gain mismatch left after the trim.
Every period carries its own Gaussian jitter. The controller's RTL runs around it in Icarus.

The model bench (benches/model.py) measures the parameters at the corner it runs at, on the
extracted bias and core, before it converts. Both oscillators are timed at 1, 3, 6, 12, 24 and
30 pF, which leave out 8 and 20 pF, and each is fitted by least squares. CREF's equivalent load is
read from both oscillators' periods on it, and the CTRIM table takes the shape of hanoc/cref_tt.json
scaled to it. The TRIM table takes the shape of hanoc/trim_gain_tt.json scaled to the gains measured
at codes 0 and 31 at this corner. The residual r is the larger of 0.5 % and the worst that the twenty
seeds' typical codes leave at that corner: 0.625 % at tt (run F) and 2.79 % at slow and fast (design
notes, Typical codes at slow and fast). The model figures below were made with r = 0.5 % at tt and
have not been rerun since.

The jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent
in a transient. With NODE held at each threshold by a source, .noise gives the comparator's output
noise above 1/T, referred to its input through the stage's gain and divided by the ramp's slope; the
charging and discharging currents' noise is taken over each half period. At 30 pF this gives about
20 ns at each threshold and 5 to 6 ns from each current at tt, 29 ns rms a period in all (0.2 % of
the period), and 38 ns at slow. The poly resistors carry 1 to 3 % of the comparator's noise in that
run. The model uses the 30 pF figure at every load, which overstates the jitter at small loads. With
jitter off, the model reads 9.44, 8.55 and 9.32 bits, so jitter costs about 0.1 bit.

A conversion below CREF runs swapped, and its count n_s is mapped onto the direct count scale as
nA nB / n_s, where nA and nB are a test-mode conversion's two counts taken in the field with the
sensor connected. Their product is M² g² whatever the load, so the gain ratio g of the two
oscillators cancels between the two halves of the range. The bench takes the field conversion with
1 pF at M = 1024 and scales its product by (256/1024)². The gain it reads differs from the model's
own by -0.17 % at tt, -0.16 % at slow and +0.01 % at fast. With the plain mapping M²/n_s instead, the
2.79 % residual steps the reading by twice that at CREF.

.. list-table:: The model at M = 256, 146 loads over 1 to 30 pF (model bench at each corner)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - ENOB, field mapping (row enob)
     - 9.25
     - 8.43
     - 9.18
   * - ENOB, plain mapping
     - 8.83
     - 6.31
     - 6.23
   * - worst and rms INL after the best line, counts
     - 1.08, 0.42
     - 1.95, 0.72
     - 1.41, 0.43
   * - range, counts
     - 885
     - 860
     - 867
   * - TRIM and CTRIM from the tester procedure on the model
     - 17, 15
     - 16, 5
     - 16, 26
   * - Tx/TREF at 20 pF, transistors and model (agree bench)
     - 2.4280, 2.4268
     - 2.4324, 2.4355
     - 2.4667, 2.4668

At slow the fitted curvature leaves about 0.5 count rms, and the swapped half sits about 0.85 count
below the direct half, because the two oscillators' zero-load offsets differ by a few fF and the
field calibration at 1 pF carries that difference.

The user reads Cx from the count. Taken as CREF n/M with the nominal 8 pF, the reading is off by up to
1.06 pF at tt, 1.81 pF at slow and 1.66 pF at fast, because the zero-load offset and CREF's tolerance
enter it. After a two-point calibration (offset and gain, at 1 and 30 pF) the worst error is 44 fF
at tt, 61 fF at slow and 41 fF at fast, and the rms error 16, 29 and 17 fF (``python
doc/model_plots.py`` on the model bench records above).

Logic and flow
--------------

The logic bench (benches/logic_tb.sv) runs the controller around the model with the typical
parameter set (hanoc/model_tt.params, measured by the model bench at tt) and checks every result
against the model's own equations: conversions direct and swapped, the test mode, OVF, OPEN with an
open sensor and not with 1 pF, TIMEOUT with either oscillator stopped, every M_SEL, CLK at
32.768 kHz and at 1 MHz, START during a conversion, RST_N during each phase, a window shorter than a
CLK period, M = 1024 near full scale, and long first periods. It made 534 checks with no failure. The
reset test (benches/reset_tb.sv) drives every input, the oscillators running, and finds no unknown
output bit in reset or after it.

The controller goes through the stock OpenROAD flow on sky130hd (flow/run_flow.py): 427 cells and
4,838 um² after synthesis, routed with no violation, timed with the slow (ss, -40 C, 1.40 V) and fast
(ff, -40 C, 1.95 V) Liberty and a 5 % derate. CLK is constrained at 1 MHz and OSC1 and OSC2 at 100 ns
in their own asynchronous groups, about six times faster than the 581 ns that the extracted core
shows at fast with 1 pF. The worst setup slack is 79.8 ns (slow) and the worst hold slack 0.209 ns
(fast).

.. list-table:: Power at tt, converting 30 pF at M = 32
   :header-rows: 1

   * - part
     - power
     - source
   * - analog (bias, core, switch box, buffers)
     - 47.0 uW
     - power bench, extracted, run E
   * - controller
     - 6.0 uW
     - flow bench: routed netlist in Icarus on the kit's cell models, one conversion, report_power
       with the tt Liberty, CLK at 1 MHz
   * - total
     - 53.0 uW
     - against the specification's 50 uW, not met (pending list)

The controller's flip-flops (3.3 uW) and clock tree (2.6 uW) take nearly all of its 6.0 uW. The same controller as the kit's standard-cell transistors in ngspice (``make power-ctrl``)
had not finished one conversion after 62 minutes of one core, so no transistor figure stands.

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - file
     - description
   * - bias
     - cells/hanoc_bias.spice
     - beta multiplier, K = 4, res_high_po, 0.5 uA a branch at tt, start-up from VDD sensing VBN,
       EN low pulls VBP to VDD and VBN to VSS
   * - oscillator
     - cells/hanoc_osc.spice
     - steered PMOS source of 2 I into NODE and an always-on sink of I; one PMOS-input comparator
       of static stages compares NODE with VH while charging and with VL while discharging, both
       taps of the oscillator's own PTAT resistor ladder, each held by 2 pF; no kick; the switch
       phases Q and QB come
       from cross-coupled NAND gates, break-before-make; TRIM on the source,
       about 0.4 % a code; RUN low clamps NODE to VSS
   * - switch box
     - cells/hanoc_switchbox.spice
     - four transmission gates, break-before-make, 1.5 kohm worst at the slow corner over 0 to 0.55 V
   * - CREF
     - cells/hanoc_cref.spice
     - 6.4 pF fixed plus 31 units of 100 fF switched at their bottom plates, 8.11 pF at code 16 at
       tt as drawn (hanoc/cref_tt.json)
   * - core
     - cells/hanoc_core.spice
     - both oscillators, switch box and CREF; OSC1's TRIM is wired to code 16
   * - top
     - cells/hanoc.spice
     - bias, core, RUN and SWAP buffers and the controller (rtl/hanoc_ctrl.sv, co-simulated in
       ngspice through d_cosim and Icarus)

Known limits of this release
----------------------------

These rows are not met and stand on the pending list (signoff/pending), with their best figures:

.. list-table::
   :header-rows: 1

   * - row
     - best figure
     - limit
   * - residual_mismatch, 20 seeds at tt, R1/R2 from period slopes at 1, 8 and 30 pF
     - 0.625 % (seed 12, run F, extracted), not met after three recorded attempts
     - at most 0.5 %
   * - supply_reading_shift, at tt
     - 78.8 fF (run E, extracted)
     - at most 50 fF
   * - load_residual, 20 seeds at 1, 8 and 30 pF
     - 0.88 % at 1 pF (seed 12, extracted)
     - at most 0.5 %
   * - power with the controller, at tt
     - 53.0 uW (47.0 analog, extracted, and 6.0 controller, routed)
     - at most 50 uW
   * - zero_cap_period at the crossed condition ss, 1.4 V, 0 C, low passives
     - 5.07 % (OSC2, extracted, ``make crossings``)
     - at most 5 %
   * - no locking near CREF
     - locks within about 0.03 % of CREF (``make lock-run``, extracted)
     - the period ratio follows Cx
   * - enob and model_agreement in CI
     - met outside CI (Model, above)
     - judged in CI at every corner

The analog power at tt is 47.0 uW, far above the 30 uW we aim at, because the comparator's
first-stage tail and OB's pull-ups were made stronger to hold the zero-load period at slow on the
drawn core. With the controller's 6.0 uW the total is 53.0 uW, above the specification's 50 uW.

The zero-load period at slow (4.98 % against 5) and the linearity at slow (19.0 fF against 20) meet
their rows with little margin. The residual mismatch reads 0.625 % at worst (seed 12) against
0.5 %. The trim equalises the two oscillators' periods near 7 pF, and under mismatch their zero-load
offsets differ by 10.3 fF on average (sigma 11.6 fF), which leaves a gain difference of about 0.14 % for every 10 fF (design
notes, Gain mismatch after the trim, from period slopes). Three recorded attempts on the circuit
read 0.619 to 1.03 % and were not kept, so the row stands unmet at that figure.
The supply shift at tt (78.8 fF against 50) does not meet its row (run E). The reading follows the zero-load offset,
which the comparator's trip delay moves with the supply; the pull-down of OB that keeps OSC1
running under mismatch made that move larger (design notes, Supply shift on the drawn core).

The trim sets the gain at 8 pF. At 1 pF the zero-load offset is a fifth of the period, and the two
oscillators' comparator delays differ, so the gain there differs by up to 0.88 % after the trim
(``make load-residual`` at commit a4ef994, 20 seeds, extracted; six seeds above the 0.5 % of the
project row load_residual, which is on the pending list). At 30 pF it differs by at most 0.31 %.

With the codes that each seed chose at tt, the gain mismatch at 8 pF, read as the square root of
the four periods, reads up to 2.79 % at slow and at fast (``make residual-corners`` at commit
a4ef994, extracted), against at most 0.32 % read the same way at tt. That target now reads R1/R2
from period slopes and has not been rerun. Those corners move
process, supply and temperature together, so this is not a figure for one die across the supply
and temperature range alone, which has not been run. The field rerun of the test mode at M = 1024 follows the
conditions of the moment: on the model it reads the gain ratio within 0.17 % (Model).

Near CREF the two oscillators pull each other: on the drawn core they lock when Cx lies within about
0.03 % of CREF's effective value, about 2.5 fF at 8 pF, and a sensor there reads CREF (lock bench at
tt and slow, extracted, commit 4661704; on the pending list).

A leaky sensor steals charging current. A 100 Mohm leak costs about 0.5 % of gain at 1 uA, and this
is not trimmed.

Figures
-------

.. image:: model_counts.png

The model's count and its INL after the best line against Cx at M = 256, at tt, slow and fast (the
model bench's records, drawn by ``python doc/model_plots.py``; ``make model-plots`` reruns both).
Below CREF the counts are swapped ones mapped with the field test mode.

.. image:: hanoc_core_layout.png

The drawn core, rendered from build/gds/hanoc_core.gds by ``make layout-plot`` (layout/plot.py): the
two oscillators mirrored about the switch box, the common-centroid charging sources between them
and CREF below.

.. image:: period_tt.png

One oscillator's period against its load through 200 ohm, on the extracted oscillator at tt
(``signoff sim benches/characterise.toml osc_period --corner tt``, drawn by ``make plots``). The
line through 1, 4 and 8 pF meets zero load at 3.7 % of the 8 pF period, and the points leave it by
at most 7.7 ns at 30 pF, 0.05 % of that period.

.. image:: startup_tt.png

Start-up on a 1 ms supply ramp from 0 V with a 20 pF sensor, on the extracted blocks at tt
(``signoff sim signoff/hanoc.toml startup --corner tt``). Both oscillators already run when the
supply passes 1.4 V. The grey trace is the probe unit's current on VBP, which also carries the bond
wire's ringing at every logic edge; its 1 us mean is what the bias row judges.
