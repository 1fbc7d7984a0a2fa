HANOC oscillator period against load

* Project option set, with a 50 ns step limit in every transient. A latch flip is placed well
* only when the truncation check rejects a step that jumps across it; with trtol at its default
* the flips land early and the period comes out 0.5 to 15 % short.
.option reltol=2e-4 trtol=2.5 chgtol=1e-16
.csparam vddc={vdd}
.param cx=8p

* supply and inputs
Vsupply vsup 0 {vdd}
Rsupply vsup vdd 1
Vosc vdd vddosc 0
Ven en_src 0 {vdd}
Ren en_src en 1k
Vrun run_src 0 pwl(0 0 2u 0 2.002u {vdd})
Rrun run_src run 1k
Vhigh high 0 {vdd}
Rtrim4 high trim4 1k
Rtrim0 0 trim0 1k

* bias and one oscillator at TRIM = 16
Xbias vdd 0 en vbp vbn hanoc_bias
Xosc vddosc 0 vbp vbn run trim4 trim0 trim0 trim0 trim0 node out hanoc_osc

* load: switch box and wiring, then the sensor
Cbox node 0 80f
Rsensor node sensor 200
Csensor sensor 0 {cx}

* OUT load: wiring and one minimum inverter
Cout out 0 20f
XMloadp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMloadn outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

.control
set num_threads=1
save v(node) v(out) i(vosc)
let loads = vector(5)
let loads[0] = 1
let loads[1] = 4
let loads[2] = 8
let loads[3] = 20
let loads[4] = 30
let periods = vector(5)
let currents = vector(5)
let peaks = vector(5)
let failed = 0
let half = vddc/2
let vh = 0
let vl = 0

* the first two loads use a generous guess; later ones scale from the periods already measured
let k = 0
while k < 5
  let c = loads[k]
  let cfarad = c*1e-12
  alterparam cx = $&cfarad
  reset
  if k < 2
    let guess = 1.3u*c + 0.4u
  else
    let guess = 1.15*(periods[1] + (c - loads[1])*(periods[1] - periods[0])/(loads[1] - loads[0]))
  end
  * RUN rises at 2 us and the first period starts from VSS, so rising edges 2 and 3 give the period
  let tstop = 2u + 3.3*guess
  tran 50n $&tstop 0 50n
  let tfirst = 0
  let tlast = 0
  meas tran tfirst when v(out)=$&half rise=2
  meas tran tlast when v(out)=$&half rise=3
  if tlast > tfirst
    let periods[k] = tlast - tfirst
    meas tran isupply avg i(vosc) from=tfirst to=tlast
    meas tran vtop max v(node) from=tfirst to=tlast
    meas tran vbottom min v(node) from=tfirst to=tlast
    let currents[k] = isupply
    let peaks[k] = vtop
    if k = 4
      * at 30 pF the ramp is slow enough that the extremes are the thresholds
      let vh = vtop
      let vl = vbottom
    end
  else
    let failed = failed + 1
  end
  let k = k + 1
end

* straight line through 1, 4 and 8 pF
let xmean = (loads[0] + loads[1] + loads[2])/3
let ymean = (periods[0] + periods[1] + periods[2])/3
let sxy = (loads[0]-xmean)*(periods[0]-ymean) + (loads[1]-xmean)*(periods[1]-ymean) + (loads[2]-xmean)*(periods[2]-ymean)
let sxx = (loads[0]-xmean)^2 + (loads[1]-xmean)^2 + (loads[2]-xmean)^2
let slope = sxy/sxx
let intercept = ymean - slope*xmean

if failed = 0
  let period_1_us = periods[0]*1e6
  let period_4_us = periods[1]*1e6
  let period_8_us = periods[2]*1e6
  let period_20_us = periods[3]*1e6
  let period_30_us = periods[4]*1e6
  let zero_period_pct = 100*intercept/periods[2]
  let gain_us_per_pf = slope*1e6
  let vh_v = vh
  let vl_v = vl
  let node_peak_v = vecmax(peaks)
  let supply_ua = vecmax(currents)*1e6
  let conversion_30p_ms = 256*periods[4]*1e3
  print period_1_us period_4_us period_8_us period_20_us period_30_us
  print zero_period_pct gain_us_per_pf vh_v vl_v node_peak_v supply_ua conversion_30p_ms
else
  echo "oscillator did not run at every load"
end
.endc

.end
