"""A rectifier bench on the extracted netlist less the metal overlap across each MIM unit:
python3 benches/mim_check.py MODE (a mode of rect_iv.py)"""
from __future__ import annotations

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rfwake import mimcheck  # noqa: E402
from rfwake.ngspice import signoff_env  # noqa: E402
import rect_iv  # noqa: E402


def main(argv: list[str]) -> int:
    if len(argv) != 2 or argv[1] not in rect_iv.MODES:
        print("usage: mim_check.py " + "|".join(rect_iv.MODES), file=sys.stderr)
        return 2
    try:
        env = signoff_env()
        text, removed, count = mimcheck.strip_mim_overlap(Path(env["SIGNOFF_NETLIST"]).read_text())
    except (OSError, KeyError, mimcheck.NetlistError) as exc:
        print(f"mim_check failed: {exc}", file=sys.stderr)
        return 1
    stripped = Path(env["SIGNOFF_DIR"]) / "cells_no_mim_overlap.spice"
    stripped.write_text(text)
    os.environ["SIGNOFF_NETLIST"] = str(stripped)
    print(f"mim_overlap_removed_ff = {removed * 1e15:.2f}")
    print(f"mim_overlap_capacitors = {count}")
    sys.stdout.flush()
    return rect_iv.main(["rect_iv.py", argv[1]])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
