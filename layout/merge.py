"""Extracted netlist reduced for the whole-modulator runs: python3 layout/merge.py EXTRACTED MERGED

Magic gives every finger of an interdigitated device a transistor of its own,
which slowed the whole-modulator runs by about a quarter. Fingers of one width
and length with the same gate, bulk and pair of diffusion nets become one
instance with m copies, each with the group's mean junction area and perimeter.
That is exact, because junction charge and current are linear in both, and the
kit scales each instance's mismatch by 1/sqrt(m). Merging into ng fingers
instead loses about 2 % of gate capacitance in PSP.

Two more steps cut the node and device count. A node that only capacitors
reach (Magic gives one for every resistor bar) is removed by the star-mesh
transform, which is exact for capacitors. Straight rppd bars joined end to end
by metal become segments of up to SEGMENT bars, each one rppd of the summed
length, and the capacitors of a dropped joint move to the nearer segment end. A
segment loses the head resistance of its inner joints, 140 Ohm a joint at
w = 0.5 um (0.45 % of the 40-bar XRB), and one device of the summed length
carries the same mismatch as the bars in series.
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SEGMENT = 5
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


def format_value(number):
    return f"{number:.6g}"


def parse_capacitor(line):
    words = line.split()
    if len(words) != 4:
        raise NetlistError(f"capacitor without two nodes and a value: {line.strip()}")
    return words[1], words[2], value(words[3])


def add_capacitor(table, first, second, farads):
    if first == second:
        return
    key = (first, second) if first < second else (second, first)
    table[key] = table.get(key, 0.0) + farads


def detach(table, node):
    """Capacitors on node taken out of the table, summed by the node at their other end."""
    neighbours = {}
    for key in [key for key in table if node in key]:
        other = key[1] if key[0] == node else key[0]
        neighbours[other] = neighbours.get(other, 0.0) + table.pop(key)
    return neighbours


def split_body(lines):
    """Header lines, device lines, capacitor table and float-node names of one subcircuit."""
    head, devices, tail, floating = [], [], [], []
    capacitors = {}
    seen_subckt = seen_ends = False
    for line in lines:
        words = line.split()
        if line.startswith(".subckt"):
            seen_subckt = True
            head.append(line)
        elif line.startswith(".ends"):
            seen_ends = True
            tail.append(line)
        elif not seen_subckt or not words or line.startswith("*"):
            (tail if seen_ends else head).append(line)
        elif words[0][0] in "Cc":
            add_capacitor(capacitors, *parse_capacitor(line))
        elif words[0].startswith("Rfloat"):
            if len(words) != 4 or words[2] != "0":
                raise NetlistError(f"float resistor not to ground: {line.strip()}")
            floating.append(words[1])
        elif words[0][0] in "Xx":
            devices.append(line)
        else:
            raise NetlistError(f"unknown line: {line.strip()}")
    if not (seen_subckt and seen_ends):
        raise NetlistError("no complete subcircuit")
    return head, devices, tail, capacitors, floating


def device_nodes(line):
    return [word for word in line.split()[1:] if "=" not in word][:-1]


def eliminate_floating(devices, capacitors, floating):
    """Capacitor-only nodes removed by the star-mesh transform."""
    used = {node for line in devices for node in device_nodes(line)}
    for node in floating:
        if node in used:
            raise NetlistError(f"float node {node} has a device on it")
        neighbours = detach(capacitors, node)
        total = sum(neighbours.values())
        names = sorted(neighbours)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                add_capacitor(capacitors, first, second,
                              neighbours[first] * neighbours[second] / total)


def parse_bar(line):
    words = line.split()
    if len(words) < 5 or words[4] != "rppd":
        return None
    parameters = dict(word.split("=", 1) for word in words[5:] if "=" in word)
    if set(parameters) != {"l", "w"}:
        raise NetlistError(f"rppd bar with other parameters: {line.strip()}")
    return words[0], words[1], words[2], words[3], parameters["w"], value(parameters["l"])


def join_bars(devices, capacitors, ports, segment=SEGMENT):
    """Devices with chains of rppd bars joined into segments of up to segment bars."""
    bars = {}
    ends = {}
    others = set(ports)
    kept = []
    for line in devices:
        bar = parse_bar(line)
        if bar is None:
            others.update(device_nodes(line))
            kept.append(line)
            continue
        name, first, second, bulk, width, length = bar
        bars[name] = bar
        others.add(bulk)
        for node in (first, second):
            ends.setdefault(node, []).append(name)

    def inner(node):
        names = ends.get(node, [])
        return (node not in others and len(names) == 2
                and bars[names[0]][3:5] == bars[names[1]][3:5])

    done = set()
    for name in bars:
        if name in done:
            continue
        # walk to one end of the chain, then along it
        start, node = name, bars[name][1]
        while inner(node):
            start = next(other for other in ends[node] if other != start)
            if start == name:
                break
            node = bars[start][1] if bars[start][2] == node else bars[start][2]
        chain, nodes, current, node = [], [node], start, node
        while True:
            chain.append(current)
            done.add(current)
            node = bars[current][2] if bars[current][1] == node else bars[current][1]
            nodes.append(node)
            if not inner(node):
                break
            current = next(other for other in ends[node] if other != current)
            if current in done:
                raise NetlistError(f"resistor bars in a loop at {node}")
        count = -(-len(chain) // segment)
        cuts = [round(index * len(chain) / count) for index in range(count + 1)]
        keep = {cut: nodes[cut] for cut in cuts}
        for index, node in enumerate(nodes):
            if index in keep:
                continue
            nearest = min(cuts, key=lambda cut: (abs(cut - index), cut))
            for other, farads in detach(capacitors, node).items():
                add_capacitor(capacitors, keep[nearest], other, farads)
        for low, high in zip(cuts, cuts[1:]):
            first = bars[chain[low]]
            length = sum(bars[item][5] for item in chain[low:high])
            kept.append(f"{first[0]} {nodes[low]} {nodes[high]} {first[3]} rppd "
                        f"l={format_value(length * 1e6)}u w={first[4]}\n")
    return kept


def reduce(lines, segment=SEGMENT):
    """Fingers merged, float nodes removed and resistor bars joined."""
    head, devices, tail, capacitors, floating = split_body(merge(lines))
    ports = next(line for line in head if line.startswith(".subckt")).split()[2:]
    eliminate_floating(devices, capacitors, floating)
    devices = join_bars(devices, capacitors, ports, segment)
    body = [f"Cw{index} {first} {second} {format_value(farads)}\n"
            for index, ((first, second), farads) in enumerate(sorted(capacitors.items()))]
    return head + devices + body + tail


def main(argv):
    if len(argv) != 3:
        print("usage: python3 layout/merge.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        with open(argv[1], encoding="utf-8") as source:
            lines = source.readlines()
        if not any(line.startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]}: no subcircuit")
        merged = reduce(lines)
    except (OSError, NetlistError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w", encoding="utf-8") as target:
        target.writelines(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
