"""Read a cell's nodes and devices from the netlist signoff hands over"""

import re

from bench.simulate import SimulationError

HV_MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


def subcircuit(text, name):
    """Ports and device lines of one subcircuit, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", joined,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError(f"no subckt {name} in the netlist")
    ports = match.group(1).split()
    lines = [line.split() for line in match.group(2).splitlines()]
    return ports, [fields for fields in lines if fields and not fields[0].startswith(("*", "."))]


def device_nodes(fields):
    """Nodes of one device line."""
    name = fields[0].lower()
    if name[0] in "crlbvid":
        return fields[1:3]
    if name[0] in "egfh":
        return fields[1:5] if name[0] in "eg" else fields[1:3]
    # a subcircuit call ends its nodes with the model or cell name
    head = []
    for field in fields[1:]:
        if "=" in field:
            break
        head.append(field)
    return head[:-1]


def internal_nodes(text, name):
    """Nodes of a subcircuit that are not its ports or ground."""
    ports, devices = subcircuit(text, name)
    seen = []
    for fields in devices:
        for node in device_nodes(fields):
            if node not in ports and node != "0" and node not in seen:
                seen.append(node)
    return ports, seen


def hv_devices(text, name):
    """(instance, drain, gate, source) of every hv MOS in a subcircuit."""
    _, devices = subcircuit(text, name)
    found = []
    for fields in devices:
        if any(field in HV_MOS for field in fields):
            drain, gate, source = device_nodes(fields)[:3]
            found.append((fields[0], drain, gate, source))
    return found
