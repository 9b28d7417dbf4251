"""benches/core_time.py: the decks' core_s from ngspice's cumulative analysis time."""
from pathlib import Path

import pytest

from benchload import load_bench

ROOT = Path(__file__).resolve().parents[1]
core_time = load_bench("core_time")


def test_last_cumulative_value_is_taken():
    text = (ROOT / "tests/cases/ngspice_rusage.log").read_text()
    assert core_time.core_seconds(text) == pytest.approx(1.04069)


def test_order_decides_not_size():
    # cumulative: the last line stands even when an earlier one is larger (a second circuit)
    text = "Total analysis time (seconds) = 2.5\nTotal analysis time (seconds) = 0.75\n"
    assert core_time.core_seconds(text) == pytest.approx(0.75)


@pytest.mark.parametrize("text", [
    "",
    "No. of Data Rows : 10\n",
    "Total analysis time (seconds) = \n",
    "Total analysis time (seconds) = fast\n",
    "Total analysis time (seconds) = -1.0\n",
])
def test_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        core_time.core_seconds(text)
