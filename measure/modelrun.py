"""Runs of the real-number model and the figures taken from its streams."""

import argparse
import hashlib
import math
import pathlib
import resource
import shutil
import subprocess
import sys

import numpy as np

from .stream import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "ishwake_drive.sv", ROOT / "model" / "ishwake_model.sv")
# included by both sources, so part of what the binary depends on
INCLUDES = (ROOT / "model" / "plusarg.svh",)
TOP = "ishwake_drive"
BINARY_FOLDER = ROOT / "build" / "model"
STAMP = "sources.sha256"
MAKE_TARGET = "verilate"

REAL_PARAMETERS = (
    "t_clk_s", "rin_ohm", "c1_f", "rg_ohm", "r2_ohm", "c2_f", "rz_ohm",
    "i1_one_a", "i1_zero_a", "i2_one_a", "i2_zero_a", "dac_delay_s",
    "dac1_rise_charge_c", "dac1_fall_charge_c",
    "ota1_gain_db", "ota1_gbw_hz", "ota1_range_v", "ota2_gain_db", "ota2_gbw_hz", "ota2_range_v",
    "direct_share", "ramp_share", "comp_offset_v",
    "noise_white_v", "noise_corner_hz", "dac1_noise_100k_a", "dac1_noise_1m_a", "dac1_noise_16m_a",
)
INTEGER_PARAMETERS = ("noise_on", "seed")
PASS_THROUGH = ("k",)

CLOCK_S = 31.25e-9
BAND_HZ = 250e3
CLOCKS = 2 ** 16
SETTLE_CLOCKS = 1024
SNDR_DBFS = -6.0
DC_BINS = 3
TONE_HALF_WIDTH = 3

# Prime bins of a 2^16-clock record, 21.0, 49.3 and 79.6 kHz at 32 MHz, so that
# none is a multiple of another and every second and third harmonic is in band.
TONE_BINS = (43, 101, 163)

# Maximum stable amplitude. We step the middle tone from -6 dBFS to 0 dBFS in
# 0.5 dB. A level is stable when neither integrator reaches its OTA's range and
# its SNDR is no more than 6 dB under the best SNDR of the levels below it. The
# answer is the last level before the first one that is not stable. A 1-bit
# loop's SNDR flattens near full scale and then collapses by tens of dB, so the
# running best, not a line of slope one, is the trend we hold it to.
MSA_LEVELS_DBFS = tuple(np.arange(-6.0, 0.25, 0.5))
MSA_TONE_BIN = TONE_BINS[1]
MSA_SNDR_DROP_DB = 6.0

VERILATOR_OPTIMIZE = "-O1"


def read_parameters(path):
    """Parameters from a file of `name value` lines, with `#` comments."""
    try:
        text = pathlib.Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    parameters = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasurementError(f"{path}:{number}: expected `name value`, got {line.strip()!r}")
        name, word = words
        if name not in REAL_PARAMETERS + INTEGER_PARAMETERS + PASS_THROUGH:
            raise MeasurementError(f"{path}:{number}: unknown parameter {name}")
        if name in parameters:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        try:
            value = int(word) if name in INTEGER_PARAMETERS else float(word)
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {name}: {word!r} is not a number") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is not finite")
        parameters[name] = value
    return parameters


def plusargs(parameters):
    """Plusargs of the model, one per parameter; pass-through values are left out."""
    arguments = []
    for name, value in parameters.items():
        if name in PASS_THROUGH:
            continue
        if name in INTEGER_PARAMETERS:
            arguments.append(f"+{name}={int(value)}")
        elif name in REAL_PARAMETERS:
            arguments.append(f"+{name}={float(value)!r}")
        else:
            raise MeasurementError(f"unknown parameter {name}")
    return arguments


def fingerprint():
    """Digest of the model's sources and build options that a binary is stamped with."""
    digest = hashlib.sha256()
    for source in SOURCES + INCLUDES:
        try:
            digest.update(source.read_bytes())
        except OSError as error:
            raise MeasurementError(f"{source}: {error}") from error
    digest.update(VERILATOR_OPTIMIZE.encode())
    return digest.hexdigest()


def build(folder=BINARY_FOLDER):
    """The driver's Verilator binary, as `make verilate` left it for the current sources.

    Benches only run the binary. They never build it, since the runs at every
    corner start at once and share no files that any of them writes.
    """
    folder = pathlib.Path(folder)
    binary = folder / f"V{TOP}"
    stamp = folder / STAMP
    if not binary.is_file() or not stamp.is_file():
        raise MeasurementError(f"no model binary in {folder}: run `make {MAKE_TARGET}` first")
    if stamp.read_text(encoding="ascii", errors="replace").strip() != fingerprint():
        raise MeasurementError(f"the model binary in {folder} is older than its sources: "
                               f"run `make {MAKE_TARGET}`")
    return binary


def compile_model(folder=BINARY_FOLDER):
    """Build the driver into an emptied folder with Verilator and stamp it; make's step."""
    if shutil.which("verilator") is None:
        raise MeasurementError("verilator is not installed")
    folder = pathlib.Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    stamp = fingerprint()
    optimize = f"OPT_FAST={VERILATOR_OPTIMIZE} OPT_SLOW={VERILATOR_OPTIMIZE} OPT_GLOBAL={VERILATOR_OPTIMIZE}"
    command = ["verilator", "--binary", "--no-sched-zero-delay", "--top-module", TOP,
               "-MAKEFLAGS", optimize, "-Mdir", str(folder), f"-I{ROOT / 'model'}"]
    command += [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    binary = folder / f"V{TOP}"
    if result.returncode != 0 or not binary.is_file():
        raise MeasurementError(f"verilator failed, see {folder / 'build.log'}")
    (folder / STAMP).write_text(stamp + "\n", encoding="ascii")
    return binary


def read_stream(path, clocks=None):
    """Bits of a stream file, one character 0 or 1 per clock on one line."""
    try:
        text = pathlib.Path(path).read_text(encoding="ascii").strip()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not text or set(text) - {"0", "1"}:
        raise MeasurementError(f"{path}: a stream holds only 0 and 1 on one line")
    bits = np.frombuffer(text.encode("ascii"), dtype=np.uint8) - ord("0")
    if clocks is not None and bits.size != clocks:
        raise MeasurementError(f"{path}: {bits.size} bits, {clocks} expected")
    return bits.astype(int)


def read_figures(text):
    """`name = value` lines of a run's output, as floats."""
    figures = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if not separator:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError as error:
            raise MeasurementError(f"run printed {line!r}") from error
    return figures


def run_model(parameters, folder, sine_dbfs=None, tone_bin=None, dc_v=0.0, clocks=CLOCKS,
              settle_clocks=SETTLE_CLOCKS, tag="run"):
    """Stream and integrator peaks of one run of the model.

    A sine sits on FFT bin tone_bin of the clocks recorded after settle_clocks.
    Returns the bits as an array and the printed figures (peaks and full scale).
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = build()
    period = float(parameters.get("t_clk_s", CLOCK_S))
    stream_path = folder / f"stream_{tag}.txt"
    arguments = [str(binary)] + plusargs(parameters) + [
        f"+clocks={int(clocks)}", f"+settle_clocks={int(settle_clocks)}", f"+dc_v={float(dc_v)!r}",
        f"+stream={stream_path}"]
    if sine_dbfs is not None:
        if tone_bin is None:
            raise MeasurementError("a sine needs its FFT bin")
        cycles_per_clock = tone_bin / clocks
        # start the phase so that the recorded window begins at zero phase
        phase = -2 * math.pi * ((cycles_per_clock * settle_clocks) % 1.0)
        arguments += [f"+sine_dbfs={float(sine_dbfs)!r}",
                      f"+sine_hz={cycles_per_clock / period!r}",
                      f"+sine_phase_rad={phase!r}"]
    if stream_path.exists():
        stream_path.unlink()
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    (folder / f"{tag}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"model run {tag} failed, see {folder / (tag + '.log')}")
    figures = read_figures(result.stdout)
    for name in ("int1_peak_v", "int2_peak_v", "full_scale_vpp", "int1_range_v", "int2_range_v"):
        if name not in figures or not math.isfinite(figures[name]):
            raise MeasurementError(f"model run {tag} printed no finite {name}")
    return read_stream(stream_path, clocks), figures


def spectrum(samples):
    """Hann-windowed power spectrum, in bins of 1/len(samples)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 1024:
        raise MeasurementError("at least 1024 samples are needed")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("samples that are not finite")
    return np.abs(np.fft.rfft(samples * np.hanning(samples.size))) ** 2


def sndr_db(bits, tone_bin, band_bins):
    """SNDR of a stream of 0 and 1 with a tone on an FFT bin."""
    bits = np.asarray(bits)
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("stream holds values other than 0 and 1")
    return sndr_of_spectrum(spectrum(2.0 * bits - 1.0), tone_bin, band_bins)


def sndr_of_spectrum(power, tone_bin, band_bins):
    """SNDR of a tone on bin tone_bin over bins DC_BINS to band_bins.

    The tone is its bin and TONE_HALF_WIDTH bins each side. Bins below DC_BINS
    hold the window's spread of the offset and are left out. Everything else in
    band, harmonics included, is noise and distortion.
    """
    power = np.asarray(power, dtype=float)
    if not DC_BINS + TONE_HALF_WIDTH <= tone_bin <= band_bins - TONE_HALF_WIDTH:
        raise MeasurementError(f"tone bin {tone_bin} is not inside the band")
    if band_bins >= power.size:
        raise MeasurementError("band reaches past half the sample rate")
    tone = slice(tone_bin - TONE_HALF_WIDTH, tone_bin + TONE_HALF_WIDTH + 1)
    signal = power[tone].sum()
    band = power[DC_BINS:band_bins + 1].sum()
    noise = band - signal
    if signal <= 0.0:
        raise MeasurementError("no tone in the stream")
    if noise <= 0.0:
        raise MeasurementError("no noise in the band")
    return float(10.0 * np.log10(signal / noise))


def band_bins(clocks, period=CLOCK_S):
    return int(math.floor(BAND_HZ * period * clocks + 1e-9))


def worst(results):
    """Key and value of the lowest finite figure in a dict."""
    if not results:
        raise MeasurementError("no results to pick from")
    for key, value in results.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{key}: figure is not finite")
    key = min(results, key=results.get)
    return key, results[key]


def tone_run(parameters, folder, level_dbfs, tone_bin):
    bits, figures = run_model(parameters, folder, sine_dbfs=level_dbfs, tone_bin=tone_bin,
                              tag=f"bin{tone_bin}_{level_dbfs:+.1f}dbfs")
    period = float(parameters.get("t_clk_s", CLOCK_S))
    return sndr_db(bits, tone_bin, band_bins(bits.size, period)), figures


def sndr_figures(parameters, folder, level_dbfs=SNDR_DBFS, tone_bins=TONE_BINS):
    """Worst SNDR over the tones at one level, and the largest integrator peaks."""
    if len(tone_bins) < 3:
        raise MeasurementError("SNDR needs at least three tones")
    results, peaks = {}, {"int1_peak_v": 0.0, "int2_peak_v": 0.0}
    figures = {}
    for tone_bin in tone_bins:
        results[tone_bin], figures = tone_run(parameters, folder, level_dbfs, tone_bin)
        for name in peaks:
            peaks[name] = max(peaks[name], figures[name])
    tone_bin, value = worst(results)
    return {"sndr_db": value, "worst_tone_bin": tone_bin, **peaks,
            "full_scale_vpp": figures["full_scale_vpp"],
            "int1_range_v": figures["int1_range_v"], "int2_range_v": figures["int2_range_v"]}


def msa_from_sweep(levels, sndr, int1_peaks, int2_peaks, int1_range, int2_range):
    """Last level of an ascending sweep before the first unstable one (see MSA_LEVELS_DBFS)."""
    levels = list(levels)
    if not levels or any(b <= a for a, b in zip(levels, levels[1:])):
        raise MeasurementError("MSA levels must ascend")
    if not (len(sndr) == len(int1_peaks) == len(int2_peaks) == len(levels)):
        raise MeasurementError("MSA sweep is ragged")
    figures = np.concatenate([sndr, int1_peaks, int2_peaks, [int1_range, int2_range]])
    if not np.all(np.isfinite(figures)):
        raise MeasurementError("MSA sweep holds figures that are not finite")
    stable = None
    best = sndr[0]
    for index, level in enumerate(levels):
        best = max(best, sndr[index])
        if (sndr[index] < best - MSA_SNDR_DROP_DB or int1_peaks[index] >= int1_range
                or int2_peaks[index] >= int2_range):
            break
        stable = level
    if stable is None:
        raise MeasurementError(f"the loop is not stable at {levels[0]} dBFS")
    return stable


def msa_sweep(parameters, folder, levels=MSA_LEVELS_DBFS, tone_bin=MSA_TONE_BIN):
    """Maximum stable amplitude in dBFS, as defined at MSA_LEVELS_DBFS, and the
    figures of each level's run."""
    sndr, int1_peaks, int2_peaks = [], [], []
    runs = {}
    for level in levels:
        value, figures = tone_run(parameters, folder, level, tone_bin)
        runs[float(level)] = figures
        sndr.append(value)
        int1_peaks.append(figures["int1_peak_v"])
        int2_peaks.append(figures["int2_peak_v"])
    stable = msa_from_sweep(levels, sndr, int1_peaks, int2_peaks, figures["int1_range_v"],
                            figures["int2_range_v"])
    return stable, runs


def msa_dbfs(parameters, folder, levels=MSA_LEVELS_DBFS, tone_bin=MSA_TONE_BIN):
    """Maximum stable amplitude in dBFS, as defined at MSA_LEVELS_DBFS."""
    return msa_sweep(parameters, folder, levels, tone_bin)[0]


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(parameters, folder):
    """Every figure that the command prints, in order."""
    build()
    start = children_cpu_s()
    at_level = sndr_figures(parameters, folder)
    stable, sweep = msa_sweep(parameters, folder)
    figures = {"sndr_db": at_level["sndr_db"], "msa_dbfs": stable}
    if "k" in parameters:
        figures["k"] = parameters["k"]
    figures["full_scale_vpp"] = at_level["full_scale_vpp"]
    figures["int1_peak_v"] = at_level["int1_peak_v"]
    figures["int2_peak_v"] = at_level["int2_peak_v"]
    # the integrators' swing near the largest input, against the OTAs' ranges
    near_full_scale = sweep.get(-2.0)
    if near_full_scale is None:
        raise MeasurementError("the MSA sweep has no run at -2 dBFS")
    figures["int1_peak_2dbfs_v"] = near_full_scale["int1_peak_v"]
    figures["int2_peak_2dbfs_v"] = near_full_scale["int2_peak_v"]
    figures["int1_range_v"] = near_full_scale["int1_range_v"]
    figures["int2_range_v"] = near_full_scale["int2_range_v"]
    figures["run_cpu_s"] = children_cpu_s() - start
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.modelrun")
    parser.add_argument("--params", help="file of `name value` lines")
    parser.add_argument("--dir", help="work folder for the runs")
    parser.add_argument("--compile", action="store_true",
                        help=f"build the binary into {BINARY_FOLDER.relative_to(ROOT)} and "
                             "run nothing, as make does")
    arguments = parser.parse_args(argv)
    if not arguments.compile and (arguments.params is None or arguments.dir is None):
        parser.error("--params and --dir are needed, or --compile alone")
    try:
        if arguments.compile:
            print(compile_model())
            return 0
        parameters = read_parameters(arguments.params)
        figures = measure(parameters, arguments.dir)
    except MeasurementError as error:
        print(f"modelrun: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
