hanoc_ctrl co-simulation with ideal oscillators

* case settings and .tran, written by the test
.include case.inc

* controller
.include $ROOT/cells/hanoc_ctrl_cosim.inc
* the d_cosim model line, which the test writes with the controller linked into the run's folder
$CONTROLLER_MODEL

xctrl clk rst_n start test m_sel2 m_sel1 m_sel0 osc1 osc2
+ run swap busy done swapped ovf open timeout
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ count_b13 count_b12 count_b11 count_b10 count_b9 count_b8 count_b7
+ count_b6 count_b5 count_b4 count_b3 count_b2 count_b1 count_b0
+ vdd 0 hanoc_ctrl vdd={vdd}

* supply
vsupply vdd 0 {vdd}
.csparam vddc={vdd}

* SoC pins, 2 ns edges through 1 kohm
vclk clk_source 0 pulse(0 {vdd} {0.5/fclk} 2n 2n {0.5/fclk-2n} {1/fclk})
vrst rst_n_source 0 pwl(0 0 {t_reset} 0 {t_reset+2n} {vdd})
vstart start_source 0 pwl(0 0 {t_start} 0 {t_start+2n} {vdd} {t_start+t_pulse} {vdd}
+ {t_start+t_pulse+2n} 0)
vtest test_source 0 {test*vdd}
vm_sel2 m_sel2_source 0 {m_sel2*vdd}
vm_sel1 m_sel1_source 0 {m_sel1*vdd}
vm_sel0 m_sel0_source 0 {m_sel0*vdd}
rclk clk_source clk 1k
rrst rst_n_source rst_n 1k
rstart start_source start 1k
rtest test_source test 1k
rm_sel2 m_sel2_source m_sel2 1k
rm_sel1 m_sel1_source m_sel1 1k
rm_sel0 m_sel0_source m_sel0 1k
cclk clk 0 5f
crst rst_n 0 5f
cstart start 0 5f
ctest test 0 5f
cm_sel2 m_sel2 0 5f
cm_sel1 m_sel1 0 5f
cm_sel0 m_sel0 0 5f

* ideal oscillators
* SWAP moves each oscillator between its direct and swapped period. RUN gates both outputs low,
* and its rising edge is delayed by first_delay to stand for the longer first period from VSS.
* While RUN is low the free-running oscillators slow to f_idle, because every d_osc edge
* costs an analog time point.
bcontrol control 0 v=v(run)+2*v(swap)
.param f_idle=1Meg
aosc1 %v(control) osc1_free osc1_model
aosc2 %v(control) osc2_free osc2_model
.model osc1_model d_osc cntl_array=[0 {vdd} {2*vdd} {3*vdd}]
+ freq_array=[{f_idle} {f1_direct} {f_idle} {f1_swapped}]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p
.model osc2_model d_osc cntl_array=[0 {vdd} {2*vdd} {3*vdd}]
+ freq_array=[{f_idle} {f2_direct} {f_idle} {f2_swapped}]
+ duty_cycle=0.5 init_phase=90 rise_delay=10p fall_delay=10p

asense [%v(run)] [run_d] sense_bridge
.model sense_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
afirst1 run_d run1_d first1_model
afirst2 run_d run2_d first2_model
.model first1_model d_buffer rise_delay={first_delay1} fall_delay=10p
.model first2_model d_buffer rise_delay={first_delay2} fall_delay=10p
aenable [%v(osc1_enable) %v(osc2_enable)] [osc1_enable_d osc2_enable_d] sense_bridge
vosc1_enable osc1_enable 0 {osc1_on*vdd}
vosc2_enable osc2_enable 0 {osc2_on*vdd}
agate1 [osc1_free run1_d osc1_enable_d] osc1_d gate_model
agate2 [osc2_free run2_d osc2_enable_d] osc2_d gate_model
.model gate_model d_and rise_delay=10p fall_delay=10p

* The controller's input bridge is the only load, so no pin capacitance is added here. A few fF
* behind 200 ohm would triple the time points of the long counting runs and change nothing.
adrive [osc1_d osc2_d] [osc1_source osc2_source] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
rosc1 osc1_source osc1 200
rosc2 osc2_source osc2 200

* controller loads
cload_run run 0 5f
cload_swap swap 0 5f
cload_busy busy 0 5f
cload_done done 0 5f
cload_swapped swapped 0 5f
cload_ovf ovf 0 5f
cload_open open 0 5f
cload_timeout timeout 0 5f
cload_count13 count13 0 5f
cload_count12 count12 0 5f
cload_count11 count11 0 5f
cload_count10 count10 0 5f
cload_count9 count9 0 5f
cload_count8 count8 0 5f
cload_count7 count7 0 5f
cload_count6 count6 0 5f
cload_count5 count5 0 5f
cload_count4 count4 0 5f
cload_count3 count3 0 5f
cload_count2 count2 0 5f
cload_count1 count1 0 5f
cload_count0 count0 0 5f
cload_count_b13 count_b13 0 5f
cload_count_b12 count_b12 0 5f
cload_count_b11 count_b11 0 5f
cload_count_b10 count_b10 0 5f
cload_count_b9 count_b9 0 5f
cload_count_b8 count_b8 0 5f
cload_count_b7 count_b7 0 5f
cload_count_b6 count_b6 0 5f
cload_count_b5 count_b5 0 5f
cload_count_b4 count_b4 0 5f
cload_count_b3 count_b3 0 5f
cload_count_b2 count_b2 0 5f
cload_count_b1 count_b1 0 5f
cload_count_b0 count_b0 0 5f

.control
set num_threads=1
save run swap busy done swapped ovf open timeout
+ count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ count_b13 count_b12 count_b11 count_b10 count_b9 count_b8 count_b7 count_b6 count_b5 count_b4 count_b3 count_b2 count_b1 count_b0
run
let last = length(time) - 1
let level = vddc / 2
let count = 0
let count_b = 0
let weight = 1
foreach bit count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13
  let count = count + (v($bit)[last] gt level) * weight
  let weight = weight * 2
end
let weight = 1
foreach bit count_b0 count_b1 count_b2 count_b3 count_b4 count_b5 count_b6 count_b7 count_b8 count_b9 count_b10 count_b11 count_b12 count_b13
  let count_b = count_b + (v($bit)[last] gt level) * weight
  let weight = weight * 2
end
echo "count = $&count"
echo "count_b = $&count_b"
foreach flag run swap busy done swapped ovf open timeout
  let state = v($flag)[last] gt level
  echo "$flag = $&state"
end
let unknown = 0
foreach pin run swap busy done swapped ovf open timeout count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 count_b13 count_b12 count_b11 count_b10 count_b9 count_b8 count_b7 count_b6 count_b5 count_b4 count_b3 count_b2 count_b1 count_b0
  let unknown = unknown + (v($pin)[last] gt 0.25 * vddc) * (v($pin)[last] lt 0.75 * vddc)
end
echo "unknown = $&unknown"
.endc

.end
