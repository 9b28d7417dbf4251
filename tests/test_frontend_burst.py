"""benches/burst_overshoot.sp: its peak reading, run by ngspice on known VOUT waveforms."""
from pathlib import Path

import pytest

from rfwake.ngspice import SimulationError, parse_measures, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "burst_overshoot.sp"


def _control() -> list[str]:
    lines = DECK.read_text().splitlines()
    start, end = lines.index(".control"), lines.index(".endc")
    return lines[start:end + 1]


def _run(tmp_path, pwl: str) -> str:
    deck = tmp_path / "peak.sp"
    deck.write_text("\n".join([
        "peak reading of the burst deck on a known VOUT",
        f"VS VOUT 0 PWL({pwl})",
        "RW WAKE 0 1k",
        *_control(),
        ".end",
    ]) + "\n")
    return run_deck(deck, cwd=tmp_path, timeout_s=120)


def test_peak_known_answer(tmp_path):
    out = _run(tmp_path, "0 0 1u 0.8 60u 1.75 70u 1.70 150u 1.70")
    got = parse_measures(out, ["vpeak", "vpeak_at_end", "t_peak_us"])
    assert got["vpeak"] == pytest.approx(1.75, abs=1e-3)
    assert got["t_peak_us"] == pytest.approx(60.0, abs=0.1)
    assert got["vpeak_at_end"] == 0


@pytest.mark.parametrize("pwl", ["0 0 30u 1.80 40u 1.60 80u 1.70 90u 1.60 150u 1.60",
                                 "0 0 30u 1.70 40u 1.60 80u 1.80 90u 1.60 150u 1.60"])
def test_peak_is_the_higher_of_two_bumps(tmp_path, pwl):
    got = parse_measures(_run(tmp_path, pwl), ["vpeak"])
    assert got["vpeak"] == pytest.approx(1.80, abs=1e-3)


def test_still_rising_prints_no_peak(tmp_path):
    out = _run(tmp_path, "0 0 1u 0.8 150u 1.5")
    assert parse_measures(out, ["vpeak_at_end"])["vpeak_at_end"] == 1
    with pytest.raises(SimulationError):
        parse_measures(out, ["vpeak"])
