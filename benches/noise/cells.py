"""Current noise of transistors and resistors at fixed bias, from ngspice .noise.

A noise cell is a group of elements with some nodes held by ideal sources and the rest left
to find their own operating point. The current into one held node (the sensed node) is read
through a current-controlled voltage source of 1 ohm, so onoise is the current noise in A/sqrt(Hz).
"""

import math
import re
from dataclasses import dataclass, field

import numpy as np

from measure.errors import MeasurementError

from .netlist import Device, Passive

# flicker is read from the two lowest points, white from the two highest; between them
# the fitted K/f + W must hold within FIT_TOLERANCE
FREQUENCIES = (1e4, 1e5, 1e6, 1e7, 1e8, 1e9)
FIT_TOLERANCE = 0.05
LINE = re.compile(r"^cell (\d+) (.+)$", re.M)


@dataclass
class Cell:
    label: str
    elements: list
    held: dict
    sense: str
    free: list = field(default_factory=list)


def _name(cell, node):
    return f"c{cell}_{re.sub(r'[^a-z0-9_]', '_', node.lower())}"


def deck(header, cells, title="noise cells"):
    """One deck with every cell and a .noise run for each; no KLU, which breaks .noise."""
    lines = [title, f".include {header}"]
    control = [".control", "set num_threads=1", "op"]
    for number, cell in enumerate(cells):
        if cell.sense not in cell.held:
            raise MeasurementError(f"{cell.label}: the sensed node {cell.sense} is not held")
        touched = set()
        for index, element in enumerate(cell.elements):
            if isinstance(element, Device):
                nodes = [element.drain, element.gate, element.source, element.body]
                lines.append(f"N{number}_{index} {' '.join(_name(number, n) for n in nodes)} "
                             f"{element.model} {element.params}")
            elif isinstance(element, Passive) and element.name.split(".")[-1][0] == "r":
                nodes = [element.first, element.second]
                lines.append(f"R{number}_{index} {' '.join(_name(number, n) for n in nodes)} {element.value}")
            else:
                raise MeasurementError(f"{cell.label}: {element.name} cannot go into a noise cell")
            touched.update(nodes)
        loose = sorted(touched - set(cell.held) - set(cell.free))
        if loose:
            raise MeasurementError(f"{cell.label}: nodes {', '.join(loose)} are neither held nor free")
        for index, (node, voltage) in enumerate(sorted(cell.held.items())):
            if node == cell.sense:
                lines.append(f"Vsense{number} {_name(number, node)} 0 dc {voltage:.6f} ac 1")
            else:
                lines.append(f"V{number}_{index} {_name(number, node)} 0 dc {voltage:.6f}")
        lines.append(f"H{number} out{number} 0 Vsense{number} 1")
        control.append(f'echo "cell {number} current $&vsense{number}#branch"')
    low, high = FREQUENCIES[0], FREQUENCIES[-1]
    points = len(FREQUENCIES) - 1
    for number in range(len(cells)):
        control += [f"noise v(out{number}) Vsense{number} dec 1 {low:g} {high:g}",
                    "setplot noise1"]
        control += [f"let point{k} = onoise_spectrum[{k}]" for k in range(points + 1)]
        values = " ".join(f"$&point{k}" for k in range(points + 1))
        control += [f'echo "cell {number} noise {values}"', "destroy all"]
    control.append('echo "cells done"')
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def parse(text, count):
    """[(current, densities)] of every cell from the log of the deck; densities in A^2/Hz."""
    if not re.search(r"^cells done\s*$", text, re.M):
        raise MeasurementError("the noise deck did not finish")
    found = {}
    for match in LINE.finditer(text):
        number = int(match.group(1))
        fields = match.group(2).split()
        try:
            values = [float(value) for value in fields[1:]]
        except ValueError:
            raise MeasurementError(f"cell {number}: unreadable line {match.group(0)!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"cell {number}: a value is not finite")
        key = (number, fields[0])
        if key in found:
            raise MeasurementError(f"cell {number}: {fields[0]} repeated")
        found[key] = values
    result = []
    for number in range(count):
        current = found.get((number, "current"))
        noise = found.get((number, "noise"))
        if current is None or noise is None or len(current) != 1 or len(noise) != len(FREQUENCIES):
            raise MeasurementError(f"cell {number}: current or noise line missing or short")
        result.append((current[0], np.array(noise) ** 2))
    return result


def split(densities, frequencies=FREQUENCIES):
    """Flicker coefficient K (A^2) and white density W (A^2/Hz) of K/f + W."""
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if np.any(densities < 0):
        raise MeasurementError("a noise density is negative")
    white = (densities[-1] * frequencies[-1] - densities[-2] * frequencies[-2]) / (frequencies[-1] - frequencies[-2])
    flicker = (densities[0] - densities[1]) / (1 / frequencies[0] - 1 / frequencies[1])
    white, flicker = max(white, 0.0), max(flicker, 0.0)
    fitted = flicker / frequencies + white
    if fitted.max() <= 0:
        raise MeasurementError("the cell has no noise")
    error = np.abs(fitted - densities) / np.maximum(densities, 1e-6 * densities.max())
    if error.max() > FIT_TOLERANCE:
        worst = int(np.argmax(error))
        raise MeasurementError(f"the density is not flicker plus white: {error[worst]:.0%} off "
                               f"at {frequencies[worst]:g} Hz")
    return flicker, white
