"""Write the tester procedure's CREF table and c0 from tt runs of benches/cref_table.sp and benches/c0_offset.sp."""

import json
import re
import subprocess
import sys
from pathlib import Path

from .tester import CODES, CREF_TABLE_PATH, MID_CODE, TrimInputError, check_c0, check_cref_table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/characterise.toml"
OUT = Path("build") / "signoff" / "cref_table"
CODE_LINE = re.compile(r"^cref_code_(\d+) = ([-+0-9.eE]+)\s*$", re.MULTILINE)
C0_NAMES = ("c0_osc1_pf", "c0_osc2_pf", "c0_pf")


class TableError(RuntimeError):
    pass


def run_benches(*benches):
    """Run the benches at tt into OUT and return each one's log."""
    command = ["signoff", "sim", CONFIG, *benches, "--corner", "tt", "--out", str(OUT)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise TableError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    logs = {}
    for bench in benches:
        path = ROOT / OUT / "spec" / bench / "tt" / "run.log"
        try:
            logs[bench] = path.read_text(errors="replace")
        except OSError as error:
            raise TableError(f"cannot read {path}: {error}") from error
    return " ".join(command), logs


def cref_values(text):
    found = {}
    for code, value in CODE_LINE.findall(text):
        if int(code) in found:
            raise TableError(f"code {code} printed twice")
        found[int(code)] = float(value)
    if sorted(found) != list(range(CODES)):
        raise TableError(f"the CREF run printed codes {sorted(found)}, not all {CODES}")
    return [found[code] for code in range(CODES)]


def figure(text, name):
    matches = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if len(matches) != 1:
        raise TableError(f"the c0 run printed {name} {len(matches)} times")
    return float(matches[0])


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=False)
    status = subprocess.run(
        ["git", "status", "--porcelain", "cells", "benches"], cwd=ROOT, capture_output=True, text=True, check=False
    )
    if head.returncode != 0 or status.returncode != 0:
        raise TableError("cannot read the commit from git")
    return head.stdout.strip() + (" with local changes to cells or benches" if status.stdout.strip() else "")


def record(command, logs, source):
    cref_pf = cref_values(logs["cref_table"])
    relative = check_cref_table([value / cref_pf[MID_CODE] for value in cref_pf])
    c0_osc1, c0_osc2, c0 = (figure(logs["c0_offset"], name) for name in C0_NAMES)
    if abs(c0 - (c0_osc1 + c0_osc2) / 2) > 1e-6:
        raise TableError(f"c0 = {c0} pF is not the mean of {c0_osc1} and {c0_osc2} pF")
    return {
        "generated_by": "python -m hanoc.cref_table (make cref-table)",
        "run": f"{command}, extracted blocks, commit {source}",
        "cref_about": "hanoc_cref alone, charge over the oscillator swing at tt, pF",
        "cref_pf": [round(value, 6) for value in cref_pf],
        "relative_cref": [round(value, 7) for value in relative],
        "c0_about": "intercept over slope of each oscillator's period at 6, 8 and 10 pF on CX through"
        " hanoc_core and 200 ohm, TRIM 16 and CTRIM 0 at tt, pF",
        "c0_osc1_pf": round(c0_osc1, 5),
        "c0_osc2_pf": round(c0_osc2, 5),
        "c0_pf": round(check_c0(c0), 5),
    }


def main():
    try:
        source = commit()
        command, logs = run_benches("cref_table", "c0_offset")
        table = record(command, logs, source)
    except (TableError, TrimInputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    CREF_TABLE_PATH.write_text(json.dumps(table, indent=1) + "\n")
    print(f"wrote {CREF_TABLE_PATH.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
