"""The summary parsing and Icarus runs of the logic and reset benches."""

import importlib.util
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load(name):
    sys.path.insert(0, str(BENCHES))
    try:
        spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(BENCHES))
    return module


logic = load("logic")
reset = load("reset")

LOGIC_TWO_FAILURES = """\
logic_tb: corner tt, M_SEL 0 to 7, CLK 1 MHz and 32.768 kHz
FAIL direct 20 pF M 32 count: count 76, model gives 77.644 (at 512.000 us)
FAIL 32 kHz OVF 200 pF flags: OVF 0 COUNT 16383 SWAPPED 0 TIMEOUT 0 (at 9000.000 us)
logic_tb summary: 532 checks, 2 failures
"""

RESET_UNKNOWN = """\
FAIL in reset from power-up: COUNT_B has 14 unknown bits (xxxxxxxxxxxxxx)
FAIL after reset at 1 MHz: RUN has 1 unknown bits (x)
reset_tb summary: 7 checks, 15 unknown output bits
"""


def test_logic_summary_read():
    assert logic.parse_summary(LOGIC_TWO_FAILURES, "logic_tb", "failures") == (532, 2)
    clean = "logic_tb summary: 17 checks, 0 failures\n"
    assert logic.parse_summary(clean, "logic_tb", "failures") == (17, 0)


def test_reset_summary_sums_bits():
    checks, unknown = logic.parse_summary(RESET_UNKNOWN, "reset_tb", "unknown output bits", reset.UNKNOWN_BITS)
    assert (checks, unknown) == (7, 15)


@pytest.mark.parametrize("text", [
    "",
    "logic_tb: corner tt\n",
    "logic_tb summary: 532 checks, two failures\n",
    "logic_tb summary: 532 checks\n",
    "logic_tb summary: 532 checks, 0 failures\nlogic_tb summary: 532 checks, 0 failures\n",
    "logic_tb summary: 0 checks, 0 failures\n",
    "reset_tb summary: 7 checks, 0 failures\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_summary(text, "logic_tb", "failures")


def test_failures_must_match_listed_lines():
    with pytest.raises(logic.BenchError):
        logic.parse_summary(LOGIC_TWO_FAILURES.replace("2 failures", "1 failures"), "logic_tb", "failures")
    with pytest.raises(logic.BenchError):
        logic.parse_summary(LOGIC_TWO_FAILURES.replace("2 failures", "0 failures"), "logic_tb", "failures")
    garbled = RESET_UNKNOWN.replace("15 unknown output", "14 unknown output")
    with pytest.raises(logic.BenchError):
        logic.parse_summary(garbled, "reset_tb", "unknown output bits", reset.UNKNOWN_BITS)


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.simulate("broken", [source], tmp_path)


def test_fatal_run_fails(tmp_path):
    source = tmp_path / "fatal.sv"
    source.write_text("module fatal; initial $fatal(1, \"stopped\"); endmodule\n")
    with pytest.raises(logic.BenchError, match="exited"):
        logic.simulate("fatal", [source], tmp_path)


def test_run_prints(tmp_path):
    source = tmp_path / "summary.sv"
    source.write_text("module summary; initial begin $display(\"logic_tb summary: 3 checks, 0 failures\");"
                      " $finish; end endmodule\n")
    text = logic.simulate("summary", [source], tmp_path)
    assert logic.parse_summary(text, "logic_tb", "failures") == (3, 0)
