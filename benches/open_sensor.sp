HANOC with CX open in the swapped connection: period ratio and the latches' forbidden state

.csparam vddc={vdd}

* supply through a bond-wire impedance
Vsupply battery 0 {vdd}
Rboard battery board 1
Cboard board 0 1u
Lbond board bond 1n
Rbond bond vdd 0.5

* bias and core, SWAP high, TRIM and CTRIM at code 16, nothing on CX
Xbias vdd 0 en vbp vbn hanoc_bias
Xcore vdd 0 vbp vbn cx run high high low low low low high low low low low osc1 osc2 hanoc_core
* wire to the controller's input cells, as in the top level
Cwire_osc1 osc1 0 20f
Cwire_osc2 osc2 0 20f

* logic inputs through 1 kohm
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k
Vlow low_src 0 0
Rlow low_src low 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Vrun run_src 0 pwl(0 0 3u 0 3.005u {vdd})
Rrun run_src run 1k

.control
save v(osc1) v(osc2) v(xcore.xosc1.q) v(xcore.xosc1.qb) v(xcore.xosc2.q) v(xcore.xosc2.qb)
* RUN rises at 3 us. OSC1 carries CREF, and the post script needs its first seven periods, which
* take about 36 us at the slow corner. OSC2 runs near 100 ns, so every microsecond here is costly.
tran 50n 46u 0 50n
wrdata open_sensor_osc1.txt v(osc1) v(xcore.xosc1.q) v(xcore.xosc1.qb)
wrdata open_sensor_osc2.txt v(osc2) v(xcore.xosc2.q) v(xcore.xosc2.qb)
.endc

.end
