"""Reset test: hanoc_ctrl in Icarus from power-up, printing the unknown output bits."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic import CONTROLLER, ROOT, BenchError, parse_summary, run_folder, simulate  # noqa: E402

UNKNOWN_BITS = r"^FAIL .* has (\d+) unknown bits"


def main():
    text = simulate("reset_tb", [ROOT / "benches" / "reset_tb.sv", CONTROLLER], run_folder())
    checks, unknown = parse_summary(text, "reset_tb", "unknown output bits", UNKNOWN_BITS)
    for line in text.splitlines():
        if line.startswith("FAIL "):
            print(f"check failed: {line[5:]}")
    print(f"reset_tb checked every output {checks} times")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
