* HANOC core: both oscillators, the switch box and CREF
.include hanoc_osc.spice
.include hanoc_switchbox.spice
.include hanoc_cref.spice

.subckt hanoc_core VDD VSS VBP VBN CX RUN SWAP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CTRIM4 CTRIM3 CTRIM2 CTRIM1 CTRIM0 OUT1 OUT2

* OSC1's bank is tied to code 16, so both oscillators carry the same devices
XOSC1 VDD VSS VBP VBN RUN VDD VSS VSS VSS VSS N1 OUT1 hanoc_osc
XOSC2 VDD VSS VBP VBN RUN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 N2 OUT2 hanoc_osc

XSWITCH VDD VSS CX CREF N1 N2 SWAP hanoc_switchbox
XCREF VSS CREF CTRIM4 CTRIM3 CTRIM2 CTRIM1 CTRIM0 hanoc_cref
.ends hanoc_core
