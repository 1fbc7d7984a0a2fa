* HANOC top: bias, core, controller and the logic buffers between them
.include hanoc_buf.spice
.include hanoc_ctrl_cosim.inc

.subckt hanoc VDD VSS CX EN CLK RST_N START TEST M_SEL2 M_SEL1 M_SEL0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CTRIM4 CTRIM3 CTRIM2 CTRIM1 CTRIM0
+ BUSY DONE SWAPPED OVF OPEN TIMEOUT
+ COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ COUNT_B13 COUNT_B12 COUNT_B11 COUNT_B10 COUNT_B9 COUNT_B8 COUNT_B7 COUNT_B6 COUNT_B5 COUNT_B4 COUNT_B3
+ COUNT_B2 COUNT_B1 COUNT_B0

XBIAS VDD VSS EN VBP VBN hanoc_bias
XCORE VDD VSS VBP VBN CX RUN SWAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CTRIM4 CTRIM3 CTRIM2 CTRIM1 CTRIM0 OSC1 OSC2 hanoc_core

* controller outputs to the core
XBUF_RUN VDD VSS RUN_LOGIC RUN hanoc_buf
XBUF_SWAP VDD VSS SWAP_LOGIC SWAP hanoc_buf

* The oscillator outputs and the controller's pins reach its own input cells directly. Those cells belong to the synthesised
* logic, so only their pin and wiring load is modelled here.
XCTRL CLK RST_N START TEST M_SEL2 M_SEL1 M_SEL0 OSC1 OSC2
+ RUN_LOGIC SWAP_LOGIC BUSY DONE SWAPPED OVF OPEN TIMEOUT
+ COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ COUNT_B13 COUNT_B12 COUNT_B11 COUNT_B10 COUNT_B9 COUNT_B8 COUNT_B7 COUNT_B6 COUNT_B5 COUNT_B4 COUNT_B3
+ COUNT_B2 COUNT_B1 COUNT_B0 VDD VSS hanoc_ctrl vdd={vdd}

* estimated wire loads
Cwire_osc1 OSC1 VSS 20f
Cwire_osc2 OSC2 VSS 20f
Cwire_run RUN VSS 30f
Cwire_swap SWAP VSS 20f
Cwire_clk CLK VSS 5f
Cwire_rst RST_N VSS 5f
Cwire_start START VSS 5f
Cwire_test TEST VSS 5f
Cwire_msel2 M_SEL2 VSS 5f
Cwire_msel1 M_SEL1 VSS 5f
Cwire_msel0 M_SEL0 VSS 5f
.ends hanoc
