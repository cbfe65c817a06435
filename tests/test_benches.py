import numpy as np
import pytest

from conftest import second_order_stream
from measure import benches
from measure.__main__ import main
from measure.stream import MeasurementError

PERIOD = benches.PERIOD


def write_stream(path, bits, vdd=1.2, first_edge=0.0):
    """A bench flop output that changes just after each rising clock edge."""
    rows = [(0.0, vdd * bits[0])]
    for index, bit in enumerate(bits):
        edge = first_edge + index * PERIOD
        rows.append((edge + 0.1e-9, vdd * bit))
        rows.append((edge + PERIOD, vdd * bit))
    np.savetxt(path, np.array(rows))


def wake_bits(release, early, late):
    """Filler before the first window, then the two 256-clock windows."""
    lead = int(np.ceil((release + benches.WAKE_DELAY) / PERIOD))
    return np.concatenate([np.zeros(lead, dtype=int), early, late, np.zeros(4, dtype=int)])


def window(ones):
    bits = np.zeros(256, dtype=int)
    bits[:ones] = 1
    return bits


@pytest.mark.parametrize("early, late, error", [(154, 160, 0.0), (160, 154, 6 / 256)])
def test_wake_windows_in_either_order(tmp_path, early, late, error):
    path = tmp_path / "stream.txt"
    write_stream(path, wake_bits(1e-6, window(early), window(late)))
    figures = benches.wake_figures(path, 1e-6, 0.0, 0.6)
    assert figures["density_first"] == pytest.approx(early / 256)
    assert figures["density_second"] == pytest.approx(late / 256)
    assert figures["density_step"] == pytest.approx(6 / 256)
    assert figures["density_error"] == pytest.approx(error)


def test_wake_stream_too_short_fails(tmp_path):
    path = tmp_path / "stream.txt"
    write_stream(path, np.ones(300, dtype=int))
    with pytest.raises(MeasurementError):
        benches.wake_figures(path, 1e-6, 0.0, 0.6)


def test_offset_sign_and_scale(tmp_path):
    for value in (0.02, -0.02):
        path = tmp_path / "stream.txt"
        write_stream(path, second_order_stream(np.full(200, value)))
        figures = benches.offset_figures(path, 10.5 * PERIOD, 160, 0.6)
        assert figures["offset_mv"] == pytest.approx(1e3 * value * 0.5, abs=1.0)


def test_typ_sinad_of_a_modulated_sine(tmp_path):
    path = tmp_path / "stream.txt"
    clocks = np.arange(560)
    write_stream(path, second_order_stream(0.5 * np.sin(2 * np.pi * clocks / 512)))
    figures = benches.typ_figures(path, 32.5 * PERIOD, 512, 1 / 512, 16, 0.6)
    assert figures["sine_sinad_db"] > 35


def test_cpu_seconds_takes_the_last_report(cases, tmp_path):
    assert benches.cpu_seconds(cases / "run_log_excerpt.txt") == 480.0
    empty = tmp_path / "run.log"
    empty.write_text("no report here\n")
    with pytest.raises(MeasurementError):
        benches.cpu_seconds(empty)


def test_loop_figures_from_a_file(cases):
    figures = benches.loop_figures(cases / "three_column_loop.txt", "cm_")
    assert figures["cm_ugf_mhz"] == pytest.approx(1.0, rel=0.05)
    assert figures["cm_pm_deg"] == pytest.approx(135.0, abs=1.0)


def test_command_fails_without_run_folder_or_data(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["wake", "--vdd", "1.2"]) == 1
    assert main(["wake", "--vdd", "1.2", "--dir", str(tmp_path)]) == 1
    (tmp_path / "stream.txt").write_text("0 1.2\n1e-9 garbage\n")
    assert main(["wake", "--vdd", "1.2", "--dir", str(tmp_path)]) == 1
    assert "measure wake" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    write_stream(tmp_path / "stream.txt", wake_bits(1e-6, window(160), window(160)))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 57.6\n")
    assert main(["wake", "--vdd", "1.2", "--dir", str(tmp_path), "--clock-count", "576"]) == 0
    out = capsys.readouterr().out
    assert "density_step = 0" in out
    assert "cpu_s_per_clock = 0.1" in out
