* hanoc_ctrl under d_cosim (Icarus); the deck defines .model hanoc_ctrl_model

.subckt hanoc_ctrl CLK RST_N START TEST M_SEL2 M_SEL1 M_SEL0 OSC1 OSC2
+ RUN SWAP BUSY DONE SWAPPED OVF OPEN TIMEOUT
+ COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ COUNT_B13 COUNT_B12 COUNT_B11 COUNT_B10 COUNT_B9 COUNT_B8 COUNT_B7 COUNT_B6 COUNT_B5 COUNT_B4
+ COUNT_B3 COUNT_B2 COUNT_B1 COUNT_B0
+ VDD VSS params: vdd=1.8

* inputs, threshold at half supply
* in_low equals in_high, so there is no band in which the bridge sends an unknown, which the RTL
* would take as an extra clock edge.
ainputs [%vd(CLK VSS) %vd(RST_N VSS) %vd(START VSS) %vd(TEST VSS)
+ %vd(M_SEL2 VSS) %vd(M_SEL1 VSS) %vd(M_SEL0 VSS) %vd(OSC1 VSS) %vd(OSC2 VSS)]
+ [clk_d rst_n_d start_d test_d m_sel2_d m_sel1_d m_sel0_d osc1_d osc2_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* controller
* Port order follows the module: inputs, then outputs, each vector most significant bit first.
* The deck's model line should set delay=1n, the clock-to-output time of the synthesised flops.
* Every flop starts unknown, so a deck must hold RST_N low across at least one CLK rising edge.
actrl [clk_d rst_n_d start_d test_d m_sel2_d m_sel1_d m_sel0_d osc1_d osc2_d]
+ [run_d swap_d busy_d done_d swapped_d ovf_d open_d timeout_d
+ count13_d count12_d count11_d count10_d count9_d count8_d count7_d
+ count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ count_b13_d count_b12_d count_b11_d count_b10_d count_b9_d count_b8_d count_b7_d
+ count_b6_d count_b5_d count_b4_d count_b3_d count_b2_d count_b1_d count_b0_d]
+ hanoc_ctrl_model

* outputs at supply levels
* An unknown output sits at half supply, so a bench that reads it at the threshold sees it.
aoutputs [run_d swap_d busy_d done_d swapped_d ovf_d open_d timeout_d
+ count13_d count12_d count11_d count10_d count9_d count8_d count7_d
+ count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ count_b13_d count_b12_d count_b11_d count_b10_d count_b9_d count_b8_d count_b7_d
+ count_b6_d count_b5_d count_b4_d count_b3_d count_b2_d count_b1_d count_b0_d]
+ [%vd(RUN VSS) %vd(SWAP VSS) %vd(BUSY VSS) %vd(DONE VSS) %vd(SWAPPED VSS) %vd(OVF VSS)
+ %vd(OPEN VSS) %vd(TIMEOUT VSS)
+ %vd(COUNT13 VSS) %vd(COUNT12 VSS) %vd(COUNT11 VSS) %vd(COUNT10 VSS) %vd(COUNT9 VSS)
+ %vd(COUNT8 VSS) %vd(COUNT7 VSS) %vd(COUNT6 VSS) %vd(COUNT5 VSS) %vd(COUNT4 VSS)
+ %vd(COUNT3 VSS) %vd(COUNT2 VSS) %vd(COUNT1 VSS) %vd(COUNT0 VSS)
+ %vd(COUNT_B13 VSS) %vd(COUNT_B12 VSS) %vd(COUNT_B11 VSS) %vd(COUNT_B10 VSS) %vd(COUNT_B9 VSS)
+ %vd(COUNT_B8 VSS) %vd(COUNT_B7 VSS) %vd(COUNT_B6 VSS) %vd(COUNT_B5 VSS) %vd(COUNT_B4 VSS)
+ %vd(COUNT_B3 VSS) %vd(COUNT_B2 VSS) %vd(COUNT_B1 VSS) %vd(COUNT_B0 VSS)]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=1n t_fall=1n

.ends hanoc_ctrl
