Design review
=============

The plan was reviewed before any design work by readers who had only the specification and the plan,
and later by a second reading of the plan against the specification. The table keeps each failing
case, how serious it is, what was changed and which test or run now covers it. Severity is the one
given when the case was found.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The Schmitt swing follows VDD while the bias current does not, so the period keeps drifting on
       the 1 ms ramp after 1.4 V. A "within 5 % of the settled period" test reads 175 us at tt and
       235 us at fast against 50 us.
     - high
     - An oscillator counts as running at the end of the first two consecutive periods after 1.4 V
       that differ by less than 2 %. The bias counts once its current reaches 90 % of its final value.
       Both thresholds of the comparator come from the NMOS threshold and the bias, not from VDD.
     - ``startup`` bench at tt, slow and fast (rows oscillator_startup and bias_startup). The
       measurement is ``hanoc.measure.running_after`` and ``settle_time``, with their own tests.
   * - 2
     - The up-counter's enable closes two OSC2 edges after the window, but at CLK = 1 MHz the state
       machine dropped RUN sooner and lost a trailing edge in most conversions.
     - high
     - RUN drops only after the OSC2-domain enable has fallen and that has been seen back in the CLK
       domain.
     - ``tests/test_ctrl_cosim.py`` (controller in ngspice with ideal oscillators, real periods) and
       the ``convert`` and ``testmode`` benches (controller with the transistor core, CLK at
       32.768 kHz). The self-checking logic bench at 1 MHz comes with the model, which is not built
       yet.
   * - 3
     - At 32.768 kHz and M = 32 a 1 pF window is shorter than one CLK period and was missed.
     - medium
     - The window flag is set and held in the OSC1 domain until RUN falls.
     - ``tests/test_ctrl_cosim.py`` at 32.768 kHz with 1 pF. The logic bench comes with the model.
   * - 4
     - With trim units drawn as copies of the source's unit, the carry at code 16 has a step error of
       about 0.35 source sigma, and a one-shot trim failed the 0.5 % worst-of-20 row in a third to four
       fifths of seed sets (tester arithmetic, no circuit run).
     - high
     - Trim units are devices of their own. The tester uses the gain of every code measured at tt and
       takes a second test-mode pass that may step TRIM by one.
     - ``trim`` bench, 20 seeds at tt (row residual_mismatch), with both passes. Its counts at M = 256
       come from each seed's transistor periods through the counter's window arithmetic, because a
       co-simulated pass costs about 45 minutes. At tt the co-simulated pass (``make
       convert-cosim``) read the same pair, 315 and 208. ``tests/test_tester.py`` with nonuniform steps.
   * - 5
     - With CX open the swapped count near 28 M reads as a valid 0.28 pF.
     - medium
     - OPEN is set when the swapped count exceeds 16 M.
     - ``tests/test_ctrl_cosim.py`` open-sensor case. A transistor run with CX open is not built yet
       and is listed in signoff/pending.
   * - 6
     - With the reset at m times the charge current, T = (1 + 1/m)(C dV/I + tdH + m tdL). The plan's
       first period table implied m of 10 to 20, a zero-load period of 5 to 9 % of T(8 pF).
     - high
     - m = 2 from the same bias, 1 uA charge.
     - ``offset`` bench at tt, slow and fast (row zero_cap_period).
   * - 7
     - The reset current through the sensor's 200 ohm shortens the swing on the CX path only, 2 % at
       m = 20.
     - high
     - Small m (0.3 % at m = 2), and the 8 pF standard that sets CTRIM carries 200 ohm too.
     - ``convert`` bench, which trims with the standard in series with 200 ohm.
   * - 8
     - The kit's mismatch with plausible sizes gives a gain sigma near 2 %, against a TRIM range of
       2.8 sigma. TRIM on the charge current alone moves the gain by less than its current step.
     - high
     - Charging PMOS of 100 um2 or more, comparator inputs sized for matching, TRIM near 0.3 % of gain
       per code, and the measured gain of each code in the tester.
     - ``trim`` bench, 20 seeds; ``osc_mismatch`` bench.
   * - 9
     - A trim code set at 1.8 V leaves more mismatch at 1.4 V, because threshold offsets are fixed in
       millivolts while the swing follows VDD.
     - medium
     - The test mode needs no known load and is rerun at the operating condition, and the model
       carries the 0.5 % bound at every corner.
     - Model bench (not built yet, listed in signoff/pending).
   * - 10
     - A 10-bit window counter wraps at 1024, so M_SEL = 5 closed the window at once.
     - medium
     - An 11-bit window counter; M_SEL 6 and 7 act as 5.
     - ``tests/test_ctrl_cosim.py`` at M_SEL 0, 5 and 7. The logic bench over every M_SEL comes with
       the model.
   * - 11
     - At the slow corner the transmission gate's NMOS sits near threshold with 0.7 V of body bias and
       the PMOS has little overdrive, so a swing up to VDD/2 sees a large Ron.
     - high
     - The swing stays below about 0.55 V at 1.4 V, and the switch NMOS is sized for 2 kohm there.
     - ``switchbox_ron`` bench at the slow corner (project row switchbox_ron).
   * - 12
     - The CX side of the switch box was left out of the zero-load budget.
     - medium
     - The budget covers the whole load path, 150 fF.
     - ``offset`` bench, which measures each oscillator through the switch box.
   * - 13
     - After RUN rises each oscillator's first period runs from VSS and is longer. When OSC2 is the
       slower one, that period fell inside the window.
     - medium
     - The window opens on the first OSC1 edge after both oscillators have completed a period.
     - ``tests/test_ctrl_cosim.py`` (edge times from a controller dump) and the ``convert`` bench,
       whose test-mode pass at CTRIM = 0 has OSC2 as the faster oscillator. The logic bench at 1 pF
       and 30 pF comes with the model, which is not built yet.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - A trim rerun in the field with a 1 pF sensor at M = 256 gives nA near 40, where one count moves
       TRIM by about four codes and leaves a gain error above 1 %.
     - high
     - The tester procedure refuses any pair whose smaller count is below 150. In the field the test
       mode is rerun with the sensor connected only at M = 1024, as the datasheet states.
     - ``tests/test_tester.py`` (the pair 39, 1645 is refused). The model bench, which is not built
       yet, must carry the field rerun at M = 1024 with 1 pF.
   * - B
     - With a load equal to CREF both oscillators run at one frequency. Correlated quantisation hides
       gain error from both counts, and the two oscillators can lock on a shared supply.
     - high
     - Every test-mode pass of the trim runs at CTRIM = 0 (CREF near 6.4 pF), so the standard's
       oscillator runs about 20 % slower than the other, and the residual periods are measured at that
       setting with a bond-wire supply impedance (1 ohm, 1 nH, 0.5 ohm).
     - ``trim`` bench (residual from periods at CTRIM = 0) and ``convert`` bench (co-simulated pass
       at CTRIM = 0). Locking at equal frequencies still matters for a sensor near 8 pF in normal
       conversions. It has not been simulated over a beat period and belongs to the model bench.
