HANOC reading of 1, 8 and 20 pF at 1.4 V and at 1.95 V

.param vsupply=1.4 cx=1p swap=0

* supply through a bond-wire impedance
Vsupply battery 0 {vsupply}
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

* logic inputs through 1 kohm, at the supply of the run
Vhigh high_src 0 {vsupply}
Rhigh high_src high 1k
Vlow low_src 0 0
Rlow low_src low 1k
Ven en_src 0 {vsupply}
Ren en_src en 1k
Vswap swap_src 0 {swap*vsupply}
Rswap swap_src swapn 1k
Vrun run_src 0 pwl(0 0 3u 0 3.005u {vsupply})
Rrun run_src run 1k

.control
save v(osc1) v(osc2)
let supplies = vector(2)
let supplies[0] = 1.4
let supplies[1] = 1.95
let loads = vector(3)
let loads[0] = 1
let loads[1] = 8
let loads[2] = 20
echo "# index supply_v load_pf swap" > supply_runs.txt

* The converter swaps below CREF, so 1 pF runs swapped and the others direct. The slower
* oscillator runs about twelve periods of at most 0.6 us/pF.
let index = 0
let s = 0
while s < 2
  let level = supplies[s]
  alterparam vsupply = $&level
  let k = 0
  while k < 3
    let c = loads[k]
    let cfarad = c*1e-12
    let swapped = 0
    let slowest = c
    if c < 8
      let swapped = 1
      let slowest = 8
    end
    alterparam cx = $&cfarad
    alterparam swap = $&swapped
    reset
    let tstop = 3u + 12*0.6u*slowest
    tran 10n $&tstop 0 10n
    wrdata supply_{$&index}.txt v(osc1) v(osc2)
    echo "$&index $&level $&c $&swapped" >> supply_runs.txt
    let index = index + 1
    let k = k + 1
  end
  let s = s + 1
end
.endc

.end
