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
