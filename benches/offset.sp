HANOC zero-load period of each oscillator through the switch box

.csparam vddc={vdd}
.param cx=8p swap=0

* supply through a bond-wire impedance
Vsupply battery 0 {vdd}
Rboard battery board 1
Cboard board 0 1u
Lbond board bond 1n
Rbond bond vdd 0.5

* bias and core, TRIM and CTRIM at code 16
Xbias vdd 0 en vbp vbn hanoc_bias
Xcore vdd 0 vbp vbn cx run swapn high low low low low high low low low low osc1 osc2 hanoc_core
* wire to the controller's input cells, as in the top level
Cwire_osc1 osc1 0 20f
Cwire_osc2 osc2 0 20f

* sensor with its series resistance
Rsensor cx sensor 200
Csensor sensor 0 {cx}

* logic inputs through 1 kohm
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k
Vlow low_src 0 0
Rlow low_src low 1k
Ven en_src 0 {vdd}
Ren en_src en 1k
Vswap swap_src 0 {swap*vdd}
Rswap swap_src swapn 1k
Vrun run_src 0 pwl(0 0 3u 0 3.005u {vdd})
Rrun run_src run 1k

.control
save v(osc1) v(osc2)
let loads = vector(3)
let loads[0] = 1
let loads[1] = 4
let loads[2] = 8
let periods = vector(6)
let failed = 0
let half = vddc/2

* OSC1 sees the sensor in the direct connection, OSC2 in the swapped one
let side = 0
while side < 2
  alterparam swap = $&side
  let k = 0
  while k < 3
    let c = loads[k]
    let cfarad = c*1e-12
    alterparam cx = $&cfarad
    reset
    * RUN rises at 3 us and the first period starts from VSS, so we time rising edges 3 to 7
    let tstop = 4u + 7*(0.8u*c + 0.4u)
    tran 50n $&tstop 0 50n
    let tfirst = 0
    let tlast = 0
    if side = 0
      meas tran tfirst when v(osc1)=$&half rise=3 > /dev/null
      meas tran tlast when v(osc1)=$&half rise=7 > /dev/null
    else
      meas tran tfirst when v(osc2)=$&half rise=3 > /dev/null
      meas tran tlast when v(osc2)=$&half rise=7 > /dev/null
    end
    if tlast > tfirst
      let periods[3*side + k] = (tlast - tfirst)/4
    else
      let failed = failed + 1
    end
    let k = k + 1
  end
  let side = side + 1
end

* straight line through 1, 4 and 8 pF for each oscillator
let xmean = (loads[0] + loads[1] + loads[2])/3
let sxx = (loads[0]-xmean)^2 + (loads[1]-xmean)^2 + (loads[2]-xmean)^2
let share = vector(2)
let side = 0
while side < 2
  let t1 = periods[3*side]
  let t4 = periods[3*side + 1]
  let t8 = periods[3*side + 2]
  let ymean = (t1 + t4 + t8)/3
  let sxy = (loads[0]-xmean)*(t1-ymean) + (loads[1]-xmean)*(t4-ymean) + (loads[2]-xmean)*(t8-ymean)
  let slope = sxy/sxx
  let intercept = ymean - slope*xmean
  let share[side] = 100*intercept/(intercept + slope*loads[2])
  let side = side + 1
end

if failed = 0
  let osc1_zero_pct = share[0]
  let osc2_zero_pct = share[1]
  let zero_period_pct = vecmax(share)
  let osc1_period_8p_us = periods[2]*1e6
  let osc2_period_8p_us = periods[5]*1e6
  print osc1_zero_pct osc2_zero_pct zero_period_pct osc1_period_8p_us osc2_period_8p_us
else
  echo "an oscillator did not run at every load"
end
.endc

.end
