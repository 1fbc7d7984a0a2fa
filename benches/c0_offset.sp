HANOC zero-load offset c0 of each oscillator at the test-mode codes, for the tester procedure

* project option set, as in osc_period.sp
.option reltol=2e-4 trtol=2.5 chgtol=1e-16
.csparam vddc={vdd}
.param cx=8p swap=0

* supply through a bond-wire impedance
Vsupply battery 0 {vdd}
Rboard battery board 1
Cboard board 0 1u
Lbond board bond 1n
Rbond bond vdd 0.5

* bias and core at TRIM 16 and CTRIM 0, the codes of the first test-mode pass
Xbias vdd 0 en vbp vbn hanoc_bias
Xcore vdd 0 vbp vbn cx run swapn high low low low low low low low low low osc1 osc2 hanoc_core
* wire to the controller's input cells, as in the top level
Cwire_osc1 osc1 0 20f
Cwire_osc2 osc2 0 20f

* standard with its series resistance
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
let loads[0] = 6
let loads[1] = 8
let loads[2] = 10
let periods = vector(6)
let failed = 0
let half = vddc/2

* OSC1 sees CX in the direct connection, OSC2 in the swapped one
let side = 0
while side < 2
  alterparam swap = $&side
  let k = 0
  while k < 3
    let c = loads[k]
    let cfarad = c*1e-12
    alterparam cx = $&cfarad
    reset
    * RUN rises at 3 us and the first period starts from VSS, so we time rising edges 3 to 9
    let tstop = 4u + 10*(0.8u*c + 0.4u)
    tran 50n $&tstop 0 50n
    let tfirst = 0
    let tlast = 0
    if side = 0
      meas tran tfirst when v(osc1)=$&half rise=3 > /dev/null
      meas tran tlast when v(osc1)=$&half rise=9 > /dev/null
    else
      meas tran tfirst when v(osc2)=$&half rise=3 > /dev/null
      meas tran tlast when v(osc2)=$&half rise=9 > /dev/null
    end
    if (tfirst > 0) and (tlast > tfirst)
      let periods[3*side + k] = (tlast - tfirst)/6
    else
      let failed = failed + 1
    end
    let k = k + 1
  end
  let side = side + 1
end

* c0 is where the line through the three loads meets zero period, in pF
let xmean = (loads[0] + loads[1] + loads[2])/3
let sxx = (loads[0]-xmean)^2 + (loads[1]-xmean)^2 + (loads[2]-xmean)^2
let offsets = vector(2)
let slopes = vector(2)
let side = 0
while side < 2
  let ta = periods[3*side]
  let tb = periods[3*side + 1]
  let tc = periods[3*side + 2]
  let ymean = (ta + tb + tc)/3
  let sxy = (loads[0]-xmean)*(ta-ymean) + (loads[1]-xmean)*(tb-ymean) + (loads[2]-xmean)*(tc-ymean)
  let slope = sxy/sxx
  let intercept = ymean - slope*xmean
  let slopes[side] = slope
  let offsets[side] = intercept/slope
  let side = side + 1
end

if failed = 0
  let c0_osc1_pf = offsets[0]
  let c0_osc2_pf = offsets[1]
  let c0_pf = (offsets[0] + offsets[1])/2
  let gain1_us_per_pf = slopes[0]*1e6
  let gain2_us_per_pf = slopes[1]*1e6
  let period1_8p_us = periods[1]*1e6
  let period2_8p_us = periods[4]*1e6
  print c0_osc1_pf c0_osc2_pf c0_pf gain1_us_per_pf gain2_us_per_pf period1_8p_us period2_8p_us
else
  echo "error: an oscillator did not run at every load"
end
.endc

.end
