* HANOC relaxation oscillator

.subckt hanoc_osc VDD VSS VBP VBN RUN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NODE OUT

* charging source, steered
* The source carries twice the sink current and never switches off. QB steers it to NODE while
* charging and Q dumps it to VSS while the always-on sink discharges NODE, so the bias lines see
* no current step at the edges.
XMc PC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=67.2 l=6 ad=19.488 as=19.488 pd=135.02 ps=135.02 $ 5.6 bias units; with bit 4 as much as 5.8 units, three 20 pF periods at the slow corner under 50 us
XMcc PD VSS PC VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, long enough to hold PC while PD swings
XMsc PD QB NODE VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ passes 3 uA at VH with 1.4 V on the gate
XMsd PD Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, PD may sit at VSS

* trim gate
XMtd VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same W as bit 3, sets VBT for about 8 LSB
XMtn VBT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=11.6 l=16 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ about 125 nA: steps of 0.3 to 0.6 % of g, and the bank trims g from -5.65 to +8.2 %; long for matching

* trim bits
* Each bit is one device of its own, sized from simulation because narrow PMOS here carry far more
* current than W/L suggests. A bit that is off floats its drain to VDD and carries nothing.
XMb0 TD0 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 LSB
XMb1 TD1 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 LSB
XMb2 TD2 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 LSB
XMb3 TD3 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 LSB
XMb4 TD4 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 LSB; at L 4 the step from code 15 to 16 was 2.4 LSB
XMs0 TD0 TRIM0 PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMs1 TD1 TRIM1 PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMs2 TD2 TRIM2 PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMs3 TD3 TRIM3 PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMs4 TD4 TRIM4 PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* reset sink, always on
* At half the source current the sink's own mismatch cancels to first order in the period.
* The sink takes its gate from a local copy of VBN: its drain is NODE, whose ramp and reversals
* would otherwise couple through its gate-drain capacitance into the shared VBN and pull the
* other oscillator. VBNL has no capacitor. With 0.5 pF on it, the step that each reversal couples
* in took a good part of a 1 pF period to settle, which bent T(C) by 3 fF rms.
XMvp VBNL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ bias unit
XMvd VBNL VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a third of the sink, same length
XMk NODE VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ half the source current; long, because at L 0.5 its mismatch added 1.5 % rms to g

* hold switch
XMh NODE RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamps 30 pF through 200 ohm well within 1 us
XMrp RUNB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMrn RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* thresholds
* Both taps are a bias current times a res_high_po, so they follow n VT ln 4 times a resistor
* ratio, and neither the supply nor the resistor corner moves them. Each oscillator has its own
* ladder: the charge that a threshold switch draws at every edge would otherwise pull the other
* oscillator through a shared tap. The two ladders' mismatch is a gain error that TRIM removes.
* Every edge also throws charge onto the taps (REF's wiring, the select switches, and OUT's track
* beside VH in the drawn core). On 0.5 pF a tap took it back with a time constant near 0.7 us, so
* at small loads the next crossing met a threshold still displaced by several mV, which bent T(C).
XMl VH VBP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one bias unit of current on eleven times its area, because this current sets the swing
XRh1 VH RH1 VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ twelve segments of 60 um make 0.34 V
XRh2 RH1 RH2 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRh3 RH2 RH3 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRh4 RH3 RH4 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRh5 RH4 RH5 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRh6 RH5 RH6 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRh7 RH6 RH7 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRh8 RH7 RH8 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRh9 RH8 RH9 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRh10 RH9 RH10 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRh11 RH10 RH11 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRh12 RH11 VL VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRl1 VL RL1 VSS sky130_fd_pr__res_high_po w=0.35 l=60 $ four segments make 0.12 V
XRl2 RL1 RL2 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRl3 RL2 RL3 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRl4 RL3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=60
XCh VH VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, a quarter of the step that each edge throws on at 0.5 pF
XCl VL VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, as XCh

* comparator bias
* The comparator's tails and output load swing their drains at every edge. They take their gate
* from a local copy of VBP, made from VBN, so that those edges stay off the shared VBP that sets
* both oscillators' charging currents.
XMcn VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ half a VBN unit, long so that VBPC holds as VDD moves
XMcp VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ half a bias unit as a diode
XCcp VBPC VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF against the comparator edges

* threshold comparator, first stage
* One pair compares NODE with VH while charging and with VL while discharging, so its offset
* moves both thresholds together and the swing is VH - VL. The loads are diodes with
* cross-coupled devices at 0.8 of their width, which gives a gain near 5 while the output pole
* stays far above the ramp rate at 1 pF: a stage that integrates would delay the trip by a time
* growing as the square root of C. At 0.92 the pair latched in some dies under mismatch, and the
* hysteresis that this added to the swing moved g by up to 5 %.
XMt T VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ twice the earlier width, to shorten the trip delay that the zero-load period carries with 2 pF taps; short for headroom at 1.4 V
XMin_1 A NODE T VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short for low VSG, its offset is common to both thresholds
XMin_2 A NODE T VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrf_1 B REF T VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XMin, small for little charge into the taps
XMrf_2 B REF T VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa1 A A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the node pole, L 1 for matching
XMa2 B B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the node pole, L 1 for matching
XMx1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.67 l=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 0.8 of the diode
XMx2 B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.67 l=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 $ 0.8 of the diode

* threshold select
XMsh REF QB VH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little charge into VH
XMsl REF Q VL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little charge into VL

* second stage
XMt2 T2 VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=2.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 1.5 uA, the faster stage
XMq1 A2 A T2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short for headroom above the first-stage loads
XMq2 B2 B T2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ short for headroom above the first-stage loads
XMe1 A2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cross-coupled at half, a faster stage for the zero-load period at slow
XMe2 B2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XMe1
XMy1 A2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of the diode
XMy2 B2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half of the diode

* output stage, OB low while NODE is above the selected threshold
XMo OB A2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3.6 times the A2 diode, so that under mismatch it still overcomes both pull-ups
XMol OB VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 1.5 uA, so OB's rise adds little to the zero-load period at slow

* OB's second pull-up, on while OB is high
* With XMol's current alone OB rose slowly, and at 30 pF and slow Q flipped three times within
* 3 ns of the VL crossing, an extra period for the counter. Once OB passes OBN's threshold, this
* branch adds a third to the pull-up, so OB runs on. Its current is a copy of XMol's at a third,
* so XMo's margin at the next crossing follows the corner.
XMol2 OK VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a third of XMol, so that XMo still wins clearly under mismatch when OB must fall
XMok OB OBN OK VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch

* OB and its complement
XMgp OBN OB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, OB's only load
XMgn OBN OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMdp OBD OBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMdn OBD OBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* switch phases, break before make
* QN and QBN come from cross-coupled NAND gates, so neither falls before the other has risen. Q
* and QB, their inverses, each fall before the other rises, and the two switch pairs are never on
* together. The gap between them is one NAND delay plus the difference between the drivers' edges,
* about 0.5 ns at slow. With QB taken from Q through an inverter, they were both low or both high
* for one delay of QB into its wiring, 3.7 ns at slow on the drawn core.
XMup1 QN OBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMup2 QN QBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMun1 QN OBN QNS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ four times minimum, so that the stack falls fast and the gap stays short
XMun2 QNS QBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMun1
XMwp1 QBN OBD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMwp2 QBN QN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMwn1 QBN OBD QBNS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMun1
XMwn2 QBNS QN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as XMun1

* switch drivers
* Q and QB each carry 80 to 90 fF of shielded wiring to the NODE switches. The PMOS is 2.5 times
* the NMOS, so that the rising edge is a little slower than the falling one and the gap stays open
* at the fast corner.
XMqp Q QN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 times XMqn
XMqn Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives Q's wiring
XMbp QB QBN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as XMqp
XMbn QB QBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XMqn

* output driver
XMop OUT QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives 20 fF and one input in about 1 ns
XMon OUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 20 fF and one input in about 1 ns

.ends hanoc_osc
