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

This is the first schematic release. Every figure below is from the schematic with estimated wire
loads, from the run named beside it. The core is not drawn, and the real-number model, the logic
bench and the controller's flow are not built yet (signoff/pending lists them).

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

The count saturates at 16383 and sets OVF. A swapped count above 16 M (Cx below about 0.5 pF, an open
sensor) sets OPEN. A phase longer than 65536 CLK cycles (a shorted sensor) ends with TIMEOUT.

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

Each figure is from the schematic with estimated wire loads, from the run ``signoff run -j 8
signoff/hanoc.toml`` at commit b3096ca unless its line names another bench. Corners: tt is tt,
1.8 V, 27 C; slow is ss, 1.4 V, 0 C with high resistors and capacitors; fast is ff, 1.95 V, 70 C
with low resistors and capacitors.

.. list-table::
   :header-rows: 1

   * - parameter
     - condition
     - tt
     - slow
     - fast
     - limit
   * - count after trim
     - Cx = 20 pF, M = 32
     - 79
     - 78
     - 79
     - 76 to 84 at tt, 75 to 85
   * - zero-load period over T(8 pF)
     - worse oscillator, through the switch box
     - 1.52 %
     - 2.65 %
     - 1.33 %
     - at most 5 %
   * - gain mismatch after trim
     - worst of 20 seeds, from periods
     - 0.205 %
     -
     -
     - at most 0.5 %
   * - gain mismatch before trim
     - 20 seeds, from test-mode counts at M = 256
     - -2.48 to +3.42 %, sigma 1.38 %
     -
     -
     -
   * - oscillator start-up
     - 1 ms ramp, 20 pF, after 1.4 V
     - 23.4 us
     - 36.9 us
     - 14.1 us
     - at most 50 us
   * - bias start-up
     - same ramp, to 90 % of final current
     - 7.2 us
     - 0
     - 0
     - at most 50 us
   * - supply power, analog part
     - converting 30 pF, M = 32
     - 14.4 uW
     -
     -
     - at most 50 uW
   * - switch on-resistance
     - 0 to 0.55 V
     -
     - 1544 ohm
     -
     - at most 2000 ohm
   * - test-mode gain, 4 pF against 16 pF
     - M = 64
     - 0.29 steps
     -
     -
     - at most 1 step
   * - period at 8 pF
     - osc_period bench, one oscillator
     - 4.15 us
     - 6.34 us
     - 2.57 us
     -
   * - T(20 pF)/T(8 pF)
     - osc_period bench
     - 2.427
     - 2.421
     - 2.422
     -
   * - supply current, one oscillator
     - osc_period bench
     - 3.7 uA
     - 2.6 uA
     - 5.6 uA
     -
   * - TRIM step
     - tt, trim_table bench
     - 0.26 to 0.40 % a code, monotonic
     -
     -
     -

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
     - steered PMOS source of 2 I into NODE, always-on sink of I, a common-source detector at VH and
       a common-gate detector at VL into a set-reset latch, and a 97 fF kick capacitor from the
       latch to NODE that cancels part of the detector delays; TRIM on the source, about 0.3 % a
       code; RUN low clamps NODE to VSS
   * - switch box
     - cells/hanoc_switchbox.spice
     - four transmission gates, break-before-make, 1.5 kohm worst at the slow corner over 0 to 0.55 V
   * - CREF
     - cells/hanoc_cref.spice
     - 6.4 pF fixed plus 31 units of 100 fF switched at their bottom plates, 8.0 pF at code 16 at tt
   * - core
     - cells/hanoc_core.spice
     - both oscillators, switch box and CREF; OSC1's TRIM is wired to code 16
   * - top
     - cells/hanoc.spice
     - bias, core, RUN and SWAP buffers and the controller (rtl/hanoc_ctrl.sv, co-simulated in
       ngspice through d_cosim and Icarus)

Known limits of this release
----------------------------

The period is not exactly proportional to the load. At tt the periods at 1 to 30 pF fit
T = 0.476 C - 0.045 + 0.139 sqrt(C) (us, pF) to within 7 ns, because the detectors trip later on a
slower ramp. T(20 pF)/T(8 pF) is 2.427 at tt, 2.421 at slow and 2.422 at fast (osc_period bench). The
period ratio alone puts the count at 20 pF and M = 32 at 77.7 rather than 80 at tt. The trimmed
conversions read 78 and 79, with CTRIM rounding and the count's phase on top. The curve also costs
linearity over 1 to 30 pF, and the model, when it is built, will show what that costs in ENOB.

Near Cx = CREF both oscillators run at one frequency on a shared supply and bias, and they could pull
each other into lock. That has not been simulated over a beat period. The trim avoids it by running
at CTRIM = 0.

A leaky sensor steals charging current. A 100 Mohm leak costs about 0.5 % of gain at 1 uA, and this
is not trimmed.

The power figure covers the analog part only. The controller runs in Icarus, so its power comes later
from the flow's report.

Figures
-------

.. image:: period_tt.png

Period against load at tt, schematic, from ``signoff sim benches/characterise.toml osc_period
--corner tt``. The lower panel is the distance from the line through 1, 4 and 8 pF.

.. image:: startup_tt.png

Start-up on a 1 ms supply ramp with 20 pF at tt, schematic, from ``signoff sim signoff/hanoc.toml
startup --corner tt``. Both figures are drawn by doc/plots.py (``make plots``).
