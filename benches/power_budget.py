"""Power budget of the RF path at -10 dBm, 10 kohm: python3 benches/power_budget.py [VOUT]"""
from __future__ import annotations

import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rect_iv  # noqa: E402
from rfwake import budget, decks, iv, ports  # noqa: E402
from rfwake.ngspice import (  # noqa: E402
    SimulationError, cpu_seconds_since, read_raw, run_deck, signoff_env)

MODE = rect_iv.MODES["m10"]
T = rect_iv.T
SETTLE_CYCLES = 1200
KEEP_CYCLES = 200

# nets of the npn overlay's ports, in rect_npn's order, each through its own 0 V ammeter
NPN_NETS = ["0", "R1", "R2"] + [f"{n}{k}" for k in (1, 2, 3)
                                  for n in ("A", "B", "NA", "NB", "VOUT")]
_LOW = {1: "0", 2: "r1", 3: "r2"}
ROLES = {"xmn": "main_nmos", "xmp": "main_pmos", "xmsn": "sub_nmos", "xmsp": "sub_pmos"}
ROLE_LABELS = {"main_nmos": "main NMOS", "main_pmos": "main PMOS", "sub_nmos": "NMOS sub-circuit",
               "sub_pmos": "PMOS sub-circuit"}

LABELS = {
    "available": "available at the two ports",
    "reflected": "reflected",
    "inductor": "lost in the inductor's series resistance",
    "rect_in": "delivered into the rectifier",
    "npn": "npn overlay",
    "pw2dn": "p-well to deep n-well diodes (pw2dn)",
    "ps2dn": "deep n-well to substrate diodes (ps2dn)",
    "ps2nw": "PMOS n-well to substrate diodes (ps2nw)",
    "mos_junction": "MOS source and drain junctions",
    "load": "delivered to the load (VOUT times its current)",
    "remainder": "remainder: capacitors and gates over the window",
}
LABELS.update({f"channel_{k}_{role}_{part}": f"stage {k} {label} pair, {part} channel loss"
               for k in (1, 2, 3) for role, label in ROLE_LABELS.items()
               for part in ("forward", "reverse")})


def probed_path() -> list[str]:
    """rf_path with a 0 V ammeter in every port of the npn overlay; instance and net names as in
    spice/rf_path.sp, so the same .ic applies."""
    inner = [f"{n}_q" for n in NPN_NETS]
    lines = [".subckt rf_path_probed RFP RFN VOUT VSS",
             "Xrect RFP RFN VOUT VSS A1 B1 NA1 NB1 PA1 PB1 R1 VOUT A2 B2 NA2 NB2 PA2 PB2 R2 "
             "VOUT A3 B3 NA3 NB3 PA3 PB3 VOUT rect",
             "Xnpn " + " ".join(inner) + " rect_npn",
             "Xwell VSS R1 R2 VOUT NA1 NB1 VOUT NA2 NB2 VOUT NA3 NB3 VOUT rect_wells"]
    for net, q in zip(NPN_NETS, inner):
        outer = "VSS" if net == "0" else ("VOUT" if net.startswith("VOUT") else net)
        lines.append(f"VQ_{net} {outer} {q} 0")
    lines.append(".ends rf_path_probed")
    return lines


def _net(net: str) -> str | None:
    if net == "0":
        return None
    if net.startswith("VOUT"):
        return "v(vout)"
    return f"v(xdut.{net.lower()})"


def probes() -> list[budget.Probe]:
    out = [budget.Probe("npn", _net(n), None, f"i(v.xdut.vq_{n.lower()})") for n in NPN_NETS]
    for k in (1, 2, 3):
        stage = f"xdut.xrect.xs{k}"
        wells = f"xdut.xwell.xs{k}"
        dnw = "v(vout)"
        for j, body in ((1, "nb"), (2, "na"), (3, "nb"), (4, "na")):
            out.append(budget.Probe(
                "pw2dn", f"v(xdut.{body}{k})", dnw,
                f"@d.{wells}.xdpw{j}.djunction[id]"))
        out.append(budget.Probe("ps2dn", None, dnw, f"@d.{wells}.xddn.djunction[id]"))
        low = None if _LOW[k] == "0" else f"v(xdut.{_LOW[k]})"
        high = "v(vout)" if k == 3 else f"v(xdut.r{k})"
        out.append(budget.Probe("ps2nw", None, high, f"@d.{wells}.xdnw.djunction[id]"))
        a, b, na, nb = (f"v(xdut.{n}{k})" for n in ("a", "b", "na", "nb"))
        pa, pb = f"v(xdut.pa{k})", f"v(xdut.pb{k})"
        # (device, model, body, drain, source)
        mos = [("xmn1", "nfet", nb, a, low), ("xmn1f", "nfet", nb, a, low),
               ("xmn2", "nfet", na, b, low), ("xmn2f", "nfet", na, b, low),
               ("xmsn1", "nfet", nb, na, low), ("xmsn2", "nfet", na, nb, low),
               ("xmp1", "pfet", high, a, high), ("xmp2", "pfet", high, b, high),
               ("xmsp1", "pfet", high, pa, high), ("xmsp2", "pfet", high, pb, high)]
        for dev, kind, body, drain, source in mos:
            m = f"@m.{stage}.{dev}.msky130_fd_pr__{kind}_01v8_lvt"
            out.append(budget.Probe("mos_junction", body, drain, f"{m}[ibd]"))
            if source != body:
                out.append(budget.Probe("mos_junction", body, source, f"{m}[ibs]"))
        # NMOS draw charge up from the low rail, PMOS push it into the high rail
        for dev, kind, body, drain, source in mos:
            m = f"@m.{stage}.{dev}.msky130_fd_pr__{kind}_01v8_lvt"
            role = ROLES[dev.rstrip("f").rstrip("12")]
            for part in ("forward", "reverse"):
                out.append(budget.Channel(f"channel_{k}_{role}_{part}", drain, source, f"{m}[id]",
                                          1 if kind == "pfet" else -1, part))
    return out


def budget_ports() -> list[budget.Port]:
    # the source's branch current flows into its + terminal, so the current towards the
    # rectifier is its negative
    return [budget.Port("A", "v(srca)", "v(pa)", "v(xma.nlm)", "v(rfp)", "i(vpa)", -1.0),
            budget.Port("B", "v(srcb)", "v(pb)", "v(xmb.nlm)", "v(rfn)", "i(vpb)", -1.0)]


def save_names() -> list[str]:
    names = {"v(vout)", "i(vforce)"}
    for p in budget_ports():
        names |= {p.source, p.port, p.coil, p.rect, p.current}
    for pr in probes():
        if isinstance(pr, budget.Channel):
            names |= {x for x in (pr.drain, pr.source, pr.current) if x}
        else:
            names |= {x for x in (pr.v_plus, pr.v_minus, pr.current) if x}
    return sorted(names)


def deck_text(env: dict, vout: float, raw: Path) -> str:
    circuit = decks.rf_path_circuit(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], MODE.p_dbm,
                                    MODE.phases[0], vout)
    circuit = [line.replace(" rf_path", " rf_path_probed") if line.startswith("Xdut ") else line
               for line in circuit]
    step = T / rect_iv.STEPS_PER_CYCLE
    t_stop = (SETTLE_CYCLES + KEEP_CYCLES) * T
    saves = [f".save {name}" for name in save_names()]
    return "\n".join([
        f"* power budget point: {MODE.p_dbm:g} dBm, VOUT {vout:.5f} V "
        "(generated by benches/power_budget.py)",
        *circuit,
        *probed_path(),
        *saves,
        ".control",
        "set num_threads=1",
        "option method=gear",
        # saving starts two cycles early so that the first kept cycle lies inside the data
        f"tran {step:.6g} {t_stop:.12g} {(SETTLE_CYCLES - 2) * T:.12g} {step:.6g}",
        f"write {raw}",
        ".endc",
        ".end",
    ]) + "\n"


def run_point(env: dict, vout: float, work: Path) -> dict:
    raw = work / "budget.raw"
    deck = work / "budget.sp"
    deck.write_text(deck_text(env, vout, raw))
    (work / "budget.log").write_text(run_deck(deck, cwd=ROOT, timeout_s=rect_iv.RUN_TIMEOUT_S))
    data = read_raw(raw)
    t1 = (SETTLE_CYCLES + KEEP_CYCLES) * T
    t = data.get("time")
    if t is None or t[-1] < t1 * (1 - 1e-9):
        raise SimulationError(f"budget point stopped before {t1:.6g} s")
    # the last time point can fall a rounding error short of the stop time
    t1 = min(t1, float(t[-1]))
    b = budget.budget(data, budget_ports(), probes(), "v(vout)", "i(vforce)", ports.R_SOURCE,
                      t1 - KEEP_CYCLES * T, t1, T)
    raw.unlink()
    return b


def channel_sum(b: dict, part: str) -> float:
    return sum(w for term, w in b["parts"].items()
               if term.startswith("channel_") and term.endswith(f"_{part}"))


def markdown(b: dict, vout: float, corner: str, how: str, run_dir: str, core_s: float) -> str:
    rows = budget.table(b, LABELS)
    lines = [
        "| term | uW | % of available |",
        "|---|---|---|",
        *(f"| {label} | {uw:.2f} | {pct:.1f} |" for label, uw, pct in rows),
    ]
    return "\n".join([
        "Generated by `make power_budget` (benches/power_budget.py); do not edit by hand.",
        "",
        "# Power budget of the rectifier at -10 dBm",
        "",
        f"The RF path at {MODE.p_dbm:g} dBm, phase pi, {MODE.rl / 1e3:g} kohm, corner {corner}, "
        f"VOUT forced to {vout:.4f} V ({how}). Every term is a mean of v times i over the last "
        f"{KEEP_CYCLES} RF cycles after {SETTLE_CYCLES}, at {rect_iv.STEPS_PER_CYCLE} steps a "
        "cycle. The reflected power at a port is the mean of (v - vs/2)^2 over 50 ohm, vs the "
        "source's open-circuit voltage.",
        "",
        *lines,
        "",
        f"The port terms (reflected, inductor, into the rectifier) add up to the available power "
        f"within {b['closure'] * 1e6:.3f} uW ({100 * b['closure'] / b['available']:.2f}%; the "
        f"bench fails beyond {budget.CLOSURE_TOL:.0%}). Every term moved by at most "
        f"{max(abs(x) for x in b['drift'].values()) * 1e6:.3f} uW between the two "
        f"{KEEP_CYCLES // 2}-cycle halves (the bench fails beyond {budget.SETTLE_TOL:.0%} of "
        "the available power). The MOS source and drain junctions are the n+ and p+ diodes "
        "inside the transistor models. A channel loss is |vds| times the channel current, "
        "forward while that current runs in the rectified direction (into the NMOS from its "
        "low rail, out of the PMOS into its high rail) and reverse while it runs back; each "
        "row is one stage's pair of devices. The remainder holds the gate currents and "
        "whatever the capacitors' stored energy changed over the window.",
        "",
        f"All channels: forward {channel_sum(b, 'forward') * 1e6:.2f} uW, reverse "
        f"{channel_sum(b, 'reverse') * 1e6:.2f} uW.",
        "",
        f"Run: `signoff sim signoff/budget/budget.toml rect_budget --corner {corner}`, in "
        f"{run_dir}, {core_s:.0f} core-seconds.",
    ]) + "\n"


def main(argv: list[str]) -> int:
    if len(argv) > 2:
        print("usage: power_budget.py [VOUT]", file=sys.stderr)
        return 2
    t_cpu = time.process_time()
    try:
        env = signoff_env()
        work = Path(env["SIGNOFF_DIR"]) / "power_budget"
        work.mkdir(parents=True, exist_ok=True)
        if len(argv) == 2:
            vout = float(argv[1])
            if not (math.isfinite(vout) and vout > 0):
                raise SimulationError(f"VOUT must be a positive number, got {argv[1]}")
            how = "given on the command line"
        else:
            crossings, _, _ = rect_iv.measure(MODE, env, work / "crossing")
            vout = crossings[0].v
            how = "the rect_m10 crossing found by this run"
        b = run_point(env, vout, work)
        core_s = cpu_seconds_since(t_cpu)
        run_dir = Path(env["SIGNOFF_DIR"]).resolve()
        if run_dir.is_relative_to(ROOT):
            run_dir = run_dir.relative_to(ROOT)
        text = markdown(b, vout, env["SIGNOFF_CORNER"], how, str(run_dir), core_s)
    except (SimulationError, iv.MeasurementError, budget.BudgetError, ValueError) as exc:
        print(f"power_budget failed: {exc}", file=sys.stderr)
        return 1
    (work / "power-budget.md").write_text(text)
    print(f"vout = {vout:.4f}")
    print(f"pce_pct = {100.0 * iv.pce(vout, MODE.rl, ports.dbm_to_w(MODE.p_dbm)):.3f}")
    for label, uw, pct in budget.table(b, {}):
        print(f"{label.replace(', port ', '_').replace(' ', '_')}_uw = {uw:.4f}")
    print(f"channel_forward_uw = {channel_sum(b, 'forward') * 1e6:.4f}")
    print(f"channel_reverse_uw = {channel_sum(b, 'reverse') * 1e6:.4f}")
    print(f"closure_uw = {b['closure'] * 1e6:.4f}")
    print(f"core_s = {core_s:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
