import pytest

from hanoc import spice


def test_figures_are_read():
    figures = spice.parse("count = 78\ncount_b = 0\nnoise line\n")
    assert figures == {"count": 78.0, "count_b": 0.0}


def test_error_line_voids_the_log():
    with pytest.raises(spice.SimulationError):
        spice.parse("count = 78\nError: unknown subckt\n")


def test_small_shim_reversal_is_tolerated():
    text = "Error: time reversal (0.00109922309->0.001099223081) in Icarus Shim VPI!\ncount = 33\n"
    assert spice.parse(text)["count"] == 33.0


@pytest.mark.parametrize(
    "line",
    [
        # two microseconds behind
        "Error: time reversal (0.001101->0.001099) in Icarus Shim VPI!",
        # SPICE ahead of Verilog is no reversal at all
        "Error: time reversal (0.001099->0.001101) in Icarus Shim VPI!",
        "Error: time reversal (garbled) in Icarus Shim VPI!",
    ],
)
def test_other_shim_reversals_void_the_log(line):
    with pytest.raises(spice.SimulationError):
        spice.parse(line + "\ncount = 33\n")


def test_missing_figure_is_named():
    with pytest.raises(spice.SimulationError, match="count_b"):
        spice.require({"count": 1.0}, "count", "count_b")
