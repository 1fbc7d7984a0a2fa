* hanoc_switchbox: direct or swapped connection of CX and CREF to the oscillator nodes

.subckt hanoc_switchbox VDD VSS CX CREF N1 N2 SWAP

* SWAP complement
* Logic is minimum NMOS and 1 um PMOS, because it only drives gate lines of about 40 fF.
* Its PMOS are L=0.25 or longer, because an L=0.15 PMOS leaks 28 nA when off at the fast corner.
XMSWAPN_N SWAP_N SWAP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWAPN_P SWAP_N SWAP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Break-before-make
* Each NOR takes the NMOS gate of the other side, which is the last of that side to turn off.
* Its pull-up is weak (L=1) so that it only switches once that gate is well below VDD/2,
* and two L=1 inverters stretch the dead time to about 2 ns at the fast corner.
XMDIRPRE_PA DIRECT_STACK SWAP VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIRPRE_PB DIRECT_PRE SWAPPED DIRECT_STACK VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIRPRE_NA DIRECT_PRE SWAP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDIRPRE_NB DIRECT_PRE SWAPPED VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMSWPPRE_PA SWAPPED_STACK SWAP_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWPPRE_PB SWAPPED_PRE DIRECT SWAPPED_STACK VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWPPRE_NA SWAPPED_PRE SWAP_N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWPPRE_NB SWAPPED_PRE DIRECT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Delay
XMDIRD1_N DIRECT_D1 DIRECT_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIRD1_P DIRECT_D1 DIRECT_PRE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIRD2_N DIRECT_D2 DIRECT_D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIRD2_P DIRECT_D2 DIRECT_D1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

XMSWPD1_N SWAPPED_D1 SWAPPED_PRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWPD1_P SWAPPED_D1 SWAPPED_PRE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWPD2_N SWAPPED_D2 SWAPPED_D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWPD2_P SWAPPED_D2 SWAPPED_D1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate drivers
XMDIRN_N DIRECT_N DIRECT_D2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIRN_P DIRECT_N DIRECT_D2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDIR_N DIRECT DIRECT_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDIR_P DIRECT DIRECT_N VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMSWPN_N SWAPPED_N SWAPPED_D2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWPN_P SWAPPED_N SWAPPED_D2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSWP_N SWAPPED SWAPPED_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSWP_P SWAPPED SWAPPED_N VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Transmission gates
* NMOS W=10 L=0.15 gives 1.5 kohm at 0.55 V at the slow corner, where the PMOS is still off.
* The PMOS is near minimum because it only conducts above the swing at the fast corner.
XMCXN1_N CX DIRECT N1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCXN1_P CX DIRECT_N N1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCREFN2_N CREF DIRECT N2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCREFN2_P CREF DIRECT_N N2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCXN2_N CX SWAPPED N2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCXN2_P CX SWAPPED_N N2 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCREFN1_N CREF SWAPPED N1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCREFN1_P CREF SWAPPED_N N1 VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends hanoc_switchbox
