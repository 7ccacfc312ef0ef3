"""Devices of the vco top level with their terminals as ngspice node names."""

import re
from dataclasses import dataclass
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
HBT = re.compile(r"npn13g2\w*$", re.I)


class NetlistError(Exception):
    pass


@dataclass
class Device:
    path: str
    model: str
    nodes: tuple


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(;|\$\s).*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """Subcircuit name (lower case) to its ports and element lines, from SPICE files."""
    found = {}
    for path in paths:
        stack = []
        for line in _logical_lines(Path(path).read_text(errors="replace")):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                stack.append((words[1].lower(), ports, []))
            elif head == ".ends":
                if not stack:
                    raise NetlistError(f"{path}: .ends without .subckt")
                name, ports, elements = stack.pop()
                found.setdefault(name, (ports, elements))
            elif stack and head[0] == "x":
                stack[-1][2].append(words)
        if stack:
            raise NetlistError(f"{path}: .subckt {stack[-1][0]} has no .ends")
    return found


def devices(paths, top="vco", instance="xvco", ports=None):
    """Every MOS and HBT below the top instance, its terminals named as ngspice names them."""
    subcircuits = read_subcircuits(paths)
    if top.lower() not in subcircuits:
        raise NetlistError(f"no subcircuit {top} in {', '.join(map(str, paths))}")
    outer = dict(zip(subcircuits[top.lower()][0], ports or []))
    result = []

    def walk(name, prefix, mapping):
        port_names, elements = subcircuits[name]
        for words in elements:
            nodes_and_model = [word for word in words[1:] if "=" not in word]
            model = nodes_and_model[-1]
            nodes = ["0" if node == "0" else mapping.get(node.lower(), f"{prefix}.{node}".lower()) for node in nodes_and_model[:-1]]
            path = f"{prefix}.{words[0]}".lower()
            if MOS.match(model) or HBT.match(model):
                result.append(Device(path, model.lower(), tuple(nodes)))
            elif model.lower() in subcircuits:
                inner_ports = subcircuits[model.lower()][0]
                if len(inner_ports) != len(nodes):
                    raise NetlistError(f"{path}: {len(nodes)} nodes for {model} with {len(inner_ports)} ports")
                walk(model.lower(), path, dict(zip((port.lower() for port in inner_ports), nodes)))

    walk(top.lower(), instance, {port.lower(): node.lower() for port, node in outer.items()})
    return result


def not_diode_connected(found):
    """The HBTs whose collector and base are on different nets."""
    return [device for device in found if HBT.match(device.model) and device.nodes[0] != device.nodes[1]]


def block(device):
    """The instance directly below the top level that holds the device."""
    return device.path.split(".")[1]


# Stress classes

BANK_SWITCH = "bank_switch"
DIVIDER_SWITCH = "divider_switch"
VARACTOR = "varactor"
OTHER_MOS = "other"
CORE_PAIR = "core_pair"
FOLLOWER = "follower"
OTHER_NPN = "other_npn"
MOS_CLASSES = (BANK_SWITCH, DIVIDER_SWITCH, VARACTOR, OTHER_MOS)
NPN_CLASSES = (CORE_PAIR, FOLLOWER, OTHER_NPN)
# Every vco holds these, so an empty one means the netlist is not read as we expect
REQUIRED_CLASSES = (BANK_SWITCH, DIVIDER_SWITCH, VARACTOR, CORE_PAIR, FOLLOWER)
DESCRIPTIONS = {
    BANK_SWITCH: "bank switch (an sg13_lv device in xbank across the two drain nets of one unit)",
    DIVIDER_SWITCH: "divider switch (an sg13_lv device in xcore with a channel terminal on switchp, switchn, "
                    "c1_switchp or c1_switchn)",
    VARACTOR: "varactor (an sg13_lv device in xvar)",
    CORE_PAIR: "core pair transistor (an npn13G2 in xcore that is not diode-connected)",
    FOLLOWER: "follower (an npn13G2 in xbuf that is not diode-connected)",
}

BANK, CORE, VARACTORS, BUFFER = "xbank", "xcore", "xvar", "xbuf"
# A bank unit's drain net. The schematic names it xu2_0.drainp, and Magic writes the layout's
# label xu2_0/drainp as xu2_0_drainp.
UNIT_DRAIN = re.compile(r"(?P<unit>x\w*?)[./_]drain(?P<side>[pn])")
# Nets of the core's switched divider sections, as the schematic names them and the layout labels them
DIVIDER_SWITCH_NETS = frozenset({"switchp", "switchn", "c1_switchp", "c1_switchn"})


def local_net(device, node):
    """A node's name inside the device's block, or None for a net outside it."""
    prefix = ".".join(device.path.split(".")[:2]) + "."
    return node[len(prefix):] if node.startswith(prefix) else None


def _across_one_unit(first, second):
    drains = [UNIT_DRAIN.fullmatch(net or "") for net in (first, second)]
    return all(drains) and drains[0]["unit"] == drains[1]["unit"] and drains[0]["side"] != drains[1]["side"]


def stress_class(device):
    """The stress class of an sg13_lv device or an npn13G2 that is not diode-connected, else None."""
    where = block(device)
    if MOS.match(device.model):
        if not device.model.lower().startswith("sg13_lv"):
            return None
        channel = (local_net(device, device.nodes[0]), local_net(device, device.nodes[2]))
        if where == BANK and _across_one_unit(*channel):
            return BANK_SWITCH
        if where == CORE and any(net in DIVIDER_SWITCH_NETS for net in channel):
            return DIVIDER_SWITCH
        if where == VARACTORS:
            return VARACTOR
        return OTHER_MOS
    if HBT.match(device.model) and device.nodes[0] != device.nodes[1]:
        return {CORE: CORE_PAIR, BUFFER: FOLLOWER}.get(where, OTHER_NPN)
    return None


def stress_classes(found):
    """The devices of each stress class, in class order; every required class must hold one."""
    classes = {name: [] for name in MOS_CLASSES + NPN_CLASSES}
    for device in found:
        name = stress_class(device)
        if name:
            classes[name].append(device)
    missing = [DESCRIPTIONS[name] for name in REQUIRED_CLASSES if not classes[name]]
    if missing:
        raise NetlistError("found no " + " and no ".join(missing))
    return classes
