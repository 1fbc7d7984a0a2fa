HANOC bias and oscillator start-up on a 1 ms supply ramp

* project option set, as in osc_period.sp
.option reltol=2e-4 trtol=2.5 chgtol=1e-16
.csparam vddc={vdd}
.param tramp=1m

* supply ramp, with EN, RUN and TRIM4 following it
Vsupply vsup 0 pwl(0 0 {tramp} {vdd})
Rsupply vsup vdd 1
Ren vdd en 1k
Rrun vdd run 1k
Rtrim4 vdd trim4 1k
Rtrim0 0 trim0 1k

* bias and both oscillators at TRIM = 16
Xbias vdd 0 en vbp vbn hanoc_bias
Xosc1 vdd 0 vbp vbn run trim4 trim0 trim0 trim0 trim0 node1 out1 hanoc_osc
Xosc2 vdd 0 vbp vbn run trim4 trim0 trim0 trim0 trim0 node2 out2 hanoc_osc

* bias current as the oscillators see it: one unit of the charging source into 0.3 V
Vprobe vdd probe_src 0
XMprobe probe_drain vbp probe_src vdd sky130_fd_pr__pfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
Vprobe_drain probe_drain 0 0.3

* loads: switch box and wiring, then 20 pF through the sensor resistance
Cbox1 node1 0 80f
Rsensor1 node1 sensor1 200
Csensor1 sensor1 0 20p
Cbox2 node2 0 80f
Rsensor2 node2 sensor2 200
Csensor2 sensor2 0 20p

* OUT loads: wiring and one minimum inverter each
Cout1 out1 0 20f
XMload1p outb1 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload1n outb1 out1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Cout2 out2 0 20f
XMload2p outb2 out2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload2n outb2 out2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

.control
set num_threads=1
save v(vdd) v(out1) v(out2) i(vprobe)

* the supply passes 1.4 V on the ramp, or at its end for the slow corner
let t14 = 1m*1.4/vddc
let tstop = t14 + 140u
tran 50n $&tstop 0 50n

* bias: the probe unit's current, against its value at the end of the run
let ibias = i(vprobe)
let tend = tstop - 1u
meas tran ifinal find ibias at=$&tend
let i90 = 0.9*ifinal
meas tran istart find ibias at=$&t14
if istart >= i90
  let bias_us = 0
else
  let t90 = 0
  meas tran t90 when ibias=$&i90 rise=1 td=$&t14
  let bias_us = (t90 - t14)*1e6
end
let bias_ua = ifinal*1e6

* oscillators: rising edges after t14, until two consecutive periods agree within 2 %
let half = vddc/2
let osc = 1
let run_us = vector(2)
while osc < 3
  let found = 0
  let k = 1
  let e0 = 0
  let e1 = 0
  let e2 = 0
  meas tran e0 when v(out$&osc)=$&half rise=1 td=$&t14
  meas tran e1 when v(out$&osc)=$&half rise=2 td=$&t14
  while (found = 0) & (k < 6)
    let k2 = k + 2
    meas tran e2 when v(out$&osc)=$&half rise=$&k2 td=$&t14
    if abs((e2 - e1)/(e1 - e0) - 1) < 0.02
      let found = 1
      let run_us[osc-1] = (e2 - t14)*1e6
    else
      let e0 = e1
      let e1 = e2
    end
    let k = k + 1
  end
  if found = 0
    let run_us[osc-1] = 1e3
  end
  let osc = osc + 1
end
let osc1_us = run_us[0]
let osc2_us = run_us[1]
let oscillators_us = vecmax(run_us)
print bias_ua bias_us osc1_us osc2_us oscillators_us
.endc

.end
