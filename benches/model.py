#!/usr/bin/env python3
"""Ishwake real-number model at one corner, with its parameters from this corner's block decks."""
import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.benches import PERIOD, print_figures  # noqa: E402
from measure.blocks import (block_parameters, loop_scale, signoff_environment,  # noqa: E402
                            write_parameters)
from measure.spread import (RECORDS_FILE, record_figures, record_inputs, summary,  # noqa: E402
                            write_records)
from measure.stream import MeasurementError  # noqa: E402

# the transistors' long record: -6 dBFS, 5 cycles in 2048 clocks after 32
RECORD_CLOCKS = 2048
RECORD_CYCLES = 5
RECORD_SETTLE = 32
RECORD_DBFS = -6.0
BAND_BINS = 16

# One record's in-band floor scatters by 10 dB with its bit pattern, so the
# model runs many records that differ by under 1 mV of DC and 0.1 dB of level.
RECORDS = 64
RECORD_SEED = 2048


def spectrum_figures(parameters, folder, records_path):
    """The model's spread on the transistors' long record, noise off as a transient has none."""
    from measure.modelrun import run_model
    records = []
    for number, (offset, level) in enumerate(record_inputs(RECORDS, RECORD_SEED, RECORD_DBFS)):
        bits, _ = run_model({**parameters, "noise_on": 0}, folder, sine_dbfs=level,
                            tone_bin=RECORD_CYCLES, dc_v=offset, clocks=RECORD_CLOCKS,
                            settle_clocks=RECORD_SETTLE, tag=f"record{number:02d}")
        period = float(parameters.get("t_clk_s", PERIOD))
        records.append({"record": number, "dc_v": offset, "level_dbfs": level,
                        **record_figures(bits, RECORD_CYCLES, BAND_BINS, period)})
    write_records(records, records_path)
    return summary(records)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/model.py")
    parser.add_argument("--spectrum", action="store_true",
                        help="the transistors' long record instead of the sign-off figures")
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_environment()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    try:
        parameters = block_parameters(folder, header, netlist)
        path = os.path.join(folder, "params.txt")
        write_parameters(parameters, path, {"k": loop_scale(parameters)})
        if arguments.spectrum:
            print_figures(spectrum_figures(parameters, os.path.join(folder, "model"),
                                           os.path.join(folder, RECORDS_FILE)))
            return 0
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    done = subprocess.run([sys.executable, "-m", "measure.modelrun", "--params", path,
                           "--dir", os.path.join(folder, "model")], check=False)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
