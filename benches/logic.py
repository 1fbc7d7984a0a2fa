"""Logic bench: the controller around the real-number model in Icarus, printing failures."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "hanoc_ctrl.sv"
MODEL = ROOT / "rtl" / "hanoc_model.sv"
PARAMS = ROOT / "hanoc" / "model_tt.params"
SEED = 1


class BenchError(Exception):
    pass


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path.cwd())
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(name, sources, folder, plusargs=()):
    """Compile with iverilog -g2012 and run vvp, returning what it printed."""
    output = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{result.stdout}{result.stderr}")

    result = subprocess.run(["vvp", "-n", str(output), *plusargs], cwd=folder,
                            capture_output=True, text=True, check=False)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp {name} exited {result.returncode}:\n{result.stdout[-3000:]}{result.stderr}")
    return result.stdout


def parse_summary(text, bench, counted, tally=r"^FAIL "):
    """Read '<bench> summary: C checks, N <counted>' and return (C, N).

    The line must appear exactly once, and N must agree with the FAIL lines: their number, or the
    sum of the number that tally captures from each.
    """
    pattern = re.compile(rf"^{re.escape(bench)} summary: (\d+) checks, (\d+) {re.escape(counted)}$", re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one '{bench} summary' line, found {len(found)}")
    checks, failures = (int(value) for value in found[0])
    if checks == 0:
        raise BenchError(f"{bench} made no checks")
    matches = re.findall(tally, text, re.M)
    listed = sum(int(value) for value in matches) if re.compile(tally).groups else len(matches)
    if listed != failures:
        raise BenchError(f"{bench} reports {failures} {counted} but lists {listed} FAIL lines")
    return checks, failures


def main():
    folder = run_folder()
    text = simulate("logic_tb", [ROOT / "benches" / "logic_tb.sv", CONTROLLER, MODEL], folder,
                    [f"+hanoc_params={PARAMS}", f"+hanoc_seed={SEED}"])
    checks, failures = parse_summary(text, "logic_tb", "failures")
    # signoff's own verdict lines start with FAIL, so the bench's are renamed
    for line in text.splitlines():
        if line.startswith("FAIL "):
            print(f"check failed: {line[5:]}")
    print(f"logic_tb made {checks} checks")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
