"""Post script of the plain decks: core_s from ngspice's own CPU count in run.log."""
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

_LINE = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$")


def core_seconds(text: str) -> float:
    """The last analysis time that ngspice printed; none, or one that is not a number, fails."""
    last = None
    for line in text.splitlines():
        if line.strip().startswith("Total analysis time"):
            m = _LINE.match(line)
            if not m:
                raise ValueError(f"garbled analysis time line: {line.strip()!r}")
            try:
                last = float(m.group(1))
            except ValueError as exc:
                raise ValueError(f"analysis time is not a number: {line.strip()!r}") from exc
            if not last >= 0.0:
                raise ValueError(f"analysis time is negative or not finite: {last}")
    if last is None:
        raise ValueError("no 'Total analysis time' line: the deck printed no rusage time")
    return last


def main() -> int:
    try:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        print(f"core_s = {core_seconds(log.read_text()):.2f}")
    except (KeyError, OSError, ValueError) as exc:
        print(f"core_time failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
