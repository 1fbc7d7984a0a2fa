* HANOC bias: beta multiplier with start-up and enable

.subckt hanoc_bias VDD VSS EN VBP VBN

* enable inverter
XMenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, static input
XMenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, static input

* PMOS mirror
* Every PMOS here is one unit of the oscillators' charging source, so VBP sets the charge current at
* the same density and length and the mirror holds across corners.
XMp1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ source unit, low density leaves 0.27 V at 1.4 V
XMp2 NG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ source unit

* NMOS pair, K = 4, in weak inversion
XMn1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion keeps I R near n VT ln 4
XMn2a VBP NG NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units of the K = 4 side
XMn2b VBP NG NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units
XMn2c VBP NG NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units
XMn2d VBP NG NR VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one of four units
XRb NR VSS VSS sky130_fd_pr__res_high_po w=0.69 l=200 $ sets 0.5 uA a branch at tt

* VBN leg
XMp3 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ source unit
XMn3 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sink unit, weak inversion keeps the sinks saturated near VL

* start-up, SU high only while the bias carries no current
* The pull-up is a long stack because narrow PMOS here carry far more than their W/L suggests. Most
* of the stack is gated by VBN, so it weakens further once the bias runs. The sense device watches
* VBN, not NG, because NG drifts up to 0.3 V on a slow supply ramp with no current in the loop.
XMsu0 SU0 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, off while EN is low
XMsu1 SU1 VBN SU0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMsu2 SU2 VBN SU1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMsu3 SU3 VBN SU2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMsu4 SU4 VBN SU3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMsu5 SU VBN SU4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMsd SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outruns the pull-up once VBN is up
XMsi VDD SU NG VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector, off once SU falls below NG

* disable switches
XMdp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls VBP to VDD while EN is low
XMdn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls VBN to VSS while EN is low
XMdg NG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stops the core while EN is low
XMds SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the injector off while EN is low

* bias line decoupling
* The lines are shared by both oscillators. The capacitors damp the edges each oscillator couples
* into them, which would otherwise pull the other oscillator.
XCbp VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF on VBP
XCbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF on VBN

.ends hanoc_bias
