HANOC start-up on a 1 ms supply ramp with EN and RUN tied high

.csparam vddc={vdd}

* supply ramps from 0 V to the corner's VDD in 1 ms, through a bond-wire impedance
Vsupply battery 0 pwl(0 0 1m {vdd})
Rboard battery board 1
Cboard board 0 100n
Lbond board bond 1n
Rbond bond vdd 0.5

* bias and core with EN and RUN on the supply, TRIM and CTRIM at code 16
Xbias vdd 0 vdd vbp vbn hanoc_bias
Xcore vdd 0 vbp vbn cx vdd low vdd low low low low vdd low low low low osc1 osc2 hanoc_core
* wire to the controller's input cells, as in the top level
Cwire_osc1 osc1 0 20f
Cwire_osc2 osc2 0 20f
Rlow low 0 1k

* bias current as the oscillators see it: one unit of the charging source into 0.3 V. The supply
* pin of the bias is no measure, because it carries the oscillator edges through the bias-line
* decoupling.
Vprobe vdd probe_src 0
XMprobe probe_drain vbp probe_src vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
Vprobe_drain probe_drain 0 0.3

* sensor
Rsensor cx sensor 200
Csensor sensor 0 20p

.control
save v(osc1) v(osc2) v(vdd) i(Vprobe)
* The supply passes 1.4 V at t14; the run ends 80 us after that, and 30 us after the ramp at least,
* so the final bias current is read at the full supply.
let t14 = 1m*1.4/vddc
let tstop = t14 + 80u
if tstop < 1.03m
  let tstop = 1.03m
end
tran 50n $&tstop 0 50n
wrdata startup_osc1.txt v(osc1)
wrdata startup_osc2.txt v(osc2)
wrdata startup_vdd.txt v(vdd)
wrdata startup_bias.txt i(Vprobe)
echo "ramp_end_vdd = $&vddc"
.endc

.end
