Design notes
============

Each entry is a failure met while designing HANOC, with its cause and the fix. Figures are from
schematic runs of the named bench unless a line says otherwise.

Bias
----

Start-up clamped VBP
   An injector from VBP into the NMOS gate node held VBP down, and the bias never started at the slow
   corner. Sensing the NMOS gate node instead also failed, because that node drifts up to 0.3 V on a
   slow supply ramp with no current in the loop. The injector now feeds the NMOS gate node from VDD and
   senses VBN.

Bias current read from the supply
   Measuring the bias on its own supply pin picked up the oscillator edges through the bias-line
   decoupling. The block bench measures a probe mirror unit instead.

Oscillator
----------

Hysteresis from one input device was too small
   A single common-source input with switched width or starving current gives only about
   n VT ln(ratio) of hysteresis, near 0.15 V, and its turn-off edge at VL is slow. Two detectors that
   both turn on (a common-source NMOS for VH, a common-gate NMOS for VL) joined by a set-reset latch
   give 0.24 to 0.34 V.

Detector delays grew with the square root of C
   The detectors turn on exponentially while the ramp is slow, so the line through T(C) at 1, 4 and
   8 pF reached an intercept of 6 to 7 % of T(8 pF). A cascode on the VH detector, smaller latch inputs
   and an offset-cancelling capacitor brought it to 3.5 to 4 %.

Switched sink kicked the bias line
   A large sink switched at its drain threw about 30 mV onto VBN at every edge through its channel
   charge, which the other oscillator then saw. The sink now runs all the time and the charging source
   is steered between NODE and VSS, so no current source is ever switched.

Strong-inversion sink entered triode near VL
   Its gate-drain capacitance in triode added about 300 fF of constant charge per period. The sink and
   its VBN unit now run in weak inversion.

Steering switch too small
   A minimum NMOS steering switch could not pass 2 uA at NODE = 0.5 V with 1.4 V on its gate, so the
   source left saturation near VH. It is now 2 um wide.

VH cascode gated from VBN
   VBN (0.54 V) was too low for the cascode to carry the detector's load current, and the detector
   never tripped. The cascode gate now comes from the local VL reference.

Slow-corner start-up
   The 20 pF period at the slow corner was 18.7 us, so the three periods that the start-up rule can
   need ran past 50 us. The currents were raised 15 % and VH lowered about 15 mV.

Mismatch
   The first sizing gave a gain sigma of 2.2 % over 20 seeds. Larger sink units, a source-to-sink
   ratio near 2 and larger VL reference devices brought it to 0.91 %.

Period grew as the square root of the load
   At tt the periods at 1, 4, 8, 20 and 30 pF (osc_period bench) fit T = 0.451 C - 0.097 + 0.241
   sqrt(C) in us and pF to within 4 ns, so T(20 pF)/T(8 pF) is 2.384 and the count at 20 pF and
   M = 32 lands near 76, at the edge of its row. A detector whose overdrive grows linearly with time
   into an integrating node trips after sqrt(2 Cnode dV/(gm slope)), which grows as sqrt(C). The
   lower detector's drain node (about 16 fF, 100 nA) is the slowest. Measured at the latch inputs,
   the lower detector overshoots by about 32 mV at 8 pF and the upper by 18 mV.

   A cascode (XMcl, gate at VDD) now hides the wide XMdl drain from XL, the upper load is shorter
   (W 3.6, L 2.25), the lower load is W 4.8 L 3, the current-starved inverters' sinks are weaker
   (W 1, L 4) and the kick capacitor grew to about 97 fF. At tt the fit is now a = 0.598, b = -0.051,
   c = 0.146 and T(20 pF)/T(8 pF) is 2.439. On the way:

   - Loads of W 0.42 L 1 halved c (T(20)/T(8) = 2.450), but raised the gain mismatch to 1.56 % per
     oscillator, because at that size the trip current mismatches by several percent.
   - A lower load of W 4.8 L 1.5 stopped the oscillator. The common-gate detector's current flows
     into NODE near VL and outgrew the sink.
   - An upper load of W 4.8 L 1.5 lifted VH by about 35 mV, which would put the slow corner's peak
     above 0.55 V. A wider XMdh to pull it back added fixed NODE capacitance and gained nothing.
   - With fast detectors, a kick capacitor of 6.2 to 7.5 um gave false flips at 1 and 4 pF. The
     kick lands on about 0.33 pF behind the 200 ohm, and NODE spikes by about 0.4 V for 70 ps.
   - The kick charge follows VDD while VH - VL does not, so the fast corner sets the largest
     kick. At 110 fF the zero-load period at fast fell to 0.01 %.
   - Starved-inverter sinks of W 0.42 L 8 let the inverters conduct through on slow edges and raised
     the supply to 7.5 uA.

Slow-corner start-up, again
   The faster detectors widened the swing (VL fell from 0.147 to 0.116 V at tt), and the 20 pF period
   at the slow corner grew to 19.1 us. The top-level start-up bench then read 55.4 us at slow: the
   last edge before the supply reached 1.4 V came 1.9 us early, so the rule needed almost three
   periods. The charging source, the sink and the trim reference were scaled up by 1.25 together,
   which brings the period to 15.3 us, three periods to 46 us, and costs 0.7 uA an oscillator at tt.
   T(20 pF)/T(8 pF) fell from 2.439 to 2.427, because the detector delays did not scale.

One comparator in place of two detectors
   The two-detector oscillator bent T(C): after the best line over 1 to 30 pF its periods left 55,
   46 and 70 fF rms at tt, slow and fast (osc_period bench at 6f93ae2), and its kick made the
   zero-load offset follow VDD. Both detectors integrated on their first stage, so each tripped
   late by a time growing as sqrt(C). The oscillator now has one PMOS pair that compares NODE with
   VH while charging and with VL while discharging, on static stages with diode and cross-coupled
   loads, and no kick and no latch. On the way, with OSC1 through the core at eight loads:

   - Diode loads alone gave too little gain and left 51.8 fF rms at tt.
   - A long input pair reached 11.8 fF, but its VSG left no headroom for VH at 1.4 V and slow.
   - Resistor loads (res_high_po) left 29.9 fF.
   - With one threshold ladder and one VBN for both oscillators, each oscillator's edges pulled
     the other's period by about 0.2 %. Each oscillator now has its own ladder, its own VBN copy
     for the sink and its own VBP copy for the comparator, so the shared lines carry only DC.
   - Cross-coupled loads at 0.92 and 0.8 of their diodes reached 10.8 fF at tt (linearity bench at
     6684c9e), but see the next entry.

Comparator loads latched under mismatch
   With the loads at 0.92 of their diodes and W 0.5 L 0.5, the gain mismatch over 20 seeds was
   2.8 % rms (osc_mismatch bench, tt). In some dies the cross-coupled pair's loop gain exceeded one,
   so the first stage latched and added a hysteresis to the swing: NODE's peak to trough then
   differed between the oscillators by up to 5.3 %, while their ladders differed by 0.4 % at most.
   At 0.7 of the diodes the swing's spread fell to 0.68 % rms and the outlier went away, and a
   first stage at 0.8 with L 1 gave 0.56 %. The lower gain costs about 4 fF rms of INL.

Sink and ladder source mismatch
   The sink at W 6.1 L 0.5 alone added about 1.5 % rms to the gain mismatch (1.85 % against 1.08 %
   with W 30 L 2, osc_mismatch bench). The ladder's source now has eleven times the area of a bias
   unit (W 40 L 20), and the two ladders' VH - VL differ by 0.41 % rms.

Capacitor on the sink's gate
   A larger sink couples each reversal of NODE into VBNL through its gate-drain capacitance. With
   0.5 pF on VBNL the step took a good part of a 1 pF period to settle: INL 19.5 fF at tt, 21.4 fF
   with 2 pF, and 16.1 fF with no capacitor, where VBNL settles in a few nanoseconds. The threshold
   taps keep their 0.5 pF: 0.2 pF and 1.15 pF gave 15.7 and 15.8 fF.

   These sizes give 16.1, 16.9 and 16.3 fF rms at tt, slow and fast on the schematic, and a gain
   mismatch of 0.73 % rms over 20 seeds (osc_mismatch bench at tt). The figures in this entry and
   the two before it come from the linearity and osc_mismatch benches at 10 ns steps, run on copies
   of the netlist with only the named sizes changed; those copies are not kept.

VBPC copy moved with the supply
   With the comparator's bias copy made by a W 5 L 2 NMOS from VBN, the reading moved by 57.3 fF
   between 1.4 and 1.95 V at tt (supply bench, 20 pF), against 50 fF, and the extracted core's
   zero-load period at slow was 6.06 % (offset bench in the core's configuration). That NMOS sets
   every comparator current, and its drain follows VDD. At W 20 L 8 the shift is 42.5 fF, the
   extracted zero-load period at slow 4.32 % and the INL at tt 12.6 fF.

Three flips at one crossing
   With the faster comparator, the linearity bench at slow read a 30 pF period of 8.12 us, half the
   real one: at every VL crossing OUT fell, rose and fell again within 3 ns, while OB rose on
   XMol's current alone. A Schmitt trigger from OB to Q removed the extra flips, but it raised OB's
   rising threshold, and the extracted core's zero-load period at slow went from 4.32 to 5.59 %
   (offset bench in the core's configuration). With hysteresis on the falling side only it read
   5.25 %. OB now has a second pull-up, a copy of XMol switched on by Q, so once Q falls OB runs on
   at twice the current. That reads 4.78 %, and XMo still pulls OB down against both at the next
   crossing because all three currents come from VBPC.

Q and QB both low at slow
   With CX open at slow, Q and QB were both low for up to 1.139 ns at an edge (open_sensor bench),
   against the 1 ns of the open_sensor_latch row. QB's inverter was minimum size while QB drives
   the steering and threshold switches and the output driver. It is now twice minimum.

Q and QB on the drawn core
   With CX open at slow, the extracted core left Q and QB both low for up to 3.71 ns at every VL
   crossing (open_sensor bench in the scratch configuration with reltol = 1e-3, at a4cd1ba), and
   the same run's waveforms show them both high for up to 2.92 ns at every VH crossing. Q and QB
   each carry 80 to 90 fF of shielded wiring, 35 fF of it between the two, and QB followed Q
   through one inverter, so one switch pair always moved a whole inverter delay after the other.
   While both were high, XMsc and XMsd tied NODE to VSS and XMsh and XMsl tied VH to VL.

   Q and QB now come from two cross-coupled NAND gates (QN and QBN) through two drivers. Each NAND
   output can fall only once the other has risen, so at both crossings the falling one of Q and QB
   leads and the two switch pairs are never on together. The gap is one NAND delay on a 12 fF node
   plus the difference between the drivers' edges. OB still drives one minimum inverter (OBN), and
   the keeper XMok now takes its gate from OBN instead of Q, so it turns on through 12 fF of wiring
   instead of 90 fF. Each figure below is from ``signoff sim build/explore/xe.toml BENCH --corner
   CORNER`` on the extracted bias and core.

   .. list-table::
      :header-rows: 1

      * - circuit
        - both low at slow
        - count margin at slow
        - supply shift at tt
        - zero-load period at tt, slow and fast
      * - inverter chain (a4cd1ba)
        - 3.707 ns
        - 2.249
        - 98.18 fF
        - 3.58, 5.05 and 3.24 %
      * - NAND pair, stacks of W 0.84
        - 0.673 ns
        - 2.120
        - not run
        - not run
      * - NAND pair, stacks of W 1.68
        - 0.456 ns
        - 2.117
        - 67.14 fF
        - 4.67, 5.30 and 4.45 %

   With CX open, the longest gap reads 0.144 ns at tt and 0.122 ns at fast (``--corner tt,fast``),
   and neither corner shows Q and QB both high. The drivers' PMOS are 2.5 times their NMOS, so the
   rising edge is the slower one and the gap stays open at fast. A probe deck of the logic alone,
   with the extracted wiring as lumped capacitors, closed it at fast (-14 ps) with drivers of 3.5
   and 1.2 um, for 0.14 ns less at slow. That deck is not kept. At 30 pF and slow, OSC1's OUT, Q,
   QB and OB each crossed VDD/2 six times between 3.1 and 60 us, at least 7.9 us apart, with a
   period of 17.2 us (a scratch deck of the linearity bench at that one load), so the keeper on
   OBN still stops the extra flips.

   With the switch pairs apart, NODE keeps the charge that the overlap took at every VH crossing,
   and the supply shift fell by 31 fF. OSC2's period with CX open grew from 203.6 to 216.2 ns for
   the same reason. That charge had also shortened every period by a fixed time, so the zero-load
   period rose, most at tt and fast, where the overlapping switches were strongest. In the core's
   own configuration (``signoff sim signoff/hanoc_core.toml offset --corner slow``) it now reads
   5.08 % at slow, against 4.78 % before (Three flips at one crossing), and misses the
   zero_cap_period row. The six new local nets of the logic also made the channel between the
   comparator rows 3.5 um taller, and A, B and REF gained 1.0, 1.8 and 2.1 fF of wiring. We kept
   the NAND pair, because it meets the open_sensor_latch row with margin at every corner and
   removes a third of the supply shift. The zero-load period is open.

Gain at 1 pF after a trim at 8 pF
   The trim sets g at 8 pF. At 1 pF the zero-load offset is a fifth of the period, so a mismatch
   between the two oscillators' offsets moves g there. On 20 seeds at tt, g at 1 pF less g at 8 pF
   had a spread of 1.09 % rms and up to 2.7 % (osc_mismatch bench at 8 pF and a copy at 1 pF), and
   it follows the difference of the swings, so the comparator's delay is what differs. The first
   six seeds of the trim bench with its load runs read 0.27 to 0.90 % at 1 pF against the
   load_residual row's 0.5 %. Four times the area on the comparator's bias devices (VBPC copy,
   tails and OB's load) brought the spread from 1.17 to 0.79 % rms on the first ten seeds, still above the
   row, and quadrupled the gate capacitance on VBPC, so it was not kept. The row stays open.

   Those figures came from an earlier oscillator. The final one, with the TRIM bank of TRIM's
   reach, ran the whole row (``make load-residual`` at commit a4ef994 with the CTRIM table of
   dc973c7, 20 seeds at tt, 50 minutes of six cores): after the trim at 8 pF the gain at 1 pF
   differs by 0.07 to 0.88 % (sigma 0.24 %), six seeds above 0.5 %, the worst seed 12, and at
   30 pF by at most 0.31 %. Since 30 pF holds and 1 pF does not, the two oscillators still differ
   by a zero-load offset: 0.88 % at 1 pF is about 28 fF between their c0. The comparator's delay
   is most of c0, and each oscillator has its own VBPC copy and tails, whose currents set that
   delay.

   Five more attempts ran on the schematic, as a scratch bench (not kept) that runs both
   oscillators on one bias, each with 80 fF and the load through 200 ohm, at 1 pF and at 8 pF,
   and prints dg, the change of T1/T2 from 8 to 1 pF, over 20 seeds at tt (``signoff sim CONFIG
   g1g8 --corner tt --schematic --samples 20``). The load residual after a trim at 8 pF is about
   half of dg.

   .. list-table::
      :header-rows: 1

      * - circuit
        - dg, sigma
        - dg, range
      * - final oscillator
        - 0.44 %
        - -0.77 to +0.93 %
      * - one VBPC copy for both oscillators (1.15 pF on it)
        - 0.29 %
        - -0.51 to +0.45 %
      * - four times the area on the VBPC copy, both tails and OB's pull-ups
        - 0.38 %
        - -0.96 to +0.50 %
      * - both of the above
        - 0.31 %
        - -0.49 to +0.61 %
      * - one VBPC copy, and four times the area on both stages' loads
        - 0.43 %
        - -1.08 to +0.59 %
      * - one VBPC copy, and four times the area on both input pairs
        - 1.10 %
        - -2.07 to +1.85 %

   Each oscillator's own VBPC copy is the largest single part: one copy for both cut the spread
   by a third. Larger loads or input pairs slow the comparator, and the longer delay differs more
   between the two. On the final oscillator the extracted core's worst residual (0.88 %) is 1.9
   times the schematic's worst half-dg (0.46 %); at that ratio one shared copy would read about
   0.48 % at worst, too close to the row's 0.5 % to call. It also ties the two comparators to one
   line, which adds a path between the oscillators (Locking on the drawn core). It has not been
   drawn. The row stays open with six recorded attempts: the five above, and the first, on an
   earlier oscillator.

Gain mismatch after the trim, from period slopes
   The residual_mismatch row judges R1/R2, each R the slope of an oscillator's period against its
   load. The trim bench, reading it that way (Residual read at the trim load), gives 0.625 % at
   worst on the 20 seeds at tt, seed 12, and four seeds above 0.5 % (run F: ``signoff sim
   signoff/hanoc.toml trim --corner tt --samples 20`` on the circuit of commit 357ce13, extracted
   bias and core, 65 minutes of eight cores). Seed 12 reads TRIM 17, 31.0 fF between the offsets
   and 0.625 %. This is the circuit that ships. Three recorded attempts on it, below, read 0.619
   to 1.03 % and were not kept, so the row stands unmet at 0.625 %.

   R1/R2 - 1 has a mean of +0.31 % and a sigma of 0.20 % over the seeds. It splits into the
   residual that the trim leaves at its own load, the square root at 8 pF against CREF at CTRIM 0
   (mean +0.12 %, sigma 0.12 %, positive in 18 seeds), and the rest, which the zero-load offsets
   make (mean +0.19 %, sigma 0.20 %, up to 0.57 % at seed 20). The trim equalises the periods near
   7 pF, so an offset difference dc0 = c0(OSC2) - c0(OSC1) leaves a gain difference near
   dc0/(7 pF + c0), 0.14 % for every 10 fF. dc0 reads -15.4 to +33.3 fF, mean +10.3 fF and sigma
   11.6 fF. Without mismatch it is 4.0 fF, and R1/R2 reads -0.011 % at TRIM 16 (the bench's own
   code on the extracted netlist with mismatch off), so under mismatch the offsets part by more
   than their nominal difference in 14 of the 20 seeds. We have not found why both means lean the
   same way. Both leanings together cost about 0.3 % of the row's 0.5 %.

   To see which devices move c0, we widened one device at a time by 10 % in OSC1 of the extracted
   netlist, without mismatch, and read c0 from OSC1's periods at 1 and 8 pF (332.6 fF as drawn; a
   scratch script around ``hanoc.topbench.periods_deck``, not kept):

   .. list-table::
      :header-rows: 1

      * - device, W + 10 %
        - c0 change
      * - XMcn (VBPC copy's sink)
        - -9.7 fF
      * - XMcp (VBPC diode)
        - +7.7 fF
      * - XMt2 (second-stage tail)
        - -4.9 fF
      * - XMx1, XMx2 (first-stage cross-coupled loads)
        - +2.8, +2.4 fF
      * - XMt (first-stage tail)
        - -2.4 fF
      * - XMa1, XMa2 (first-stage diode loads)
        - -1.0, -2.1 fF
      * - XMy1, XMy2 (second-stage cross-coupled loads)
        - +0.7, +2.0 fF
      * - XMol, XMin pair, XMe2, XMe1, XMrf pair, XMol2, XMo
        - -0.8 to +0.2 fF

   c0 follows the comparator's currents at about 1 fF for every 1 % (XMcn sets them all through
   VBPC) and the first stage's ratio of cross-coupled to diode load.

   A look at single devices decided nothing. On the schematic without mismatch, a gate source of
   one sigma of the kit's threshold mismatch on each of 42 comparator and logic devices in turn
   moved c0, read from OSC1's periods at 1, 8 and 30 pF at a 5 ns step limit, by -0.9 to +9.3 fF,
   most by 2 to 7 fF. The same run with the sources at 0 V moved it by up to 2.5 fF, so no device
   stands out of that floor. At a 20 ns limit the 0 V sources alone moved c0 by up to 25 fF: c0
   from periods needs a step of 5 ns or less. A first proxy also kept CREF at CTRIM 15 at the 8 pF
   point, where the two oscillators run at one frequency and pull each other (the trim bench keeps
   CTRIM 0 there for that reason), and its offsets moved at random between device variants. Both
   were scratch scripts around ``hanoc.topbench.periods_deck``, not kept.

   Attempt 1, a slower ramp. c0 carries the trip delay as td I/dV, with I the charging current and
   dV the swing, so at one comparator the offsets and their difference scale with I. The
   oscillator charged at 0.7 of its former current: the source XMc from W 67.2 to 48 and the
   sink XMk from W 30 to 21, so the sink stayed at half the source. Every comparator current rose
   by a tenth (XMcn from W 20 to 22), which shortens td. The TRIM step was halved (XMtn from W 11.6
   to 5), so that rounding left about 0.1 % of g in place of 0.2 %. c0 at tt went from 0.349 to
   0.277 pF (``make cref-table``), so about 0.24 pF of it was delay. The bank reached -3.6 to
   +3.05 % of g in steps of 0.09 to 0.27 % (``make trim-table``), which trims g from -2.95 to
   +3.7 % before the trim, 4.0 sigma of run F's 0.73 % on the short side. The periods were 1.45
   times longer, and every bench's period guess and run length grew with them. Before CI, single runs on
   the extracted blocks read the zero-load period at slow 4.14 % (was 4.98), the linearity at slow
   14.6 fF (was 19.0), the oscillator start-up at slow 43.3 us (was 26.4, against 50) and the
   analog power at tt 46.2 uW (was 47.0) (``signoff sim signoff/hanoc.toml BENCH --corner C``).
   The trim bench judged it in run G (``make test`` through .ci/run on a fresh clone at commit
   3e5c470, 39 minutes on eight cores): 0.639 % at worst, seed 9, and two seeds above 0.5 % (seed 7 at 0.512 %). R1/R2 - 1 has a mean of +0.214 % and a
   sigma of 0.234 %. dc0 reads -19.7 to +25.9 fF, mean +9.3 fF and sigma 10.6 fF, against
   +5.4 fF without mismatch (the CREF table's intercepts), so the slower ramp cut the offsets'
   spread by far less than the 0.7 of the current: the trip delay grows as the ramp slows. The
   residual at the trim load read a mean of +0.100 % and a sigma of 0.070 %, positive in all
   20 seeds: at M = 256 one count of nA or nB moves g by 0.16 or 0.24 %, coarser than the new step,
   and the second pass, which reads (311, 210) at most codes near the end, steps TRIM up once more.
   The rest, R1/R2 less that residual, has a sigma of 0.221 %, more than dc0 alone explains
   (0.134 % a 10 fF); timed over five periods at 30 pF, twelve at 8 pF and 30 us at 1 pF in place
   of one, four and 10 us, eight of the seeds read within 0.016 % of the bench, so that part is the
   oscillators' own curvature, not the bench. The slower ramp also moved the other rows (run G
   against run E): the zero-load period at slow to 4.15 % (was 4.98), the linearity at slow to
   14.7 fF (was 19.0) but at tt to 4.9 fF (was 2.3) and at fast to 7.4 fF (was 4.0), the start-up
   at slow to 42.3 us (was 26.4), the supply shift to 67.8 fF (was 78.8) and the power to 46.3 uW
   (was 47.0). The circuit kept the slower ramp and the finer step for those margins and for the
   room that the zero-load period left the comparator, a choice taken back below.

   In run G each oscillator's three points also leave its own best line by up to 10 fF, most at
   8 pF (seed 9: OSC2 +9.9 fF there, OSC1 -2.3 fF), and the trim, which equalises the periods near
   7 pF, carries that difference into R1/R2 as well. It is not the other oscillator pulling this
   one: with CREF at CTRIM 31 in place of 0 at that point, the periods at 8 pF moved by at most
   0.008 % on seeds 7, 9, 12 and 14 (a scratch script around ``hanoc.topbench.periods`` on the
   netlists of run G, not kept).

   Attempt 2, a first stage with less positive feedback: XMx at W 0.5, a load ratio of 0.6 in place
   of 0.8, so that a mismatch of the loads moves the first stage's pole 1.5 in place of 4 times as
   much, on top of attempt 1 (``signoff sim signoff/hanoc.toml trim --corner tt --samples 20`` on
   the circuit of commit 3e5c470 with that change, extracted). It read 0.619 % at worst (seed 7),
   six seeds above 0.5 %, dc0 with a sigma of 13.6 fF and R1/R2 - 1 with a mean of +0.286 % and a
   sigma of 0.249 %: worse than attempt 1, so it was not kept.

   Attempt 3, second-stage loads of four times the area: XMe at W 1.68, L 1 and XMy at W 0.84,
   L 1, the same ratio of 0.5, on top of attempt 1, because at W 0.42, L 0.5 XMy carries a
   threshold sigma of 16 mV (the kit's mismatch model), the largest in the comparator. The
   zero-load period at slow read 4.22 % with it. On the trim bench (as for attempt 2) the first 11
   seeds read up to 0.781 % (seed 7) with three above 0.5 %, and g before the trim spread with a
   sigma of 2.5 % (-3.51 to +3.79 %): seed 7 needed more than TRIM reaches, and its trim load kept
   +1.01 %. The run was stopped there and the change not kept; the larger loads made the swing
   itself, not only the offset, depend on their mismatch.

   Run G's g before the trim had a sigma of 0.97 % (-1.86 to +2.00 %), more than the 0.73 % of the
   circuit before the slower ramp, and the halved step's bank trimmed g only from -2.95 %, 3.0 sigma
   on that side against the 3.8 of the plan. At M = 256 one count of nB moves g by 0.24 %, so a
   step much finer than that buys little. XMtn went to W 6.8 and XMc to W 47.4, which keeps the
   charging current at code 16. The table made on that circuit (``make trim-table``) ran from
   -5.18 % at code 0 to +4.25 % at code 31 in steps of 0.21 to 0.39 %, and trimmed g from -4.07 to
   +5.46 %, 4.2 sigma of run G's 0.97 % on the short side.

   The circuit as kept, attempt 1 with that bank, ran in run H (``make test`` through .ci/run on a
   fresh clone at commit 2d5eaf4, 42 minutes on eight cores): 1.03 % at worst, seed 1, and three
   seeds above 0.5 % (seeds 13 and 18 at 0.542 and 0.533 %). R1/R2 - 1 has a mean of +0.241 % and a
   sigma of 0.271 %; dc0 a mean of +9.8 fF and a sigma of 11.7 fF; g before the trim a sigma of
   1.53 %, against which the bank's short side held only 2.7 sigma. Seed 1 alone reads g -3.56 %
   before the trim (TRIM 30) and dc0 +45.7 fF, so one oscillator of that seed differs in both its swing and its offset, as if its comparator carried
   hysteresis.

   Failure: the slower ramp was kept on figures from netlists with other draws. Each attempt was
   judged against the circuit before it by the worst of 20 seeds, but a netlist with other finger
   counts draws other mismatches for the same seed, so the rise from 0.639 to 1.03 % was put down
   to a redraw. Held to the same draws, the kept sizes read worse. On run H's extracted netlist,
   with the draws of seeds 1 and 13 unchanged and only the widths of the circuit before the slower
   ramp put back on every finger of XMc (W 67.2), XMk (W 30), XMcn (W 20) and XMtn (W 11.6), with
   that circuit's TRIM and CREF tables, the trim bench (``benches/trim.py`` run by hand on those
   netlists at tt) reads:

   .. list-table::
      :header-rows: 1

      * - seed
        - sizes
        - TRIM
        - g before the trim, from the counts at TRIM 16
        - R1/R2 - 1
        - dc0
      * - 1
        - kept (as run H)
        - 30
        - -3.60 %
        - +1.03 %
        - +45.7 fF
      * - 1
        - before the slower ramp
        - 27
        - -4.16 %
        - +0.51 %
        - +16.2 fF
      * - 13
        - kept (as run H)
        - 19
        - -0.57 %
        - +0.54 %
        - +17.3 fF
      * - 13
        - before the slower ramp
        - 16
        - +0.06 %
        - +0.02 %
        - +6.6 fF

   The comparator's trip delay grows as the ramp slows, and so does the part of it that mismatch
   moves, so the offsets parted further on the seeds that decide the row. Fix: the oscillator
   before the slower ramp is back, with its TRIM and CREF tables (commit a4ef994). On it the trim
   bench reads seed 12 at TRIM 17, 31.0 fF and 0.625 % as in run F, and no other seed of 1 to 16
   above that (``signoff sim signoff/hanoc.toml trim --corner tt --samples 20`` on this circuit,
   extracted; our time limit on the run stopped it before samples 17 to 20). A circuit change is
   now judged on the same draws as the circuit it replaces. The row is not met after
   three recorded attempts and stands at 0.625 %.

Linearity on the drawn core
   The drawn core reads 32.9, 40.4 and 35.9 fF rms at tt, slow and fast (linearity bench on the
   extracted bias, core and switch box), where the schematic of the same circuit reads about half.
   Each comparator node carries 5.5 to 8.5 fF of wiring in the extraction, against the 0.5 fF that
   the schematic's estimates gave, so every stage is slower, and the delay at a crossing changes
   more between a 1 pF and a 30 pF ramp. The row is open. A tighter comparator layout, or more
   current in its first stage, are the next things to try.

Thresholds displaced at every edge
   On the drawn core the comparator's own delay was not what bent T(C). We first tried single
   changes on a copy of the extracted bias, core and switch box, with a five-load copy of the
   linearity bench (1, 5, 13, 21 and 30 pF, five settled periods each) at tt. That copy reads
   34.5 fF rms on the drawn core, where the full bench reads 32.7 fF (``signoff sim
   build/explore/xe.toml linearity --corner tt``, where xe.toml is signoff/hanoc.toml at reltol =
   1e-3). The copies and their script are not kept.

   .. list-table::
      :header-rows: 1

      * - change in the extracted netlist
        - INL, five loads, tt
      * - none
        - 34.5 fF
      * - first-stage tail doubled (XMt W 24)
        - 34.7 fF
      * - second-stage tail doubled (XMt2 W 24)
        - 33.1 fF
      * - OB's load doubled (XMol W 2)
        - 35.4 fF
      * - XMo at W 1 L 0.25, a quarter of its gate on A2
        - 30.0 fF
      * - wiring between OB and A2, B2 moved to VSS
        - 33.0 fF
      * - no wiring on REF
        - 26.5 fF
      * - no wiring on A, B, A2, B2, OB, REF, T and T2
        - 19.5 fF
      * - OUT's coupling to VH and VL moved to VSS
        - 28.6 fF
      * - VH and VL taps at 2 pF (w = l = 32)
        - 3.5 fF
      * - taps at 2 pF, OUT's coupling to VH and VL moved to VSS
        - 21.9 fF
      * - taps at 1 pF, OUT's coupling to VH and VL moved to VSS
        - 25.0 fF

   More current in the comparator bought nothing. Between 1 and 30 pF the trip delay grows from 26
   to 79 ns at VH and from 28 to 119 ns at VL, and almost all of that growth is the static overdrive
   divided by the ramp rate, which is linear in C. The threshold itself moved instead. At the
   moment NODE crossed it, VH read 489.4 mV at 1 pF, 504.0 mV at 5 pF and 507.4 mV at 30 pF.
   Each edge throws charge onto the taps. OUT1's track runs beside VH and VL for about 100 um in
   the drawn core (9.8 and 2.4 fF), and REF's wiring (8 fF) is recharged from VH or VL at every
   switch. With 0.5 pF a rising Q moved VH by +20 mV and a falling Q by -31 mV at 30 pF, and with
   OUT's coupling removed VH still fell by about 6 mV at each edge. The ladder took each step back
   with a time constant near 0.7 us, so at 1 and 5 pF the next crossing came before VH had
   recovered.

   XCh and XCl are now 2 pF. With only that change the drawn core reads 2.5, 12.0 and 7.8 fF rms
   at tt, slow and fast (``signoff sim build/explore/xe.toml linearity --corner C`` on the
   extracted bias, core and switch box). OUT's track is left beside VH. With the taps at 2 pF its
   step partly offsets the mean drop that REF's recharging leaves on VH, which grows with the
   frequency, and shielding it read worse (21.9 fF above). A layout that shields OUT passed DRC
   and LVS but was not kept.

Zero-load period with 2 pF taps
   The displaced thresholds had also shortened the small-load periods, which held the zero-load
   intercept down. With 2 pF taps the offset bench read 5.27 % at slow against 5 % (``signoff
   sim signoff/hanoc_core.toml offset --corner slow``). On copies of that run with single changes
   in the extracted netlist:

   .. list-table::
      :header-rows: 1

      * - change
        - zero-load period at slow
      * - taps at 1 pF instead of 2 pF
        - 5.08 %
      * - second-stage tail doubled (XMt2 W 24)
        - 5.24 %
      * - first-stage tail doubled (XMt W 24)
        - 4.97 %
      * - XMt at W 18
        - 5.04 %
      * - XMt at W 32
        - 4.95 %
      * - both tails doubled
        - 4.89 %

   At slow the second stage's tail already sits in triode, so a wider one gains little there. XMt
   is now W 24, which the drawn core reads at 4.99 % (same command), with almost no margin. It adds
   about 1.5 uA an oscillator at 1.4 V, and the power bench at tt reads 44.3 uW, within the 50 uW
   row but well above our 30 uW aim (``signoff sim build/explore/xe.toml power --corner tt``).
   With both changes the drawn core reads an INL of 2.4 fF at tt (linearity bench as above), and
   the oscillators start within 31.0 us at slow (startup bench). At fast the INL reads 7.9 fF.
   At slow, though, it reads 20.5 fF against 12.0 fF with XMt at W 12, with the 1 pF point 42.5 fF
   below the line, so the linearity row is still open at slow. We have not probed why. The second
   stage's tail is the first suspect, because it already sits in triode at 1.4 V and a wider
   first-stage tail lifts A and B.

Both changes together
   With the 2 pF taps, XMt at W 24 and the NAND pair, the offset bench read 5.17 % at slow
   (``signoff sim signoff/hanoc.toml offset --corner slow``, Gear steps at reltol 1e-3, which
   read the inverter-chain core at 4.78 %, where the scratch runs with trapezoidal steps above
   read 5.05 %). Each variant below was drawn, extracted and run with the same command.

   .. list-table::
      :header-rows: 1

      * - change
        - zero-load period at slow
        - INL at slow
      * - none
        - 5.17 %
        - 19.4 fF
      * - XMol and XMol2 at W 2
        - 5.05 %
        - not run
      * - XMol and XMol2 at W 2, XMx at W 0.5 (first stage cross-coupled at 0.6)
        - 5.07 %
        - not run
      * - XMol and XMol2 at W 2, XMt at W 36
        - 4.85 %
        - not run
      * - XMt2 at W 24
        - 5.18 %
        - not run
      * - XMol and XMol2 at W 2, XMe at W 0.84 (second stage cross-coupled at 0.5)
        - 4.91 %
        - not run
      * - XMol and XMol2 at W 3
        - 4.80 %
        - 14.5 fF
      * - XMol and XMol2 at W 3, XMe at W 0.84
        - 4.73 %
        - 14.1 fF

   We kept the last. OB rises on XMol's current until OBN flips, and at 0.5 uA that rise was the
   longest single delay in the loop at slow. A faster second stage helps a little more, and the
   INL at slow improved with both, which fits the suspicion that the second stage was the slow
   part. The same command reads the zero-load period at 4.19 % at tt and 3.97 % at fast, the INL
   at 6.2 fF at tt, and the open-sensor bench 0.477 ns both low and a count margin of 2.46 at slow.
   The analog power at tt is now 47.2 uW (power bench), within the 50 uW row but far above our
   30 uW aim: the first-stage tail at W 24 and OB's pull-ups at W 3 cost about 10 uW together.

OSC1 stalled under mismatch
   Run C (``make test`` on a fresh clone of the previous circuit, which did not land) met every
   row at its nominal corners, but in 6 of the 20 mismatch seeds of the trim bench OSC1 never
   completed two periods, and the other
   seeds spread g from -4.7 to +10.1 % with residuals up to 4.57 %. With XMol at W 3 and the keeper
   XMol2 at W 3, OB's pull-ups carried about 3 uA while OB had to fall, against about 3.6 uA that
   XMo (2.4 times the A2 diode) could sink, so a few percent of mismatch left OB stuck or slow to
   fall. XMo is now W 3 (3.6 times the diode) and XMol2 is back to W 1. On the first eight seeds
   every oscillator then ran, with OSC1's period at 8 pF between 4.086 and 4.184 us where run C had
   4.40 to 4.60 us (``signoff sim signoff/hanoc.toml trim --corner tt --samples 8``). Those eight
   seeds read g from -1.85 to +1.82 % before the trim and residuals of 0.01 to 0.41 % after it.
   The weaker keeper costs some of the zero-load period at slow again: the offset bench reads
   4.97 % there (``signoff sim signoff/hanoc.toml offset --corner slow``), met with almost no
   margin, and the linearity bench 19.3 fF at slow (``--corner slow``), also just met. Run D
   (README, Results), the first whole run of this circuit, met every row except the supply shift:
   all 20 seeds ran, with residuals of 0.006 to 0.413 %.

Supply shift on the drawn core
   On the drawn core the reading at 20 pF moves by 98.2 fF between 1.4 and 1.95 V at tt, against
   50 fF (``signoff sim build/explore/xe.toml supply --corner tt``), by 108.9 fF with the taps at
   2 pF, and by 119.2 fF once XMt is W 24 as well. The reading is 8 pF times a period ratio, so it
   follows the zero-load offset c0 at about 1.4 times its move. A scratch deck with OSC1 at 1 and
   30 pF at both supplies (tt) puts c0 at 364 fF at 1.4 V and 291 fF at 1.95 V as drawn. The
   comparator's trip delay, extrapolated to zero load, is 8.2 ns a period shorter at 1.95 V, about
   33 fF of the 73 fF. Its tails have little headroom at 1.4 V (T2 sits 0.14 V below VDD, so XMt2
   is in triode), and every stage is faster at 1.95 V. More current
   did not change the move: on the same deck with 2 pF taps c0 moved by 76 fF, 74 fF with XMt
   doubled, 78 fF with both tails doubled, and 71 fF with OUT's coupling to VH, VL and VBPC moved
   to VSS. That deck did not show the full bench's growth from 98.2 to 119.2 fF. The other 40 fF
   have not been traced.

   Those runs used trapezoidal steps at reltol 1e-3. With the project's Gear steps the supply bench
   read 97.8 fF on the inverter-chain core, 78.0 fF with the 2 pF taps, XMt at W 24 and the NAND
   pair, and 46.4 fF once OB's pull-up was three times stronger and the second stage cross-coupled
   at half (Both changes together), so the row is met with 7 % to spare (``signoff sim
   signoff/hanoc.toml supply --corner tt``). OB's slow rise and the second stage, short of headroom
   at 1.4 V, made most of the delay that moved with the supply.

   The change that followed (OSC1 stalled under mismatch: XMo at W 3, XMol2 back to W 1) undid
   that. Run D (README, Results) reads 78.69 fF at tt on the final circuit, so the row is open again.

   We then tried six sizes of OB's pull-down XMo and keeper XMol2 on copies of the final circuit,
   each drawn by the layout script, extracted (``signoff extract signoff/hanoc_core.toml
   hanoc_core``, LVS matched) and run through ``signoff sim signoff/hanoc.toml supply --corner tt``.
   None of them landed.

   .. list-table::
      :header-rows: 1

      * - XMo (W/L)
        - XMol2 (W/L)
        - shift
      * - 3/0.5 (final circuit)
        - 1/1
        - 78.69 fF
      * - 4.5/0.5
        - 3/1
        - 85.68 fF
      * - 3/0.5
        - 2/1
        - 80.02 fF
      * - 6/0.5
        - 3/1
        - 95.80 fF
      * - 1.5/0.25
        - 1/1
        - 65.92 fF
      * - 1/0.15
        - 1/1
        - no value, neither oscillator ran at 1.4 V
      * - 2/0.25
        - 1/1
        - 138.41 fF

   Almost the whole shift sits at 20 pF, and the reading at 8 pF moves by 2 fF or less. That is
   what a zero-load offset c0 common to both oscillators does: the 20 pF reading moves by about
   1.5 times c0's move, so c0 falls by about 44 fF from 1.4 to 1.95 V with XMo at 1.5/0.25 and by
   about 52 fF on the final circuit. A wider XMo loads A2 and slows the second stage, which has
   the least headroom at 1.4 V, and a stronger keeper did not help. The smallest gate (1.5/0.25)
   did best, but 2/0.25 moved c0 twice as far, so the shift does not follow XMo's size alone and
   we have not traced it further. None of these copies was run through the mismatch seeds, so
   none shows that OSC1 still runs under mismatch.

Where the supply shift comes from
   Scratch decks on the schematic (not kept) traced the move of c0. One oscillator with the bias,
   150 fF on NODE and the sensor through 200 ohm, periods at 1 and 8 pF at tt, Gear steps of
   10 ns: c0 reads 308.9 fF at 1.4 V and 282.8 fF at 1.95 V, a move of -26.1 fF, half of the
   extracted core's 52 fF. An operating point with NODE held at 0.3 V shows why: the bias current
   rises by 10.9 % from 1.4 to 1.95 V, and the comparator's first-stage tail by 16.9 % (19.0 % at
   ss). The thresholds and the ramp current follow the bias together, so the gain does not move,
   but the comparator's delay falls as its currents rise, and c0 is that delay times the ramp
   current over the swing.

   The bias moves because XMn2's drain is VBP, one PMOS gate voltage below VDD, while XMn1's is
   its own gate: its drain-source voltage runs from 0.26 to 0.8 V across the supply range, and
   its drain-induced barrier lowering shifts the pair's difference of gate voltages, which is only
   n VT ln 4, about 45 mV. An NMOS cascode on XMn2 with an ideal gate voltage cut the bias's rise
   to 3.6 %, but VBP sits at 0.31 V at 1.4 V and tt and at 0.24 V at ss and 0 C, which leaves a
   cascode no room. K = 8 with the pair at L 4 gives 5.8 %, and the comparator's tail then
   still rises by 11.3 %, because each mirror on the way (XMp3 into VBN, XMcn into VBPC, XMt into
   T) has its drain at a node that follows VDD. With the VBPC copy replaced by an ideal current
   source, so that every comparator current is fixed but for its own drain, c0 still moves by
   -18.3 fF on the schematic. The rest comes from the tails' own drains, the logic, whose delay
   falls with the supply, and the steering switch XMsc, whose gate swings by VDD on NODE at both
   crossings. No single device holds the shift: the bias, the comparator's mirrors and its output
   stage would all need to hold their currents across the supply. That is not done here, and the
   row stays open.

TRIM's reach
   The bank of run D reached -4.32 % of g at code 0 and +3.34 % at code 31 (hanoc/trim_gain_tt.json
   as then measured), and its step from code 15 to 16 was 0.59 %, 2.4 of the lower bits' steps,
   because bit 4 carried more than twice bit 3. Run D's 20 seeds read g before the trim with a
   sigma of 1.35 % (-2.01 to +2.94 %), so the short side held 2.5 sigma against the 3.8 asked, and
   the worst residual, 0.413 % at seed 1, sat on that carry: code 15 left -0.18 % and code 16
   +0.41 %.

   The gate diode's sink XMtn went from W 6.4 to W 11.6, which scales every bit by 1.8, and bit 4
   from L 4 to L 4.35, which brings the carry step to 0.39 %. Bit 4 at code 16 then carries about
   90 nA more, so the main source XMc went from W 69.6 to W 67.2 to keep the charging current at
   code 16 (2.966 uA against 2.964 uA before, at tt, from a scratch operating-point deck of the
   bias, the source and the bank, not kept). With XMtn alone at W 10.6 and XMc unchanged, the
   core's zero-load period at slow read 5.002 % (``signoff run signoff/hanoc_core.toml``), because
   the faster ramp leaves the comparator's delay a larger share of the period. With XMc at W 67.2
   it reads 4.983 % and the core signs off.

   The new table (``make trim-table``) runs from -7.58 % at code 0 to +5.99 % at code 31, in steps
   of 0.31 to 0.60 %. It trims any g from -5.65 to +8.2 % before the trim. The reach is not
   centred on code 16: the bank adds to the charging current only, so g follows 2 (1 + x) / (2 + x)
   of the bank's share x, which is concave, and the sixteen codes below 16 move g further than the
   fifteen above. A centred bank would need both oscillators' fixed code near 14.

   The 20 seeds at tt on this circuit (``make residual-corners``, its tt run) read g before the
   trim with a sigma of 0.73 % from periods (-1.35 to +0.91 %), chose TRIM codes 14 to 19 and
   CTRIM 14 or 15, and left residuals of 0.004 to 0.319 %. The seeds do not carry their mismatch
   across a netlist change: seed 18 read +2.94 % in run D and +0.61 % here, and seed 16 -2.01 and
   +0.89 %, although only three devices changed. Against run D's sigma of 1.35 % the bank holds
   4.1 sigma on its short side and 6.1 on the other; against this run's 0.73 %, 7.7 and 11. The
   codes chosen lie at least 12 codes inside each end.

   The convert bench chose CTRIM 5 at slow (CREF at code 0 read 7.377 pF) and 25 at fast
   (5.765 pF), both at least two codes inside the range, and counted 78 and 79 at 20 pF
   (``signoff sim signoff/hanoc.toml convert --corner slow``, and ``fast``).

Typical codes at slow and fast
   ``make residual-corners`` then ran the same 20 seeds at slow and at fast with the TRIM code that
   each chose at tt (benches/trim.py --codes) and read the gain mismatch from periods at 8 pF:
   0.13 to 2.79 % at slow (sigma 0.76 %) and 0.015 to 2.79 % at fast (sigma 0.62 %). The first
   three seeds through the whole procedure at slow (``signoff sim signoff/hanoc.toml trim --corner
   slow --samples 3``) read g before the trim as -1.22, +0.87 and +2.79 %, against -1.01, +0.35 and
   +0.91 % at tt. Seed 1 reads nearly the same at both corners, which suggests that a seed keeps
   its mismatch across corners; we have not checked that in signoff's sampling. If it does, the two
   oscillators' gains part by up to about 2 % between tt and slow on some dies. The comparator's
   delay is a larger share of the period at slow and at 1.4 V, so its mismatch would weigh more
   there. The model carries 2.79 % at slow and at fast, the larger of that and the 0.5 % bound.

Switch box and CREF
-------------------

Break-before-make overlapped
   The SWAP decoder switched at about VDD/2 of the outgoing NMOS gate, while that gate still conducted,
   giving -0.06 ns (tt) and -0.10 ns (fast) of overlap. A weak NOR pull-up and two L = 1 um delay
   inverters now give 1.9 to 7.7 ns of dead time.

Logic PMOS leaked at the fast corner
   An L = 0.15 um pfet_01v8 leaks 28 nA when off at ff, 70 C and 1.95 V, 56 nA in the switch box. Logic
   PMOS are now L = 0.25 um or longer (0.2 nA). The transmission-gate PMOS stay at 0.15 um because their
   gates sit at VDD when off.

Simulation
----------

Tolerances moved the period
   At ngspice's default tolerances the period of the first oscillator moved by up to 14 % with the
   maximum step (4.24 us at 10 ns, 3.67 us at 50 ns), and tight tolerances cost 2.3 s of CPU per
   microsecond of two oscillators. The cause is timing decided by nodes that move with nA currents on
   fF capacitances, which the charge-based truncation-error control does not see. Every run now uses
   reltol = 2e-4, trtol = 2.5 and chgtol = 1e-16 with a 50 ns step limit. On the core at 8 pF these
   agree with Gear integration to 0.005 % in the period ratio. Raising trtol to 4 moved the ratio
   by 1.4 %, and reltol = 1e-3 shortened one period by 14 %.

Trapezoidal steps lost periods after start-up
   The first CI run on the extracted core took 94 minutes, most of it in transients at reltol
   2e-4. With reltol 1e-3 a trim pass ran in half the time and most periods agreed within 0.02 %,
   but in one pass (seed 1, TRIM 19, swapped) OSC2's second to fourth periods came out 1.2, 3.0
   and 0.4 % short before settling, while reltol 2e-4 gave 4.1763, 4.1709, 4.1685 us there. So
   that trim pass chose TRIM 18 instead of 20 and left 0.48 % of residual instead of 0.04 %.
   Trapezoidal integration rings at each comparator flip. Gear integration at reltol 1e-3 gave
   4.1757, 4.1701, 4.1679 us in the same pass, 1.8 times faster than trapezoidal at 2e-4. It read
   the trim passes of seeds 1 and 2 within 0.03 % of the tighter settings, with the same codes for
   seed 1. Every run now uses Gear at reltol 1e-3, trtol 2.5 and chgtol 1e-16. With trapezoidal
   steps at reltol 1e-3 and a 50 ns step limit the 13 and 30 pF periods jittered by 0.5 % and came
   out up to 1 % short, so the linearity and supply benches keep their 10 ns limit.

Test mode from periods
   The co-simulated test mode at M = 64 and 16 pF is about 0.8 ms of two oscillators, and on the
   extracted core it had not finished after the 30 minutes that signoff allows. The testmode bench
   now takes nA and nB at M = 64 from each load's transistor periods and first edges through the
   counter's window arithmetic, as the trim bench does at M = 256. The co-simulated test mode stays
   in ``make convert-cosim``.

Linearity last to finish
   In a CI run the linearity rows come after the locked rows, so their three runs started about 23
   minutes in and, at 20 minutes each with eight loads in one ngspice run, ended the whole run. The
   linearity bench now runs each load as its own ngspice run, four at a time. At tt it read 6.131 fF
   against 6.234 fF from the single run, with every period within 0.03 % (``signoff sim
   signoff/hanoc.toml linearity --corner tt``); each run is now twelve guessed periods long, where
   the single run scaled its length from the load before, so the 1 pF point averages fewer periods.

Shorter period windows
   After RUN rises the first period runs about 0.14 % long at 8 pF, and from the second on the
   periods hold within 0.04 %, with a slow beat against the other oscillator. The trim, convert and
   testmode benches now time four periods from the second rising edge instead of ten from the
   third, and the linearity and supply benches average six settled periods instead of eight.

Bias current read at the supply pin
   The top-level start-up bench first read the bias from its supply pin and gave 469 us at tt,
   because the pin also carries the oscillator edges through the bias-line decoupling. It now reads
   a probe unit of the charging source on VBP, as the block bench does, and gives 0 us.

Supply ringing read as bias current
   With the comparator oscillator the startup bench read bias_us = 310.8 us at fast, although the
   bias had settled before the supply reached 1.4 V. Every logic edge rings the 1 nH bond wire for
   about a nanosecond, and the probe unit's source current carries the displacement current of that
   ringing, a few hundred nA either way. Samples that fell in a ringing burst below 90 % of the
   final current counted as not settled. The bench now judges the probe current's mean over 1 us.

Clock edges cost as much as the oscillators
   With a transistor buffer on each controller input, every 5 ns CLK edge cost about 250 time
   points, and 20 us of an idle top level took 13588 points. The controller's inputs now go straight
   to the co-simulation bridges (2372 points). Even so, a 1 MHz CLK doubles the cost of a
   conversion (41733 points in 150 us against about 23000 for the core alone), so the co-simulated
   benches clock at 32.768 kHz.

Start pulse lost in reset
   At 32.768 kHz the controller leaves reset two CLK edges after RST_N rises, 61 us later. A START
   pulse at 30 us was inside that time, so no conversion began and DONE never rose. The benches now
   raise START four CLK periods after reset and hold it over two rising edges.

Test mode too slow for twenty seeds
   A co-simulated test-mode pass at M = 256 is two windows of 256 periods, about 2.7 ms of two
   oscillators and 45 minutes of one core. Twenty seeds with two passes would take hours on eight
   cores. The trim bench therefore takes its counts at M = 256 from each seed's own transistor
   periods and first edges through the counter's window arithmetic (hanoc.measure.window_count),
   and the convert bench does the same before its co-simulated 20 pF conversion. The co-simulated pass
stays as ``make convert-cosim``. At tt it read nA = 315 and nB = 208, exactly the pair from the window
arithmetic.

Test counts opened on the wrong OSC1 edge
   The window arithmetic opened the window on OSC1's second rising edge after RUN. The controller
   opens it later: OSC2's first rising edge sets a flag that two OSC1 flops carry to the window, so
   the window opens on the second OSC1 edge after the one that first samples the flag. Both
   oscillators leave reset together, so that edge sits at a fixed phase of OSC2, and a count can
   differ by one with the other rule. On the extracted core at tt, seed 12 at TRIM 16 read nA = 310
   and nB = 211 with the old rule, so the procedure kept TRIM 16. The arithmetic now follows the
   controller's rule in rtl/hanoc_ctrl.sv (hanoc.measure.controller_window_open) from each
   oscillator's first edge, and reads 310 and 210 at TRIM 16, so the procedure picks TRIM 17, and
   311 and 211 at TRIM 17 (a scratch script around ``hanoc.topbench.periods``, not kept). The
   co-simulated test mode (``make convert-cosim``) has not been rerun on this seed.

Residual read at the trim load
   The trim bench read the residual as the square root of T1d T1s / (T2d T2s) with the 8 pF
   standard against CREF at CTRIM 0, which is exactly the quantity that the trim sets to 1. It
   equals the gain ratio R1/R2 only when both oscillators have the same zero-load offset c0, so it
   saw the trim's quantisation and nothing of the offsets, and read 0.320 % at worst on 20 seeds.
   The bench now times each oscillator with the load on it (OSC1 direct, OSC2 swapped) at 1, 8 and
   30 pF through the switch box and 200 ohm, at the final codes and a 10 ns step limit, and takes
   each R as the slope of the least-squares line through those periods. residual_pct is
   |R1/R2 - 1|. The square root stays printed at each load as testmode_residual_*_pct.

Command benches lost the kit's start-up file
   The deck builders wrote their own .spiceinit into each run folder. That replaced the one signoff
   puts there, so the command benches ran without HSPICE compatibility and with model checks on,
   and at the slow corner a start-up PMOS of the bias (W 0.42, L 20) aborted on a kit bin with a
   negative Pclm. The builders now keep signoff's file and refuse to run without it.

Time reversal in the Icarus shim
   A co-simulated test-mode run stopped on "time reversal (0.00109922309->0.001099223081) in Icarus
   Shim VPI". The shim prints this when ngspice rejects an analog step after the Verilog side has
   moved on, here by 9 ps, and then carries on. Reversals under 1 ns are now accepted and larger
   ones still void the run.

Controller lost in a path with capitals
   ngspice lowercases a d_cosim model's sim_args. In a clone whose path held capitals, every
   co-simulation that named the compiled controller by its absolute path asked Icarus for a file
   that was not there ("Unable to open input file"), and ngspice carried on with an empty design:
   eight tests hit their time-out or counted 0, and the convert bench's 20 pF conversion never
   raised DONE. Every deck the project writes now takes its model line from
   hanoc.spice.cosim_model, which links the controller into the run's folder under a lower-case
   name and names that link. The runner reads ngspice's output as it comes and stops the run at
   the first sign that the controller did not load, with that line as the error.

Planted switch slip that no bench could see
   The planted slip narrowed one transmission gate's NMOS in the schematic alone. Once
   switchbox_ron simulated the extracted switch box, which the layout script draws at its own
   sizes, the slip reached no netlist that the row simulates, and the fault check failed ("no item
   of spec:switchbox_ron went from pass to fail"). The layout script now takes the transmission
   gates' lengths from two named constants, and the planted slip sets the four NMOS to L 1 um in
   the script and the schematic alike, with the layout rebuilt in the copy. The extracted switch
   box still matches its schematic, and switchbox_ron at slow reads 3279 ohm with the slip against
   1544 ohm without it (``signoff sim signoff/hanoc.toml switchbox_ron --corner slow`` on a copy with
   the patch applied and the layout rebuilt).

Lock bench without CREF on the drawn core
   The lock bench measures CREF alone before it sets Cx, with a deck that places hanoc_cref. Once
   signoff simulated the extracted core, which is one flat cell, no netlist held hanoc_cref, and
   the first deck stopped at both corners with "unknown subckt" (``signoff sim benches/long.toml
   lock`` at commit 72a01fc). benches/long.toml now lists CREF's own drawn cell for the lock bench,
   so the bench measures the extracted CREF without the core's wiring to the switch box; the line
   through the four offsets takes up that fixed difference.

Crossings
---------

The sign-off corners pair the slow process with the low supply and the fast process with the high
supply. Because the supply is unregulated, we also ran the linearity, offset, startup and
switchbox_ron benches once each at five crossed conditions, on the extracted blocks of commit
4497b9e (the circuits of run D). The conditions are the corners of benches/crossings.toml, and
``make crossings CROSS_JOBS=3`` ran all twenty in 18 minutes. Each figure is the last line of its
log in build/crossings.

.. list-table::
   :header-rows: 1

   * - condition
     - INL (at most 20 fF)
     - zero-load period (at most 5 %)
     - oscillator start-up (at most 50 us)
     - bias start-up (at most 50 us)
     - switch on-resistance (at most 2000 ohm)
   * - cross_a: ff, 1.4 V, 70 C, res and cap low
     - 6.66 fF
     - 4.22 %
     - 19.3 us
     - 0 us
     - 588 ohm

   * - cross_b: ss, 1.95 V, 0 C, res and cap high
     - 3.81 fF
     - 4.15 %
     - 26.5 us
     - 27.5 us
     - 116 ohm

   * - cross_c: ff, 1.4 V, 0 C, res and cap low
     - 12.09 fF
     - 4.32 %
     - 21.9 us
     - 0 us
     - 538 ohm

   * - cross_d: ss, 1.4 V, 0 C, res and cap low
     - 19.08 fF
     - 5.07 %, missed
     - 18.4 us
     - 0 us
     - 1544 ohm

   * - cross_e: ff, 1.95 V, 70 C, res and cap high
     - 3.70 fF
     - 3.97 %
     - 32.2 us
     - 0 us
     - 112 ohm

Both oscillators and the bias ran in every run, and every row was met except the zero-load period
at cross_d, slow devices on 1.4 V and 0 C with low resistors and capacitors: 5.07 % for OSC2 and
5.00 % for OSC1. Low resistors raise the bias current and with it the charging current, while
the thresholds hold, since each tap is a bias current times a res_high_po. So the comparator's
delay is a larger share of a shorter period (3.49 us at 8 pF, against 4.72 us at slow). The linearity comes closest to its row at the same
condition (19.08 fF). The case stays on the pending list (hanoc_cross_d_zero_period) with the
sign-off corners' 4.97 % at slow, and the same cure serves both: less comparator delay at 1.4 V.
The bias start-up of 27.5 us at cross_b is not a slow start. The probe unit's current keeps
rising with the supply to its final value at 1.95 V, so 90 % of that value is reached only on
the way up. An earlier schematic met every row at all five conditions.

Locking near CREF
-----------------

Two relaxation oscillators on one bias and one supply can pull each other when their periods are
close, which would hold the count at a ratio of 1 near Cx = CREF. The lock bench runs both
oscillators through the core for 250 periods, from the fourth rising edge, with Cx = CREF (1 + d) as
a plain capacitor and CTRIM at code 16. CREF is measured first at each corner (7.953 pF at tt and
9.012 pF at slow). Pulling would bend the smallest offsets towards a ratio of 1, while a fixed
difference between CX and CREF moves every point by the same amount.

The bench first placed hanoc_cref with a VDD pin that the cell no longer has, and stopped at tt
on its first deck. The figures below come from the bench with that pin removed and with the 14th
rising edge of each output measured as well, which is benches/lock.py as it stands, run as ``make
lock-run LOCK_CTRIM=16 LOCK_JOBS=2`` would run it (HANOC_LOCK_PERIODS=250), at tt and then slow. The
circuit was the schematic at commit dc67e63, with wire estimates and the VBPC copy's NMOS still at
L 2.

.. list-table::
   :header-rows: 1

   * - d
     - T1/T2 at tt
     - T1/T2 at slow
   * - 0.1 %
     - 1.0022053
     - 1.0020587
   * - 0.25 %
     - 1.0036487
     - 1.0034852
   * - 0.5 %
     - 1.0060584
     - 1.0058844
   * - 1 %
     - 1.0108737
     - 1.0106740
   * - line_offset_pct
     - 0.1242
     - 0.1096
   * - line_slope
     - 0.9632
     - 0.9577

The four points lie on their line to within 0.00013 % at tt and 0.0005 % at slow, the 0.1 % point
included, so the oscillators do not pull each other down to d = 0.1 %. The offset of 0.11 to 0.12 %
is the fixed difference between the two oscillators with these loads.

The test mode takes its periods soon after the oscillators start, so we also compared the mean
period over the first 10 periods (fourth to 14th rising edge) with the mean over all 250. The table
gives the first over the second, minus 1.

.. list-table::
   :header-rows: 1

   * - d
     - OSC1 at tt
     - OSC2 at tt
     - OSC1 at slow
     - OSC2 at slow
   * - 0.1 %
     - -15.0 ppm
     - -7.5 ppm
     - -29.1 ppm
     - -17.6 ppm
   * - 0.25 %
     - -13.0 ppm
     - -10.2 ppm
     - -29.0 ppm
     - -26.4 ppm
   * - 0.5 %
     - -9.9 ppm
     - -9.4 ppm
     - -21.1 ppm
     - -21.4 ppm
   * - 1 %
     - -6.5 ppm
     - -9.2 ppm
     - -10.7 ppm
     - -23.7 ppm

Every early mean is shorter, so both periods still lengthen slightly after the fourth edge, by at
most 15 ppm at tt and 30 ppm at slow. That is under a hundredth of a count at M = 256 and far below
the 0.5 % mismatch row, so the oscillators have settled for the test mode's purpose.

Locking on the drawn core
   We ran the bench again on the final circuit, extracted (commit 4661704, the bench as it stands,
   ``HANOC_LOCK_CTRIM=15 HANOC_LOCK_PERIODS=250 HANOC_LOCK_JOBS=4 signoff sim benches/long.toml lock
   --corner tt`` and the same with ``--corner slow``, side by side, 30 minutes of eight cores).
   CTRIM 15 is the code that the convert bench chooses at tt; the extracted CREF alone reads
   8.010 pF at tt and 9.054 pF at slow.

   .. list-table::
      :header-rows: 1

      * - d
        - T1/T2 at tt
        - T1/T2 at slow
      * - 0.1 %
        - 0.9999968
        - 1.0000017
      * - 0.25 %
        - 1.0007382
        - 1.0016052
      * - 0.5 %
        - 1.0037006
        - 1.0041531
      * - 1 %
        - 1.0084968
        - 1.0089059

   At d = 0.1 % the two oscillators run at one frequency at both corners: they lock. The four
   points also carry a fixed difference between the two oscillators with these loads (CX is a
   plain capacitor at the core's pin, CREF is measured alone), so the detuning that the
   oscillators see is d plus an offset. The line through the 0.5 and 1 % points, the least pulled,
   has an offset of -0.110 % and a slope of 0.959 at tt, and -0.060 % and 0.951 at slow. On that
   line the 0.1 % point is a detuning of -0.014 % at tt and +0.035 % at slow, where the
   oscillators lock, and the 0.25 % point one of 0.130 % at tt and 0.178 % at slow, where the
   ratio moves by 0.57 and 0.90 of it. The schematic of dc67e63 had an offset of +0.124 %, so its
   smallest detuning was about 0.22 %, and it never came as close. A sensor within about 0.03 % of
   CREF's effective value (about 2.5 fF at 8 pF, well under a tenth of a count at M = 256) reads
   CREF, and one within about 0.15 % is pulled towards it. 250 periods are less than one beat at a
   detuning of 0.13 % (770 periods), so this run does not tell slow pulling from a start that has
   not settled there; a run of at least one beat would. The coupling path has not been traced.
   The case is on the pending list (hanoc_lock_near_cref).

Model and controller
--------------------

A circuit slip the model sees
   A planted circuit fault must lower a figure of the model, although the model takes its
   parameters from the faulty core too, so a slip that only moves the offset or the gain is
   absorbed. Three slips were tried on a copy of the tree, each drawn into the core by the layout
   script, with the linearity bench at tt (``signoff sim signoff/hanoc.toml linearity --corner
   tt`` in the copy, extracted). The first stage's tail XMt at an eighth of its width (W = 3)
   read 9.79 fF rms against 2.3 fF, and the cross-coupled loads XMx drawn at the diode's width
   (0.84), which makes the stage nearly integrate, read 6.09 fF: the comparator's delay is too
   small a share of the period at tt for either to bend T(C) far. Both threshold taps decoupled
   by 0.13 pF (an 8 um MIM) instead of 2 pF read 48.1 fF, because the charge that each edge throws
   onto a tap has not left it by the next crossing at small loads. With that slip the model bench
   read 7.36 bits at slow against 8.43 (``signoff sim signoff/hanoc.toml model --corner slow`` in
   the copy), so it is the planted fault (tests/faults/threshold_tap_capacitor.patch, row enob).

The first edge and the beat
   After RUN rises the oscillator charges its node from VSS to VH and OUT rises at the end of that
   first half, 0.60 of a period after RUN at tt, not at the end of a long first period. The model
   therefore carries first_extra = -0.40 (model bench at each corner). Above CREF both
   oscillators run at nearly the same frequency and their periods beat: OSC1's period at 24 pF
   timed over 4 periods read 0.13 % short against 10 periods, and over 6 periods the fit still
   misses by up to 11 ns at 24 pF at tt, 0.1 % of that period.

Swapped conversions and the residual gain
   Below CREF the count is swapped, n_s = M g CREF/Cx, and mapped as M²/n_s it reads Cx with the
   gain 1/g, against g above CREF. With the 2.79 % residual that the model carries at slow and
   fast, the reading steps by twice that at CREF and the model read 6.31 and 6.23 bits (model
   bench). Mapping it as nA nB/n_s, with a test-mode conversion taken in the field, cancels g,
   and the model read 8.43 and 9.18 bits. The field conversion runs at M = 1024 with 1 pF, where
   nA is near 160; at M = 256 nA would be near 40, which the tester procedure refuses.

Power with the controller
   The routed controller takes 6.0 uW at tt with CLK at 1 MHz while it converts 30 pF (flow bench,
   report_power with the tt Liberty on one conversion of the routed netlist in Icarus), 3.3 uW in
   its flip-flops and 2.6 uW in its clock tree. With the analog part's 47.0 uW (power bench, run E)
   the converter takes 53.0 uW, above the specification's 50 uW. The analog part is the larger
   lever: its comparator tail and OB's pull-ups were made stronger to hold the zero-load period at
   slow on the drawn core. In the controller, the result registers and the phase timer are clocked
   at every CLK edge though they change only once a conversion. No change has been tried yet, and
   the case is on the pending list (hanoc_power_with_controller).

The model in CI
   With the model and agree benches at every corner and the planted tap fault in
   signoff/hanoc.toml, CI on a fresh clone (commit c67a021, 8 cores) took 101 minutes and 637
   minutes of processor time, against 30 and 167 before, and failed: the power run at tt and the
   start-up run at fast had not finished after 30 minutes each. Each model bench ran three ngspice
   runs at once beside the other benches' own workers, so up to 19 runs shared the 8 cores and
   every run went at about half speed. The open-sensor run at fast alone took 20 minutes of
   processor time. Both benches and the fault now run from benches/long.toml (``make model``,
   ``make agree``), and their rows stand on the pending list until their parameter runs are cut
   down to fit CI.
