from dataclasses import dataclass
from typing import NamedTuple

from .errors import InputError
from .inputs import DEVICE_PREFIXES
from .netlist import VALUE_KINDS

POWER = "VPWR"
GROUND = "VGND"
RAILS = (POWER.lower(), GROUND.lower())
TRANSISTOR_PREFIXES = tuple(DEVICE_PREFIXES["sky130"] + kind for kind in ("nfet", "pfet"))
DRAIN, GATE, SOURCE, BODY = range(4)


@dataclass(frozen=True)
class Stage:
    index: int
    transistors: tuple
    nets: tuple

    def reaches(self, rail):
        return any(device.nodes[terminal].lower() == rail.lower()
                   for device in self.transistors for terminal in (DRAIN, SOURCE))


class StageSources(NamedTuple):
    power: str | None
    ground: str | None


def is_transistor(device):
    return device.model is not None and device.model.startswith(TRANSISTOR_PREFIXES)


def power_node(index):
    return f"pwr_stage{index}"


def ground_node(index):
    return f"gnd_stage{index}"


def power_source(index):
    return f"vpwr_stage{index}"


def ground_source(index):
    return f"vgnd_stage{index}"


# STAGE FINDER

def _transistors(subcircuit):
    transistors = []
    for device in subcircuit.devices:
        if not is_transistor(device):
            # Refuse FETs under other model names, which would stay on the rails and split their stage unnoticed
            if device.model and ("nfet" in device.model.lower() or "pfet" in device.model.lower()):
                raise InputError(subcircuit.path, device.line,
                                 f"device {device.name} uses {device.model}, which the stage finder does not "
                                 f"take as a transistor (models starting {' or '.join(TRANSISTOR_PREFIXES)})")
            continue
        if len(device.nodes) != 4:
            raise InputError(subcircuit.path, device.line,
                             f"transistor {device.name} has {len(device.nodes)} nodes, not drain, gate, source and body")
        drain, source = device.nodes[DRAIN], device.nodes[SOURCE]
        if drain.lower() in RAILS and source.lower() in RAILS:
            raise InputError(subcircuit.path, device.line,
                             f"transistor {device.name} has rails on both sides (drain {drain}, source {source}), "
                             f"so it belongs to no stage")
        transistors.append(device)
    if not transistors:
        raise InputError(subcircuit.path, subcircuit.line, f"subcircuit {subcircuit.name} has no transistor")
    return transistors


def _channel_nets(device):
    return [net for net in (device.nodes[DRAIN], device.nodes[SOURCE]) if net.lower() not in RAILS]


def find_stages(subcircuit):
    transistors = _transistors(subcircuit)
    parent = list(range(len(transistors)))

    def root(position):
        while parent[position] != position:
            parent[position] = parent[parent[position]]
            position = parent[position]
        return position

    owner = {}
    for position, device in enumerate(transistors):
        for net in _channel_nets(device):
            key = net.lower()
            if key in owner:
                parent[root(position)] = root(owner[key])
            else:
                owner[key] = position

    groups = {}
    for position in range(len(transistors)):
        groups.setdefault(root(position), []).append(transistors[position])

    stages = []
    for index, members in enumerate(groups.values()):
        nets = {}
        for device in members:
            for net in _channel_nets(device):
                nets.setdefault(net.lower(), net)
        stages.append(Stage(index, tuple(members), tuple(nets.values())))
    return stages


def stage_sources(stages):
    return [StageSources(power_source(stage.index) if stage.reaches(POWER) else None,
                         ground_source(stage.index) if stage.reaches(GROUND) else None)
            for stage in stages]


# REWRITE

def _card(device, nodes):
    words = [device.name, *nodes]
    params = dict(device.params)
    if device.kind in VALUE_KINDS and "value" in params:
        words.append(params.pop("value"))
    if device.model is not None:
        words.append(device.model)
    words += [f"{key}={value}" for key, value in params.items()]
    return " ".join(words)


def _rail_spelling(subcircuit, rail):
    return next((port for port in subcircuit.ports if port.lower() == rail.lower()), rail)


def _moved_nodes(device, index):
    nodes = list(device.nodes)
    for terminal in (DRAIN, SOURCE):
        if nodes[terminal].lower() == POWER.lower():
            nodes[terminal] = power_node(index)
        elif nodes[terminal].lower() == GROUND.lower():
            nodes[terminal] = ground_node(index)
    return nodes


def _check_names(subcircuit, stages):
    taken_nodes = {power_node(stage.index) for stage in stages} | {ground_node(stage.index) for stage in stages}
    taken_devices = {power_source(stage.index) for stage in stages} | {ground_source(stage.index) for stage in stages}
    for device in subcircuit.devices:
        clash = [node for node in device.nodes if node.lower() in taken_nodes]
        if device.name.lower() in taken_devices:
            clash.append(device.name)
        if clash:
            raise InputError(subcircuit.path, device.line,
                             f"device {device.name} uses {clash[0]}, a name the stage rewrite needs for its own")


def rewrite(subcircuit, stages):
    stage_of = {device.name.lower(): stage.index for stage in stages for device in stage.transistors}
    transistors = {device.name.lower() for device in subcircuit.devices if is_transistor(device)}
    members = sum(len(stage.transistors) for stage in stages)
    if set(stage_of) != transistors or members != len(transistors):
        raise ValueError(f"stages do not cover the transistors of {subcircuit.name} once each")
    _check_names(subcircuit, stages)

    lines = [" ".join([".subckt", subcircuit.name, *subcircuit.ports])]
    # Parameters of the .subckt line are written as .param lines too. The bench's instance passes none,
    # so every parameter keeps the value it had.
    lines += [f".param {key}={value}" for key, value in subcircuit.params.items()]
    for device in subcircuit.devices:
        index = stage_of.get(device.name.lower())
        nodes = device.nodes if index is None else _moved_nodes(device, index)
        lines.append(_card(device, nodes))

    # Braces keep the netlist reader from taking a bare 0 for a model name; ngspice reads {0} as 0 V.
    power = _rail_spelling(subcircuit, POWER)
    ground = _rail_spelling(subcircuit, GROUND)
    for stage, sources in zip(stages, stage_sources(stages)):
        if sources.power:
            lines.append(f"{sources.power} {power} {power_node(stage.index)} {{0}}")
        if sources.ground:
            lines.append(f"{sources.ground} {ground_node(stage.index)} {ground} {{0}}")
    lines.append(f".ends {subcircuit.name}")
    return "\n".join(lines) + "\n"
