"""Flat view of the FinFETs, resistors and capacitors under one instance, named as ngspice
names the saved nodes of a subcircuit (xtop.xinner.node)."""

import re
from dataclasses import dataclass

from measure.errors import MeasurementError

GROUND = {"0", "gnd"}


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    params: str

    @property
    def channel(self):
        return (self.drain, self.source)

    @property
    def fins(self):
        found = re.search(r"\bnfin\s*=\s*(\d+)", self.params)
        if not found:
            raise MeasurementError(f"{self.name}: no nfin")
        return int(found.group(1))

    @property
    def polarity(self):
        if self.model.startswith("nmos"):
            return "n"
        if self.model.startswith("pmos"):
            return "p"
        raise MeasurementError(f"{self.name}: model {self.model} is neither nmos nor pmos")


@dataclass
class Passive:
    name: str
    first: str
    second: str
    value: str


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def tokens(line):
    """Fields of a line, a {...} expression with its spaces kept as one field."""
    fields, depth, current = [], 0, ""
    for char in line:
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
        else:
            current += char
    if depth != 0:
        raise MeasurementError(f"unbalanced braces in {line!r}")
    if current:
        fields.append(current)
    return fields


def subcircuits(text):
    """{name: (ports, [fields of each element line])} of every .subckt in text."""
    found, current = {}, None
    for line in logical_lines(text):
        fields = tokens(line)
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"subckt {fields[1]} opens inside {current}")
            current = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current][1].append(fields)
    if current is not None:
        raise MeasurementError(f"subckt {current} is not closed")
    return found


def flatten(library, cell, instance, connections):
    """Devices and passives of one instance of cell; connections maps its ports to outer nodes."""
    if cell not in library:
        raise MeasurementError(f"no subcircuit {cell}")
    ports, elements = library[cell]
    if len(ports) != len(connections):
        raise MeasurementError(f"{instance}: {len(connections)} nodes for the {len(ports)} ports of {cell}")
    outer = dict(zip(ports, connections))

    def node(name):
        name = name.lower()
        if name in GROUND:
            return "0"
        return outer.get(name, f"{instance}.{name}")

    devices, passives = [], []
    for fields in elements:
        kind = fields[0][0].lower()
        name = f"{instance}.{fields[0].lower()}"
        if kind == "n":
            if len(fields) < 6:
                raise MeasurementError(f"{name}: too few fields")
            devices.append(Device(name, *(node(field) for field in fields[1:5]), fields[5].lower(),
                                  " ".join(fields[6:])))
        elif kind in "rc":
            if len(fields) < 4:
                raise MeasurementError(f"{name}: too few fields")
            passives.append(Passive(name, node(fields[1]), node(fields[2]), fields[3]))
        elif kind == "x":
            inner = [field for field in fields[1:] if "=" not in field]
            child = inner[-1].lower()
            more_devices, more_passives = flatten(library, child, name, [node(n) for n in inner[:-1]])
            devices += more_devices
            passives += more_passives
        else:
            raise MeasurementError(f"{name}: element kind {kind!r} is not handled")
    return devices, passives


def nodes_under(devices, passives, instance):
    """Every node inside the instance that an element touches."""
    prefix = instance + "."
    found = set()
    for device in devices:
        found.update((device.drain, device.gate, device.source, device.body))
    for passive in passives:
        found.update((passive.first, passive.second))
    return sorted(node for node in found if node.startswith(prefix))
