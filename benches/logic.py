#!/usr/bin/env python3
"""Icarus benches of the test-mode counter, run from the project's root."""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

RTL = pathlib.Path("rtl/ishwake_test.sv")
MODEL = pathlib.Path("model/ishwake_model.sv")
BENCHES = pathlib.Path("tests/logic")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Integer figures printed as 'name = value', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"-?\d+", value):
            raise BenchError(f"{name} has no integer value: {line.strip()}")
        found[name] = int(value)

    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


def simulate(top, sources, names, folder):
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)

    # each source's folder is searched for the files it includes
    folders = sorted({str(source.parent) for source in sources})
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", top]
        + [f"-I{folder}" for folder in folders] + [str(s) for s in sources],
        capture_output=True, text=True)
    sys.stderr.write(build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog could not build {top}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)

    # Only the bench's own findings go on, so that no figure is printed twice.
    for line in (run.stdout + run.stderr).splitlines():
        if not FIGURE.match(line):
            print(line, file=sys.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp stopped {top} with exit code {run.returncode}")
    if "$finish called" not in run.stdout + run.stderr:
        raise BenchError(f"{top} did not reach its end")
    return read_figures(run.stdout, names)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=pathlib.Path, default=MODEL,
                        help="real-number model of the modulator")
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} is missing", file=sys.stderr)
            return 1
    if not os.environ.get("SIGNOFF_DIR"):
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    try:
        count = simulate("tb_count", [BENCHES / "tb_count.sv", RTL, args.model],
                         ("failures", "checks"), folder)
        reset = simulate("tb_reset", [BENCHES / "tb_reset.sv", RTL], ("unknown_outputs",),
                         folder)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {count['failures']}")
    print(f"checks = {count['checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
