HANOC CREF capacitance at every CTRIM code, for the tester procedure's table

* project option set, as in osc_period.sp
.option reltol=2e-4 trtol=2.5 chgtol=1e-16
.param b4=1 b3=0 b2=0 b1=0 b0=0
* oscillator swing at tt (VL and VH from the osc_period bench at 30 pF)
.csparam vlow=0.115
.csparam vhigh=0.473

* CTRIM levels through a driver impedance
Vctrim4 ctrim4_src 0 {b4*vdd}
Rctrim4 ctrim4_src ctrim4 1k
Vctrim3 ctrim3_src 0 {b3*vdd}
Rctrim3 ctrim3_src ctrim3 1k
Vctrim2 ctrim2_src 0 {b2*vdd}
Rctrim2 ctrim2_src ctrim2 1k
Vctrim1 ctrim1_src 0 {b1*vdd}
Rctrim1 ctrim1_src ctrim1 1k
Vctrim0 ctrim0_src 0 {b0*vdd}
Rctrim0 ctrim0_src ctrim0 1k

Vsupply vdd 0 {vdd}
Xcref 0 top ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 hanoc_cref

* 1 uA charging current from 0 V, as from the oscillator
* The 100 Gohm bleed only gives TOP a DC path and takes 0.005 % of the current.
Icharge 0 top pwl(0 0 10n 1u)
Rbleed top 0 100g

.control
save v(top)
let swing = vhigh - vlow
let farads = vector(32)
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
  tran 5n 7u 0 5n
  let tlow = 0
  let thigh = 0
  meas tran tlow when v(top)=$&vlow rise=1 > /dev/null
  meas tran thigh when v(top)=$&vhigh rise=1 > /dev/null
  if (tlow gt 0) and (thigh gt tlow)
    let farads[code] = 1u*(thigh - tlow)/swing
  else
    let failed = failed + 1
  end
  let code = code + 1
end

* charge over the swing, in pF
if failed eq 0
  let code = 0
  while code lt 32
    let cref_pf = 1e12*farads[code]
    echo "cref_code_$&code = $&cref_pf"
    let code = code + 1
  end
else
  echo "error: TOP did not cross the swing at every code"
end
.endc

.end
