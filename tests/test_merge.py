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


FLOATING = """.subckt cell A B
X1 A B VSS VSS sg13_lv_nmos w=1u l=1u
C1 A F 1e-15
C2 F B 3e-15
C3 A B 1e-16
Rfloat0 F 0 1e15
.ends cell
""".splitlines(keepends=True)


def capacitors(lines):
    return {tuple(sorted(line.split()[1:3])): float(line.split()[3])
            for line in lines if line.startswith("C")}


def test_capacitor_only_node_becomes_its_series_value():
    reduced = merge.reduce(FLOATING)
    assert capacitors(reduced) == {("A", "B"): pytest.approx(0.75e-15 + 1e-16)}
    assert not any(line.startswith("Rfloat") for line in reduced)


def bars(count, length="10u"):
    nodes = ["A"] + [f"n{index}" for index in range(1, count)] + ["B"]
    lines = [".subckt cell A B\n"]
    for index in range(count):
        lines.append(f"X{index} {nodes[index]} {nodes[index + 1]} VSS rppd l={length} w=0.5u\n")
    lines.append("C1 n1 VSS 2e-15\n")
    lines.append(f"C2 n{count - 1} n1 1e-15\n")
    lines.append(".ends cell\n")
    return lines


def test_bar_chain_joins_into_segments_of_summed_length():
    reduced = merge.reduce(bars(4), segment=2)
    resistors = [line.split() for line in reduced if " rppd " in line]
    assert sorted((words[1], words[2]) for words in resistors) == [("A", "n2"), ("n2", "B")]
    assert all("l=20u" in words for words in resistors)
    # n1 is one bar from A and from n2: the tie goes to the joint nearer the start
    assert capacitors(reduced) == {("A", "VSS"): pytest.approx(2e-15),
                                   ("A", "n2"): pytest.approx(1e-15)}


def test_chain_shorter_than_a_segment_is_one_resistor():
    reduced = merge.reduce(bars(3, "7u"), segment=5)
    resistors = [line.split() for line in reduced if " rppd " in line]
    assert len(resistors) == 1 and resistors[0][1:3] == ["A", "B"] and "l=21u" in resistors[0]


def test_float_node_with_a_device_fails():
    lines = FLOATING[:1] + ["X2 F B VSS VSS sg13_lv_nmos w=1u l=1u\n"] + FLOATING[1:]
    with pytest.raises(merge.NetlistError):
        merge.reduce(lines)
