"""Write the tester procedure's TRIM gain table from a tt run of benches/trim_table.sp."""

import json
import re
import subprocess
import sys
from pathlib import Path

from .tester import CODES, TABLE_PATH, check_gain_table

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^gain_code_(\d+) = ([-+0-9.eE]+)$", re.MULTILINE)
LOG = ROOT / "build" / "signoff" / "characterise.sim.trim_table" / "spec" / "trim_table" / "tt" / "run.log"


def main():
    command = ["signoff", "sim", "benches/characterise.toml", "trim_table", "--corner", "tt"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        return 1
    try:
        text = LOG.read_text()
    except OSError as error:
        print(f"cannot read {LOG}: {error}", file=sys.stderr)
        return 1
    found = {int(code): float(value) for code, value in LINE.findall(text)}
    if sorted(found) != list(range(CODES)):
        print(f"the run printed codes {sorted(found)}, not all {CODES}", file=sys.stderr)
        print(text, file=sys.stderr)
        return 1
    table = check_gain_table([found[code] for code in range(CODES)])
    record = {
        "generated_by": "python -m hanoc.trim_table (make trim-table)",
        "run": "signoff sim benches/characterise.toml trim_table --corner tt, extracted oscillator and bias, one oscillator at 8 pF",
        "relative_gain": [round(value, 6) for value in table],
    }
    TABLE_PATH.write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {TABLE_PATH.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
