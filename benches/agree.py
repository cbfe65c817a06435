#!/usr/bin/env python3
"""Ones density of the transistors and of the model at -0.5, 0 and +0.5 FS, at one corner."""
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.benches import decided_bits, invalid_codes, print_figures  # noqa: E402
from measure.blocks import (BENCHES, DeckRun, block_parameters, compose, fine_step,  # noqa: E402
                            inline, loop_scale, signoff_environment, write_parameters)
from measure.modelrun import run_model  # noqa: E402
from measure.stream import MeasurementError, ones_density  # noqa: E402

LEVELS = {"minus_half": -0.5, "zero": 0.0, "plus_half": 0.5}
SETTLE = 8
CLOCKS = 512
SIMULATED_CLOCKS = 523


TRAN = "tran 1n 16.35u 0 1n"


def transistor_deck(level, header, netlist, fine=False):
    lines = inline(os.path.join(BENCHES, "agree.sp"))
    if lines.count(".param level=0") != 1 or lines.count(TRAN) != 1:
        raise MeasurementError(f"agree.sp no longer holds '.param level=0' and '{TRAN}'")
    lines = [f".param level={level}" if line == ".param level=0" else line for line in lines]
    if fine:
        lines = fine_step(lines)
    return compose(lines[1:], lines[0], header, netlist)


def finish(runs, tag, level, header, netlist):
    """Wait for one transistor run; one that stopped on a time step too small runs
    again at a 0.5 ns step. Returns the number of such reruns."""
    try:
        runs[tag].finish()
        return 0
    except MeasurementError:
        if not runs[tag].stopped:
            raise
    runs[tag] = DeckRun(transistor_deck(level, header, netlist, fine=True),
                        runs[tag].folder, f"{tag}_fine")
    runs[tag].finish()
    return 1


def main():
    try:
        folder, header, netlist = signoff_environment()
        threshold = float(os.environ.get("SIGNOFF_VDDD") or os.environ["SIGNOFF_VDD"]) / 2
    except KeyError as missing:
        print(f"agree: {missing} is not set", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    runs = {}
    try:
        # the three transistor runs go side by side, one thread each
        for tag, level in LEVELS.items():
            run_folder = os.path.join(folder, tag)
            os.makedirs(run_folder, exist_ok=True)
            runs[tag] = DeckRun(transistor_deck(level, header, netlist), run_folder, tag)

        parameters = block_parameters(folder, header, netlist)
        path = os.path.join(folder, "params.txt")
        write_parameters(parameters, path, {"k": loop_scale(parameters)})

        figures, worst, reruns, invalid = {}, 0.0, 0, 0
        for tag, level in LEVELS.items():
            # noise off, as the transistors' transient has none
            bits, _ = run_model({**parameters, "noise_on": 0.0}, os.path.join(folder, "model"),
                                dc_v=level / 2, clocks=CLOCKS, settle_clocks=SETTLE, tag=tag)
            model = ones_density(bits)
            reruns += finish(runs, tag, level, header, netlist)
            stream = os.path.join(folder, tag, "stream.txt")
            transistor = ones_density(decided_bits(stream, 0.0, SETTLE, CLOCKS, threshold))
            invalid += invalid_codes(os.path.join(folder, tag, "codes.txt"), 0.0, 0.0,
                                     threshold)
            figures[f"density_{tag}_transistor"] = transistor
            figures[f"density_{tag}_model"] = model
            worst = max(worst, abs(transistor - model))
        figures["density_delta"] = worst
        figures["invalid_codes"] = invalid
        figures["fine_step_reruns"] = reruns
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        figures["cpu_s"] = seconds
    except MeasurementError as error:
        for run in runs.values():
            run.stop()
        print(f"agree: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
