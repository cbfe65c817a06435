import numpy as np
import pytest

from conftest import continuous_loop, second_order_stream
from measure import benches
from measure.__main__ import main
from measure.offset import corrected_input, weighted_count, window_length
from measure.stream import MeasurementError

PERIOD = benches.PERIOD


def write_stream(path, bits, vdd=1.2, first_edge=0.0):
    """DOUT with bit k, decided at rising edge k, from just after falling edge k on."""
    rows = [(0.0, 0.0)]
    for index, bit in enumerate(bits):
        edge = first_edge + (index + 0.5) * PERIOD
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


def test_decided_bit_is_read_at_the_next_rising_edge(tmp_path):
    # DOUT holds bit k only within a quarter clock of rising edge k + 1 and the
    # inverse of bit k in between, so a read half a clock early or late is wrong
    bits = np.array([1, 0, 0, 1, 1, 1, 0, 1])
    time = np.arange(0.0, (bits.size + 1) * PERIOD, PERIOD / 200)
    position = time / PERIOD - 1
    index = np.clip(np.round(position).astype(int), 0, bits.size - 1)
    near = np.abs(position - np.round(position)) < 0.25
    level = np.where(near, bits[index], 1 - bits[index])
    np.savetxt(tmp_path / "stream.txt", np.column_stack([time, 1.2 * level]))
    read = benches.decided_bits(tmp_path / "stream.txt", 0.0, 0, bits.size, 0.6)
    assert list(read) == list(bits)


def test_wake_stream_too_short_fails(tmp_path):
    path = tmp_path / "stream.txt"
    write_stream(path, np.ones(300, dtype=int))
    with pytest.raises(MeasurementError):
        benches.wake_figures(path, 1e-6, 0.0, 0.6)


def write_loop_run(directory, input_v, clocks=56):
    bits, times, first, second = continuous_loop(input_v, clocks)
    write_stream(directory / "stream.txt", bits)
    np.savetxt(directory / "state.txt", np.column_stack([times, first, times, second]))
    return directory / "stream.txt", directory / "state.txt"


@pytest.mark.parametrize("input_mv", [1.3, -2.7])
def test_offset_of_a_known_loop_within_a_tenth_of_a_millivolt(tmp_path, input_mv):
    stream, state = write_loop_run(tmp_path, input_mv * 1e-3)
    figures = benches.offset_figures(stream, state, 0.0, 8, 32, 0.6, 105e-9, 0.02)
    assert 32 <= figures["window_clocks"] <= 48
    assert figures["offset_mv"] == pytest.approx(input_mv, abs=0.1)
    # the count alone is quantized to 1/N of full scale
    assert abs(figures["uncorrected_mv"] - input_mv) > 1.0


def test_offset_window_is_balanced_so_full_scale_error_drops_out(tmp_path):
    stream, state = write_loop_run(tmp_path, 1.3e-3)
    bits = benches.decided_bits(stream, 0.0, 0, 56, 0.6)
    length = window_length(bits, 8, 32, 48)
    assert abs(weighted_count(bits, 8, length)) <= 1.0
    figures = benches.offset_figures(stream, state, 0.0, 8, 32, 0.6, 105e-9, 0.02)
    assert corrected_input(bits, 8, length, 0.0, 0.0, PERIOD, 1.1, 0.0, 0.0) == pytest.approx(
        corrected_input(bits, 8, length, 0.0, 0.0, PERIOD, 1.0, 0.0, 0.0), abs=1e-4)
    assert figures["window_clocks"] == length


def test_offset_correction_needs_the_right_time_constant(tmp_path):
    stream, state = write_loop_run(tmp_path, 1.3e-3)
    figures = benches.offset_figures(stream, state, 0.0, 8, 32, 0.6, 2 * 105e-9, 0.02)
    assert abs(figures["offset_mv"] - 1.3) > 0.5


def test_offset_window_must_end_on_its_starting_bit():
    bits = np.array([0] * 9 + [1] * 50)
    with pytest.raises(MeasurementError):
        window_length(bits, 9, 32, 40)
    assert window_length(np.tile([0, 1], 30), 9, 32, 40) == 32
    assert window_length(np.tile([0, 1], 30), 8, 32, 40) == 32
    # of two ends on the starting bit, the balanced one wins in either order
    assert window_length(np.array([0, 1, 1, 0, 0, 1, 0]), 1, 3, 6) == 4
    assert window_length(np.array([0, 1, 0, 1, 1, 0]), 1, 2, 5) == 2


def test_offset_without_state_file_fails(tmp_path):
    stream, state = write_loop_run(tmp_path, 1.3e-3)
    state.unlink()
    with pytest.raises(MeasurementError):
        benches.offset_figures(stream, state, 0.0, 8, 32, 0.6, 105e-9, 0.02)
    np.savetxt(state, np.zeros((4, 2)))
    with pytest.raises(MeasurementError):
        benches.offset_figures(stream, state, 0.0, 8, 32, 0.6, 105e-9, 0.02)


def test_typ_sinad_of_a_modulated_sine(tmp_path):
    path = tmp_path / "stream.txt"
    clocks = np.arange(560)
    write_stream(path, second_order_stream(0.5 * np.sin(2 * np.pi * clocks / 512)))
    figures = benches.typ_figures(path, 33 * PERIOD, 512, 1 / 512, 16, 0.6)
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
    bits = wake_bits(1e-6, window(160), window(160))
    write_stream(tmp_path / "stream.txt", bits)
    write_codes(tmp_path / "codes.txt", bits, 1 - bits)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 57.6\n")
    assert main(["wake", "--vdd", "1.2", "--dir", str(tmp_path), "--clock-count", "576"]) == 0
    out = capsys.readouterr().out
    assert "density_step = 0" in out
    assert "invalid_codes = 0" in out
    assert "cpu_s_per_clock = 0.1" in out


def overload_run(directory, after):
    bits = np.concatenate([np.ones(200, dtype=int), after])
    write_stream(directory / "stream.txt", bits)
    times = np.linspace(0.0, (bits.size + 1) * PERIOD, 50)
    first = np.where(times < 100 * PERIOD, 0.4, -0.9)
    np.savetxt(directory / "state.txt", np.column_stack([times, first, times, 0.5 * first]))
    return directory / "stream.txt", directory / "state.txt"


def test_overload_recovery_known_answer(tmp_path):
    # 40 more ones, then 5 of 8: the window from clock 39 holds 41 ones, 0.016 off
    after = np.concatenate([np.ones(40, dtype=int), np.tile([1, 1, 1, 1, 1, 0, 0, 0], 40)])
    stream, state = overload_run(tmp_path, after)
    figures = benches.overload_figures(stream, state, 200 * PERIOD, 0.0, 296, 0.6)
    assert figures["recovery_clocks"] == 39
    assert figures["int1_peak_v"] == pytest.approx(0.9)
    assert figures["int2_peak_v"] == pytest.approx(0.45)


def test_overload_without_recovery_or_state_fails(tmp_path):
    stream, state = overload_run(tmp_path, np.ones(320, dtype=int))
    with pytest.raises(MeasurementError):
        benches.overload_figures(stream, state, 200 * PERIOD, 0.0, 296, 0.6)
    stream, state = overload_run(tmp_path, np.tile([1, 1, 1, 1, 1, 0, 0, 0], 40))
    state.unlink()
    with pytest.raises(MeasurementError):
        benches.overload_figures(stream, state, 200 * PERIOD, 0.0, 296, 0.6)


def write_codes(path, d_bits, db_bits, vdd=1.2, d_delay=0.2e-9, db_delay=0.2e-9):
    """D and DB with the pair of clock k from its retiming edge, (k - 0.5) T, on."""
    time = np.arange(0.0, (len(d_bits) - 0.4) * PERIOD, PERIOD / 256)

    def level(bits, delay):
        index = np.clip(np.floor(time / PERIOD + 0.5 - delay / PERIOD).astype(int), 0,
                        len(bits) - 1)
        return vdd * np.asarray(bits)[index]

    np.savetxt(path, np.column_stack([time, level(d_bits, d_delay),
                                      time, level(db_bits, db_delay)]))


def test_invalid_codes_known_answer(tmp_path):
    # clock 0 holds the reset pair before the first retiming edge and is not read
    d = np.array([0, 1, 0, 1, 1, 0, 0, 1, 0, 1])
    db = 1 - d
    db[0] = 0
    db[3] = 1
    db[6] = 0
    write_codes(tmp_path / "codes.txt", d, db)
    assert benches.invalid_codes(tmp_path / "codes.txt", 0.0, 0.0, 0.6) == 2
    db[0] = 1
    write_codes(tmp_path / "codes.txt", d, db)
    assert benches.invalid_codes(tmp_path / "codes.txt", 0.0, 0.0, 0.6) == 2


def test_invalid_codes_start_after_release(tmp_path):
    # PD falls just after edge 4: the gated clock's first edge is 5, its bit retimed
    # at 5.5 T, and until then the flops hold the reset pair 0, 0
    d = np.array([0] * 6 + [1, 0, 1, 1, 0, 1])
    db = 1 - d
    db[:6] = 0
    write_codes(tmp_path / "codes.txt", d, db)
    assert benches.invalid_codes(tmp_path / "codes.txt", 4 * PERIOD, 0.0, 0.6) == 0
    assert benches.invalid_codes(tmp_path / "codes.txt", 3.6 * PERIOD, 0.0, 0.6) == 1
    assert benches.invalid_codes(tmp_path / "codes.txt", 0.0, 0.0, 0.6) == 5


def test_invalid_codes_read_at_mid_clock_not_at_the_retiming_edge(tmp_path):
    # DB follows D by 0.4 ns, so the pair is equal for 0.4 ns after each edge
    d = np.array([0, 1, 0, 0, 1, 1, 0, 1])
    write_codes(tmp_path / "codes.txt", d, 1 - d, d_delay=0.1e-9, db_delay=0.5e-9)
    assert benches.invalid_codes(tmp_path / "codes.txt", 0.0, 0.0, 0.6) == 0
    # read 0.3 ns after the retiming edges from 1.5 T on, the four that change the bit count
    at_edge = PERIOD / 2 + 0.3e-9
    assert benches.invalid_codes(tmp_path / "codes.txt", 0.0, at_edge, 0.6) == 4


def test_invalid_codes_of_a_missing_or_garbled_file_fail(tmp_path):
    path = tmp_path / "codes.txt"
    with pytest.raises(MeasurementError):
        benches.invalid_codes(path, 0.0, 0.0, 0.6)
    path.write_text("0 0 0 1.2\n1e-9 0 1e-9 garbage\n")
    with pytest.raises(MeasurementError):
        benches.invalid_codes(path, 0.0, 0.0, 0.6)
    path.write_text("0 0 1.2\n1e-9 0 1.2\n")
    with pytest.raises(MeasurementError):
        benches.invalid_codes(path, 0.0, 0.0, 0.6)
    time = np.linspace(0.0, 4 * PERIOD, 100)
    np.savetxt(path, np.column_stack([time, 0 * time, time + 1e-12, 0 * time + 1.2]))
    with pytest.raises(MeasurementError):
        benches.invalid_codes(path, 0.0, 0.0, 0.6)
    np.savetxt(path, np.column_stack([time, 0 * time, time, 0 * time + 1.2]))
    with pytest.raises(MeasurementError):
        benches.invalid_codes(path, 4 * PERIOD, 0.0, 0.6)


def test_retiming_command_counts_or_fails_without_codes(tmp_path, capsys):
    assert main(["retiming", "--vdd", "1.2", "--dir", str(tmp_path)]) == 1
    assert "codes.txt" in capsys.readouterr().err
    d = np.array([0, 1, 1, 0, 1, 0])
    db = np.array([1, 0, 1, 1, 0, 0])
    write_codes(tmp_path / "codes.txt", d, db)
    assert main(["retiming", "--vdd", "1.2", "--dir", str(tmp_path)]) == 0
    assert "invalid_codes = 2" in capsys.readouterr().out
