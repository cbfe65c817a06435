import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

import transient  # noqa: E402
from measure.stream import MeasurementError  # noqa: E402

DECK = """Test deck
V1 a 0 1
.control
tran 1n 18.6u 0 1n
let p = 2.5
echo "power_mw = $&p"
.endc
.end
"""

# Stands in for ngspice: a deck with a 1 ns step stops, one with 0.5 ns prints
# the echoed figure, and STOP_ALWAYS makes both stop.
FAKE_NGSPICE = """#!/usr/bin/env python3
import os, sys
deck = open(sys.argv[-1]).read()
if "0 0.5n" in deck and not os.environ.get("STOP_ALWAYS"):
    print("power_mw = 2.5")
    print("Total analysis time (seconds) = 1.0")
else:
    print("doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 2.5e-21")
"""


def test_fine_step_halves_the_maximum_step():
    lines = ["title", "tran 1n 18.6u 0 1n", ".end"]
    assert transient.fine_step(lines) == ["title", "tran 1n 18.6u 0 0.5n", ".end"]
    assert transient.fine_step(["t", "tran 1n 2u 0 0.25n"])[1] == "tran 1n 2u 0 0.125n"


@pytest.mark.parametrize("lines", [["t", "tran 1n 2u"], ["t"],
                                   ["t", "tran 1n 2u 0 1n", "tran 1n 3u 0 1n"]])
def test_fine_step_needs_one_transient_with_a_step(lines):
    with pytest.raises(MeasurementError):
        transient.fine_step(lines)


def test_echoed_names():
    assert transient.echoed_names(DECK.splitlines()) == ["power_mw"]


@pytest.fixture
def bench(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    return deck, run


def test_stopped_run_reruns_once_at_half_the_step(bench, capsys):
    deck, run = bench
    assert transient.main([str(deck)]) == 0
    out = capsys.readouterr().out
    assert "power_mw = 2.5" in out
    assert "fine_step_reruns = 1" in out
    assert "too small" in (run / "run_stopped.log").read_text()
    assert "0 0.5n" in (run / "run.sp").read_text()


def test_second_stop_fails(bench, monkeypatch, capsys):
    deck, _ = bench
    monkeypatch.setenv("STOP_ALWAYS", "1")
    assert transient.main([str(deck)]) == 1
    assert "too small" in capsys.readouterr().err


def test_missing_echoed_figure_fails(bench, capsys):
    deck, _ = bench
    deck.write_text(DECK.replace('echo "power_mw = $&p"', 'echo "energy_nj = $&p"'))
    assert transient.main([str(deck)]) == 1
    assert "energy_nj" in capsys.readouterr().err


def test_missing_environment_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert transient.main([str(tmp_path / "deck.sp")]) == 1
