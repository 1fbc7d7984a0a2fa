"""Runs the stock ORFS flow on the controller and prints routing, slack and power figures."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flow import reports  # noqa: E402

FLOW_DIR = ROOT / "flow"
WORK_HOME = ROOT / "build" / "flow" / "orfs"
PLATFORM = "sky130hd"
DESIGN = "hanoc_ctrl"
CORNER_LIBERTY = {"slow": "ss_n40C_1v40", "fast": "ff_n40C_1v95"}
CORES = 3

# Power comes from one conversion of 30 pF at M = 32: the routed netlist simulated in Icarus on the
# kit's functional cell models, its toggles read back into report_power with the tt Liberty. CLK
# runs at 1 MHz, OSC1 on the sensor and OSC2 on CREF, each running only while RUN is high. Their
# periods are the osc_period fit at tt on the extracted oscillator (design notes, Period grew as
# the square root of the load), T = 0.451 C - 0.097 + 0.241 sqrt(C) in us and pF, at 30 and 8 pF.
OSC1_PERIOD_NS = 14750
OSC2_PERIOD_NS = 4190
# what the RTL counts with these periods
EXPECTED_COUNT = 112


def environment_path(name):
    value = os.environ.get(name, "")
    if not value:
        raise reports.ReportError(f"{name} is not set")
    path = Path(value)
    if not path.is_dir():
        raise reports.ReportError(f"{name} is {value}, which is not a folder")
    return path


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise reports.ReportError(f"{name} is not on PATH")
    return path


def run(command, log, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise reports.ReportError(f"{command[0]} exited with {result.returncode}, see {log}")


def run_openroad(openroad, script, log, env):
    run([openroad, "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(FLOW_DIR / script)],
        log, env)


def activity(pdk_root, netlist, env):
    """Toggles of every pin of the routed netlist over one conversion, as a VCD."""
    models = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    folder = WORK_HOME / "activity"
    folder.mkdir()
    compiled = folder / "power_tb.vvp"
    run([tool("iverilog"), "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
         f"-Ppower_tb.OSC1_PERIOD_NS={OSC1_PERIOD_NS}.0", f"-Ppower_tb.OSC2_PERIOD_NS={OSC2_PERIOD_NS}.0",
         "-o", str(compiled), str(FLOW_DIR / "power_tb.sv"), str(netlist),
         str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v")],
        folder / "iverilog.log", env)
    log = folder / "vvp.log"
    with open(log, "w") as stream:
        result = subprocess.run([tool("vvp"), "-n", str(compiled)], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise reports.ReportError(f"vvp exited with {result.returncode}, see {log}")
    count = reports.conversion_count(log.read_text(), log.name)
    if count != EXPECTED_COUNT:
        raise reports.ReportError(f"the routed netlist counted {count} where {EXPECTED_COUNT} is due, see {log}")
    vcd = folder / "power_tb.vcd"
    if not vcd.is_file():
        raise reports.ReportError(f"the activity run wrote no {vcd}")
    return vcd


def main():
    flow_home = environment_path("FLOW_HOME")
    pdk_root = environment_path("PDK_ROOT")
    library = pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    make = tool("make")
    openroad = tool("openroad")

    # A fresh work folder each run, so that no stage is taken from an older design
    if WORK_HOME.exists():
        shutil.rmtree(WORK_HOME)
    WORK_HOME.mkdir(parents=True)
    home = WORK_HOME / "home"
    home.mkdir()

    # The tools write their settings under HOME, which is empty in CI
    env = dict(os.environ, NUM_CORES=str(CORES), HOME=str(home))
    run([make, "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={WORK_HOME}", f"NUM_CORES={CORES}", "finish"],
        WORK_HOME / "flow.log", env)

    results = WORK_HOME / "results" / PLATFORM / DESIGN / "base"
    report_dir = WORK_HOME / "reports" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise reports.ReportError(f"the flow wrote no {results / name}")

    env.update(RESULTS_DIR=str(results))
    timing = []
    for corner, liberty in CORNER_LIBERTY.items():
        log = WORK_HOME / f"hanoc_timing_{corner}.rpt"
        run_openroad(openroad, "report_timing.tcl", log,
                     dict(env, CORNER=corner, CORNER_LIB=str(library / f"sky130_fd_sc_hd__{liberty}.lib")))
        timing.append(reports.read_report(log))
    vcd = activity(pdk_root, results / "6_final.v", env)
    power_log = WORK_HOME / "hanoc_power.rpt"
    run_openroad(openroad, "report_power.tcl", power_log,
                 dict(env, TT_LIB=str(library / "sky130_fd_sc_hd__tt_025C_1v80.lib"),
                      OSC1_PERIOD_NS=str(OSC1_PERIOD_NS), OSC2_PERIOD_NS=str(OSC2_PERIOD_NS),
                      ACTIVITY_VCD=str(vcd)))

    # An empty DRC report reads as clean, so the router's own count must agree with it
    violations = reports.route_violations(
        reports.read_report(report_dir / "5_route_drc.rpt"), "5_route_drc.rpt")
    route_log = WORK_HOME / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    counted = reports.route_metric(reports.read_report(route_log), route_log.name)
    if counted != violations:
        raise reports.ReportError(f"5_route_drc.rpt lists {violations} violations and {route_log.name} {counted}")
    slacks = reports.corner_slacks("\n".join(timing), "hanoc_timing_*.rpt")
    setup, hold = reports.worst_slacks(slacks, CORNER_LIBERTY)
    power = reports.total_power_uw(
        reports.read_report(power_log), power_log.name)

    for corner in CORNER_LIBERTY:
        print(f"setup slack at {corner}: {slacks[corner]['setup']:.4f} ns, "
              f"hold slack: {slacks[corner]['hold']:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_uw = {power:.4f}")


if __name__ == "__main__":
    try:
        main()
    except reports.ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
