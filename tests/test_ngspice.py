"""Tests of the ngspice runner and readers: a known RC answer, and failure on missing or garbled output."""
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from rfwake.ngspice import SimulationError, cpu_seconds_since, parse_measures, read_raw, run_deck

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    work = tmp_path_factory.mktemp("rc")
    deck = work / "rc_step.sp"
    shutil.copy(CASES / "rc_step.sp", deck)
    out = run_deck(deck, cwd=work, timeout_s=120)
    return work, out


@pytest.mark.parametrize("name", ["rc_step_binary.raw", "rc_step_ascii.raw"])
def test_raw_known_answer(rc_run, name):
    work, _ = rc_run
    vec = read_raw(work / name)
    t, vb = vec["time"], vec["v(b)"]
    # v(b) = 1 - exp(-(t - 1 ns)/1 us); at 1.001 us it is 0.632, at 2.001 us 0.865
    for t_probe, want in ((1.001e-6, 1 - np.exp(-1)), (2.001e-6, 1 - np.exp(-2))):
        assert np.interp(t_probe, t, vb) == pytest.approx(want, abs=0.005)
    # the source delivers current: ngspice's branch current is negative (into the + node)
    assert vec["i(v1)"][len(t) // 4] < 0


def test_measures_read_and_required(rc_run):
    _, out = rc_run
    assert parse_measures(out, ["tau_us"])["tau_us"] == pytest.approx(1.0)
    with pytest.raises(SimulationError):
        parse_measures(out, ["vout"])


def test_garbled_measure_fails():
    with pytest.raises(SimulationError):
        parse_measures("vout = nan\n", ["vout"])
    with pytest.raises(SimulationError):
        parse_measures("vout = failed\n", ["vout"])
    assert parse_measures("vout = -1.5e-3 V\n", ["vout"])["vout"] == pytest.approx(-1.5e-3)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_raw(tmp_path / "none.raw")


def test_truncated_raw_fails(rc_run, tmp_path):
    work, _ = rc_run
    for name in ("rc_step_binary.raw", "rc_step_ascii.raw"):
        data = (work / name).read_bytes()
        cut = tmp_path / name
        cut.write_bytes(data[: len(data) * 2 // 3])
        with pytest.raises(SimulationError):
            read_raw(cut)


def test_garbled_ascii_value_fails(rc_run, tmp_path):
    work, _ = rc_run
    text = (work / "rc_step_ascii.raw").read_text()
    bad = tmp_path / "bad.raw"
    head, _, tail = text.partition("Values:\n")
    bad.write_text(head + "Values:\n" + tail.replace("e-10", "eX10", 1))
    with pytest.raises(SimulationError):
        read_raw(bad)


def test_deck_error_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad\nR1 a 0 1k\nXU1 a b nosuchcell\n.control\nop\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        run_deck(deck, cwd=tmp_path, timeout_s=60)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_deck(tmp_path / "none.sp")


def test_measure_lines_from_pipe_session():
    """Measure lines as the rect bench's ngspice session prints them; a garbled one fails."""
    good = (CASES / "iv_meas_good.txt").read_text()
    assert parse_measures(good, ["m_q"])["m_q"] == pytest.approx(2.09663e-15)
    with pytest.raises(SimulationError):
        parse_measures((CASES / "iv_meas_garbled.txt").read_text(), ["m_q"])
    with pytest.raises(SimulationError):
        parse_measures("", ["m_q"])
    with pytest.raises(SimulationError):
        parse_measures("m_q = \n", ["m_q"])


def test_cpu_seconds_since_counts_own_and_child_time():
    start = time.process_time()
    before = cpu_seconds_since(start)
    subprocess.run([sys.executable, "-c",
                    "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.3: pass"],
                   check=True)
    after = cpu_seconds_since(start)
    # the waited-for child's 0.3 s appears; a factor of 2 either way does not pass
    assert 0.25 < after - before < 0.6
