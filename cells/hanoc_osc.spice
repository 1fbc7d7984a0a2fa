* HANOC relaxation oscillator

.subckt hanoc_osc VDD VSS VBP VBN RUN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NODE OUT

* charging source
* The source carries twice the sink current and runs all the time. It is steered to NODE while
* charging and to VSS while the always-on sink discharges NODE, so no current source is ever
* switched and the bias lines see almost no charge from the edges.
XMc PC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=55.7 l=6 ad=16.153 as=16.153 pd=111.98 ps=111.98 $ 4.6 bias units at the bias density, large for matching
XMcc PD VSS PC VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, short for a low drop, holds PC while PD swings
XMsc PD CHG NODE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide enough to pass 2.5 uA at VH with 1.4 V on the gate
XMsd PD CHGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, PD may sit at VSS

* trim source and binary splitter
* The trim current is split by identical units rather than scaled devices, because narrow PMOS here
* carry far more current than their width suggests. Each bit goes to PD or to VSS, so the split
* never changes with the code. The units have their own well at TS.
XMt TS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=6 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ 0.35 bias unit, 31 LSB
XMu0_0 TD0 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 0 unit, area for 5 % unit matching
XMu1_0 TD1 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 1 unit, area for 5 % unit matching
XMu1_1 TD1 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 1 unit, area for 5 % unit matching
XMu2_0 TD2 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 2 unit, area for 5 % unit matching
XMu2_1 TD2 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 2 unit, area for 5 % unit matching
XMu2_2 TD2 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 2 unit, area for 5 % unit matching
XMu2_3 TD2 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 2 unit, area for 5 % unit matching
XMu3_0 TD3 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3 unit, area for 5 % unit matching
XMu3_1 TD3 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3 unit, area for 5 % unit matching
XMu3_2 TD3 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3 unit, area for 5 % unit matching
XMu3_3 TD3 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3 unit, area for 5 % unit matching
XMu3_4 TD3 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3 unit, area for 5 % unit matching
XMu3_5 TD3 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3 unit, area for 5 % unit matching
XMu3_6 TD3 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3 unit, area for 5 % unit matching
XMu3_7 TD3 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 3 unit, area for 5 % unit matching
XMu4_0 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMu4_1 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMu4_2 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMu4_3 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMu4_4 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMu4_5 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMu4_6 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMu4_7 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMu4_8 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMu4_9 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMu4_10 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMu4_11 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMu4_12 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMu4_13 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMu4_14 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMu4_15 TD4 VSS TS TS sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bit 4 unit, area for 5 % unit matching
XMs0 TD0 TRIM0 PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries at most 0.13 uA
XMd0 TD0 TRIMB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum dump switch
XMs1 TD1 TRIM1 PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries at most 0.13 uA
XMd1 TD1 TRIMB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum dump switch
XMs2 TD2 TRIM2 PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries at most 0.13 uA
XMd2 TD2 TRIMB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum dump switch
XMs3 TD3 TRIM3 PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries at most 0.13 uA
XMd3 TD3 TRIMB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum dump switch
XMs4 TD4 TRIM4 PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries at most 0.13 uA
XMd4 TD4 TRIMB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum dump switch
XMip0 TRIMB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, static input
XMin0 TRIMB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, static input
XMip1 TRIMB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, static input
XMin1 TRIMB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, static input
XMip2 TRIMB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, static input
XMin2 TRIMB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, static input
XMip3 TRIMB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, static input
XMin3 TRIMB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, static input
XMip4 TRIMB4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, static input
XMin4 TRIMB4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic, static input

* reset sink, always on
* At half the source current the sink's own mismatch cancels to first order in the period.
XMk0 NODE VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 1.25 bias VBN units, weak inversion, saturated at VL
XMk1 NODE VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12.5 l=2 ad=3.625 as=3.625 pd=25.58 ps=25.58 $ 1.25 bias VBN units, separate for matching

* hold switch
XMh NODE RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamps 30 pF through 200 ohm well within 1 us

* offset compensation
* CP is emptied while NODE charges and shares NODE's charge from the top of each discharge. The
* discharge then ends CP VL / I early, which cancels part of the comparator delays and of the node
* capacitance. CP must stay well below Cx (VH - VL) / VL at the smallest load (1 pF).
XCp CP VSS sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 $ 1.5 pF, sized against the offset at the fast corner
XMpn CP CHGB NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small kick into NODE
XMpd CP CHG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, empties CP within a few ns

* upper threshold detector
XMdh XHC NODE VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ weak inversion at VH, short for current per gate area
XMch XH VGL XHC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, keeps the XH swing off NODE
XMlh XH VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=6 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 0.4 bias unit, sets the VH trip current

* lower threshold detector, common gate from a local reference
XMir VGL VBP IRM VDD sky130_fd_pr__pfet_01v8 w=4.8 l=12 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ with the next, 0.1 bias unit, large for matching
XMir2 IRM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=12 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ series half of the reference source
XMr VGL VGL VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=16 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ narrow and long, strong inversion sets VL
XCgl VGL VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ holds VGL against the detector edges
XMdl XL VGL NODE VSS sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ turns on as NODE falls below VGL less its own VGS
XMll XL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=6 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.2 bias unit, sets the VL trip current

* set-reset latch, Q high while discharging
XMq1p Q XH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little load on XH
XMq2p Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMq1n Q XH QN1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, stacked
XMq2n QN1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, stacked
XMb1p QB XL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little load on XL
XMb2p QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMb3p QB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMb1n QB XL QN2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, stacked
XMb2n QN2 Q QN3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack
XMb3n QN3 RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack

* steering drive, CHG high while charging and running
XMg1p CN1 Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two-high PMOS stack
XMg2p CHG RUNB CN1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two-high PMOS stack
XMg1n CHG Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMg2n CHG RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMgbp CHGB CHG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMgbn CHGB CHG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* RUN inverter
XMrp RUNB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMrn RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* output gate and driver
XMo1p OUTB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMo2p OUTB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMo1n OUTB Q ON1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, stacked
XMo2n ON1 RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic, stacked
XMop OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives 20 fF and one input in about 1 ns
XMon OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 20 fF and one input in about 1 ns

* estimated wire loads
Cwire_NODE NODE VSS 10f $ estimated wire load
Cwire_RUN RUN VSS 2f $ estimated wire load
Cwire_PC PC VSS 2f $ estimated wire load
Cwire_PD PD VSS 3f $ estimated wire load
Cwire_TS TS VSS 3f $ estimated wire load
Cwire_TD0 TD0 VSS 0.5f $ estimated wire load
Cwire_TD1 TD1 VSS 0.8f $ estimated wire load
Cwire_TD2 TD2 VSS 1.1f $ estimated wire load
Cwire_TD3 TD3 VSS 1.4f $ estimated wire load
Cwire_TD4 TD4 VSS 1.7f $ estimated wire load
Cwire_TRIM0 TRIM0 VSS 1f $ estimated wire load
Cwire_TRIM1 TRIM1 VSS 1f $ estimated wire load
Cwire_TRIM2 TRIM2 VSS 1f $ estimated wire load
Cwire_TRIM3 TRIM3 VSS 1f $ estimated wire load
Cwire_TRIM4 TRIM4 VSS 1f $ estimated wire load
Cwire_TRIMB0 TRIMB0 VSS 0.5f $ estimated wire load
Cwire_TRIMB1 TRIMB1 VSS 0.5f $ estimated wire load
Cwire_TRIMB2 TRIMB2 VSS 0.5f $ estimated wire load
Cwire_TRIMB3 TRIMB3 VSS 0.5f $ estimated wire load
Cwire_TRIMB4 TRIMB4 VSS 0.5f $ estimated wire load
Cwire_CP CP VSS 3f $ estimated wire load
Cwire_XHC XHC VSS 0.5f $ estimated wire load
Cwire_XH XH VSS 1f $ estimated wire load
Cwire_IRM IRM VSS 0.5f $ estimated wire load
Cwire_VGL VGL VSS 1f $ estimated wire load
Cwire_XL XL VSS 1f $ estimated wire load
Cwire_Q Q VSS 1.5f $ estimated wire load
Cwire_QB QB VSS 1f $ estimated wire load
Cwire_QN1 QN1 VSS 0.2f $ estimated wire load
Cwire_QN2 QN2 VSS 0.2f $ estimated wire load
Cwire_QN3 QN3 VSS 0.2f $ estimated wire load
Cwire_CN1 CN1 VSS 0.2f $ estimated wire load
Cwire_CHG CHG VSS 1f $ estimated wire load
Cwire_CHGB CHGB VSS 1f $ estimated wire load
Cwire_RUNB RUNB VSS 1.5f $ estimated wire load
Cwire_OUTB OUTB VSS 1f $ estimated wire load
Cwire_ON1 ON1 VSS 0.2f $ estimated wire load
Cwire_OUT OUT VSS 2f $ estimated wire load

.ends hanoc_osc
