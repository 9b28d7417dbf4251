"""Whole front end from -11 dBm: the WAKE time after a release at trip - 10 mV (signoff command bench)."""
from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path
from typing import Mapping, Sequence

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfwake import decks, iv, ports, trim  # noqa: E402
from rfwake import threshold  # noqa: E402
from rfwake.ngspice import SimulationError, read_raw, run_deck, signoff_env  # noqa: E402


P_DBM = -11.0
PHASE = math.pi
RL = 1e6
T_RF = 1.0 / ports.F_CARRIER
STEPS_PER_CYCLE = 40
BELOW_TRIP = 0.010           # V

# RF path alone, forced at trip - 10 mV
CYC_SETTLE = 1000            # first run
CYC_EXTEND = 1000            # each further run, from the last run's final state
CYC_SETTLE_MAX = 6000        # a forcing current not settled by then fails the bench

# limiter and detector alone, no RF
T_LOAD_RAMP = 20e-6          # s, VOUT ramp from 0 V
T_LOAD_END = 400e-6          # s, the reference starts and RDY rises well within this

# whole circuit
CYC_HOLD = 300               # forced before the release
CYC_FREE = 11000             # most cycles after the release, past the 10 us limit

IC_PER_LINE = 6

# nodes carried from the short runs into the whole circuit
RF_PATH_NODES = ("xdut.", "xma.", "xmb.", "rfp", "rfn", "pa", "pb")
LOAD_NODES = ("xdut.xdet.", "xdut.xlim.", "vref", "t3", "t2", "t1", "t0", "wake")

_PLAIN_NODE = re.compile(r"v\(([a-z_][\w.]*)\)")


class FrontendError(RuntimeError):
    """A start state or a WAKE figure could not be taken from a run."""


def final_voltages(vectors: Mapping[str, np.ndarray], groups: Sequence[str]) -> dict[str, float]:
    """Last value of every plain node voltage in `vectors` that belongs to one of `groups`.

    A group ending in '.' is a subcircuit prefix (every node below it), any other group is one
    node. Device-internal nodes (names with '#') are not plain nodes and are left out. Every
    group must match at least one node, and every value must be finite.
    """
    found: dict[str, float] = {}
    for group in groups:
        hits = 0
        for name, vec in vectors.items():
            m = _PLAIN_NODE.fullmatch(name.lower())
            if not m:
                continue
            node = m.group(1)
            if node == group or (group.endswith(".") and node.startswith(group)):
                vec = np.asarray(vec, dtype=float)
                if vec.ndim != 1 or vec.size == 0 or not np.isfinite(vec[-1]):
                    raise FrontendError(f"node {node} has no finite final value")
                found[node] = float(vec[-1])
                hits += 1
        if hits == 0:
            raise FrontendError(f"no node of group '{group}' in the run")
    return found


def ic_lines(voltages: Mapping[str, float], per_line: int = IC_PER_LINE) -> list[str]:
    """.ic lines setting each node to its voltage, a few nodes a line, sorted by name."""
    if not voltages:
        raise FrontendError("no node voltages for an .ic line")
    items = []
    for node in sorted(voltages):
        value = float(voltages[node])
        if not re.fullmatch(r"[a-z_][\w.]*", node) or not math.isfinite(value):
            raise FrontendError(f"bad initial condition {node} = {value}")
        items.append(f"v({node})={value:.6g}")
    return [".ic " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]


def forcing_current(t, i, period: float, skip_windows: int = 0) -> tuple[float, iv.Settling, list[float]]:
    """Settled magnitude of the forcing current over whole 100-cycle windows that end at the
    run's last point, the first `skip_windows` left out. Judged against 0.5% of it + 1 nA."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise FrontendError("the forcing current has fewer than two points")
    width = iv.WINDOW_CYCLES * period
    count = int(math.floor((t[-1] - t[0]) / width + 1e-9))
    if count - skip_windows < 1:
        raise FrontendError(f"the run holds {count} whole windows, too few")
    means = iv.window_means(t, i, t[-1] - count * width, t[-1], period)[skip_windows:]
    current = abs(means[-1])
    return current, iv.judge_settling(means, iv.current_tolerance(current)), means


def wake_figures(t, wake, vpu: float, t_release: float) -> tuple[float, float]:
    """WAKE / VPU at the release, and the time from the release until WAKE falls through
    0.5 VPU. WAKE below 0.9 VPU at the release, or no fall, fails."""
    if not vpu > 0:
        raise FrontendError(f"pull-up supply must be positive, got {vpu}")
    start = trim.value_at(t, wake, t_release) / vpu
    if start < 0.9:
        raise FrontendError(f"WAKE = {start:.3f} VPU at the release, below 0.9 VPU: "
                            "no defined pre-trip start")
    fall = trim.crossing(t, wake, 0.5 * vpu, "falling", after=t_release)
    return start, fall - t_release


def rf_path_deck(env: Mapping[str, str], v_force: float, cycles: int, raw: Path,
                 state: Sequence[str] = ()) -> str:
    """RF path alone, VOUT forced through 10 ohm; started near v_force, or from `state`."""
    body = decks.rf_path_circuit(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], P_DBM, PHASE, v_force)
    if state:
        body = [line for line in body if line != decks.rect_initial_state(v_force)]
        body += list(state)
    step = T_RF / STEPS_PER_CYCLE
    return "\n".join([
        f"* frontend: RF path forced at {v_force:.4f} V (generated by benches/frontend.py)",
        *body,
        ".control",
        "set num_threads=1",
        "option method=gear",
        f"tran {step:.6g} {cycles * T_RF:.9g} 0 {step:.6g} uic",
        f"write {raw} all",
        ".endc",
        ".end",
    ]) + "\n"


def load_deck(env: Mapping[str, str], v_hold: float, code: int, raw: Path) -> str:
    """Limiter and detector alone at v_hold without RF (rfwake.decks.load_circuit)."""
    # VOUT ramps from 0 V under uic: an operating point can overflow res_xhigh_po at ss_cold
    return "\n".join([
        "* frontend: limiter and detector at the start level (generated by benches/frontend.py)",
        *decks.load_circuit(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                            float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VREF"]),
                            float(env["SIGNOFF_RREF"]), code,
                            f"0 0 {T_LOAD_RAMP:.6g} {v_hold:.6f}"),
        ".control",
        "set num_threads=1",
        "option method=gear",
        f"tran 0.5u {T_LOAD_END:.6g} 0 0.5u uic",
        f"write {raw} all",
        ".endc",
        ".end",
    ]) + "\n"


def whole_deck(env: Mapping[str, str], v_hold: float, code: int, raw: Path,
               state: Sequence[str], wake0: float) -> str:
    t_rel = CYC_HOLD * T_RF
    t_end = t_rel + CYC_FREE * T_RF
    step = T_RF / STEPS_PER_CYCLE
    vpu = float(env["SIGNOFF_VDD"])
    return "\n".join([
        f"* frontend: whole circuit, {P_DBM:g} dBm, phase pi, RL 1 Mohm (generated by benches/frontend.py)",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'spice/rect_npn.sp'}",
        f".include {ROOT / 'spice/rect_wells.sp'}",
        f".include {ROOT / 'spice/rfwake.sp'}",
        f".include {ROOT / 'benches/match.inc'}",
        *decks.rf_ports(P_DBM, PHASE),
        "Xdut RFP RFN VOUT 0 VREF T3 T2 T1 T0 WAKE rfwake",
        "* start state: RF path and load from their own short runs",
        *state,
        f".ic v(vout)={v_hold:.6f} v(vfs)={v_hold:.6f} v(wake)={wake0:.6g}",
        "* application load",
        "CL VOUT 0 100p",
        f"RL VOUT 0 {RL:g}",
        "* bench force, released by a switch",
        f"VFORCE VF 0 DC {v_hold:.6f}",
        "RF VF VFS 10",
        "SREL VFS VOUT CTRL 0 swrel",
        f"VCTRL CTRL 0 PWL(0 1 {t_rel:.9g} 1 {t_rel + 1e-12:.9g} 0)",
        ".model swrel sw(vt=0.5 vh=0.1 ron=1 roff=1e14)",
        *decks.host_side(vpu, float(env["SIGNOFF_VREF"]), float(env["SIGNOFF_RREF"]), code),
        ".save v(vout) v(wake) i(vforce)",
        ".control",
        "set num_threads=1",
        "option method=gear",
        f"stop when time > {t_rel + 20 * T_RF:.9g}",
        f"tran {step:.6g} {t_end:.9g} 0 {step:.6g} uic",
        "delete all",
        f"stop when v(wake) < {0.4 * vpu:.4f}",
        "resume",
        f"write {raw} v(vout) v(wake) i(vforce)",
        ".endc",
        ".end",
    ]) + "\n"


def settle_rf_path(env: Mapping[str, str], v_hold: float, work: Path):
    """Forced runs of the RF path until its forcing current settles; returns the current, its
    settling, the final node voltages and the RF cycles run."""
    cycles_run, runs, state = 0, 0, ()
    while True:
        cycles = CYC_SETTLE if runs == 0 else CYC_EXTEND
        if cycles_run + cycles > CYC_SETTLE_MAX:
            raise FrontendError(f"the RF path at {v_hold:.4f} V did not settle within "
                                f"{cycles_run} cycles: residual {settling.residual * 1e9:.2f} nA "
                                f"against {iv.current_tolerance(current) * 1e9:.2f} nA")
        runs += 1
        raw, sp = work / f"frontend_rf_{runs}.raw", work / f"frontend_rf_{runs}.sp"
        sp.write_text(rf_path_deck(env, v_hold, cycles, raw, state))
        (work / f"frontend_rf_{runs}.log").write_text(run_deck(sp, cwd=ROOT, timeout_s=1800))
        d = read_raw(raw)
        cycles_run += cycles
        # a run from a saved state restarts the match inductors at zero current: its first
        # window is left out
        current, settling, _ = forcing_current(d["time"], d["i(vforce)"], T_RF,
                                               skip_windows=0 if runs == 1 else 1)
        voltages = final_voltages(d, RF_PATH_NODES)
        if settling.settled:
            return current, settling, voltages, cycles_run
        state = ic_lines(voltages)


def main() -> int:
    env = signoff_env()
    vpu = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])
    work = Path(env["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    try:
        # trim and trip
        run = threshold.Runner(env)
        code, pairs = threshold.production_trim(run)
        if temp == threshold.TRIM_TEMP and vpu == threshold.TRIM_VPU:
            trip = pairs[code]
        else:
            trip = run.trips(code, temp, vpu, False)[0]
        v_hold = trip - BELOW_TRIP

        # RF path alone
        i_force, settling, rf_state, rf_cycles = settle_rf_path(env, v_hold, work)

        # limiter and detector alone
        load_raw, load_sp = work / "frontend_load.raw", work / "frontend_load.sp"
        load_sp.write_text(load_deck(env, v_hold, code, load_raw))
        (work / "frontend_load.log").write_text(run_deck(load_sp, cwd=ROOT, timeout_s=600))
        load = read_raw(load_raw)
        if "v(xdut.xdet.rdy)" not in load or "v(vout)" not in load:
            raise FrontendError("the load run wrote no RDY or no VOUT")
        rdy = load["v(xdut.xdet.rdy)"][-1] / load["v(vout)"][-1]
        if rdy < 0.9:
            raise FrontendError(f"RDY = {rdy:.3f} VOUT at the end of the load run: the "
                                "reference did not start")
        load_state = final_voltages(load, LOAD_NODES)

        # whole circuit
        raw, sp = work / "frontend.raw", work / "frontend.sp"
        sp.write_text(whole_deck(env, v_hold, code, raw,
                                 ic_lines(rf_state) + ic_lines(load_state), load_state["wake"]))
        (work / "frontend.log").write_text(run_deck(sp, cwd=ROOT, timeout_s=3600))
        d = read_raw(raw)
        t, vout, wake = d["time"], d["v(vout)"], d["v(wake)"]
        t_rel = CYC_HOLD * T_RF
        wake_start, t_wake = wake_figures(t, wake, vpu, t_rel)
        hold = iv.window_means(t, d["i(vforce)"], t_rel - iv.WINDOW_CYCLES * T_RF, t_rel, T_RF)
        rf_cycles += int(round(t[-1] / T_RF))
    except (SimulationError, FrontendError, trim.TrimError, iv.MeasurementError) as exc:
        print(f"frontend bench failed: {exc}", file=sys.stderr)
        return 1
    times = os.times()
    core_s = times.user + times.system + times.children_user + times.children_system
    print(f"t_wake_us = {t_wake * 1e6:.4f}")
    print(f"vtrip_rise = {trip:.5f}")
    print(f"code = {code}")
    print(f"wake_start_frac = {wake_start:.4f}")
    print(f"vout_release = {trim.value_at(t, vout, t_rel):.5f}")
    print(f"settle_pct = {100 * settling.residual / i_force:.3f}")
    print(f"i_force_ua = {i_force * 1e6:.4f}")
    print(f"i_hold_ua = {abs(hold[-1]) * 1e6:.4f}")
    print(f"rf_cycles = {rf_cycles}")
    print(f"core_s = {core_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
