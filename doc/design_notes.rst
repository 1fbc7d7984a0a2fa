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

Bias current read at the supply pin
   The top-level start-up bench first read the bias from its supply pin and gave 469 us at tt,
   because the pin also carries the oscillator edges through the bias-line decoupling. It now reads
   a probe unit of the charging source on VBP, as the block bench does, and gives 0 us.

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
