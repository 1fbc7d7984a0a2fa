"""The trim bench's record of each seed's codes, read back by the runs at slow and fast."""

import importlib.util
import json
from pathlib import Path

import pytest

from hanoc.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
trim_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(trim_bench)


def write(folder, seed, record):
    path = folder / f"seed_{seed}.json"
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    return path


def test_codes_are_read_for_their_own_seed(tmp_path):
    write(tmp_path, 3, {"corner": "tt", "trim": 21, "ctrim": 14})
    write(tmp_path, 4, {"corner": "tt", "trim": 9, "ctrim": 17})
    assert trim_bench.read_codes(tmp_path, 3) == (21, 14)
    assert trim_bench.read_codes(tmp_path, 4) == (9, 17)


def test_missing_seed_fails(tmp_path):
    write(tmp_path, 3, {"corner": "tt", "trim": 21, "ctrim": 14})
    with pytest.raises(SimulationError, match="seed 5"):
        trim_bench.read_codes(tmp_path, 5)


@pytest.mark.parametrize(
    "record",
    [
        "{trim: 21",
        [21, 14],
        {"corner": "tt", "trim": 32, "ctrim": 14},
        {"corner": "tt", "trim": 21, "ctrim": -1},
        {"corner": "tt", "trim": "21", "ctrim": 14},
        {"corner": "tt", "trim": True, "ctrim": 14},
        {"corner": "tt", "ctrim": 14},
        {"corner": "slow", "trim": 21, "ctrim": 14},
        {"trim": 21, "ctrim": 14},
    ],
)
def test_garbled_or_foreign_records_fail(tmp_path, record):
    write(tmp_path, 1, record)
    with pytest.raises(SimulationError):
        trim_bench.read_codes(tmp_path, 1)


def test_command_line_refuses_both_options():
    with pytest.raises(trim_bench.UsageError):
        trim_bench.main(["trim.py", "--codes", "a", "--record", "b"])
    with pytest.raises(trim_bench.UsageError):
        trim_bench.main(["trim.py", "--seeds"])
