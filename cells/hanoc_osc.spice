* HANOC relaxation oscillator

.subckt hanoc_osc VDD VSS VBP VBN RUN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 NODE OUT

* charging source, steered
* The source carries twice the sink current and never switches off. QB steers it to NODE while
* charging and Q dumps it to VSS while the always-on sink discharges NODE, so the bias lines see
* no current step at the edges.
XMc PC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=69.6 l=6 ad=20.184 as=20.184 pd=139.78 ps=139.78 $ 5.8 bias units, sets three 20 pF periods at the slow corner under 50 us
XMcc PD VSS PC VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode, long enough to hold PC while PD swings
XMsc PD QB NODE VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ passes 3 uA at VH with 1.4 V on the gate
XMsd PD Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, PD may sit at VSS

* trim gate
XMtd VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same W as bit 3, sets VBT for about 8 LSB
XMtn VBT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.4 l=16 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ about 60 nA, scaled with the source, long so that its mismatch stays near 1 %

* trim bits
* Each bit is one device of its own, sized from simulation because narrow PMOS here carry far more
* current than W/L suggests. A bit that is off floats its drain to VDD and carries nothing.
XMb0 TD0 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 LSB
XMb1 TD1 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 LSB
XMb2 TD2 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=5.4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 LSB
XMb3 TD3 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 LSB
XMb4 TD4 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 LSB
XMs0 TD0 TRIM0 PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMs1 TD1 TRIM1 PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMs2 TD2 TRIM2 PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMs3 TD3 TRIM3 PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
XMs4 TD4 TRIM4 PD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* reset sink, always on
* At half the source current the sink's own mismatch cancels to first order in the period.
XMk NODE VBN VSS VSS sky130_fd_pr__nfet_01v8 w=31.25 l=2 ad=9.0625 as=9.0625 pd=63.08 ps=63.08 $ 3.1 VBN units, weak inversion, saturated at VL

* hold switch
XMh NODE RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamps 30 pF through 200 ohm well within 1 us
XMrp RUNB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic
XMrn RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* VL reference
XMir VGL VBP IRM VDD sky130_fd_pr__pfet_01v8 w=4.8 l=12 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ with the next, 0.1 bias unit, large for matching
XMir2 IRM VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=12 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ series half of the reference source
XMr VGL VGL VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=16 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ narrow and long, strong inversion sets VL
XCgl VGL VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ holds VGL against the detector edges

* upper threshold detector
XMdh XHC NODE VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ weak inversion at VH, short for current per gate area
XMch XH VGL XHC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, keeps the XH swing off NODE
XMlh XH VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3.6 l=2.25 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ shorter than XMll for more trip current on XH, still large for matching

* lower threshold detector, common gate
* XMcl isolates XL from the wide XMdl drain. Its gate is tied to VDD, which holds XLC near 1 V, just
* below the XL trip level. Note that the XMll current flows into NODE near VL, so it must stay well
* under the sink current or NODE stalls above the trip.
XMdl XLC VGL NODE VSS sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ turns on as NODE falls below VGL less its own VGS
XMcl XL VDD XLC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode, minimum width for little drain on XL
XMll XL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=3 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ sets the VL trip current, large for matching

* detector edges
* Each detector drives the latch through a current-starved inverter, so the latch input is a ramp
* of about 100 mV/ns whose crossing the simulator can place. The limiters are kept tiny because
* their gates sit on the shared bias lines.
XMhp1 HP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.6 uA while SH rises
XMhp2 SH XH HP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little load on XH
XMhn2 SH XH HN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little load on XH
XMhn1 HN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, lifts the XH threshold
XMlp1 LP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.6 uA while SL rises
XMlp2 SL XL LP VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little load on XL
XMln2 SL XL LN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, little load on XL
XMln1 LN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, lifts the XL threshold

* set-reset latch, Q high while discharging
* RUN does not enter the latch: while the hold switch clamps NODE, the lower detector holds SL
* high, which keeps the latch charging and OUT low.
XMq1p QP SL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high PMOS stack
XMq2p Q QB QP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high PMOS stack
XMq1n Q SL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMq2n Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMb1p BP SH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high PMOS stack
XMb2p QB Q BP VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high PMOS stack
XMb1n QB SH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic
XMb2n QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic

* offset compensation
* Each edge of QB moves NODE towards the next threshold by CK VDD over the node's capacitance,
* which cancels about half of the detector delays and node capacitance in the zero-load period.
* The kick follows VDD while VH - VL shrinks at the fast corner, so the fast corner sets XCk.
XCk NODE QB sky130_fd_pr__cap_mim_m3_1 w=6.95 l=6.95 $ about 97 fF, keeps the zero-load period above 0.5 % at the fast corner

* output driver
XMop OUT QB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives 20 fF and one input in about 1 ns
XMon OUT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 20 fF and one input in about 1 ns

* estimated wire loads
Cwire_NODE NODE VSS 10f $ estimated wire load
Cwire_RUN RUN VSS 2f $ estimated wire load
Cwire_RUNB RUNB VSS 1.5f $ estimated wire load
Cwire_PC PC VSS 2f $ estimated wire load
Cwire_PD PD VSS 3f $ estimated wire load
Cwire_VBT VBT VSS 2f $ estimated wire load
Cwire_TD0 TD0 VSS 0.5f $ estimated wire load
Cwire_TD1 TD1 VSS 0.5f $ estimated wire load
Cwire_TD2 TD2 VSS 0.5f $ estimated wire load
Cwire_TD3 TD3 VSS 0.5f $ estimated wire load
Cwire_TD4 TD4 VSS 0.5f $ estimated wire load
Cwire_TRIM0 TRIM0 VSS 1f $ estimated wire load
Cwire_TRIM1 TRIM1 VSS 1f $ estimated wire load
Cwire_TRIM2 TRIM2 VSS 1f $ estimated wire load
Cwire_TRIM3 TRIM3 VSS 1f $ estimated wire load
Cwire_TRIM4 TRIM4 VSS 1f $ estimated wire load
Cwire_VGL VGL VSS 1f $ estimated wire load
Cwire_IRM IRM VSS 0.5f $ estimated wire load
Cwire_XHC XHC VSS 0.5f $ estimated wire load
Cwire_XH XH VSS 1f $ estimated wire load
Cwire_XL XL VSS 1f $ estimated wire load
Cwire_XLC XLC VSS 0.5f $ estimated wire load
Cwire_HP HP VSS 0.3f $ estimated wire load
Cwire_HN HN VSS 0.3f $ estimated wire load
Cwire_LP LP VSS 0.3f $ estimated wire load
Cwire_LN LN VSS 0.3f $ estimated wire load
Cwire_SH SH VSS 1f $ estimated wire load
Cwire_SL SL VSS 1f $ estimated wire load
Cwire_Q Q VSS 1.5f $ estimated wire load
Cwire_QB QB VSS 1.5f $ estimated wire load
Cwire_QP QP VSS 0.2f $ estimated wire load
Cwire_BP BP VSS 0.2f $ estimated wire load
Cwire_OUT OUT VSS 2f $ estimated wire load

.ends hanoc_osc
