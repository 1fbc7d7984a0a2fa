"""ENOB of the real-number model over 1 to 30 pF at M = 256, with its parameters measured at this corner."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from hanoc import enob, model_params, spice, tester  # noqa: E402
from hanoc.measure import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "benches" / "model_tb.sv", ROOT / "rtl" / "hanoc_model.sv", ROOT / "rtl" / "hanoc_ctrl.sv")

STANDARD_PF = 8.0
TRIM_WINDOW = 256
FIELD_LOAD_PF = 1.0
FIELD_WINDOW = 1024
WINDOW = 256
LOADS_PF = tuple(np.round(np.linspace(1.0, 30.0, 146), 3))
SEED = 11
# Icarus runs a conversion at M = 1024 in well under a second; this bounds a hung run.
ICARUS_TIMEOUT_S = 600
RESULT = re.compile(
    r"^conversion (\d+) count (\d+) count_b (\d+) swapped ([01]) overflow ([01]) open ([01]) timeout ([01])$"
)


class BenchError(RuntimeError):
    """A model run that failed or printed something unexpected."""


def m_select(window):
    selects = {32 << code: code for code in range(6)}
    if window not in selects:
        raise BenchError(f"M = {window} is not a window of the controller")
    return selects[window]


class Model:
    """The controller around the real-number model in Icarus, compiled once into the run's folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.build = self.folder / "model_tb.vvp"
        self.runs = 0
        result = subprocess.run(
            ["iverilog", "-g2012", "-o", str(self.build), *map(str, SOURCES)],
            capture_output=True, text=True,
        )
        if result.returncode != 0 or not self.build.is_file():
            raise BenchError(f"iverilog failed: {result.stdout}{result.stderr}")

    def convert(self, params_path, jobs, seed=SEED):
        """Conversions for (test, window, trim, ctrim, load_pf) jobs; returns one dict each."""
        self.runs += 1
        name = f"model_run{self.runs}"
        jobs_path = self.folder / f"{name}_jobs.txt"
        lines = [f"{int(test)} {m_select(window)} {trim} {ctrim} {load:.6f}" for test, window, trim, ctrim, load in jobs]
        jobs_path.write_text("\n".join(lines) + "\n")
        try:
            result = subprocess.run(
                ["vvp", "-n", str(self.build), f"+hanoc_params={params_path}", f"+model_jobs={jobs_path}",
                 f"+hanoc_seed={seed}"],
                capture_output=True, text=True, timeout=ICARUS_TIMEOUT_S,
            )
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"the model ran past {ICARUS_TIMEOUT_S} s on {jobs_path}") from error
        log = self.folder / f"{name}.log"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"vvp exited with {result.returncode}; see {log}")
        conversions = []
        finished = None
        for line in result.stdout.splitlines():
            match = RESULT.match(line.strip())
            if match:
                values = [int(value) for value in match.groups()]
                if values[0] != len(conversions):
                    raise BenchError(f"{log}: conversion {values[0]} out of order")
                keys = ("count", "count_b", "swapped", "overflow", "open", "timeout")
                conversions.append(dict(zip(keys, values[1:])))
            elif line.startswith("conversions "):
                finished = int(line.split()[1])
            elif line.strip() and "$finish called" not in line:
                raise BenchError(f"{log}: unexpected line {line.strip()!r}")
        if finished != len(jobs) or len(conversions) != len(jobs):
            raise BenchError(f"{log}: {len(conversions)} of {len(jobs)} conversions finished")
        for job, conversion in zip(jobs, conversions):
            if conversion["overflow"] or conversion["open"] or conversion["timeout"]:
                raise BenchError(f"the conversion at {job[4]:g} pF raised a flag: {conversion}")
        return conversions


def test_counts(model, params_path, window, load_pf, trim, ctrim):
    (result,) = model.convert(params_path, [(1, window, trim, ctrim, load_pf)])
    return result["count"], result["count_b"]


def true_gain(params, load_pf, trim, ctrim):
    """The gain ratio that a test-mode pair measures without quantisation, from the model's equations."""
    fit1 = tuple(params[f"osc1_{key}"] for key in model_params.FIT_KEYS)
    fit2 = tuple(params[f"osc2_{key}"] for key in model_params.FIT_KEYS)
    cref = params[f"cref_pf_{ctrim}"]
    scale = (1.0 + params["residual_gain"]) / params[f"trim_gain_{trim}"]
    product = model_params.period_at(fit1, load_pf) * model_params.period_at(fit1, cref)
    product /= model_params.period_at(fit2, load_pf) * model_params.period_at(fit2, cref) * scale**2
    return product**0.5


def main():
    header, netlist, folder = spice.signoff_files()
    corner = spice.environment("SIGNOFF_CORNER")
    folder = Path(folder)

    measured = model_params.measure(header, netlist, folder, corner)
    params = measured.params
    params_path = folder / f"model_{corner}.params"
    model_params.write(params_path, params)
    untrimmed = dict(params, residual_gain=0.0)
    untrimmed_path = folder / f"model_{corner}_no_residual.params"
    model_params.write(untrimmed_path, untrimmed)

    model = Model(folder)

    # tester procedure on the model's own test mode, with the standard and no residual
    procedure = tester.run_procedure(
        lambda trim, ctrim: test_counts(model, untrimmed_path, TRIM_WINDOW, STANDARD_PF, trim, ctrim),
        TRIM_WINDOW, STANDARD_PF,
    )
    trim, ctrim = procedure.trim, procedure.ctrim

    # field rerun of the test mode with the sensor at 1 pF, residual carried
    field_a, field_b = test_counts(model, params_path, FIELD_WINDOW, FIELD_LOAD_PF, trim, ctrim)
    field_gain = (field_a * field_b) ** 0.5 / FIELD_WINDOW
    gain = true_gain(params, FIELD_LOAD_PF, trim, ctrim)

    # The field pair is taken at M = 1024, because at M = 256 a 1 pF sensor gives nA near 40, which
    # the tester refuses, so its product is brought to M = 256 before it maps the swapped counts.
    product = field_a * field_b * (WINDOW / FIELD_WINDOW) ** 2

    # conversions over the range
    results = model.convert(params_path, [(0, WINDOW, trim, ctrim, load) for load in LOADS_PF])
    calibrated, plain = [], []
    for result in results:
        if result["swapped"]:
            calibrated.append(product / result["count"])
            plain.append(enob.plain_count(result["count"], WINDOW))
        else:
            calibrated.append(float(result["count"]))
            plain.append(float(result["count"]))
    record = folder / "model_record.txt"
    record.write_text(
        "# capacitance_pf count calibrated plain swapped\n"
        + "".join(
            f"{load:g} {result['count']} {value:.4f} {other:.4f} {result['swapped']}\n"
            for load, result, value, other in zip(LOADS_PF, results, calibrated, plain)
        )
    )
    linearity = enob.linearity(LOADS_PF, calibrated)
    linearity_plain = enob.linearity(LOADS_PF, plain)

    # the same sweep with the jitter off, which leaves quantisation and the fits' bow
    quiet = dict(params, osc1_jitter_ps=0.0, osc2_jitter_ps=0.0)
    quiet_path = folder / f"model_{corner}_no_jitter.params"
    model_params.write(quiet_path, quiet)
    quiet_results = model.convert(quiet_path, [(0, WINDOW, trim, ctrim, load) for load in LOADS_PF])
    quiet_counts = [
        product / result["count"] if result["swapped"] else float(result["count"]) for result in quiet_results
    ]
    linearity_quiet = enob.linearity(LOADS_PF, quiet_counts)

    print(f"enob_bits = {linearity.enob_bits:.4f}")
    print(f"enob_plain_bits = {linearity_plain.enob_bits:.4f}")
    print(f"enob_no_jitter_bits = {linearity_quiet.enob_bits:.4f}")
    print(f"inl_worst_counts = {linearity.inl_worst_counts:.4f}")
    print(f"inl_rms_counts = {linearity.inl_rms_counts:.4f}")
    print(f"inl_plain_rms_counts = {linearity_plain.inl_rms_counts:.4f}")
    print(f"range_counts = {linearity.range_counts:.2f}")
    print(f"swapped_conversions = {sum(result['swapped'] for result in results)}")
    print(f"trim_code = {trim}")
    print(f"ctrim_code = {ctrim}")
    print(f"pass1_na = {procedure.first_counts[0]}")
    print(f"pass1_nb = {procedure.first_counts[1]}")
    print(f"field_na = {field_a}")
    print(f"field_nb = {field_b}")
    print(f"field_gain = {field_gain:.6f}")
    print(f"model_gain = {gain:.6f}")
    print(f"field_gain_error_pct = {100.0 * (field_gain / gain - 1.0):.4f}")
    for name, value in measured.figures.items():
        print(f"{name} = {value:.6g}")
    for key in model_params.KEYS[1:]:
        if not key.startswith(("trim_gain_", "cref_pf_")):
            print(f"{key} = {params[key]:.6g}")
    print(f"cref_pf_{ctrim} = {params[f'cref_pf_{ctrim}']:.6g}")
    print(f"trim_gain_{trim} = {params[f'trim_gain_{trim}']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (
        BenchError, spice.SimulationError, MeasurementError, model_params.ParameterError,
        enob.EnobError, tester.TrimInputError,
    ) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
