"""benches/rect_iv.py: the vectors it reads are saved after 'delete all' and before 'tran', and a
collector current that is not a waveform fails instead of reading as zero."""
import importlib.util
from pathlib import Path

import pytest

from rfwake import iv
from rfwake.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]


def _bench():
    spec = importlib.util.spec_from_file_location("rect_iv", ROOT / "benches" / "rect_iv.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


class FakePipe:
    """Records command batches; answers figures_at's batch with the given text."""

    def __init__(self, answer=""):
        self.batches, self.answer = [], answer

    def cmd(self, *commands):
        self.batches.append(list(commands))
        return self.answer


def test_every_collector_vector_is_saved_between_delete_and_tran():
    m = _bench()
    pipe = FakePipe()
    m.Staircase(pipe, 1e6, 1.5)
    first = pipe.batches[0]
    saved = " ".join(c for c in first if c.startswith("save "))
    for v in m.npn_ic_vectors():
        assert v in saved.split()
    assert len(m.npn_ic_vectors()) == 24
    i_del = first.index("delete all")
    i_tran = next(i for i, c in enumerate(first) if c.startswith("tran "))
    i_saves = [i for i, c in enumerate(first) if c.startswith("save ")]
    assert i_del < min(i_saves) and max(i_saves) < i_tran
    assert all(len(c) < 1000 for c in first)


def _answer(n_ic, n_time, m_ic="1.0e-07", descending=False):
    lines = [f"n_ic = {n_ic}", f"n_time = {n_time}", f"m_ic = {m_ic}"]
    fb = [0.1 + 0.01 * j for j in range(18)]
    if descending:
        fb.reverse()
    lines += [f"m_fb{j} = {x:.3f}" for j, x in enumerate(fb)]
    return "\n".join(lines)


def _point():
    return iv.Point(v=1.5, i=0.0, residual=0.0, windows=1, extra={"t0": 0.0, "t1": 1e-7})


def test_single_value_collector_current_fails():
    m = _bench()
    st = m.Staircase.__new__(m.Staircase)
    st.p = FakePipe(_answer("1.000000e+00", "1.764000e+04", "0.000000e+00"))
    with pytest.raises(SimulationError):
        st.figures_at(_point())


@pytest.mark.parametrize("descending", [False, True])
def test_waveform_collector_current_is_read_in_na_and_worst_bias_picked(descending):
    m = _bench()
    st = m.Staircase.__new__(m.Staircase)
    st.p = FakePipe(_answer("1.764000e+04", "1.764000e+04", "1.325e-07", descending))
    fig = st.figures_at(_point())
    assert fig["npn_ic_na"] == pytest.approx(132.5)
    assert fig["vbody_fwd_peak"] == pytest.approx(0.27)


def test_missing_count_line_fails():
    m = _bench()
    st = m.Staircase.__new__(m.Staircase)
    st.p = FakePipe("\n".join(_answer("1.764000e+04", "1.764000e+04").splitlines()[1:]))
    with pytest.raises(SimulationError):
        st.figures_at(_point())
