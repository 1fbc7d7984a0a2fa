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
   fF capacitances, which the charge-based truncation-error control does not see.
