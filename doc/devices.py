#!/usr/bin/env python3
"""MOS devices of the modulator by block, as a whole-modulator run evaluates them."""
import argparse
import os
import re
import sys
from collections import Counter

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUITS = os.path.join(ROOT, "circuits")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
EXTRACTED_OTA1 = os.path.join(ROOT, "build", "extracted", "ota1_merged.spice")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVES = ("rppd", "rsil", "cap_cmim")
TOP = "ishwake"


class CountError(Exception):
    pass


def subcircuits(text):
    """The model or subcircuit that each instance of each subcircuit places.

    A MOS instance with m or ng is one device to the simulator, so it counts once.
    """
    found, name = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "XxMm":
            positional = [word for word in words[1:] if "=" not in word]
            found[name].append(positional[-1].lower())
    return found


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise CountError(f"{path}: {error}") from error


def library(schematic):
    cells = {}
    for file_name in sorted(os.listdir(CIRCUITS)):
        if file_name.endswith(".spice"):
            cells.update(subcircuits(read(os.path.join(CIRCUITS, file_name))))
    if not schematic:
        cells.update(subcircuits(read(EXTRACTED_OTA1)))
    return cells, subcircuits(read(KIT_CELLS))


def mos_count(cell, cells, kit):
    if cell not in cells and cell not in kit:
        raise CountError(f"{cell} is neither a cell nor a kit cell")
    total = 0
    for target in cells.get(cell, kit.get(cell)):
        if target in MOS:
            total += 1
        elif target not in PASSIVES:
            total += mos_count(target, cells, kit)
    return total


def by_block(cells, kit, top=TOP):
    if top not in cells:
        raise CountError(f"no subcircuit {top}")
    tally = Counter()
    for target in cells[top]:
        if target in MOS:
            tally[top] += 1
        else:
            tally[target] += mos_count(target, cells, kit)
    return tally


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/devices.py")
    parser.add_argument("--schematic", action="store_true",
                        help="count OTA1's schematic in place of its extraction")
    arguments = parser.parse_args(argv)
    try:
        tally = by_block(*library(arguments.schematic))
    except CountError as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    for block, devices in sorted(tally.items()):
        print(f"{block} {devices}")
    print(f"total {sum(tally.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
