"""The model's spread over many long records, and where a transistor record falls in it."""

import argparse
import math
import pathlib
import sys

import numpy as np

from .spectrum import OCTAVE_BANDS, octave_bands, tone_spectrum
from .stream import MeasurementError

SPREAD_FIGURES = ("h2_dbc", "floor_db", "sndr_db")
PERCENTILES = (5, 50, 95)
MIN_RECORDS = 32
BAND_TOLERANCE_DB = 1.0
RECORD_COLUMNS = ("record", "dc_v", "level_dbfs", *SPREAD_FIGURES, *OCTAVE_BANDS)
RECORDS_FILE = "records.csv"
CORNERS = ("tt", "ss_125")

# run folders that signoff sim leaves under its --out folder
TRANSISTOR_BENCH = "spectrum"
MODEL_BENCH = "spectrum_model"


def record_inputs(count, seed, level_dbfs=-6.0, dc_v=1e-3, level_db=0.05):
    """DC offset and level of each record, drawn uniformly from a fixed seed.

    The records differ by up to dc_v either way of zero and level_db either
    way of level_dbfs, small enough that each is the same test, so their
    figures scatter only as the loop's bit pattern does.
    """
    if count < 1:
        raise MeasurementError("no records to draw")
    generator = np.random.default_rng(seed)
    offsets = generator.uniform(-dc_v, dc_v, count)
    levels = level_dbfs + generator.uniform(-level_db, level_db, count)
    return [(float(offset), float(level)) for offset, level in zip(offsets, levels)]


def record_figures(bits, cycles, band_bins, period):
    """Second harmonic, floor, SNDR and octave bands of one record."""
    return {**tone_spectrum(bits, cycles, band_bins), **octave_bands(bits, cycles, period)}


def checked(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{what}: no values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what}: values that are not finite")
    return values


def percentile(values, point):
    """The smallest value that at least point % of the values do not exceed.

    With 64 records the 5th percentile is the 4th lowest and the 95th the
    61st, so a figure lies outside the 5th to 95th percentile exactly when
    fewer than 5 % of the records lie below it or more than 95 % do.
    """
    ordered = np.sort(checked(values, "percentile"))
    if not (isinstance(point, int) and 0 < point <= 100):
        raise MeasurementError(f"percentile {point} is outside 0 to 100")
    position = -(-point * ordered.size // 100)
    return float(ordered[position - 1])


def rank(value, values):
    """The share of values below value, in percent."""
    values = checked(values, "rank")
    if not math.isfinite(value):
        raise MeasurementError(f"{value} has no rank")
    return float(100.0 * np.count_nonzero(values < value) / values.size)


def mean_band_db(values_db):
    """Mean power of per-record band figures in dB, returned in dB."""
    return 10 * math.log10(np.mean(10 ** (checked(values_db, "band") / 10)))


def summary(records):
    """Printed figures of the model's records: percentiles of each figure, mean band noise."""
    columns = by_column(records)
    figures = {"records": len(records)}
    for name in SPREAD_FIGURES:
        for point in PERCENTILES:
            figures[f"{name}_p{point}"] = percentile(columns[name], point)
    for name in OCTAVE_BANDS:
        figures[name] = mean_band_db(columns[name])
    return figures


def by_column(records):
    if len(records) < MIN_RECORDS:
        raise MeasurementError(f"{len(records)} model records, at least {MIN_RECORDS} needed")
    return {name: [record[name] for record in records] for name in RECORD_COLUMNS}


def write_records(records, path):
    lines = [",".join(RECORD_COLUMNS)]
    for record in records:
        lines.append(",".join(f"{record[name]:.9g}" for name in RECORD_COLUMNS))
    pathlib.Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")


def read_records(path):
    """Records as write_records wrote them; anything else fails."""
    try:
        lines = pathlib.Path(path).read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not lines or lines[0].split(",") != list(RECORD_COLUMNS):
        raise MeasurementError(f"{path}: the header is not {','.join(RECORD_COLUMNS)}")
    records = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        if len(words) != len(RECORD_COLUMNS):
            raise MeasurementError(f"{path}:{number}: {len(words)} fields, "
                                   f"{len(RECORD_COLUMNS)} expected")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: a value that is not finite")
        record = dict(zip(RECORD_COLUMNS, values))
        if record["record"] != len(records):
            raise MeasurementError(f"{path}:{number}: record {words[0]} where "
                                   f"{len(records)} was due")
        records.append(record)
    if len(records) < MIN_RECORDS:
        raise MeasurementError(f"{path}: {len(records)} records, at least {MIN_RECORDS} needed")
    return records


def read_printed(path, names):
    """Figures that a bench printed as `name = number`, each of names exactly once."""
    try:
        text = pathlib.Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    found = {}
    for line in text.splitlines():
        name, separator, word = line.partition("=")
        name = name.strip()
        if not separator or name not in names:
            continue
        if name in found:
            raise MeasurementError(f"{path}: {name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise MeasurementError(f"{path}: {line.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {name} is not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return found


def compare(transistor, records):
    """Rows of the comparison and whether any names the model suspect.

    A figure is placed by its rank among the model's records and is suspect
    outside their 5th to 95th percentile. A band is suspect when the
    transistors' noise differs from the model's mean by more than 1 dB.
    """
    columns = by_column(records)
    rows, suspect = [], False
    for name in SPREAD_FIGURES:
        value = transistor[name]
        low, middle, high = (percentile(columns[name], point) for point in PERCENTILES)
        outside = value < low or value > high
        suspect |= outside
        rows.append({"figure": name, "transistors": value, "p5": low, "p50": middle,
                     "p95": high, "percentile": rank(value, columns[name]),
                     "suspect": outside})
    for name in OCTAVE_BANDS:
        value = transistor[name]
        model = mean_band_db(columns[name])
        difference = value - model
        outside = abs(difference) > BAND_TOLERANCE_DB
        suspect |= outside
        rows.append({"figure": name, "transistors": value, "model": model,
                     "difference": difference, "p5": percentile(columns[name], 5),
                     "p95": percentile(columns[name], 95),
                     "percentile": rank(value, columns[name]), "suspect": outside})
    return rows, suspect


def corner_inputs(folder, corner, model=None):
    """The transistor figures and model records at one corner, from the --out folders of
    signoff sim (one for both benches, as make spectrum runs them, or one each)."""
    transistor = read_printed(
        pathlib.Path(folder) / "spec" / TRANSISTOR_BENCH / corner / "command.log",
        SPREAD_FIGURES + tuple(OCTAVE_BANDS))
    model_folder = pathlib.Path(model or folder) / "spec" / MODEL_BENCH / corner
    records = read_records(model_folder / RECORDS_FILE)
    printed = read_printed(model_folder / "command.log", ("records",))["records"]
    if printed != len(records):
        raise MeasurementError(f"{model_folder}: the bench ran {printed:g} records, "
                               f"{RECORDS_FILE} holds {len(records)}")
    return transistor, records


def report(corner, rows, count):
    """The comparison at one corner as a table. Bands also show the model's own
    record-to-record spread, which the 1 dB limit on their mean does not use."""
    lines = [f"{corner}: transistor record against {count} model records",
             f"  {'figure':<20}{'transistors':>12}{'p5':>9}{'p50':>9}{'p95':>9}"
             f"{'percentile':>12}"]
    for row in rows:
        if "difference" not in row:
            lines.append(f"  {row['figure']:<20}{row['transistors']:>12.2f}{row['p5']:>9.2f}"
                         f"{row['p50']:>9.2f}{row['p95']:>9.2f}{row['percentile']:>11.1f}%"
                         + ("  model suspect" if row["suspect"] else ""))
    lines.append(f"  {'band':<20}{'transistors':>12}{'mean':>9}{'difference':>12}"
                 f"{'p5':>9}{'p95':>9}{'percentile':>12}")
    for row in rows:
        if "difference" in row:
            lines.append(f"  {row['figure']:<20}{row['transistors']:>12.2f}{row['model']:>9.2f}"
                         f"{row['difference']:>+9.2f} dB{row['p5']:>9.2f}{row['p95']:>9.2f}"
                         f"{row['percentile']:>11.1f}%"
                         + ("  model suspect" if row["suspect"] else ""))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.spread",
        description="Place each transistor spectrum figure in the model's spread.")
    parser.add_argument("folder", help="the --out folder of signoff sim (build/spectrum)")
    parser.add_argument("--model", help="the model bench's --out folder, when it ran apart")
    parser.add_argument("--corner", action="append", help="corner to compare (tt and ss_125)")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(CORNERS)

    suspects = []
    for corner in corners:
        try:
            transistor, records = corner_inputs(arguments.folder, corner, arguments.model)
            rows, suspect = compare(transistor, records)
        except MeasurementError as error:
            print(f"spread: {error}", file=sys.stderr)
            return 2
        print("\n".join(report(corner, rows, len(records))))
        if suspect:
            suspects.append(corner)
    if suspects:
        print(f"spread: model suspect at {', '.join(suspects)}")
        return 1
    print(f"spread: the transistor records lie within the model's spread at {', '.join(corners)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
