import math

import numpy as np
import pytest

from measure import spread
from measure.spectrum import OCTAVE_BANDS
from measure.stream import MeasurementError

BANDS = tuple(OCTAVE_BANDS)


def model_records(count=64, floor=None, band_db=-20.0):
    """Records whose floors run 70.0, 70.1, ... and whose bands all read band_db."""
    floors = 70.0 + 0.1 * np.arange(count) if floor is None else floor
    records = []
    for number in range(count):
        record = {"record": number, "dc_v": 1e-4 * number, "level_dbfs": -6.0,
                  "h2_dbc": -90.0 + 0.1 * number, "floor_db": float(floors[number]),
                  "sndr_db": 65.0 + 0.1 * number}
        record.update({name: band_db for name in BANDS})
        records.append(record)
    return records


def transistor_figures(**changes):
    figures = {"h2_dbc": -87.0, "floor_db": 73.0, "sndr_db": 68.0,
               **{name: -20.0 for name in BANDS}}
    figures.update(changes)
    return figures


# percentiles and ranks

def test_percentiles_of_one_to_a_hundred_in_either_order():
    values = np.arange(1.0, 101.0)
    for ordered in (values, values[::-1], np.random.default_rng(1).permutation(values)):
        assert spread.percentile(ordered, 5) == 5.0
        assert spread.percentile(ordered, 50) == 50.0
        assert spread.percentile(ordered, 95) == 95.0
        assert spread.percentile(ordered, 100) == 100.0


def test_percentiles_of_sixty_four_records():
    values = np.arange(64.0)
    assert spread.percentile(values, 5) == 3.0
    assert spread.percentile(values[::-1], 50) == 31.0
    assert spread.percentile(values, 95) == 60.0


def test_rank_is_the_share_below_in_either_order():
    values = np.arange(1.0, 101.0)
    assert spread.rank(5.5, values) == 5.0
    assert spread.rank(5.5, values[::-1]) == 5.0
    assert spread.rank(0.0, values) == 0.0
    assert spread.rank(101.0, values[::-1]) == 100.0
    assert spread.rank(40.0, [50.0, 30.0, 10.0, 70.0]) == 50.0


def test_outside_the_percentiles_is_a_rank_below_5_or_above_95():
    values = np.random.default_rng(2).normal(0.0, 1.0, 64)
    low, high = spread.percentile(values, 5), spread.percentile(values, 95)
    for value in np.linspace(-3.0, 3.0, 601):
        share = spread.rank(value, values)
        assert (value < low or value > high) == (share < 5 or share > 95)


def test_mean_band_is_a_mean_of_powers():
    assert spread.mean_band_db([-10.0, -20.0]) == pytest.approx(10 * math.log10(0.055))
    assert spread.mean_band_db([-20.0, -10.0]) == pytest.approx(10 * math.log10(0.055))
    assert spread.mean_band_db([-3.0] * 5) == pytest.approx(-3.0)


@pytest.mark.parametrize("call", [
    lambda: spread.percentile([], 5),
    lambda: spread.percentile([1.0, math.nan], 5),
    lambda: spread.percentile([1.0, 2.0], 0),
    lambda: spread.percentile([1.0, 2.0], 5.0),
    lambda: spread.rank(math.nan, [1.0, 2.0]),
    lambda: spread.rank(1.0, [1.0, math.inf]),
    lambda: spread.mean_band_db([]),
])
def test_bad_values_fail(call):
    with pytest.raises(MeasurementError):
        call()


def test_record_inputs_are_small_and_fixed():
    first = spread.record_inputs(64, 2048)
    assert first == spread.record_inputs(64, 2048)
    assert first != spread.record_inputs(64, 2049)
    offsets = [offset for offset, _ in first]
    levels = [level for _, level in first]
    assert max(map(abs, offsets)) <= 1e-3 and max(offsets) - min(offsets) > 1.5e-3
    assert max(levels) - min(levels) <= 0.1 and all(-6.05 <= level <= -5.95 for level in levels)


# the comparison

def test_figures_inside_the_spread_and_bands_within_a_decibel_agree():
    rows, suspect = spread.compare(transistor_figures(**{BANDS[0]: -19.2}), model_records())
    assert not suspect
    floor = next(row for row in rows if row["figure"] == "floor_db")
    # 30 of the 64 floors (70.0 to 72.9) lie below 73.0
    assert floor["percentile"] == pytest.approx(100 * 30 / 64)
    assert (floor["p5"], floor["p50"], floor["p95"]) == pytest.approx((70.3, 73.1, 76.0))
    band = next(row for row in rows if row["figure"] == BANDS[0])
    assert band["difference"] == pytest.approx(0.8)


@pytest.mark.parametrize("floor, suspect", [(70.25, True), (70.35, False), (75.95, False),
                                            (76.05, True)])
def test_floor_at_either_end_of_the_spread(floor, suspect):
    for records in (model_records(), model_records()[::-1]):
        for number, record in enumerate(records):
            record["record"] = number
        assert spread.compare(transistor_figures(floor_db=floor), records)[1] == suspect


@pytest.mark.parametrize("band", BANDS)
@pytest.mark.parametrize("difference", [1.2, -1.2])
def test_a_band_more_than_a_decibel_off_is_suspect(band, difference):
    rows, suspect = spread.compare(transistor_figures(**{band: -20.0 + difference}),
                                   model_records())
    assert suspect
    assert [row["figure"] for row in rows if row["suspect"]] == [band]


def test_too_few_records_fail():
    with pytest.raises(MeasurementError):
        spread.compare(transistor_figures(), model_records(count=31))


# files

def test_records_round_trip(tmp_path):
    path = tmp_path / spread.RECORDS_FILE
    records = model_records()
    spread.write_records(records, path)
    back = spread.read_records(path)
    assert len(back) == len(records)
    for read, written in zip(back, records):
        assert read == pytest.approx(written, rel=1e-8)


@pytest.mark.parametrize("damage", [
    lambda lines: lines[1:],
    lambda lines: [lines[0].replace("floor_db", "floor")] + lines[1:],
    lambda lines: lines[:5] + [lines[5].replace(",", ";", 1)] + lines[6:],
    lambda lines: lines[:5] + [lines[5] + ",1"] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace("70.4", "seventy")] + lines[6:],
    lambda lines: lines[:5] + [lines[5].replace("70.4", "nan")] + lines[6:],
    lambda lines: lines[:5] + lines[6:],
    lambda lines: lines[:31],
    lambda lines: [lines[0]],
    lambda lines: [],
])
def test_garbled_records_fail(tmp_path, damage):
    path = tmp_path / spread.RECORDS_FILE
    spread.write_records(model_records(), path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(damage(lines)) + "\n")
    with pytest.raises(MeasurementError):
        spread.read_records(path)


def test_missing_records_fail(tmp_path):
    with pytest.raises(MeasurementError):
        spread.read_records(tmp_path / spread.RECORDS_FILE)


def test_printed_figures_are_read_each_once(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("h2_dbc = -86.5\nfloor_db = 72.4\nfine_step_reruns = 0\n")
    assert spread.read_printed(path, ("h2_dbc", "floor_db")) == {"h2_dbc": -86.5,
                                                                 "floor_db": 72.4}
    for text in ("h2_dbc = -86.5\n", "h2_dbc = -86.5\nfloor_db = 72.4\nfloor_db = 72.4\n",
                 "h2_dbc = -86.5\nfloor_db = high\n", "h2_dbc = -86.5\nfloor_db = nan\n", ""):
        path.write_text(text)
        with pytest.raises(MeasurementError):
            spread.read_printed(path, ("h2_dbc", "floor_db"))
    with pytest.raises(MeasurementError):
        spread.read_printed(tmp_path / "absent.log", ("h2_dbc",))


# the command on the folders that make spectrum leaves

def spectrum_folder(root, corner, transistor, records, printed=None, model_root=None):
    transistor_folder = root / "spec" / spread.TRANSISTOR_BENCH / corner
    model_folder = (model_root or root) / "spec" / spread.MODEL_BENCH / corner
    transistor_folder.mkdir(parents=True)
    model_folder.mkdir(parents=True)
    lines = [f"{name} = {value:.6g}" for name, value in transistor.items()]
    (transistor_folder / "command.log").write_text("\n".join(lines + ["cpu_s = 4350"]) + "\n")
    spread.write_records(records, model_folder / spread.RECORDS_FILE)
    count = len(records) if printed is None else printed
    (model_folder / "command.log").write_text(f"records = {count}\nfloor_db_p50 = 73.1\n")


def test_command_agrees_names_a_suspect_and_fails_on_bad_input(tmp_path, capsys):
    spectrum_folder(tmp_path, "tt", transistor_figures(), model_records())
    spectrum_folder(tmp_path, "ss_125", transistor_figures(floor_db=69.0), model_records())
    assert spread.main([str(tmp_path), "--corner", "tt"]) == 0
    assert "within the model's spread at tt" in capsys.readouterr().out
    assert spread.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "model suspect at ss_125" in out
    assert "0.0%  model suspect" in out

    assert spread.main([str(tmp_path), "--corner", "ff_125"]) == 2
    (tmp_path / "spec" / spread.TRANSISTOR_BENCH / "tt" / "command.log").write_text(
        "h2_dbc = -87.0\n")
    assert spread.main([str(tmp_path), "--corner", "tt"]) == 2
    assert "no floor_db" in capsys.readouterr().err


def test_command_fails_when_the_records_file_is_cut_short(tmp_path, capsys):
    spectrum_folder(tmp_path, "tt", transistor_figures(), model_records(count=40), printed=64)
    assert spread.main([str(tmp_path), "--corner", "tt"]) == 2
    assert "ran 64 records" in capsys.readouterr().err


def test_command_reads_a_model_run_made_apart(tmp_path, capsys):
    spectrum_folder(tmp_path / "transistors", "tt", transistor_figures(), model_records(),
                    model_root=tmp_path / "model")
    assert spread.main([str(tmp_path / "transistors"), "--corner", "tt"]) == 2
    assert spread.main([str(tmp_path / "transistors"), "--model", str(tmp_path / "model"),
                        "--corner", "tt"]) == 0
