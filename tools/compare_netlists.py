"""Compare the device lines of two xschem netlists of the same cell."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path


# A parameter value in single quotes can hold spaces
TOKEN = re.compile(r"(?:[^\s']|'[^']*')+")


class NetlistError(Exception):
    pass


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation before any line")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def parse_netlist(path):
    """Return the port list and a list of (name, device, nets, parameters) tuples."""
    ports = None
    devices = []
    for line in logical_lines(path):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("**.subckt") or stripped.lower().startswith(".subckt"):
            ports = tuple(stripped.split()[2:])
            continue
        if stripped.startswith("*") or stripped.startswith("."):
            continue
        if stripped.count("'") % 2:
            raise NetlistError(f"{path}: unbalanced quote in '{stripped}'")
        tokens = TOKEN.findall(stripped)
        name = tokens[0]
        if name[0].upper() != "X":
            raise NetlistError(f"{path}: unexpected device line '{stripped}'")
        positional = [token for token in tokens[1:] if "=" not in token]
        keyed = [token for token in tokens[1:] if "=" in token]
        if len(positional) < 2 or len(positional) + len(keyed) != len(tokens) - 1:
            raise NetlistError(f"{path}: cannot read '{stripped}'")
        if tokens[1 + len(positional):] != keyed:
            raise NetlistError(f"{path}: a parameter sits between the nets of '{name}'")
        parameters = tuple(sorted(keyed))
        devices.append((name, positional[-1], tuple(positional[:-1]), parameters))
    if ports is None:
        raise NetlistError(f"{path}: no .subckt line")
    if not devices:
        raise NetlistError(f"{path}: no devices")
    return ports, devices


def compare(old_path, new_path):
    """Return a list of differences; empty when the two netlists are electrically equal."""
    old_ports, old_devices = parse_netlist(old_path)
    new_ports, new_devices = parse_netlist(new_path)
    problems = []
    if old_ports != new_ports:
        problems.append(f"ports differ: {' '.join(old_ports)} against {' '.join(new_ports)}")

    # Device lines without instance names
    old_set = Counter(device[1:] for device in old_devices)
    new_set = Counter(device[1:] for device in new_devices)
    for line in sorted((old_set - new_set).elements()):
        problems.append(f"only in old: {line[0]} {' '.join(line[1])} {' '.join(line[2])}")
    for line in sorted((new_set - old_set).elements()):
        problems.append(f"only in new: {line[0]} {' '.join(line[1])} {' '.join(line[2])}")
    return problems, old_devices, new_devices


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("old", help="reference netlist, or a folder of them with --cells")
    parser.add_argument("new", help="new netlist, or a folder of them with --cells")
    parser.add_argument("--cells", nargs="+", help="cell names to compare between two folders")
    arguments = parser.parse_args()

    if arguments.cells:
        pairs = [(cell, Path(arguments.old) / f"{cell}.spice", Path(arguments.new) / f"{cell}.spice")
                 for cell in arguments.cells]
    else:
        pairs = [(Path(arguments.new).stem, Path(arguments.old), Path(arguments.new))]

    failed = False
    for cell, old_path, new_path in pairs:
        try:
            problems, old_devices, new_devices = compare(old_path, new_path)
        except (OSError, NetlistError) as error:
            print(f"{cell}: ERROR {error}")
            failed = True
            continue
        if problems:
            failed = True
            print(f"{cell}: DIFFERENT ({len(problems)} differences)")
            for problem in problems:
                print(f"  {problem}")
            continue

        # Instance order decides which mismatch draw each device takes, so it is reported too
        same_order = [device[0] for device in old_devices] == [device[0] for device in new_devices]
        order = "same instance names and order" if same_order else "instance names or order changed"
        print(f"{cell}: EQUAL ({len(new_devices)} devices, {order})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
