"""Tx/TREF at 20 pF: the transistors against the real-number model with parameters measured at this corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import BenchError, Model  # noqa: E402

from hanoc import model_params, spice  # noqa: E402
from hanoc.measure import MeasurementError  # noqa: E402

LOAD_PF = 20.0
WINDOW = 1024


def main():
    header, netlist, folder = spice.signoff_files()
    corner = spice.environment("SIGNOFF_CORNER")
    folder = Path(folder)

    # The model's fits leave 20 pF out; the transistors' own 20 pF run shares their workers.
    trim = model_params.MID_CODE
    measured = model_params.measure(
        header, netlist, folder, corner, extra={"agree_20p": (LOAD_PF, trim, (0,))}
    )
    ctrim = measured.figures["fit_ctrim_code"]

    # Both sides run at TRIM 16 with the CTRIM code of the fit, and the model carries no residual
    # gain, because the transistors here carry none either.
    params = dict(measured.params, residual_gain=0.0)
    params_path = folder / f"agree_{corner}.params"
    model_params.write(params_path, params)

    tx, tref = spice.require(measured.extra["agree_20p"], "t1_direct", "t2_direct")
    transistor_ratio = tx / tref

    # the model's count over 1024 periods, jitter included, and its equations
    (result,) = Model(folder).convert(params_path, [(0, WINDOW, trim, ctrim, LOAD_PF)])
    if result["swapped"]:
        raise BenchError("the model swapped at 20 pF")
    model_ratio = result["count"] / WINDOW
    fit1 = tuple(params[f"osc1_{key}"] for key in model_params.FIT_KEYS)
    fit2 = tuple(params[f"osc2_{key}"] for key in model_params.FIT_KEYS)
    equation_ratio = model_params.period_at(fit1, LOAD_PF) / model_params.period_at(fit2, params[f"cref_pf_{ctrim}"])

    print(f"ratio_error_pct = {100.0 * abs(model_ratio / transistor_ratio - 1.0):.4f}")
    print(f"transistor_ratio = {transistor_ratio:.6f}")
    print(f"model_ratio = {model_ratio:.6f}")
    print(f"model_equation_ratio = {equation_ratio:.6f}")
    print(f"equation_error_pct = {100.0 * abs(equation_ratio / transistor_ratio - 1.0):.4f}")
    print(f"tx_us = {1e6 * tx:.6f}")
    print(f"tref_us = {1e6 * tref:.6f}")
    print(f"trim_code = {trim}")
    print(f"ctrim_code = {ctrim}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, MeasurementError, model_params.ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
