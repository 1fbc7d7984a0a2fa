* flat core, the inner names of OSC1 and OSC2 as an extraction writes them
.subckt hanoc_core VDD VSS VBP VBN CX RUN SWAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CTRIM4 CTRIM3 CTRIM2 CTRIM1 CTRIM0 OUT1 OUT2
X1 xosc1_a n1 xosc1_t VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 xosc1_b xosc1_ref xosc1_t VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 xosc1_ref xosc1_q xosc1_vl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 xosc1_vh xosc1_qb xosc1_ref VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 xosc2_a n2 xosc2_t VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X6 xosc2_b xosc2_ref xosc2_t VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X7 xosc2_ref xosc2_q xosc2_vl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends hanoc_core
