"""Parallel fingers of an extracted netlist merged: python3 layout/merge.py EXTRACTED MERGED

Magic gives every finger of an interdigitated device a transistor of its own,
which slowed the whole-modulator runs by about a quarter. Fingers of one width
and length with the same gate, bulk and pair of diffusion nets become one
instance with m copies, each with the group's mean junction area and perimeter.
That is exact, because junction charge and current are linear in both, and the
kit scales each instance's mismatch by 1/sqrt(m). Merging into ng fingers
instead loses about 2 % of gate capacitance in PSP.
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


class NetlistError(ValueError):
    """Raised on a line that can't be read as an extracted transistor."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """Instance name, terminals, model and parameters of one transistor line."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"parameter without a value: {line.strip()}")
        key, text = word.split("=", 1)
        parameters[key] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"transistor without {key}: {line.strip()}")
        value(parameters[key])
    return words[0], words[1:5], words[5], parameters


def merge(lines):
    """Lines of the merged netlist, each merged transistor where its first finger stood."""
    groups = {}
    order = []
    for line in lines:
        parsed = parse_mos(line) if line.startswith("X") else None
        if parsed is None:
            order.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = parsed
        if drain == gate == source == bulk:
            continue
        if "m" in parameters or "ng" in parameters or "nf" in parameters:
            raise NetlistError(f"finger already multiplied: {line.strip()}")
        key = (model, gate, bulk, parameters["w"], parameters["l"],
               frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                           "rest": {k: v for k, v in parameters.items()
                                    if k not in ("w", "l", "ad", "as", "pd", "ps")}}
            order.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        group["count"] += 1
        for own, other in (("ad", "as"), ("pd", "ps")):
            near = value(parameters.get(own, "0"))
            far = value(parameters.get(other, "0"))
            group[own] += far if flipped else near
            group[other] += near if flipped else far
    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        group = groups[item]
        model, gate, bulk, width, length, _ = item
        count = group["count"]
        junctions = " ".join(f"{k}={group[k] / count:.6g}" for k in ("ad", "as", "pd", "ps"))
        rest = "".join(f" {k}={v}" for k, v in group["rest"].items())
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} "
                      f"{model} w={width} l={length} m={count} {junctions}{rest}\n")
    return merged


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/merge.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[1], encoding="utf-8") as source:
            lines = source.readlines()
        if not any(line.startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]}: no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w", encoding="utf-8") as target:
        target.writelines(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
