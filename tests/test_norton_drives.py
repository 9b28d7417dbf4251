"""Fitted Norton drives: the fit log, the drives file, the burst include and the rerun check."""
import pytest

from rfwake import norton

from benchload import load_bench

# 32.5, 31.9, 30.6 uA at 0.3, 0.6, 0.9 V: a slope of -3.166.. uA/V
LOG = """\
* tt, -10 dBm, phase pi; point k: forced VOUT, settled current, settling residual, cycles, residual of the fit
point1_vout_v = 0.3000
point1_i_ua = 32.5000
point1_settle_na = 23.58
point1_cycles = 1200
point1_fit_residual_ua = -0.1
point2_vout_v = 0.6000
point2_i_ua = 31.9000
point2_settle_na = 6.02
point2_cycles = 1200
point2_fit_residual_ua = 0.2
point3_vout_v = 0.9000
point3_i_ua = 30.6000
point3_settle_na = 5.00
point3_cycles = 1200
point3_fit_residual_ua = -0.1
isc_ua = 33.57
rn_kohm = 315.79
v_open_v = 10.590
fit_residual_max_ua = 0.2000
core_s = 80.0
"""


def test_fit_log_known_answer():
    f = norton.parse_fit_log(LOG)
    assert f.isc == pytest.approx(33.5667e-6, abs=1e-10)
    assert f.rn == pytest.approx(1 / 3.16667e-6, rel=1e-5)
    assert [v for v, _ in f.points] == [0.3, 0.6, 0.9]


@pytest.mark.parametrize("edit", [
    lambda s: s.replace("isc_ua = 33.57\n", ""),
    lambda s: s.replace("rn_kohm = 315.79", "rn_kohm = 631.58"),
    lambda s: s.replace("isc_ua = 33.57", "isc_ua = -33.57"),
    lambda s: s.replace("point2_i_ua = 31.9000", "point2_i_ua = 31.9.0"),
    lambda s: s.replace("point3_i_ua = 30.6000\n", ""),
    lambda s: s + "stopped1_vout_v = 1.2000\n",
    lambda s: "",
])
def test_garbled_or_missing_log_fails(edit):
    with pytest.raises(norton.NortonError):
        norton.parse_fit_log(edit(LOG))


def test_drives_file_round_trip(tmp_path):
    f = norton.parse_fit_log(LOG)
    g = norton.fit([(1.2, 119.22e-6), (1.5, 110.11e-6), (1.8, 96.92e-6)])
    path = tmp_path / "drives.toml"
    path.write_text(norton.drives_text({"cold_start": {"tt": (-10.0, f)},
                                        "burst": {"ss_cold": (0.0, g)}}, "a test file\nline two"))
    assert path.read_text().startswith("# a test file\n# line two\n")
    drives = norton.read_drives(path)
    assert norton.drive(drives, "cold_start", "tt") == pytest.approx((f.isc, f.rn), rel=1e-4)
    assert norton.drive(drives, "burst", "ss_cold") == pytest.approx((164.5e-6, 26.9e3), rel=2e-3)
    assert drives["burst"]["ss_cold"][0] == 0.0
    for name, corner in (("burst", "tt"), ("cold", "tt")):
        with pytest.raises(norton.NortonError):
            norton.drive(drives, name, corner)


@pytest.mark.parametrize("text", [
    "[cold_start.tt]\npower_dbm = -10\nisc_ua = 33.5\nvout_v = [0.3, 0.6, 0.9]\ni_ua = [1, 2, 3]\n",
    "[cold_start.tt]\npower_dbm = -10\nisc_ua = 33.5\nrn_kohm = -3\n"
    "vout_v = [0.3, 0.6, 0.9]\ni_ua = [3, 2, 1]\n",
    "[cold_start.tt]\npower_dbm = -10\nisc_ua = 33.5\nrn_kohm = 300\nvout_v = [0.3, 0.6]\n"
    "i_ua = [3, 2]\n",
    "[cold_start.tt\n",
])
def test_broken_drives_file_fails(tmp_path, text):
    path = tmp_path / "drives.toml"
    path.write_text(text)
    with pytest.raises(norton.NortonError):
        norton.read_drives(path)


def test_missing_drives_file_fails(tmp_path):
    with pytest.raises(norton.NortonError):
        norton.read_drives(tmp_path / "none.toml")


def test_writer_reads_each_corner(tmp_path):
    nw = load_bench("norton_write")
    for corner in ("tt", "ff_hot"):
        run = tmp_path / "spec" / "norton" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text(LOG.replace("* tt,", f"* {corner},"))
    runs = nw.read_runs("cold_start", -10.0, tmp_path)
    assert sorted(runs) == ["ff_hot", "tt"]
    with pytest.raises(norton.NortonError):
        nw.read_runs("cold_start", 0.0, tmp_path)
    (tmp_path / "spec" / "norton" / "tt" / "command.log").write_text(LOG.replace("* tt,", "* ss,"))
    with pytest.raises(norton.NortonError):
        nw.read_runs("cold_start", -10.0, tmp_path)
    with pytest.raises(norton.NortonError):
        nw.read_runs("cold_start", -10.0, tmp_path / "empty")


def test_burst_include():
    nw = load_bench("norton_write")
    text = nw.burst_include(norton.fit([(1.2, 119.22e-6), (1.5, 110.11e-6), (1.8, 96.92e-6)]),
                            0.0, "ss_cold")
    assert ".param isc = 164.5" in text and ".param rn = 26.9" in text
    assert all(line.startswith((".param", "*")) for line in text.splitlines())


def test_drive_error():
    check = load_bench("norton_check")
    assert check.drive_error_pct(31.9e-6, 31.9e-6) == 0.0
    assert check.drive_error_pct(33.5e-6, 31.9e-6) == pytest.approx(5.0157, rel=1e-3)
    assert check.drive_error_pct(30.3e-6, 31.9e-6) == pytest.approx(5.0157, rel=1e-3)
    assert check.drive_error_pct(63.8e-6, 31.9e-6) == pytest.approx(100.0)
    for bad in (0.0, -31.9e-6):
        with pytest.raises(norton.NortonError):
            check.drive_error_pct(31.9e-6, bad)
