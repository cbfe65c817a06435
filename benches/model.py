#!/usr/bin/env python3
"""Ishwake real-number model at one corner, with its parameters from this corner's block decks."""
import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.benches import print_figures  # noqa: E402
from measure.blocks import (block_parameters, loop_scale, signoff_environment,  # noqa: E402
                            write_parameters)
from measure.spectrum import tone_spectrum  # noqa: E402
from measure.stream import MeasurementError  # noqa: E402

# the transistors' long record: -6 dBFS, 5 cycles in 2048 clocks
RECORD_CLOCKS = 2048
RECORD_CYCLES = 5
RECORD_SETTLE = 32
BAND_BINS = 16


def spectrum_figures(parameters, folder):
    """The model on the transistors' long record, noise off as a transient has none."""
    from measure.modelrun import run_model
    bits, _ = run_model({**parameters, "noise_on": 0.0}, folder, sine_dbfs=-6.0,
                        tone_bin=RECORD_CYCLES, clocks=RECORD_CLOCKS,
                        settle_clocks=RECORD_SETTLE, tag="record")
    return tone_spectrum(bits, RECORD_CYCLES, BAND_BINS)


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
            print_figures(spectrum_figures(parameters, os.path.join(folder, "model")))
            return 0
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    done = subprocess.run([sys.executable, "-m", "measure.modelrun", "--params", path,
                           "--dir", os.path.join(folder, "model")], check=False)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
