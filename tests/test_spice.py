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


def test_controller_is_linked_under_a_lower_case_name(tmp_path):
    build = tmp_path / "Build" / "Hanoc_Ctrl.vvp"
    build.parent.mkdir()
    build.write_text("stand-in\n")
    folder = tmp_path / "Run"
    line = spice.cosim_model(folder, build=build)
    assert 'sim_args=["hanoc_ctrl.vvp"]' in line
    assert (folder / "hanoc_ctrl.vvp").resolve() == build.resolve()
    # a link left by an earlier build elsewhere is replaced
    other = tmp_path / "Other" / "hanoc_ctrl.vvp"
    other.parent.mkdir()
    other.write_text("other\n")
    spice.cosim_model(folder, build=other)
    assert (folder / "hanoc_ctrl.vvp").resolve() == other.resolve()


def test_controller_name_that_cannot_stand_in_sim_args_is_refused(tmp_path):
    build = tmp_path / "hanoc ctrl.vvp"
    build.write_text("stand-in\n")
    with pytest.raises(spice.SimulationError, match="cannot stand"):
        spice.cosim_model(tmp_path / "run", build=build)
