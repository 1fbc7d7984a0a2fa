"""Supply power of the whole IP converting 30 pF, with the controller as sky130_fd_sc_hd transistors."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow import gate_spice  # noqa: E402
from hanoc import spice, topbench  # noqa: E402

CELL_LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd")
STOP_S = 3e-3


def synthesise(folder):
    """The controller mapped at tt, written as a subcircuit of the kit's cells in folder."""
    pdk_root = Path(spice.environment("PDK_ROOT"))
    library = pdk_root / CELL_LIBRARY
    liberty = library / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    cells = library / "spice" / "sky130_fd_sc_hd.spice"
    for path in (liberty, cells):
        if not path.is_file():
            raise spice.SimulationError(f"{path} is missing")
    yosys = shutil.which("yosys")
    if yosys is None:
        raise spice.SimulationError("yosys is not on PATH")

    gates = folder / "hanoc_ctrl_gates.v"
    env = dict(os.environ, HANOC_RTL=str(ROOT / "rtl" / "hanoc_ctrl.sv"), HANOC_LIB=str(liberty),
               HANOC_GATES=str(gates))
    result = subprocess.run([yosys, "-q", "-l", str(folder / "synth.log"), "-c",
                             str(ROOT / "flow" / "synth_gates.tcl")],
                            env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"yosys exited with {result.returncode}; see {folder / 'synth.log'}")

    module = gate_spice.parse_verilog(gates.read_text())
    text = gate_spice.write_spice(module, gate_spice.subckt_ports(cells.read_text()),
                                  gate_spice.output_pins(liberty.read_text()))
    netlist = folder / "hanoc_ctrl_gates.spice"
    netlist.write_text(text)
    return cells, netlist, len(module.instances)


def deck(header, netlist, cells, controller):
    return f"""* HANOC supply power converting 30 pF, controller as transistors on its own supply
.include {header}
.include {netlist}
.include {ROOT / "cells" / "hanoc_buf.spice"}
.include {cells}
.include {controller}
.csparam vddc={{vdd}}

{topbench.SUPPLY}
Vmeter_analog vdd vdd_analog 0
Vmeter_ctrl vdd vdd_ctrl 0

* the IP of cells/hanoc.spice, the controller on vdd_ctrl
Xbias vdd_analog 0 en vbp vbn hanoc_bias
Xcore vdd_analog 0 vbp vbn cx run swap high low low low low high low low low low osc1 osc2 hanoc_core
Xbuf_run vdd_analog 0 run_logic run hanoc_buf
Xbuf_swap vdd_analog 0 swap_logic swap hanoc_buf
Xctrl clk rst_n start low low low low osc1 osc2 run_logic swap_logic busy done swapped ovf open timeout
+ {topbench.bits("c", topbench.COUNT_BITS)}
+ {topbench.bits("b", topbench.COUNT_BITS)} vdd_ctrl 0 hanoc_ctrl
Cwire_osc1 osc1 0 20f
Cwire_osc2 osc2 0 20f
Cwire_run run 0 30f
Cwire_swap swap 0 20f
Cwire_clk clk 0 5f
Cwire_rst rst_n 0 5f
Cwire_start start 0 5f
Cwire_low low 0 15f

* sensor
Rsensor cx sensor 200
Csensor sensor 0 30p

* pins through 1 kohm with 5 ns edges, M = 32, TRIM and CTRIM at code 16
Vhigh high_src 0 {{vdd}}
Rhigh high_src high 1k
Vlow low_src 0 0
Rlow low_src low 1k
Ven en_src 0 pwl(0 0 100n {{vdd}})
Ren en_src en 1k
Vrst rst_src 0 pwl(0 0 5u 0 5.005u {{vdd}})
Rrst rst_src rst_n 1k
Vclk clk_src 0 pulse(0 {{vdd}} 0.5u 5n 5n 495n 1u)
Rclk clk_src clk 1k
Vstart start_src 0 pwl(0 0 30u 0 30.005u {{vdd}} 33u {{vdd}} 33.005u 0)
Rstart start_src start 1k

.control
save v(done) v(busy) v(swapped) i(Vmeter_analog) i(Vmeter_ctrl)
+ {" ".join(f"v(c{bit})" for bit in range(topbench.COUNT_BITS))}
let half = vddc/2
stop when v(done) gt $&half
tran 50n {STOP_S:g} 0 50n
let last = length(time) - 1
if v(done)[last] gt half
  meas tran busy_from when v(busy)=$&half rise=1
  let done_at = time[last]
  meas tran analog_current avg i(Vmeter_analog) from=busy_from to=$&done_at
  meas tran ctrl_current avg i(Vmeter_ctrl) from=busy_from to=$&done_at
  let analog_uw = analog_current*vddc*1e6
  let ctrl_uw = ctrl_current*vddc*1e6
  let total_uw = analog_uw + ctrl_uw
  let conversion_us = (done_at - busy_from)*1e6
  let count = 0
  {count_sum()}
  let flag_swapped = v(swapped)[last] gt half
  echo "analog_uw = $&analog_uw"
  echo "ctrl_uw = $&ctrl_uw"
  echo "supply_uw = $&total_uw"
  echo "conversion_us = $&conversion_us"
  echo "count = $&count"
  echo "swapped = $&flag_swapped"
else
  echo "error: DONE never rose"
end
.endc
.end
"""


def count_sum():
    return "\n  ".join(f"let count = count + (v(c{bit})[last] gt half) * {1 << bit}"
                       for bit in range(topbench.COUNT_BITS))


def main():
    header, netlist, folder = spice.signoff_files()
    cells, controller, count = synthesise(folder)
    print(f"controller: {count} cells")
    figures = spice.run(deck(header, netlist, cells, controller), folder, "power_ctrl")
    analog, ctrl, total, conversion, count = spice.require(
        figures, "analog_uw", "ctrl_uw", "supply_uw", "conversion_us", "count")
    for name in ("analog_uw", "ctrl_uw", "supply_uw"):
        if figures[name] <= 0:
            raise spice.SimulationError(f"{name} = {figures[name]:g}, which is not a supply power")
    print(f"analog_uw = {analog:.3f}")
    print(f"ctrl_uw = {ctrl:.3f}")
    print(f"supply_uw = {total:.3f}")
    print(f"conversion_us = {conversion:.2f}")
    print(f"count = {count:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, gate_spice.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
