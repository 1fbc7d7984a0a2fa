HANOC start-up on a 1 ms supply ramp with EN and RUN tied high

.csparam vddc={vdd}

* supply ramps from 0 V to the corner's VDD in 1 ms, through a bond-wire impedance
Vsupply battery 0 pwl(0 0 1m {vdd})
Rboard battery board 1
Cboard board 0 100n
Lbond board bond 1n
Rbond bond vdd 0.5
Vbias_meter vdd vdd_bias 0

* bias and core with EN and RUN on the supply, TRIM and CTRIM at code 16
Xbias vdd_bias 0 vdd vbp vbn hanoc_bias
Xcore vdd 0 vbp vbn cx vdd low vdd low low low low vdd low low low low osc1 osc2 hanoc_core
* wire to the controller's input cells, as in the top level
Cwire_osc1 osc1 0 20f
Cwire_osc2 osc2 0 20f
Rlow low 0 1k

* sensor
Rsensor cx sensor 200
Csensor sensor 0 20p

.control
save v(osc1) v(osc2) v(vdd) i(Vbias_meter)
tran 50n 1.25m 0 50n
wrdata startup_osc1.txt v(osc1)
wrdata startup_osc2.txt v(osc2)
wrdata startup_vdd.txt v(vdd)
wrdata startup_bias.txt i(Vbias_meter)
echo "ramp_end_vdd = $&vddc"
.endc

.end
