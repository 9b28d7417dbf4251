"""Plot of the cold-start runs: python3 benches/plot_cold_start.py OUT PNG (OUT from signoff sim)."""
from __future__ import annotations

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rfwake.ngspice import SimulationError, read_raw  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: plot_cold_start.py OUT PNG", file=sys.stderr)
        return 2
    out, png = Path(argv[1]), Path(argv[2])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True,
                                      gridspec_kw={"height_ratios": [2, 1]})
    try:
        for corner in CORNERS:
            d = read_raw(out / "spec" / "cold_start" / corner / "cold_start.raw")
            t = d["time"] * 1e6
            colour = COLOURS[corner]
            top.plot(t, d["v(vout)"], color=colour, label=f"VOUT {corner}")
            top.plot(t, d["v(xdet.rdy)"], color=colour, ls=":", label=f"RDY {corner}")
            bottom.plot(t, d["i(vlim)"] * 1e6, color=colour, label=corner)
    except (SimulationError, KeyError) as exc:
        print(f"plot_cold_start: {exc}", file=sys.stderr)
        return 1

    top.axhline(1.0, color="grey", lw=0.6)
    top.set_ylabel("V")
    top.legend(fontsize=7, ncol=3, loc="lower right")
    top.set_title("Cold start at -10 dBm (Norton drive), limiter and detector, schematic", fontsize=9)
    bottom.set_ylabel("limiter, uA")
    bottom.set_xlabel("time, us")
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(png, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
