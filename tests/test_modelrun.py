import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from measure import modelrun
from measure.stream import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL_FOLDER = ROOT / "build" / "model_tests"

IDEAL = {
    "ota1_gain_db": 180.0, "ota1_gbw_hz": 1e15, "ota1_range_v": 1e6,
    "ota2_gain_db": 180.0, "ota2_gbw_hz": 1e15, "ota2_range_v": 1e6,
    "noise_on": 0,
}

# bins 3 to 512 less the tone's seven
COUNTED_BINS = 512 - modelrun.DC_BINS + 1 - (2 * modelrun.TONE_HALF_WIDTH + 1)


def tone(amplitude, tone_bin, clocks=2 ** 16):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(clocks) / clocks + 0.3)


def known_sndr(amplitude, noise_rms, clocks=2 ** 16):
    return 10 * math.log10(amplitude ** 2 / 2 / (noise_rms ** 2 * COUNTED_BINS / (clocks / 2)))


# spectrum figures

def test_sndr_of_a_tone_in_known_white_noise():
    generator = np.random.default_rng(3)
    noise = generator.normal(0.0, 0.01, 2 ** 16)
    power = modelrun.spectrum(tone(0.5, 101) + noise)
    assert modelrun.sndr_of_spectrum(power, 101, 512) == pytest.approx(known_sndr(0.5, 0.01), abs=0.5)
    power = modelrun.spectrum(tone(0.25, 101) + noise)
    assert modelrun.sndr_of_spectrum(power, 101, 512) == pytest.approx(known_sndr(0.25, 0.01), abs=0.5)


def test_harmonics_count_and_out_of_band_tones_do_not():
    samples = tone(0.5, 101) + tone(0.005, 202) + tone(0.5, 900)
    power = modelrun.spectrum(samples)
    assert modelrun.sndr_of_spectrum(power, 101, 512) == pytest.approx(40.0, abs=0.05)


def test_offset_is_left_out():
    samples = tone(0.5, 101) + tone(0.005, 202) + 0.3
    power = modelrun.spectrum(samples)
    assert modelrun.sndr_of_spectrum(power, 101, 512) == pytest.approx(40.0, abs=0.05)


def test_stream_sndr_against_its_own_spectrum():
    bits = (tone(0.5, 43) + np.random.default_rng(5).uniform(-1, 1, 2 ** 16) > 0).astype(int)
    power = modelrun.spectrum(2.0 * bits - 1.0)
    assert modelrun.sndr_db(bits, 43, 512) == modelrun.sndr_of_spectrum(power, 43, 512)


def test_tone_outside_the_band_or_garbled_stream_fails():
    bits = np.tile([0, 1], 2 ** 12)
    with pytest.raises(MeasurementError):
        modelrun.sndr_db(bits, 600, 512)
    with pytest.raises(MeasurementError):
        modelrun.sndr_db(bits, 1, 512)
    with pytest.raises(MeasurementError):
        modelrun.sndr_db(np.where(bits == 1, 2, 0), 101, 512)
    with pytest.raises(MeasurementError):
        modelrun.sndr_db(bits[:100], 10, 20)
    with pytest.raises(MeasurementError):
        modelrun.spectrum(np.full(2048, np.nan))


def test_worst_tone_in_both_orders():
    assert modelrun.worst({43: 72.0, 101: 65.5, 163: 70.0}) == (101, 65.5)
    assert modelrun.worst({163: 70.0, 101: 72.0, 43: 65.5}) == (43, 65.5)
    assert modelrun.worst({43: 60.0, 101: 61.0}) == (43, 60.0)
    assert modelrun.worst({43: 61.0, 101: 60.0}) == (101, 60.0)
    with pytest.raises(MeasurementError):
        modelrun.worst({43: 61.0, 101: math.nan})
    with pytest.raises(MeasurementError):
        modelrun.worst({})


def test_band_bins_at_32_mhz():
    assert modelrun.band_bins(2 ** 16) == 512
    assert modelrun.band_bins(2 ** 14) == 128


def test_msa_stops_at_the_first_unstable_level():
    levels = [-6.0, -5.5, -5.0, -4.5, -4.0]
    sndr = [72.0, 73.0, 74.0, 66.0, 74.0]
    peaks = [0.3, 0.3, 0.3, 0.3, 0.3]
    assert modelrun.msa_from_sweep(levels, sndr, peaks, peaks, 1.0, 1.0) == -5.0
    sndr = [72.0, 73.0, 74.0, 69.0, 75.0]
    assert modelrun.msa_from_sweep(levels, sndr, peaks, peaks, 1.0, 1.0) == -4.0


def test_msa_range_and_collapse_in_both_orders():
    levels = [-6.0, -5.5, -5.0, -4.5]
    int1 = [0.3, 0.3, 1.0, 0.3]
    int2 = [0.1, 0.1, 0.1, 0.1]
    collapse = [72.0, 73.0, 73.0, 40.0]
    assert modelrun.msa_from_sweep(levels, collapse, int1, int2, 1.0, 1.0) == -5.5
    assert modelrun.msa_from_sweep(levels, collapse, int2, int1, 1.0, 1.0) == -5.5
    early_collapse = [72.0, 40.0, 73.0, 73.0]
    late_range = [0.3, 0.3, 0.3, 1.2]
    assert modelrun.msa_from_sweep(levels, early_collapse, late_range, int2, 1.0, 1.0) == -6.0


def test_msa_fails_when_nothing_is_stable_or_a_figure_is_missing():
    with pytest.raises(MeasurementError):
        modelrun.msa_from_sweep([-6.0, -5.5], [70.0, 71.0], [1.5, 0.3], [0.1, 0.1], 1.0, 1.0)
    with pytest.raises(MeasurementError):
        modelrun.msa_from_sweep([-6.0, -5.5], [70.0, math.nan], [0.3, 0.3], [0.1, 0.1], 1.0, 1.0)
    with pytest.raises(MeasurementError):
        modelrun.msa_from_sweep([-5.5, -6.0], [70.0, 71.0], [0.3, 0.3], [0.1, 0.1], 1.0, 1.0)
    with pytest.raises(MeasurementError):
        modelrun.msa_from_sweep([-6.0, -5.5], [70.0], [0.3, 0.3], [0.1, 0.1], 1.0, 1.0)


# parameter and stream files

def test_parameter_file_is_read(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# ss_125\nk 1.235\nrin_ohm 10.2e3   # at 125 C\n\nseed 7\nnoise_on 1\n")
    assert modelrun.read_parameters(path) == {"k": 1.235, "rin_ohm": 10.2e3, "seed": 7,
                                              "noise_on": 1}
    assert modelrun.plusargs(modelrun.read_parameters(path)) == [
        "+rin_ohm=10200.0", "+seed=7", "+noise_on=1"]


@pytest.mark.parametrize("text", [
    "rin_ohm\n",
    "rin_ohm 10e3 ohm\n",
    "rin_ohm ten\n",
    "rin_0hm 10e3\n",
    "rin_ohm 10e3\nrin_ohm 11e3\n",
    "seed 1.5\n",
    "c1_f nan\n",
    "c1_f inf\n",
])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        modelrun.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        modelrun.read_parameters(tmp_path / "absent.txt")


def test_stream_file_is_read_and_garbled_ones_fail(tmp_path):
    path = tmp_path / "stream.txt"
    path.write_text("0110\n")
    assert list(modelrun.read_stream(path, 4)) == [0, 1, 1, 0]
    with pytest.raises(MeasurementError):
        modelrun.read_stream(path, 5)
    for text in ("", "01x0\n", "01\n10\n", "0 1 1 0\n"):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            modelrun.read_stream(path)
    with pytest.raises(MeasurementError):
        modelrun.read_stream(tmp_path / "absent.txt")


def test_command_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    assert modelrun.main(["--params", str(tmp_path / "absent.txt"), "--dir", str(tmp_path)]) != 0
    garbled = tmp_path / "params.txt"
    garbled.write_text("rin_ohm = 10e3\n")
    assert modelrun.main(["--params", str(garbled), "--dir", str(tmp_path)]) != 0
    assert "modelrun:" in capsys.readouterr().err


# the binary that make builds

def test_binary_is_taken_only_when_its_stamp_matches_the_sources(tmp_path):
    binary = tmp_path / f"V{modelrun.TOP}"
    with pytest.raises(MeasurementError, match="make verilate"):
        modelrun.build(tmp_path)
    binary.write_text("")
    with pytest.raises(MeasurementError, match="make verilate"):
        modelrun.build(tmp_path)
    (tmp_path / modelrun.STAMP).write_text("0" * 64 + "\n")
    with pytest.raises(MeasurementError, match="make verilate"):
        modelrun.build(tmp_path)
    (tmp_path / modelrun.STAMP).write_text(modelrun.fingerprint() + "\n")
    assert modelrun.build(tmp_path) == binary


def test_fingerprint_follows_every_source(tmp_path, monkeypatch):
    copies = []
    for source in modelrun.SOURCES + modelrun.INCLUDES:
        copy = tmp_path / source.name
        copy.write_bytes(source.read_bytes())
        copies.append(copy)
    monkeypatch.setattr(modelrun, "SOURCES", tuple(copies[:2]))
    monkeypatch.setattr(modelrun, "INCLUDES", tuple(copies[2:]))
    before = modelrun.fingerprint()
    for copy in copies:
        text = copy.read_bytes()
        copy.write_bytes(text + b"\n")
        assert modelrun.fingerprint() != before
        copy.write_bytes(text)
    assert modelrun.fingerprint() == before
    copies[0].unlink()
    with pytest.raises(MeasurementError):
        modelrun.fingerprint()


def test_runs_use_the_binary_that_make_built():
    assert modelrun.build() == modelrun.BINARY_FOLDER / f"V{modelrun.TOP}"


# the model itself

def test_dc_input_gives_its_ones_density():
    for level, density in ((0.125, 0.625), (-0.125, 0.375), (0.0, 0.5)):
        bits, _ = modelrun.run_model(IDEAL, MODEL_FOLDER, dc_v=level, clocks=4096,
                                     settle_clocks=64, tag="dc")
        assert bits.mean() == pytest.approx(density, abs=0.002)


def test_full_scale_and_ranges_are_printed():
    _, figures = modelrun.run_model({**IDEAL, "i1_one_a": 26e-6, "i1_zero_a": 24e-6,
                                     "rin_ohm": 11e3, "ota2_range_v": 0.8},
                                    MODEL_FOLDER, clocks=1024, tag="scale")
    assert figures["full_scale_vpp"] == pytest.approx(4 * 25e-6 * 11e3)
    assert figures["int2_range_v"] == 0.8


def test_white_input_noise_sets_the_sndr():
    # 1 uV/rtHz over 503 bins of 488 Hz, about 51 dB under a -6 dBFS tone,
    # where the loop's own quantization noise is 20 dB lower
    amplitude = 0.5 * 10 ** (-6 / 20)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (1e-12 * COUNTED_BINS * 32e6 / 2 ** 16))
    noisy = {**IDEAL, "noise_on": 1, "noise_white_v": 1e-6, "noise_corner_hz": 0.0,
             "dac1_noise_100k_a": 0.0, "dac1_noise_1m_a": 0.0, "dac1_noise_16m_a": 0.0}
    value, _ = modelrun.tone_run(noisy, MODEL_FOLDER, -6.0, 101)
    assert value == pytest.approx(expected, abs=0.5)

    # the same density as DAC1 current noise, referred to the input through Rin
    dac = {**noisy, "noise_white_v": 0.0, "dac1_noise_100k_a": 1e-10, "dac1_noise_1m_a": 1e-10,
           "dac1_noise_16m_a": 1e-10}
    value, _ = modelrun.tone_run(dac, MODEL_FOLDER, -6.0, 101)
    assert value == pytest.approx(expected, abs=0.5)


def test_flicker_corner_adds_its_share():
    corner = 100e3
    bin_hz = 32e6 / 2 ** 16
    counted = [k for k in range(modelrun.DC_BINS, 513) if abs(k - 101) > modelrun.TONE_HALF_WIDTH]
    power = 1e-12 * bin_hz * sum(1 + corner / (k * bin_hz) for k in counted)
    amplitude = 0.5 * 10 ** (-6 / 20)
    expected = 10 * math.log10(amplitude ** 2 / 2 / power)
    noisy = {**IDEAL, "noise_on": 1, "noise_white_v": 1e-6, "noise_corner_hz": corner,
             "dac1_noise_100k_a": 0.0, "dac1_noise_1m_a": 0.0, "dac1_noise_16m_a": 0.0}

    # Most of the 1/f power sits in a few low bins, so one seed scatters by
    # about 0.4 dB and we take the mean of three.
    values = [modelrun.tone_run({**noisy, "seed": seed}, MODEL_FOLDER, -6.0, 101)[0]
              for seed in (1, 2, 3)]
    assert np.mean(values) == pytest.approx(expected, abs=0.5)


def test_slow_dac1_noise_is_a_gain_noise():
    # DAC1 noise far below the clock is multiplied by the bit, whose in-band
    # part is the input, so at -6 dBFS it reaches the output at the input's rms,
    # 0.354 of full scale, or 9 dB under the same density at the input.
    quiet = {**IDEAL, "noise_on": 1, "noise_white_v": 0.0, "noise_corner_hz": 0.0}
    slow = {**quiet, "dac1_noise_100k_a": 1e-10, "dac1_noise_1m_a": 0.5e-10,
            "dac1_noise_16m_a": 1e-13}
    flat = {**quiet, "dac1_noise_100k_a": 1e-10, "dac1_noise_1m_a": 1e-10,
            "dac1_noise_16m_a": 1e-10}
    difference = (modelrun.tone_run(slow, MODEL_FOLDER, -6.0, 101)[0]
                  - modelrun.tone_run(flat, MODEL_FOLDER, -6.0, 101)[0])
    assert difference == pytest.approx(-20 * math.log10(0.5 * 10 ** (-6 / 20) / 0.5 / math.sqrt(2)),
                                       abs=1.5)


def test_asymmetric_dac1_transitions_raise_the_second_harmonic():
    # A charge that has the same sign on both edges does not cancel over a
    # rise and a fall, and gives a second harmonic. A pair of opposite charges
    # is a plain delay and must leave it where it was.
    charge = 2e-3 * 25e-6 * 31.25e-9
    second = []
    for rise, fall in ((0.0, 0.0), (-charge, charge), (charge, charge)):
        parameters = {**IDEAL, "dac1_rise_charge_c": rise, "dac1_fall_charge_c": fall}
        bits, _ = modelrun.run_model(parameters, MODEL_FOLDER, sine_dbfs=-6.0, tone_bin=43,
                                     tag="isi")
        power = modelrun.spectrum(2.0 * bits - 1.0)
        second.append(10 * math.log10(power[86 - 2:86 + 3].sum() / power[43 - 2:43 + 3].sum()))
    assert second[1] < second[0] + 6.0
    assert second[2] > second[0] + 10.0
    assert second[2] > -85.0


def test_model_fault_fails_the_run(tmp_path):
    with pytest.raises(MeasurementError):
        modelrun.run_model({**IDEAL, "dac_delay_s": 20e-9}, MODEL_FOLDER, clocks=64, tag="fault")
    path = tmp_path / "params.txt"
    path.write_text("rz_ohm -1\n")
    assert modelrun.main(["--params", str(path), "--dir", str(MODEL_FOLDER)]) != 0


def test_icarus_and_verilator_give_the_same_stream(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    noisy = {"noise_on": 1, "seed": 11, "noise_corner_hz": 50e3, "dac1_noise_100k_a": 8e-12,
             "dac1_noise_1m_a": 5e-12, "dac1_noise_16m_a": 4e-12, "comp_offset_v": 1e-4,
             "dac_delay_s": 0.65e-9, "dac1_rise_charge_c": -32.6e-15,
             "dac1_fall_charge_c": 32.7e-15}
    bits, _ = modelrun.run_model(noisy, MODEL_FOLDER, sine_dbfs=-6.0, tone_bin=101, clocks=2048,
                                 settle_clocks=0, tag="icarus_pair")
    binary = tmp_path / "drive.vvp"
    sources = [str(source) for source in modelrun.SOURCES]
    include = f"-I{modelrun.INCLUDES[0].parent}"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), include] + sources, check=True)
    stream = tmp_path / "stream.txt"
    arguments = modelrun.plusargs(noisy) + [
        "+clocks=2048", "+settle_clocks=0",
        f"+sine_dbfs={-6.0!r}", f"+sine_hz={101 / 2048 / 31.25e-9!r}", "+sine_phase_rad=0.0",
        f"+stream={stream}"]
    subprocess.run(["vvp", "-n", str(binary)] + arguments, check=True, capture_output=True)
    assert np.array_equal(modelrun.read_stream(stream, 2048), bits)


def test_clipped_integrator_stops_at_its_range_and_the_loop_recovers():
    clipped = {**IDEAL, "ota1_range_v": 0.3}
    bits, figures = modelrun.run_model(clipped, MODEL_FOLDER, sine_dbfs=-6.0, tone_bin=101,
                                       tag="clip")
    assert figures["int1_peak_v"] == 0.3
    assert figures["int2_peak_v"] < 1.0
    assert 40.0 < modelrun.sndr_db(bits, 101, 512) < 70.0


def test_a_plusarg_that_is_not_a_number_stops_the_model(tmp_path):
    binary = modelrun.build()
    run = subprocess.run([str(binary), "+clocks=16", "+rin_ohm=ten", f"+stream={tmp_path / 's'}"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "+rin_ohm=ten is not a number" in run.stdout + run.stderr
