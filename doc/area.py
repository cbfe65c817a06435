#!/usr/bin/env python3
"""Block areas for the datasheet: OTA1 as drawn, the others estimated from their devices."""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
# placements in the modulator, and the circuit file of each
BLOCKS = [("bias", "bias.spice", 1), ("OTA1", "ota1.spice", 1), ("OTA2", "ota2.spice", 1),
          ("first integrator passives", "int1.spice", 1),
          ("second integrator passives", "int2.spice", 1),
          ("comparator", "comparator.spice", 1), ("DAC1 and DAC2", "dac.spice", 2),
          ("clocking", "clocking.spice", 1)]
OTA1_DRAWN_UM2 = 153.4 * 148.6
# enclosure and spacing added to each device, in um
MOS_MARGIN, RESISTOR_MARGIN, MIM_MARGIN = 0.62, 1.0, 1.2


def micro(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([unpm]?)", text)
    if not match:
        raise ValueError(f"can't read the size {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def cell_areas():
    areas, name = {}, None
    with open(LEF, encoding="utf-8") as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["MACRO"]:
                name = words[1]
            elif words[:1] == ["SIZE"] and name:
                areas[name] = float(words[1]) * float(words[3])
    return areas


def footprint(path, cells):
    """Sum of the devices' own areas with their enclosures, in um^2."""
    total = 0.0
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            model = next((word for word in words[1:] if "=" not in word and
                          (word.startswith("sg13") or word in ("rppd", "rsil", "cap_cmim"))), None)
            if model is None:
                continue
            if model in cells:
                total += cells[model]
            elif model.startswith("sg13_lv"):
                fingers = int(sizes.get("ng", 1))
                width, length = micro(sizes["w"]), micro(sizes["l"])
                total += (width / fingers + MOS_MARGIN) * fingers * (length + MOS_MARGIN)
            elif model in ("rppd", "rsil"):
                bends = int(sizes.get("b", 0))
                width, length = micro(sizes["w"]), micro(sizes["l"])
                total += (bends + 1) * (width + RESISTOR_MARGIN) * (length + RESISTOR_MARGIN)
            elif model == "cap_cmim":
                total += (micro(sizes["w"]) + MIM_MARGIN) * (micro(sizes["l"]) + MIM_MARGIN)
    return total


def main():
    cells = cell_areas()
    own = {name: footprint(os.path.join(ROOT, "circuits", file), cells) * count
           for name, file, count in BLOCKS}
    # OTA1's layout took this many times its devices' own area; the others are
    # estimated at the same ratio
    ratio = OTA1_DRAWN_UM2 / own["OTA1"]
    print(f"OTA1 drawn {OTA1_DRAWN_UM2:.0f} um2, devices {own['OTA1']:.0f} um2, ratio {ratio:.2f}")
    total = 0.0
    for name, _, count in BLOCKS:
        area = OTA1_DRAWN_UM2 if name == "OTA1" else own[name] * ratio
        total += area
        print(f"{name}: devices {own[name]:.0f} um2, block {area:.0f} um2")
    print(f"total {total:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
