* hanoc_switchbox break-before-make on both SWAP edges

* supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* SWAP up at 20 ns and down at 120 ns, 2 ns edges, 1 kohm driver
VSWAP SWAP_SRC 0 pwl(0 0 20n 0 22n {vdd} 120n {vdd} 122n 0)
RSWAP SWAP_SRC SWAP 1k

* loads held at VSS, as while RUN is low
RSENSOR CX CX_PLATE 200
CSENSOR CX_PLATE VSS 20p
CREFERENCE CREF VSS 8p
CNODE1 N1 VSS 100f
CNODE2 N2 VSS 100f
RHOLD1 N1 VSS 10k
RHOLD2 N2 VSS 10k

* DUT
XDUT VDD VSS CX CREF N1 N2 SWAP hanoc_switchbox

.csparam vddc={vdd}

.control
save v(xdut.direct) v(xdut.direct_n) v(xdut.swapped) v(xdut.swapped_n) i(VDD)
tran 0.05n 220n
meas tran up_nmos_off when v(xdut.direct) = '0.1*vddc' fall=1 > /dev/null
meas tran up_pmos_off when v(xdut.direct_n) = '0.9*vddc' rise=1 > /dev/null
meas tran up_pmos_on when v(xdut.swapped_n) = '0.9*vddc' fall=1 > /dev/null
meas tran up_nmos_on when v(xdut.swapped) = '0.1*vddc' rise=1 > /dev/null
meas tran down_nmos_off when v(xdut.swapped) = '0.1*vddc' fall=1 > /dev/null
meas tran down_pmos_off when v(xdut.swapped_n) = '0.9*vddc' rise=1 > /dev/null
meas tran down_pmos_on when v(xdut.direct_n) = '0.9*vddc' fall=1 > /dev/null
meas tran down_nmos_on when v(xdut.direct) = '0.1*vddc' rise=1 > /dev/null

* dead time: last gate of the outgoing side off to first gate of the incoming side moving
let up_off = up_nmos_off
if up_pmos_off > up_off
  let up_off = up_pmos_off
end
let up_on = up_nmos_on
if up_pmos_on < up_on
  let up_on = up_pmos_on
end
let down_off = down_nmos_off
if down_pmos_off > down_off
  let down_off = down_pmos_off
end
let down_on = down_nmos_on
if down_pmos_on < down_on
  let down_on = down_pmos_on
end
let dead_up = (up_on - up_off) * 1e9
let dead_down = (down_on - down_off) * 1e9
echo dead_time_up_ns = $&dead_up
echo dead_time_down_ns = $&dead_down

* supply current once settled
meas tran supply_idle avg i(VDD) from=180n to=220n > /dev/null
let idle_na = -supply_idle * 1e9
echo idle_current_na = $&idle_na
.endc

.end
