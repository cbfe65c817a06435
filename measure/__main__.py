"""Post-processing of the Ishwake benches: python3 -m measure BENCH [options]."""

import argparse
import os
import sys

from . import benches
from .stream import MeasurementError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=["wake", "typ", "offset", "overload", "loop",
                                          "spectrum", "retiming"])
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="logic supply, for the threshold")
    parser.add_argument("--release", type=float, default=1e-6)
    parser.add_argument("--first-edge", type=float, default=0.0,
                        help="time of the first rising clock edge at the bench flop")
    parser.add_argument("--first-sample", type=float)
    parser.add_argument("--clocks", type=int)
    parser.add_argument("--cycles-per-clock", type=float)
    parser.add_argument("--decimation", type=int, default=16)
    parser.add_argument("--cycles", type=int, help="whole tone periods in the record")
    parser.add_argument("--band-bins", type=int, default=16, help="last FFT bin in band")
    parser.add_argument("--settle", type=int, help="clocks before the offset window")
    parser.add_argument("--longest", type=int, help="longest offset window, in clocks")
    parser.add_argument("--step", type=float, help="instant the overload ends")
    parser.add_argument("--rc", type=float, help="Rin C1 of the first integrator, in s")
    parser.add_argument("--rin-over-rg", type=float, help="Rin over the resonator resistor")
    parser.add_argument("--clock-count", type=int,
                        help="simulated clocks, for CPU seconds per clock")
    arguments = parser.parse_args(argv)

    try:
        directory = arguments.dir or benches.run_directory()
        vdd = arguments.vdd or float(os.environ.get("SIGNOFF_VDDD") or os.environ["SIGNOFF_VDD"])
        threshold = vdd / 2
        stream = os.path.join(directory, "stream.txt")
        state = os.path.join(directory, "state.txt")
        if arguments.bench == "wake":
            figures = benches.wake_figures(stream, arguments.release, arguments.first_edge,
                                           threshold)
        elif arguments.bench == "typ":
            figures = benches.typ_figures(stream, arguments.first_sample, arguments.clocks,
                                          arguments.cycles_per_clock, arguments.decimation,
                                          threshold)
        elif arguments.bench == "offset":
            figures = benches.offset_figures(stream, state, arguments.first_edge,
                                             arguments.settle, arguments.clocks, threshold,
                                             arguments.rc, arguments.rin_over_rg,
                                             arguments.longest)
        elif arguments.bench == "spectrum":
            figures = benches.spectrum_figures(stream, arguments.first_sample, arguments.clocks,
                                               arguments.cycles, arguments.band_bins, threshold)
        elif arguments.bench == "overload":
            figures = benches.overload_figures(stream, state, arguments.step,
                                               arguments.first_edge, arguments.clocks,
                                               threshold)
        elif arguments.bench == "loop":
            figures = {}
            figures.update(benches.loop_figures(os.path.join(directory, "loop_dm.txt"), ""))
            figures.update(benches.loop_figures(os.path.join(directory, "loop_cm.txt"), "cm_"))
        else:
            figures = {}
        if arguments.bench != "loop":
            # the wake bench's loop starts at PD's release, every other one at once
            start = arguments.release if arguments.bench == "wake" else arguments.first_edge
            figures["invalid_codes"] = benches.invalid_codes(
                os.path.join(directory, "codes.txt"), start, arguments.first_edge, threshold)
        if arguments.clock_count:
            seconds = benches.cpu_seconds(os.path.join(directory, "run.log"))
            figures["cpu_s_per_clock"] = seconds / arguments.clock_count
    except (MeasurementError, KeyError, TypeError) as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1
    benches.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
