* HANOC logic buffer between the controller and the analog core
.subckt hanoc_buf VDD VSS A Y
* first stage kept small to load the source lightly
XN1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 B A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage drives the block's gate and wire load in a few ns at 1.4 V
XN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire loads
Cwire_b B VSS 2f
.ends hanoc_buf
