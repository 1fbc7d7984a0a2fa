HANOC oscillator gain mismatch, two oscillators on one bias

* project option set, as in osc_period.sp
.option reltol=2e-4 trtol=2.5 chgtol=1e-16
.csparam vddc={vdd}
.param cload=8p

* supply and inputs
Vsupply vsup 0 {vdd}
Rsupply vsup vdd 1
Ven en_src 0 {vdd}
Ren en_src en 1k
Vrun run_src 0 pwl(0 0 2u 0 2.002u {vdd})
Rrun run_src run 1k
Vhigh high 0 {vdd}
Rtrim4 high trim4 1k
Rtrim0 0 trim0 1k

* bias and both oscillators at TRIM = 16
Xbias vdd 0 en vbp vbn hanoc_bias
Xosc1 vdd 0 vbp vbn run trim4 trim0 trim0 trim0 trim0 node1 out1 hanoc_osc
Xosc2 vdd 0 vbp vbn run trim4 trim0 trim0 trim0 trim0 node2 out2 hanoc_osc

* loads: switch box and wiring, then the sensor path
Cbox1 node1 0 80f
Rsensor1 node1 sensor1 200
Csensor1 sensor1 0 {cload}
Cbox2 node2 0 80f
Rsensor2 node2 sensor2 200
Csensor2 sensor2 0 {cload}

* OUT loads: wiring and one minimum inverter each
Cout1 out1 0 20f
XMload1p outb1 out1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload1n outb1 out1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Cout2 out2 0 20f
XMload2p outb2 out2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload2n outb2 out2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

.control
set num_threads=1
save v(out1) v(out2) v(node1) v(node2) v(xosc1.vh) v(xosc1.vl) v(xosc2.vh) v(xosc2.vl)
let half = vddc/2
* four periods of each after the second, so a slow beat between them averages out
tran 10n 40u 0 10n
let t1a = 0
let t1b = 0
let t2a = 0
let t2b = 0
meas tran t1a when v(out1)=$&half rise=3
meas tran t1b when v(out1)=$&half rise=7
meas tran t2a when v(out2)=$&half rise=3
meas tran t2b when v(out2)=$&half rise=7
if (t1b > t1a) & (t2b > t2a)
  let period1_us = (t1b - t1a)/4*1e6
  let period2_us = (t2b - t2a)/4*1e6
  let gain_mismatch_pct = 100*(period1_us/period2_us - 1)
  print period1_us period2_us gain_mismatch_pct
  meas tran vh1 avg v(xosc1.vh) from=20u to=40u
  meas tran vl1 avg v(xosc1.vl) from=20u to=40u
  meas tran vh2 avg v(xosc2.vh) from=20u to=40u
  meas tran vl2 avg v(xosc2.vl) from=20u to=40u
  meas tran pk1 max v(node1) from=20u to=40u
  meas tran tr1 min v(node1) from=20u to=40u
  meas tran pk2 max v(node2) from=20u to=40u
  meas tran tr2 min v(node2) from=20u to=40u
  * ladder_pct compares the two ladders' VH - VL and swing_pct NODE's peak to trough, so the
  * comparators' share of the gain mismatch is the difference
  let ladder_pct = 100*((vh1-vl1)/(vh2-vl2) - 1)
  let swing_pct = 100*((pk1-tr1)/(pk2-tr2) - 1)
  print ladder_pct swing_pct
else
  echo "an oscillator did not run"
end
.endc

.end
