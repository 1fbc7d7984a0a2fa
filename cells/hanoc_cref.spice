* hanoc_cref: 8 pF MIM reference with a 5-bit binary trim

.subckt hanoc_cref VSS TOP CTRIM4 CTRIM3 CTRIM2 CTRIM1 CTRIM0

* Fixed part
* Sixteen 13.94 um squares of 397 fF. Code 16 reads 7.95 pF at tt on this netlist and 8.11 pF
* extracted from the drawn block, whose wiring adds about 0.15 pF.
XCF00 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94
XCF01 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94
XCF02 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94
XCF03 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94
XCF04 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94
XCF05 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94
XCF06 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94
XCF07 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94
XCF08 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94
XCF09 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94
XCF10 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94
XCF11 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94
XCF12 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94
XCF13 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94
XCF14 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94
XCF15 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=13.94 L=13.94

* Trim units
* Every unit is a 6.91 um square of 100 fF and a separate instance, so each draws its own mismatch.
* The units of one bit share a bottom-plate net and one switch scaled with the bit, so the
* off-state parasitic still scales with the bit weight. A 0.42 um NMOS per unit is 3.7 kohm at the
* slow corner, which is 0.4 ns with its unit.
* CTRIM4
XCU4_00 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU4_01 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU4_02 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU4_03 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU4_04 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU4_05 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU4_06 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU4_07 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU4_08 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU4_09 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU4_10 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU4_11 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU4_12 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU4_13 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU4_14 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU4_15 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XMS4 BOT4 CTRIM4 VSS VSS sky130_fd_pr__nfet_01v8 W=6.72 L=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 $ 16 x 0.42 um, one per unit

* CTRIM3
XCU3_00 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU3_01 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU3_02 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU3_03 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU3_04 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU3_05 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU3_06 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU3_07 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XMS3 BOT3 CTRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=3.36 L=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ 8 x 0.42 um, one per unit

* CTRIM2
XCU2_00 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU2_01 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU2_02 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU2_03 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XMS2 BOT2 CTRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4 x 0.42 um, one per unit

* CTRIM1
XCU1_00 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XCU1_01 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XMS1 BOT1 CTRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x 0.42 um, one per unit

* CTRIM0
XCU0_00 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 W=6.91 L=6.91
XMS0 BOT0 CTRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 x 0.42 um, one per unit

.ends hanoc_cref
