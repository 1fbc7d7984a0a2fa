"""The convert bench with the trim from the tester procedure on co-simulated test-mode passes at M = 256."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hanoc import spice, tester, topbench  # noqa: E402

STANDARD_PF = 8.0
TRIM_WINDOW_SELECT = 3


class CosimCounts:
    """Test-mode counts from the controller co-simulated with the transistor core."""

    def __init__(self, folder, load):
        self.folder = folder
        self.load = load
        self.passes = 0

    def __call__(self, trim, ctrim):
        self.passes += 1
        result = topbench.convert(
            self.folder, f"trim_pass{self.passes}", self.load,
            test=True, m_sel=TRIM_WINDOW_SELECT, trim=trim, ctrim=ctrim, stop_s=15e-3,
        )
        if result.overflow or result.timeout or result.open_sensor:
            raise spice.SimulationError(f"test-mode pass {self.passes} raised a flag")
        return result.count, result.count_b


def main():
    folder = spice.signoff_files()[2]
    window = 32 << TRIM_WINDOW_SELECT

    # The tester procedure as in the trim and convert benches. A co-simulated pass costs about
    # 45 minutes of one core, and a second pass runs only when the first moves TRIM.
    counts = CosimCounts(folder, topbench.sensor(STANDARD_PF))
    procedure = tester.run_procedure(counts, window, STANDARD_PF)

    count = topbench.direct_count(folder, "convert_20p", 20.0, trim=procedure.trim, ctrim=procedure.ctrim)

    for name, value in procedure.figures().items():
        print(f"{name} = {value}")
    print(f"count = {count}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, tester.TrimInputError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
