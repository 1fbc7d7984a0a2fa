* hanoc_cref capacitance at codes 0, 16 and 31

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* CTRIM levels through a driver impedance
VLOW LOW_SRC 0 0
VHIGH HIGH_SRC 0 {vdd}
RLOW LOW_SRC LOW 1k
RHIGH HIGH_SRC HIGH 1k

* DUT at three codes
XCODE0 VSS TOP0 LOW LOW LOW LOW LOW hanoc_cref
XCODE16 VSS TOP16 HIGH LOW LOW LOW LOW hanoc_cref
XCODE31 VSS TOP31 HIGH HIGH HIGH HIGH HIGH hanoc_cref

* 1 uA charging current, as from the oscillator, from 0 V
* The 100 Gohm bleeds only give TOP a DC path and take 0.003 % of the current.
ICHARGE0 VSS TOP0 pwl(0 0 10n 1u)
ICHARGE16 VSS TOP16 pwl(0 0 10n 1u)
ICHARGE31 VSS TOP31 pwl(0 0 10n 1u)
RBLEED0 TOP0 VSS 100g
RBLEED16 TOP16 VSS 100g
RBLEED31 TOP31 VSS 100g

.control
save v(TOP0) v(TOP16) v(TOP31)
tran 5n 6u 0 5n

* Charge over the oscillator swing, 0.15 to 0.5 V
meas tran start0 when v(TOP0) = 0.15 rise=1 > /dev/null
meas tran end0 when v(TOP0) = 0.5 rise=1 > /dev/null
meas tran start16 when v(TOP16) = 0.15 rise=1 > /dev/null
meas tran end16 when v(TOP16) = 0.5 rise=1 > /dev/null
meas tran start31 when v(TOP31) = 0.15 rise=1 > /dev/null
meas tran end31 when v(TOP31) = 0.5 rise=1 > /dev/null
let cref_code0 = 1u * (end0 - start0) / 0.35 * 1e12
let cref_code16 = 1u * (end16 - start16) / 0.35 * 1e12
let cref_code31 = 1u * (end31 - start31) / 0.35 * 1e12
let step = (cref_code31 - cref_code0) / 31
let step_pct = 100 * step / cref_code16
let step_ff = 1000 * step
echo cref_code0_pf = $&cref_code0
echo cref_code16_pf = $&cref_code16
echo cref_code31_pf = $&cref_code31
echo cref_step_pct = $&step_pct
echo cref_step_ff = $&step_ff
.endc

.end
