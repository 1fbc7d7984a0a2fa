* hanoc_switchbox capacitance added to each load path

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* SWAP levels through a driver impedance
VSWAPLOW SWAPLOW_SRC 0 0
VSWAPHIGH SWAPHIGH_SRC 0 {vdd}
RSWAPLOW SWAPLOW_SRC SWAPLOW 1k
RSWAPHIGH SWAPHIGH_SRC SWAPHIGH 1k

* common bias of the signal pins, stepped over the swing in .control
VBIAS BIAS 0 0.3

* Path totals: one end driven, the far end of the on switch left open,
* the other pins held at the bias as the other oscillator and its load would be.
XPATHCXN1 VDD VSS CXA CREFA N1A N2A SWAPLOW hanoc_switchbox
IDRIVEA VSS CXA dc 0 ac 1
RDRIVEA BIAS CXA 100meg
RCREFA BIAS CREFA 10
RN2A BIAS N2A 10

XPATHCXN2 VDD VSS CXB CREFB N1B N2B SWAPHIGH hanoc_switchbox
IDRIVEB VSS CXB dc 0 ac 1
RDRIVEB BIAS CXB 100meg
RCREFB BIAS CREFB 10
RN1B BIAS N1B 10

XPATHCREFN2 VDD VSS CXC CREFC N1C N2C SWAPLOW hanoc_switchbox
IDRIVEC VSS CREFC dc 0 ac 1
RDRIVEC BIAS CREFC 100meg
RCXC BIAS CXC 10
RN1C BIAS N1C 10

XPATHCREFN1 VDD VSS CXD CREFD N1D N2D SWAPHIGH hanoc_switchbox
IDRIVED VSS CREFD dc 0 ac 1
RDRIVED BIAS CREFD 100meg
RCXD BIAS CXD 10
RN2D BIAS N2D 10

* Single pins: one pin driven, every other signal pin held at the bias
XSIDECXDIR VDD VSS CXE CREFE N1E N2E SWAPLOW hanoc_switchbox
IDRIVEE VSS CXE dc 0 ac 1
RDRIVEE BIAS CXE 100meg
RCREFE BIAS CREFE 10
RN1E BIAS N1E 10
RN2E BIAS N2E 10

XSIDEN1DIR VDD VSS CXF CREFF N1F N2F SWAPLOW hanoc_switchbox
IDRIVEF VSS N1F dc 0 ac 1
RDRIVEF BIAS N1F 100meg
RCXF BIAS CXF 10
RCREFF BIAS CREFF 10
RN2F BIAS N2F 10

XSIDECXSWP VDD VSS CXG CREFG N1G N2G SWAPHIGH hanoc_switchbox
IDRIVEG VSS CXG dc 0 ac 1
RDRIVEG BIAS CXG 100meg
RCREFG BIAS CREFG 10
RN1G BIAS N1G 10
RN2G BIAS N2G 10

XSIDEN1SWP VDD VSS CXH CREFH N1H N2H SWAPHIGH hanoc_switchbox
IDRIVEH VSS N1H dc 0 ac 1
RDRIVEH BIAS N1H 100meg
RCXH BIAS CXH 10
RCREFH BIAS CREFH 10
RN2H BIAS N2H 10

.control
save v(CXA) v(CXB) v(CREFC) v(CREFD) v(CXE) v(N1F) v(CXG) v(N1H)

* Averaging C(V) at the midpoints of seven steps gives charge over swing from 0.15 to 0.5 V.
setplot const
let sum = vector(8) * 0
foreach level 0.175 0.225 0.275 0.325 0.375 0.425 0.475
  alter VBIAS dc = $level
  ac lin 1 1meg 1meg
  let admittance = vector(8) * 0
  let admittance[0] = real(imag(1 / v(CXA)))
  let admittance[1] = real(imag(1 / v(CXB)))
  let admittance[2] = real(imag(1 / v(CREFC)))
  let admittance[3] = real(imag(1 / v(CREFD)))
  let admittance[4] = real(imag(1 / v(CXE)))
  let admittance[5] = real(imag(1 / v(N1F)))
  let admittance[6] = real(imag(1 / v(CXG)))
  let admittance[7] = real(imag(1 / v(N1H)))
  let const.sum = const.sum + admittance / (2 * pi * real(frequency)) / 7 * 1e15
end
setplot const

let path_cx_n1 = sum[0]
let path_cx_n2 = sum[1]
let path_cref_n2 = sum[2]
let path_cref_n1 = sum[3]
let cx_direct = sum[4]
let n1_direct = sum[5]
let cx_swapped = sum[6]
let n1_swapped = sum[7]
echo path_cx_n1_ff = $&path_cx_n1
echo path_cx_n2_ff = $&path_cx_n2
echo path_cref_n2_ff = $&path_cref_n2
echo path_cref_n1_ff = $&path_cref_n1
echo cx_direct_ff = $&cx_direct
echo n1_direct_ff = $&n1_direct
echo cx_swapped_ff = $&cx_swapped
echo n1_swapped_ff = $&n1_swapped
.endc

.end
