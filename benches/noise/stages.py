"""The chain of stages that sets the time of one edge, traced back through a transient.

A stage is the group of transistors channel-connected to a switching node. Its trigger is
the gate among them that crossed mid-supply last before the node did, and the trace goes on
from the trigger until it reaches a stop node (the block's input).
"""

from dataclasses import dataclass

import numpy as np

from measure.edges import crossings
from measure.errors import MeasurementError

from .cells import Cell

MAX_STAGES = 40


@dataclass
class Stage:
    node: str
    time: float
    direction: str
    delay: float
    trigger: str
    trigger_direction: str
    devices: list
    voltages: dict
    rails: dict


class Waves:
    """Node voltages of one transient, looked up by flat node name; edges cross threshold."""

    def __init__(self, time, vectors, rails, threshold):
        self.time = np.asarray(time, dtype=float)
        self.vectors = {name.lower(): np.asarray(value, dtype=float) for name, value in vectors.items()}
        self.rails = dict(rails)
        self.threshold = threshold

    def edges(self, node, direction):
        if node not in self.vectors:
            raise MeasurementError(f"node {node} was not saved")
        return crossings(self.time, self.vectors[node], self.threshold, direction)

    def last_edge(self, node, direction, before):
        found = self.edges(node, direction)
        found = found[found < before]
        if not found.size:
            raise MeasurementError(f"{node} has no {direction} edge before {before * 1e9:.4f} ns")
        return float(found[-1])

    def voltage(self, node, time):
        if node in self.rails:
            return self.rails[node]
        if node not in self.vectors:
            raise MeasurementError(f"node {node} was not saved")
        return float(np.interp(time, self.time, self.vectors[node]))

    def last_crossing(self, node, before):
        """(time, direction) of the node's last crossing at or before `before`."""
        if node in self.rails:
            return None
        best = None
        for direction in ("rising", "falling"):
            found = self.edges(node, direction)
            found = found[found <= before]
            if found.size and (best is None or found[-1] > best[0]):
                best = (found[-1], direction)
        return best


def component(devices, node, rails):
    """Nodes joined to node through transistor channels, rails excluded, and their transistors."""
    nodes, members, queue = {node}, [], [node]
    while queue:
        current = queue.pop()
        for device in devices:
            if current not in device.channel or device in members:
                continue
            members.append(device)
            for other in device.channel:
                if other not in rails and other not in nodes:
                    nodes.add(other)
                    queue.append(other)
    if not members:
        raise MeasurementError(f"no transistor drives {node}")
    return nodes, members


def trace(devices, waves, output, time, stops, window):
    """Stages from the output's crossing at `time` back to a stop node, output first."""
    first = waves.last_crossing(output, time)
    if first is None or time - first[0] > 1e-12:
        raise MeasurementError(f"{output} does not cross mid-supply at {time * 1e9:.4f} ns")
    node, when, direction = output, first[0], first[1]
    stages = []
    while len(stages) < MAX_STAGES:
        nodes, members = component(devices, node, waves.rails)
        gates = sorted({device.gate for device in members} - nodes - set(waves.rails))
        latest = None
        for gate in gates:
            found = waves.last_crossing(gate, when)
            if found and when - found[0] <= window and (latest is None or found[0] > latest[1]):
                latest = (gate, found[0], found[1])
        if latest is None:
            raise MeasurementError(f"no gate of the stage driving {node} switched in the "
                                   f"{window * 1e12:.0f} ps before its edge at {when * 1e9:.4f} ns")
        terminals = {terminal for device in members
                     for terminal in (device.drain, device.gate, device.source, device.body)}
        voltages = {terminal: waves.voltage(terminal, when) for terminal in terminals}
        stages.append(Stage(node, when, direction, when - latest[1], latest[0], latest[2], members, voltages,
                            waves.rails))
        if latest[0] in stops:
            return stages
        node, when, direction = latest[0], latest[1], latest[2]
    raise MeasurementError(f"no stop node within {MAX_STAGES} stages of {output}")


def noise_cell(stage):
    """The stage's transistors at their bias at the crossing, the switching node sensed and the
    inner nodes of a stack left free."""
    nodes = {node for device in stage.devices for node in device.channel}
    free = sorted(node for node in nodes if node != stage.node and node not in stage.rails)
    held = {node: voltage for node, voltage in stage.voltages.items() if node not in free}
    return Cell(f"stage {stage.node} {stage.direction}", stage.devices, held, stage.node, free)
