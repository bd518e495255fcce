#!/usr/bin/env python3
# usage: merge_fingers.py EXTRACTED SCHEMATIC OUT
#
# Parallel fingers become one instance with m and mult set to their count. The kit
# scales mismatch with 1/sqrt(l*w*mult), so the merged device keeps the scatter of the
# drawn one. Diffusion areas and perimeters are averaged after drain and source are
# lined up, so the junction capacitance that m multiplies back is the drawn total.


import re
import sys
from collections import OrderedDict

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subckt(lines):
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise SystemExit(f"the extraction holds {len(starts)} subcircuits, not one")
    start = starts[0]
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start], lines[start + 1:end]


def params(words):
    values = OrderedDict()
    for word in words:
        key, _, value = word.partition("=")
        values[key.lower()] = value
    return values


def merge(body):
    groups = OrderedDict()
    capacitors = OrderedDict()
    others = []
    dropped = 0

    for line in body:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()

        if kind == "X" and len(words) > 5 and MOSFET.match(words[5]):
            drain, gate, source, bulk, model = words[1:6]
            values = params(words[6:])
            # A dummy with all four terminals on one net carries no current and loads nothing
            if drain == gate == source == bulk:
                dropped += 1
                continue
            ends = tuple(sorted((drain, source)))
            key = (model, values["l"], values["w"], gate, bulk, ends)
            flipped = drain != ends[0]
            count = float(values.get("m", "1"))
            entry = groups.setdefault(key, {"m": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            near, far = ("as", "ad") if flipped else ("ad", "as")
            near_p, far_p = ("ps", "pd") if flipped else ("pd", "ps")
            entry["m"] += count
            entry["ad"] += count * float(values.get(near, "0"))
            entry["as"] += count * float(values.get(far, "0"))
            entry["pd"] += count * float(values.get(near_p, "0"))
            entry["ps"] += count * float(values.get(far_p, "0"))
        elif kind == "C" and len(words) == 4:
            pair = tuple(sorted(words[1:3]))
            capacitors[pair] = capacitors.get(pair, 0.0) + spice_value(words[3])
        else:
            others.append(line)

    # Magic writes elements in no fixed order, and the order sets both the matrix and which device
    # takes which mismatch draw, so the output is sorted to make every build the same
    devices = []
    for index, (key, entry) in enumerate(sorted(groups.items())):
        model, length, width, gate, bulk, (drain, source) = key
        count = entry["m"]
        share = {name: entry[name] / count for name in ("ad", "as", "pd", "ps")}
        multiplier = f"{count:g}"
        devices.append(
            f"XM{index} {drain} {gate} {source} {bulk} {model} l={length} w={width} "
            f"ad={share['ad']:.6g} as={share['as']:.6g} pd={share['pd']:.6g} ps={share['ps']:.6g} "
            f"m={multiplier} mult={multiplier}")

    kept = [(pair, value) for pair, value in sorted(capacitors.items()) if pair[0] != pair[1] and value > 0]
    caps = [f"C{index} {a} {b} {value:.6g}" for index, ((a, b), value) in enumerate(kept)]
    return devices, sorted(others), caps, dropped


SUFFIX = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([afpnum]?)", text)
    if not match:
        raise SystemExit(f"unreadable value {text}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def main(extracted, schematic, out):
    schematic_lines = logical_lines(open(schematic).read())
    extracted_lines = logical_lines(open(extracted).read())
    header = next(line.lstrip("*") for line in schematic_lines
                  if line.lstrip("*").lower().startswith(".subckt"))
    name = header.split()[1]
    layout_header, body = subckt(extracted_lines)
    ports = header.split()[2:]
    if sorted(p.lower() for p in ports) != sorted(p.lower() for p in layout_header.split()[2:]):
        raise SystemExit(f"{name}: ports differ, schematic {ports}, layout {layout_header.split()[2:]}")

    devices, others, caps, dropped = merge(body)
    fingers = sum(1 for line in body if line[:1].upper() == "X")
    with open(out, "w") as handle:
        handle.write(f"* {name}, extracted by Magic, parallel fingers merged by tools/merge_fingers.py\n")
        handle.write(f"* generated file: {fingers} instances became {len(devices) + len(others)}, "
                     f"{dropped} shorted dummies dropped\n")
        handle.write(f".subckt {name} {' '.join(ports)}\n")
        for line in devices + others + caps:
            handle.write(line + "\n")
        handle.write(f".ends {name}\n")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: merge_fingers.py EXTRACTED SCHEMATIC OUT")
    main(*sys.argv[1:])
