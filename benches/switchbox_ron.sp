* hanoc_switchbox on-resistance over the oscillator swing

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* SWAP levels through a driver impedance
VSWAPLOW SWAPLOW_SRC 0 0
VSWAPHIGH SWAPHIGH_SRC 0 {vdd}
RSWAPLOW SWAPLOW_SRC SWAPLOW 1k
RSWAPHIGH SWAPHIGH_SRC SWAPHIGH 1k

* signal level, fed through the sensor's series resistance
VLEVEL LEVEL 0 0
RCXA LEVEL CXA 200
RCREFA LEVEL CREFA 200
RCXB LEVEL CXB 200
RCREFB LEVEL CREFB 200

* 1 uA from each oscillator node into its load, as while charging
IN1A VSS N1A 1u
IN2A VSS N2A 1u
IN1B VSS N1B 1u
IN2B VSS N2B 1u

* DUT: direct and swapped
XDIRECT VDD VSS CXA CREFA N1A N2A SWAPLOW hanoc_switchbox
XSWAPPED VDD VSS CXB CREFB N1B N2B SWAPHIGH hanoc_switchbox

.control
save v(CXA) v(CREFA) v(N1A) v(N2A) v(CXB) v(CREFB) v(N1B) v(N2B)
dc VLEVEL 0 0.55 0.01
let ron_cx_n1 = (v(N1A) - v(CXA)) / 1u
let ron_cref_n2 = (v(N2A) - v(CREFA)) / 1u
let ron_cx_n2 = (v(N2B) - v(CXB)) / 1u
let ron_cref_n1 = (v(N1B) - v(CREFB)) / 1u
let worst = vecmax(ron_cx_n1)
if vecmax(ron_cref_n2) > worst
  let worst = vecmax(ron_cref_n2)
end
if vecmax(ron_cx_n2) > worst
  let worst = vecmax(ron_cx_n2)
end
if vecmax(ron_cref_n1) > worst
  let worst = vecmax(ron_cref_n1)
end
echo ron_max_ohm = $&worst
.endc

.end
