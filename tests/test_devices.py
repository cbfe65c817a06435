import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("devices", ROOT / "doc" / "devices.py")
devices = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(devices)

CELLS = """
.subckt pair a b
XM1 a b 0 0 sg13_lv_nmos w=1u l=1u ng=4
XM2 b a vdd vdd sg13_lv_pmos w=1u l=1u m=2
XR1 a b 0 rppd w=1u l=2u
.ends pair
.subckt top a b
X1 a b pair
X2 a b
+ pair
Xinv a b vdd 0 sg13g2_inv_1
XM3 a a 0 0 sg13_lv_nmos w=1u l=1u
.ends top
"""
KIT = """
.SUBCKT sg13g2_inv_1 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
"""


def test_counts_each_instance_once_through_the_hierarchy():
    tally = devices.by_block(devices.subcircuits(CELLS), devices.subcircuits(KIT), "top")
    assert tally == {"pair": 4, "sg13g2_inv_1": 2, "top": 1}


def test_unknown_cell_or_top_fails():
    cells = devices.subcircuits(CELLS.replace("X1 a b pair", "X1 a b nocell"))
    with pytest.raises(devices.CountError):
        devices.by_block(cells, devices.subcircuits(KIT), "top")
    with pytest.raises(devices.CountError):
        devices.by_block(devices.subcircuits(CELLS), devices.subcircuits(KIT), "ishwake")
