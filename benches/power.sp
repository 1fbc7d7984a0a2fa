HANOC supply power while converting a 30 pF sensor

.csparam vddc={vdd}
.include $ROOT/cells/hanoc.spice
.model hanoc_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hanoc_ctrl.vvp"] delay=1n

* supply: battery and board decoupling, then the bond wire
Vsupply battery 0 {vdd}
Rboard battery board 1
Cboard board 0 1u
Lbond board bond 1n
Rbond bond vdd 0.5
Vmeter vdd vdd_ip 0

* IP at M = 32, TRIM and CTRIM at code 16
Xdut vdd_ip 0 cx en clk rst_n start low low low low high low low low low high low low low low
+ busy done swapped ovf open timeout
+ c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
+ b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 hanoc

* sensor
Rsensor cx sensor 200
Csensor sensor 0 30p

* pins through 1 kohm with 5 ns edges
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k
Vlow low_src 0 0
Rlow low_src low 1k
Ven en_src 0 pwl(0 0 100n {vdd})
Ren en_src en 1k
Vrst rst_src 0 pwl(0 0 5u 0 5.005u {vdd})
Rrst rst_src rst_n 1k
Vclk clk_src 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 1k
Vstart start_src 0 pwl(0 0 30u 0 30.005u {vdd} 33u {vdd} 33.005u 0)
Rstart start_src start 1k

.control
save v(done) v(busy) i(Vmeter)
let half = vddc/2
stop when v(done) gt $&half
tran 50n 3m 0 50n
let last = length(time) - 1
if v(done)[last] gt half
  meas tran busy_from when v(busy)=$&half rise=1
  let done_at = time[last]
  meas tran current avg i(Vmeter) from=busy_from to=$&done_at
  let supply_uw = current*vddc*1e6
  let conversion_us = (done_at - busy_from)*1e6
  print supply_uw conversion_us
else
  echo "the conversion did not finish"
end
.endc

.end
