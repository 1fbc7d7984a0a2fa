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
       the ``convert`` bench (controller with the transistor core, CLK at 32.768 kHz). The self-checking logic bench at 1 MHz comes with the model, which is not built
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

Review of the switched-threshold oscillator
-------------------------------------------

The oscillator now charges NODE from a steered PMOS source at twice an always-on sink, compares
NODE with its own PTAT ladder through one PMOS pair whose reference switches between VH and VL, and
takes Q and QB from the comparator's output stage without a latch. We read its netlist, the bias
and the core against HANOC specification and HANOC architecture, and worked the cases below in
ngspice on the kit's models. Every case is a schematic run of the bias and the whole core (both
oscillators, the switch box, CREF and TRIM at code 16, SWAP low, CX through 200 ohm, the supply
through the benches' bond-wire impedance), and the figures are OSC1's unless a row names a project
bench.

The runs used a scratch configuration, not committed, that includes ``signoff/hanoc.limits.toml``
and adds these corners: fast at 1.4 V (ff, 1.4 V, 70 C, res and cap low), ss at 70 C (ss, 1.4 V,
70 C, low), ff at 0 C (ff, 1.95 V, 0 C, low), sf and fs at 1.4 V and 0 C (high, and low for the
offset bench), and ss with low passives (ss, 1.4 V, 0 C, low). Three scratch decks were used, each with the project's simulator
options. The waveform deck raises RUN at 3 us and saves NODE, VH, VL, REF, the comparator's inner
nodes, VBNL, and vds, vdsat and id of the source, cascode, sink, tails, pairs and ladder source,
with a step limit of 5 ns at 1 pF, 10 ns at 8 pF, 20 ns at 30 pF and 0.5 ns with CX open. The stall
deck starts the transient from the operating point with RUN high and injects 20 nA for 100 ns into
CX at 10 us. The hold deck lowers RUN at the peak of NODE with 30 pF. Each case was run as
``signoff sim CONFIG BENCH --corner CORNER --schematic -j 1``. Headroom is the smallest
vds - vdsat over the settled periods. No mismatch sample was run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 20 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The zero-load period at the slow corner is 4.42 % of T(8 pF) (``offset`` bench at slow), above
       the target of 3.5 % that HANOC architecture, Budgets, sets for the whole offset. The previous
       oscillator read 2.65 % there (HANOC datasheet, Characteristics). At 1 pF the comparator trips
       31.7 ns after NODE crosses VH and 34.1 ns after it crosses VL, NODE overshoots VH by 27 mV and
       undershoots VL by 27 mV, and the swing is 0.341 V against 0.292 V at 30 pF. That excess swing
       is about 0.11 us of the 0.74 us period at 1 pF, more than half of the 0.20 us intercept. The
       row's margin of 0.58 % is 26 ns, which the slope of 0.541 us/pF turns into 49 fF. With the
       same transistors and low passives (ss, 1.4 V, 0 C) the bench reads 4.66 %, a margin of
       12 ns or 29 fF at 0.404 us/pF. Load-path capacitance from the drawn core beyond the
       schematic's wire estimates, about 30 fF or more, will fail zero_cap_period at that crossing.
       The bench also reads above 3.5 % at sf and fs with low passives (4.09 and 4.05 %, 1.4 V,
       0 C) and at ss at 70 C (3.92 %).
     - medium
     - The extracted core first read 6.06 % at slow. The VBPC copy's NMOS went from L 2 to L 8, which
       holds the comparator's currents, and the extracted core reads 4.32 % there (design notes,
       VBPC copy moved with the supply). The plan's 3.5 % budget is still missed at slow.
     - ``offset`` bench on the extracted core in signoff/hanoc_core.toml (row zero_cap_period)
   * - R2
     - The sink leaves saturation at NODE's trough with small loads. At the slow corner and 1 pF the
       trough is 0.069 V and the sink carries 0.94 uA there, against 1.14 uA at 0.15 to 0.38 V
       (vds - vdsat 26 mV). With CX open the trough is 0.036 V at the fast corner at 1.4 V and
       0.043 V at the fast corner, with vds - vdsat of -19 and -12 mV. The plan's period equation
       takes the reset current as constant. Only small loads reach that part of the swing, so the
       loss enters the zero-load offset. No row was shown to fail from it alone.
     - low
     - Not changed. The loss is part of the zero-load offset, which its row measures.
     - ``offset`` bench (row zero_cap_period)
   * - R3
     - The second comparator stage's tail sits at the edge of saturation at the slow corner. Its
       drain (T2) reaches 1.342 V on a 1.4 V supply. Its vds - vdsat falls to -8 mV at 1 pF and
       -15 mV at 30 pF, with a median of 9 mV over a 1 pF period, and it carries 0.62 to 0.77 uA
       against 1.17 uA at typical, where the netlist expects about 1.5 uA. The high first-stage
       output (up to 0.74 V) plus the second pair's gate-source voltage leave it no room. No row
       was shown to fail from it alone.
     - low
     - Not changed yet. A lower first-stage output or a second pair of lower threshold would give
       the tail room; both change the comparator's delay, which the offset and linearity rows hold.
     - ``linearity`` and ``offset`` benches at slow

Cases that showed no fault:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Figures
     - Run
   * - Charging source and cascode headroom
     - vds - vdsat of the source at least 217 mV and of the cascode at least 625 mV at slow (1 and
       30 pF), 297 and 385 mV at fast at 1.4 V (1 and 30 pF), 296 and 252 mV with CX open at fast at
       1.4 V, 742 and 330 mV with CX open at fast. The source current holds to 0.1 % over the swing
       (2.043 uA at slow, 3.321 uA at fast at 1.4 V).
     - waveform deck at slow and fast at 1.4 V with 1 and 30 pF, and with CX open at fast and at fast
       at 1.4 V
   * - First comparator stage headroom
     - tail at least 151 mV, input and reference devices at least 228 and 203 mV at slow (1 pF); at
       fast at 1.4 V 265, 73 and 50 mV at 1 pF, and 242, 22 and 30 mV with CX open. The ladder
       source keeps 804 mV or more.
     - same runs
   * - Swing and delay at 30 pF, slow
     - period 16.33 us, peak 0.3834 V against VH 0.383 V, trough 0.0917 V against VL 0.096 V, swing
       0.292 V against VH - VL of 0.288 V
     - waveform deck at slow, 30 pF
   * - Start-up from RUN
     - first OSC1 edge 0.48 us after RUN at slow and 0.37 us at fast at 1.4 V (1 pF), 10.5 us and
       8.5 us at 30 pF, with regular periods after it
     - waveform deck at slow and fast at 1.4 V, 1 and 30 pF
   * - Stall
     - The operating point with RUN high sits mid-rail at every corner tried (at slow NODE 0.373 V,
       OB 0.705 V, Q 0.681 V, REF 0.375 V). The transient leaves it within the first 10 us without
       the kick and oscillates. NODE spans 0.069 to 0.410 V at slow, 0.101 to 0.516 V at fast at
       1.4 V, 0.113 to 0.564 V at fast, 0.077 to 0.423 V at sf, 0.072 to 0.400 V at fs, 0.091 to
       0.512 V at ss at 70 C and 0.093 to 0.469 V at ff at 0 C (1 pF, 20 to 30 us).
     - stall deck at slow, fast, fast at 1.4 V, sf and fs at 1.4 V and 0 C, ss at 70 C, ff at 0 C
   * - Start-up on the supply ramp
     - oscillators_us 25.5 at slow, 18.4 at fast at 1.4 V, 17.6 at fast, bias_us 0 at all three. The
       oscillators begin at a supply of 1.17 V at slow and 0.95 V at fast at 1.4 V.
     - ``startup`` bench at slow, fast and fast at 1.4 V
   * - Hold with 30 pF
     - RUN falling at the peak of NODE at slow brings the sensor from 0.383 V to 2.49 mV in 0.5 us. With
       RUN low OUT stays at 0 V and NODE at 2.5 mV (slow) and 3.6 mV (fast at 1.4 V).
     - hold deck at slow; waveform deck before RUN
   * - CX open
     - period 84.9 ns at fast and 94.2 ns at fast at 1.4 V, NODE from 0.043 to 0.672 V and from
       0.036 to 0.633 V, comparator delays 11 to 14 ns, 71 or more regular periods
     - waveform deck with 1 Tohm in place of the sensor's 200 ohm, at fast and fast at 1.4 V
   * - CX open, project rows at the crossings
     - count_margin 2.77 and latch_longest_ns 0.314 at fast at 1.4 V, 2.05 and 0.894 at ss with low
       passives (limits 1.5 and 1 ns)
     - ``open_sensor`` bench at fast at 1.4 V and at ss, 1.4 V, 0 C with low passives
   * - Zero-load period at fast at 1.4 V
     - zero_period_pct 3.30 (T(8 pF) 3.572 us)
     - ``offset`` bench at fast at 1.4 V
   * - Linearity at fast at 1.4 V
     - inl_rms_ff 16.5 against 20, worst residual -33 fF at 1 pF. VBNL moves by 6.6 mV over a
       1 pF period and by 0.4 mV over a 30 pF period there, which this figure includes.
     - ``linearity`` bench at fast at 1.4 V
   * - Linearity at ss, 1.4 V, 0 C with low passives
     - inl_rms_ff 17.7 against 20
     - ``linearity`` bench at that corner
   * - Sink mismatch in the period
     - At typical and 8 pF, a sink 1 % wider (1.0 % more mean current) lengthens the settled period
       from 4.0537 to 4.0576 us, by 0.096 %. The source carries 1.84 times the sink's mean current
       there, not 2, so the cancellation is partial.
     - waveform deck at typical, 8 pF, with a scratch copy of the netlists whose sink is 30.3 um wide

Two points were not shown as faults:

- With the first-stage loads at 0.8 of their diodes, mismatch at the slow corner may still make the
  pair latch and add hysteresis. This is a suspicion only, because no mismatch sample was run at any
  corner.
- VH at ff and 70 C is 0.489 to 0.494 V at 1.4 V and 0.527 to 0.540 V at 1.95 V (CX open in both),
  although the netlist says that the supply does not move the taps. The plan lets the thresholds
  follow VDD, and no row was shown to fail from it.

Findings on the first landing
-----------------------------

These came from a review of the first landing with the project's own benches, on the schematic.
The oscillator that answers them is described in HANOC design notes (One comparator in place of two
detectors, and the entries after it).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - T(C) is concave. After the best line over 1 to 30 pF the periods leave 55, 46 and 70 fF rms at
       tt, slow and fast, which alone allows 6.9 bits at fast.
     - high
     - One comparator of static stages, whose delay does not grow with the ramp's duration. The
       drawn core first read 32.9 to 40.4 fF, because the wiring on the comparator's inner nodes
       slowed it. With 2 pF taps and the faster stages, run D (README, Results) reads 2.29, 19.3
       and 4.07 fF at tt, slow and fast, met at slow with little margin.
     - ``linearity`` bench at tt, slow and fast (project row linearity_inl, at most 20 fF), with
       ``hanoc.linearity`` and its tests
   * - 15
     - The bias lines carry 30 to 50 nA spikes at every edge, shared by both oscillators.
     - medium
     - Each oscillator has its own ladder, its own VBN copy for the sink and its own VBP copy for
       the comparator, so the shared lines carry DC. The charging source is steered and never
       switches off.
     - ``lock`` bench (``make lock-run``): on the schematic the period ratio followed d down to
       0.1 % at tt and slow (design notes, Locking near CREF); on the drawn core the oscillators lock
       within about 0.03 % of CREF (design notes, Locking on the drawn core, pending list)
   * - 16
     - The mean period over the first ten periods differs from that over 250 by 0.5 %, so the window
       arithmetic and the counter see different oscillators.
     - medium
     - With the new oscillator the first ten periods after the fourth edge differ from all 250 by
       6 to 30 ppm.
     - ``lock`` bench, which prints both means (design notes, Locking near CREF)
   * - 17
     - benches/convert.py and benches/trim.py each carry the trim sequence, and they differ.
     - medium
     - One function, ``hanoc.tester.run_procedure``, used by the trim, convert and convert_cosim
       benches.
     - ``tests/test_tester.py``
   * - 18
     - CI took 31 and 38 minutes on 8 cores, before any extraction.
     - medium
     - The trim's load runs moved to ``make load-residual``, and the open-sensor run is cut to the
       periods it needs. On the extracted core every transient uses Gear steps at reltol 1e-3, the
       trim, convert and testmode benches time four periods, and the test-mode counts come from
       periods. The README gives the time of the last whole run.
     - the README's run
   * - 19
     - The kick's charge follows VDD, so the zero-load offset and the reading move with the battery
       (a 1 pF sensor from 1.06 to 1.18 pF).
     - high
     - No kick. Both thresholds are a bias current times a resistor, and the comparator's bias copy
       holds as VDD moves. On the drawn core the row is still missed (design notes, Supply shift on
       the drawn core).
     - ``supply`` bench at tt (project row supply_reading_shift, at most 50 fF at 1, 8 and 20 pF),
       listed in signoff/pending
   * - 20
     - With CX open at fast the swapped count is 16.4 M against OPEN's 16 M, and the latch sits with
       Q and QB both low for 7.1 of 8 us.
     - high
     - No latch in the loop: Q and QB come from the comparator's output through two cross-coupled
       NAND gates, so the falling one always leads and they are never both low for longer than a
       gate delay. OPEN is set above a swapped count of 12 M.
     - ``open_sensor`` bench at tt, slow and fast (project rows open_sensor_count and
       open_sensor_latch) and ``tests/test_ctrl_cosim.py``
   * - 21
     - TRIM reaches -4.36 to +5.84 % of g against a sigma of 1.38 %, 3.16 sigma on the short side.
     - medium
     - Every bit now carries 1.8 times its current (XMtn W 11.6) and bit 4 is L 4.35, so the
       carry step is one step. The table (hanoc/trim_gain_tt.json) trims g from -5.65 to +8.2 %,
       4.1 sigma on the short side against run D's 1.35 % and 7.7 sigma against the 0.73 % of the
       20 seeds on this circuit, whose codes (14 to 19) lie at least 12 codes inside each end. The
       reach is not centred on code 16, because the bank trims the charging half only. CTRIM chose
       code 5 at slow and 25 at fast (design notes, TRIM's reach).
     - ``trim`` bench, 20 seeds (row residual_mismatch), and hanoc/trim_gain_tt.json
   * - 22
     - The tester takes a CREF step of CREF(0)/64, 3.6 % too large, which cost a 1 % gain error at tt.
     - high
     - The CTRIM step comes from a measured table of CREF against code and c0 from a measurement
       at the test condition (hanoc/cref_tt.json, ``make cref-table``).
     - ``tests/test_tester.py`` and the ``convert`` bench (row count_20p)
   * - 23
     - testmode_load_agnostic passes differences of g up to about 3.9 %, and runs without mismatch.
     - medium
     - The row stays as it is. A new row, load_residual, judges the residual gain at 1 pF and at
       30 pF after the trim on 20 seeds, at most 0.5 %. It is not met (design notes, Gain at 1 pF
       after a trim at 8 pF).
     - ``make load-residual`` (benches/long.toml, row load_residual), listed in signoff/pending
   * - 24
     - Residual read at the trim load; from period slopes seed 12 reads 0.625 % (run F).
     - high
     - Three attempts read 0.619 to 1.03 %, none kept; on the same seeds the slower ramp read
       worse. Unmet.
     - ``trim`` bench, signoff/pending
