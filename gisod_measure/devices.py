import re
from dataclasses import dataclass


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str


def subckt_mosfets(netlist, cell):
    """The MOS instances of one subcircuit, as written, with their nets in lower case."""
    lines = netlist.splitlines()
    header = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE)
    starts = [index for index, line in enumerate(lines) if header.match(line)]
    if len(starts) != 1:
        raise DeviceError(f"the netlist holds {len(starts)} definitions of {cell}, not one")

    devices = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"^\.ends\b", line, re.IGNORECASE):
            return devices
        tokens = line.split()
        if len(tokens) > 5 and tokens[0][0] in "xXmM" and "fet_" in tokens[5]:
            devices.append(Mosfet(tokens[0].lower(), *(net.lower() for net in tokens[1:5]),
                                  tokens[5]))
    raise DeviceError(f"{cell} has no .ends")


def show_table(text, parameters=("vds", "vdsat")):
    """Device parameters from ngspice's 'show' listing, keyed by the device name as printed.

    ngspice prints devices three to a block and cuts long names, so a name is only a prefix of
    the full instance path."""
    table = {}
    names = None
    values = {}
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0] == "device":
            names = tokens[1:]
            values = {}
            continue
        if names is None or tokens[0] not in parameters:
            continue
        if len(tokens) != len(names) + 1:
            raise DeviceError(f"'{line.strip()}' has {len(tokens) - 1} values for "
                              f"{len(names)} devices")
        try:
            values[tokens[0]] = [float(token) for token in tokens[1:]]
        except ValueError as error:
            raise DeviceError(f"unreadable value in '{line.strip()}'") from error
        if all(parameter in values for parameter in parameters):
            for column, name in enumerate(names):
                if name in table:
                    raise DeviceError(f"device {name} is listed twice")
                table[name] = tuple(values[parameter][column] for parameter in parameters)
            names = None
    if not table:
        raise DeviceError("no device parameters found in the listing")
    return table


def lookup(table, path):
    """The one entry whose printed name starts with the instance path and a dot."""
    prefix = path.lower() + "."
    found = [entry for name, entry in table.items() if name.lower().startswith(prefix)]
    if len(found) != 1:
        raise DeviceError(f"{len(found)} listed devices match {path}, not one")
    return found[0]


def saturation_margins(netlist, table, instance, cell, nets):
    """Vds - Vdsat of each MOS in one instance of a cell whose drain or source is on one of
    the given nets, from a show_table of the run. Shorted dummies are left out, and magnitudes
    are used because an extracted device may have its drain and source exchanged."""
    wanted = {net.lower() for net in nets}
    devices = [device for device in subckt_mosfets(netlist, cell)
               if device.drain != device.source and {device.drain, device.source} & wanted]
    if not devices:
        raise DeviceError(f"{cell} has no device on {', '.join(sorted(wanted))}")
    margins = {}
    for device in devices:
        vds, vdsat = lookup(table, f"m.{instance}.{device.name}")
        margins[f"{instance}.{device.name}"] = abs(vds) - abs(vdsat)
    return margins
