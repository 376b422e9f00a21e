from dataclasses import dataclass

from .errors import InputError
from .inputs import DEVICE_PREFIXES
from .netlist import VALUE_KINDS

POWER = "VPWR"
GROUND = "VGND"
RAILS = (POWER.lower(), GROUND.lower())
PFET_PREFIX = DEVICE_PREFIXES["sky130"] + "pfet"
TRANSISTOR_PREFIXES = tuple(DEVICE_PREFIXES["sky130"] + kind for kind in ("nfet", "pfet"))
DRAIN, GATE, SOURCE, BODY = range(4)


@dataclass(frozen=True)
class Stage:
    index: int
    transistors: tuple
    nets: tuple


# A group of one stage's rail terminals read through one 0 V source. counted holds, for each side state
# of the cell, whether its devices lie on a path from VPWR to VGND at that state.
@dataclass(frozen=True)
class Ammeter:
    stage: int
    rail: str
    source: str
    node: str
    devices: tuple
    counted: tuple


def is_transistor(device):
    return device.model is not None and device.model.startswith(TRANSISTOR_PREFIXES)


def is_pfet(device):
    return device.model.startswith(PFET_PREFIX)


def meter_node(rail, index, suffix=""):
    return f"{'pwr' if rail == POWER else 'gnd'}_stage{index}{suffix}"


def meter_source(rail, index, suffix=""):
    return f"v{meter_node(rail, index, suffix)}"


def _on_rail(device, rail):
    return any(device.nodes[terminal].lower() == rail.lower() for terminal in (DRAIN, SOURCE))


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


# HELD NETS

def held_levels(subcircuit, stages, assignment):
    """The nets that keep one level through an arc: the rails, the side inputs at their assignment, and
    every channel net that one rail reaches through devices held on while the other rail cannot reach it
    through any device that may conduct."""
    ports = {port.lower() for port in subcircuit.ports}
    levels = {POWER.lower(): True, GROUND.lower(): False}
    for pin, value in assignment.items():
        if pin.lower() not in ports or pin.lower() in RAILS:
            raise ValueError(f"side input {pin} is not an input port of {subcircuit.name}")
        levels[pin.lower()] = bool(value)
    # A net already held keeps its level, so that a rail reaching a side input never overrides the bench
    while True:
        found = {}
        for stage in stages:
            found.update(_settled_levels(stage, levels))
        new = {net: level for net, level in found.items() if net not in levels}
        if not new:
            return levels
        levels.update(new)


def held_off(device, levels):
    level = levels.get(device.nodes[GATE].lower())
    if level is None:
        return False
    return level if is_pfet(device) else not level


def held_on(device, levels):
    level = levels.get(device.nodes[GATE].lower())
    if level is None:
        return False
    return not level if is_pfet(device) else level


def _reached(rail, devices):
    other = (set(RAILS) - {rail.lower()}).pop()
    neighbours = {}
    for device in devices:
        drain, source = device.nodes[DRAIN].lower(), device.nodes[SOURCE].lower()
        neighbours.setdefault(drain, set()).add(source)
        neighbours.setdefault(source, set()).add(drain)
    reached = {rail.lower()}
    frontier = [rail.lower()]
    while frontier:
        net = frontier.pop()
        for neighbour in neighbours.get(net, ()):
            if neighbour not in reached and neighbour != other:
                reached.add(neighbour)
                frontier.append(neighbour)
    return reached


def _settled_levels(stage, levels):
    on = [device for device in stage.transistors if held_on(device, levels)]
    possible = [device for device in stage.transistors if not held_off(device, levels)]
    high, low = _reached(POWER, on), _reached(GROUND, on)
    could_rise, could_fall = _reached(POWER, possible), _reached(GROUND, possible)
    found = {}
    for net in (net.lower() for net in stage.nets):
        if net in high and net not in could_fall:
            found[net] = True
        elif net in low and net not in could_rise:
            found[net] = False
    return found


# RAIL-TO-RAIL PATHS

def path_devices(stage, levels):
    """Names of the stage's devices that lie on a simple path from VPWR to VGND through devices that
    the held levels do not turn off.

    An edge lies on such a path exactly when it shares a block (biconnected component) with an added
    edge from VPWR to VGND, so the blocks are found once instead of listing the paths."""
    edges = [(device.nodes[DRAIN].lower(), device.nodes[SOURCE].lower(), device.name.lower())
             for device in stage.transistors if not held_off(device, levels)]
    closing = len(edges)
    edges.append((POWER.lower(), GROUND.lower(), None))
    neighbours = {}
    for number, (one, other, _) in enumerate(edges):
        if one != other:
            neighbours.setdefault(one, []).append((other, number))
            neighbours.setdefault(other, []).append((one, number))

    order, low, stack = {}, {}, []
    found = set()

    def visit(net, arriving):
        order[net] = low[net] = len(order)
        for neighbour, number in neighbours.get(net, ()):
            if number == arriving:
                continue
            if neighbour not in order:
                stack.append(number)
                visit(neighbour, number)
                low[net] = min(low[net], low[neighbour])
                if low[neighbour] >= order[net]:
                    block = set()
                    while True:
                        taken = stack.pop()
                        block.add(taken)
                        if taken == number:
                            break
                    if closing in block:
                        found.update(block)
            elif order[neighbour] < order[net]:
                stack.append(number)
                low[net] = min(low[net], order[neighbour])

    visit(POWER.lower(), None)
    return frozenset(edges[number][2] for number in found if number != closing)


# AMMETERS

def ammeters(subcircuit, stages, assignments):
    """The 0 V sources of the rewrite. A stage's rail terminals whose devices lie on a rail-to-rail path
    at the same side states share one source, the one on a path at every state keeping the plain name.
    Terminals on no path at any state stay on the rail."""
    paths = [{stage.index: path_devices(stage, levels) for stage in stages}
             for levels in (held_levels(subcircuit, stages, assignment) for assignment in assignments)]
    meters = []
    for stage in stages:
        for rail in (POWER, GROUND):
            groups = {}
            for device in stage.transistors:
                if _on_rail(device, rail):
                    counted = tuple(device.name.lower() in state[stage.index] for state in paths)
                    if any(counted):
                        groups.setdefault(counted, []).append(device.name)
            numbered = 0
            for counted, names in groups.items():
                suffix = ""
                if not all(counted):
                    numbered += 1
                    suffix = f"_{numbered}"
                meters.append(Ammeter(stage.index, rail, meter_source(rail, stage.index, suffix),
                                      meter_node(rail, stage.index, suffix), tuple(names), counted))
    return meters


def counted_stages(meters, state):
    """(stage, power sources, ground sources) of the stages with a rail-to-rail path at side state number
    state, the only ones whose current is booked as short-circuit current."""
    found = {}
    for meter in meters:
        if meter.counted[state]:
            found.setdefault(meter.stage, {POWER: [], GROUND: []})[meter.rail].append(meter.source)
    return [(index, tuple(rails[POWER]), tuple(rails[GROUND])) for index, rails in sorted(found.items())
            if rails[POWER] and rails[GROUND]]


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


def _check_names(subcircuit, meters):
    taken_nodes = {meter.node.lower() for meter in meters}
    taken_devices = {meter.source.lower() for meter in meters}
    for device in subcircuit.devices:
        clash = [node for node in device.nodes if node.lower() in taken_nodes]
        if device.name.lower() in taken_devices:
            clash.append(device.name)
        if clash:
            raise InputError(subcircuit.path, device.line,
                             f"device {device.name} uses {clash[0]}, a name the stage rewrite needs for its own")


def rewrite(subcircuit, stages, meters=None):
    """The subcircuit with each ammeter's rail terminals moved onto its node. Without ammeters, those of
    one side state with no input held."""
    stage_of = {device.name.lower(): stage.index for stage in stages for device in stage.transistors}
    transistors = {device.name.lower() for device in subcircuit.devices if is_transistor(device)}
    members = sum(len(stage.transistors) for stage in stages)
    if set(stage_of) != transistors or members != len(transistors):
        raise ValueError(f"stages do not cover the transistors of {subcircuit.name} once each")
    if meters is None:
        meters = ammeters(subcircuit, stages, [{}])
    _check_names(subcircuit, meters)
    moved = {(name.lower(), meter.rail): meter.node for meter in meters for name in meter.devices}

    lines = [" ".join([".subckt", subcircuit.name, *subcircuit.ports])]
    # Parameters of the .subckt line are written as .param lines too. The bench's instance passes none,
    # so every parameter keeps the value it had.
    lines += [f".param {key}={value}" for key, value in subcircuit.params.items()]
    for device in subcircuit.devices:
        nodes = list(device.nodes)
        if device.name.lower() in stage_of:
            for terminal in (DRAIN, SOURCE):
                rail = {POWER.lower(): POWER, GROUND.lower(): GROUND}.get(nodes[terminal].lower())
                nodes[terminal] = moved.get((device.name.lower(), rail), nodes[terminal])
        lines.append(_card(device, nodes))

    # Braces keep the netlist reader from taking a bare 0 for a model name; ngspice reads {0} as 0 V.
    power = _rail_spelling(subcircuit, POWER)
    ground = _rail_spelling(subcircuit, GROUND)
    for meter in meters:
        if meter.rail == POWER:
            lines.append(f"{meter.source} {power} {meter.node} {{0}}")
        else:
            lines.append(f"{meter.source} {meter.node} {ground} {{0}}")
    lines.append(f".ends {subcircuit.name}")
    return "\n".join(lines) + "\n"
