"""A bench script from benches/ loaded as a module, for its tests."""
import importlib.util
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"


def load_bench(name: str):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    # dataclasses look their module up by name
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module
