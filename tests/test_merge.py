import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "merge.py"
spec = importlib.util.spec_from_file_location("merge", SCRIPT)
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

FINGERS = """.subckt cell A B G VDD VSS
X1 A G VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X2 B G VSS VSS sg13_lv_nmos ad=3p pd=8u as=2p ps=6u w=10u l=1u pre_layout=0
X3 VSS G A VSS sg13_lv_nmos ad=2p pd=6u as=3p ps=8u w=10u l=1u pre_layout=0
X4 A G VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=1u pre_layout=0
X5 VDD VDD VDD VDD sg13_lv_pmos ad=9p pd=9u as=9p ps=9u w=8u l=2u pre_layout=0
X6 A B rppd l=10u w=1u
C1 A B 1e-16
.ends cell
""".splitlines(keepends=True)


def transistors(lines):
    return [line.split() for line in lines if "sg13_lv" in line]


def test_parallel_fingers_become_one_instance_with_junctions_by_side():
    merged = merge.merge(FINGERS)
    devices = transistors(merged)
    assert len(devices) == 3
    first = devices[0]
    assert first[:6] == ["X1", "A", "G", "VSS", "VSS", "sg13_lv_nmos"]
    assert "m=2" in first
    # X3 is X1 turned round: its 3p source area sits on A, the drain side
    assert "ad=2e-12" in first and "as=2e-12" in first
    assert "pd=6e-06" in first and "ps=6e-06" in first
    assert any(device[0] == "X2" and "m=1" in device for device in devices)
    assert any(device[0] == "X4" and "w=5u" in device for device in devices)


def test_shorted_dummies_go_and_other_lines_stay():
    merged = merge.merge(FINGERS)
    assert not any(line.startswith("X5 ") for line in merged)
    assert "X6 A B rppd l=10u w=1u\n" in merged
    assert "C1 A B 1e-16\n" in merged


def test_garbled_or_empty_netlists_fail(tmp_path):
    with pytest.raises(merge.NetlistError):
        merge.merge(["X1 A G VSS VSS sg13_lv_nmos w=10u l=1u ad\n"])
    with pytest.raises(merge.NetlistError):
        merge.merge(["X1 A G VSS VSS sg13_lv_nmos w=10x l=1u ad=1p\n",
                     "X2 A G VSS VSS sg13_lv_nmos w=10x l=1u ad=1p\n"])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert merge.main(["merge", str(empty), str(tmp_path / "out.spice")]) == 1
    assert merge.main(["merge", str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
