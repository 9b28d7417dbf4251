"""The match's sensitivity table from a values.csv."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import match_table  # noqa: E402

GOOD = """row,where,value,unit,netlist
vout_m11dbm,tt,1.672,V,extracted
vout_m11dbm,tt_cm_low,1.650,V,extracted
vout_m11dbm,tt_cm_high,1.690,V,extracted
pce_m10dbm,tt,24.4,%,extracted
pce_m10dbm,tt_cm_low,23.1,%,extracted
pce_m10dbm,tt_cm_high,22.0,%,extracted
function,tt,0.4,us,extracted
"""


def test_table_puts_each_value_in_its_column():
    text = match_table.table(match_table.read_values(GOOD))
    assert "| vout_m11dbm | 1.65 V | 1.672 V | 1.69 V |" in text
    assert "| pce_m10dbm | 23.1 % | 24.4 % | 22 % |" in text
    assert "as extracted" in text and "function" not in text


def test_missing_or_garbled_values_fail():
    with pytest.raises(match_table.TableError):
        match_table.read_values("\n".join(GOOD.splitlines()[:-2]))
    with pytest.raises(match_table.TableError):
        match_table.read_values(GOOD.replace("23.1", "n/a"))
    with pytest.raises(match_table.TableError):
        match_table.read_values(GOOD + "pce_m10dbm,tt,24.5,%,extracted\n")
    with pytest.raises(match_table.TableError):
        match_table.read_values("a,b\n1,2\n")
