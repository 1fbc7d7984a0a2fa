HANOC oscillator gain at every TRIM code, 8 pF, for the tester procedure's table

* project option set, as in osc_period.sp
.option reltol=2e-4 trtol=2.5 chgtol=1e-16
.csparam vddc={vdd}
.param b4=1 b3=0 b2=0 b1=0 b0=0

* supply and inputs
Vsupply vsup 0 {vdd}
Rsupply vsup vdd 1
Vosc vdd vddosc 0
Ven en_src 0 {vdd}
Ren en_src en 1k
Vrun run_src 0 pwl(0 0 2u 0 2.002u {vdd})
Rrun run_src run 1k
Vtrim4 trim4_src 0 {b4*vdd}
Rtrim4 trim4_src trim4 1k
Vtrim3 trim3_src 0 {b3*vdd}
Rtrim3 trim3_src trim3 1k
Vtrim2 trim2_src 0 {b2*vdd}
Rtrim2 trim2_src trim2 1k
Vtrim1 trim1_src 0 {b1*vdd}
Rtrim1 trim1_src trim1 1k
Vtrim0 trim0_src 0 {b0*vdd}
Rtrim0 trim0_src trim0 1k

* bias and one oscillator
Xbias vdd 0 en vbp vbn hanoc_bias
Xosc vddosc 0 vbp vbn run trim4 trim3 trim2 trim1 trim0 node out hanoc_osc

* load: switch box and wiring, then the 8 pF standard
Cbox node 0 80f
Rsensor node sensor 200
Csensor sensor 0 8p

* OUT load: wiring and one minimum inverter
Cout out 0 20f
XMloadp outb out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMloadn outb out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

.control
save v(out)
let half = vddc/2
let periods = vector(32)
let failed = 0

let code = 0
while code lt 32
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  tran 50n 32u 0 50n
  let tfirst = 0
  let tlast = 0
  meas tran tfirst when v(out)=$&half rise=2 > /dev/null
  meas tran tlast when v(out)=$&half rise=4 > /dev/null
  if tlast gt tfirst
    let periods[code] = (tlast - tfirst)/2
  else
    let failed = failed + 1
  end
  let code = code + 1
end

* OSC2's gain relative to code 16 is the inverse ratio of its periods
if failed eq 0
  let code = 0
  while code lt 32
    let gain = periods[16]/periods[code]
    echo "gain_code_$&code = $&gain"
    let code = code + 1
  end
else
  echo "error: the oscillator did not run at every code"
end
.endc

.end
