#!/usr/bin/env python3
"""One whole-modulator deck at one corner and sample, then its figures.

    python3 benches/transient.py DECK [BENCH MEASURE-OPTIONS]

The deck runs in $SIGNOFF_DIR through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. A run
that stops with a time step too small is kept as run_stopped.* and runs once more
with its maximum step halved; fine_step_reruns prints 1 when that happened. Printed:
every figure the deck echoes, then those of python3 -m measure BENCH when a bench is
named, the rerun count and the CPU seconds of all ngspice runs.
"""
import os
import re
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.__main__ import main as measure_main  # noqa: E402
from measure.benches import print_figures  # noqa: E402
from measure.blocks import (DeckRun, compose, figures_of, fine_step, inline,  # noqa: E402
                            need, signoff_environment)
from measure.stream import MeasurementError  # noqa: E402

ECHOED = re.compile(r'^echo\s+"([a-z][a-z0-9_]*)\s*=\s*\$&')
RUN_FILES = ("sp", "log", "err")


def echoed_names(lines):
    """Names of the figures that the deck echoes as 'name = $&vector'."""
    return [match.group(1) for line in lines for match in [ECHOED.match(line.strip())]
            if match]


def run(lines, folder, header, netlist):
    """Run the deck as run.*; a stopped run is kept as run_stopped.* and runs once more
    at half the step. Returns the final log and the number of reruns."""
    text = compose(lines[1:], lines[0], header, netlist)
    deck = DeckRun(text, folder, "run")
    try:
        return deck.finish(), 0
    except MeasurementError:
        if not deck.stopped:
            raise
    for suffix in RUN_FILES:
        os.replace(os.path.join(folder, f"run.{suffix}"),
                   os.path.join(folder, f"run_stopped.{suffix}"))
    text = compose(fine_step(lines)[1:], lines[0], header, netlist)
    return DeckRun(text, folder, "run").finish(), 1


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv:
        print("transient: name a deck", file=sys.stderr)
        return 1
    deck, measure_arguments = argv[0], argv[1:]
    try:
        folder, header, netlist = signoff_environment()
        lines = inline(deck)
        fine_step(lines)
        names = echoed_names(lines)
        output, reruns = run(lines, folder, header, netlist)
        figures = dict(zip(names, need(figures_of(output), names, deck)))
    except (MeasurementError, OSError) as error:
        print(f"transient: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    sys.stdout.flush()
    if measure_arguments and measure_main([*measure_arguments, "--dir", folder]) != 0:
        return 1
    print_figures({"fine_step_reruns": reruns,
                   "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime})
    return 0


if __name__ == "__main__":
    sys.exit(main())
