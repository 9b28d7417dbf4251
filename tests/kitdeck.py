"""Deck pieces for the tests that run the kit's models: a header for one process and temperature,
and the ngspice runs."""
import os
from pathlib import Path

from rfwake.ngspice import read_raw, run_deck

ROOT = Path(__file__).resolve().parents[1]

# Resistor and capacitor corners go with the process, as in the sign-off corners.
_PASSIVES = {"tt": ("nom", "typical"), "ss": ("high", "high"), "ff": ("low", "low")}


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
    if not (root / "combined" / "continuous" / "models_diodes.spice").is_file():
        raise FileNotFoundError(f"the SKY130 combined models are not under {root}")
    return root


def header(process: str = "tt", temp: float = 27.0) -> list[str]:
    """The combined models at one process corner, as the sign-off header loads them."""
    res, rescap = _PASSIVES[process]
    combined = pdk_root() / "combined"
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{res}.spice",
             "continuous/models_global.spice", "continuous/models_fet.spice",
             "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{rescap}__cap_{rescap}.spice",
             f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    return ([".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
             "mismatch_factor=1"]
            + [f".include {combined / f}" for f in files]
            + [".option seed=1", f".temp {temp:g}"])


def run(tmp_path: Path, name: str, lines: list[str], allow: tuple = ()) -> tuple[str, dict | None]:
    """Write and run one deck from the project root; returns its output and, if it wrote
    tmp_path/name.raw, the raw file's vectors."""
    deck = tmp_path / f"{name}.sp"
    raw = tmp_path / f"{name}.raw"
    deck.write_text("\n".join(lines).replace("{raw}", str(raw)) + "\n")
    out = run_deck(deck, cwd=ROOT, timeout_s=600, allow=allow)
    return out, (read_raw(raw) if raw.exists() else None)
