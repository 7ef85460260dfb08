import dataclasses
import itertools
import re

from hardcells.spice_lines import joined

from .strike import NMOS, PMOS, PROTECTIVE_SHARE, Drain

SUPPLIES = ("VDD", "VSS")
HIGH = 0.8  # share of the supply above which a net is at 1
LOW = 0.2


class NetlistError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str

    @property
    def diffusions(self):
        return (self.drain, self.source)


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple

    @property
    def nets(self):
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found.update(dict.fromkeys((device.drain, device.gate, device.source)))
        return tuple(found)

    def drain_kinds(self, net):
        return {device.kind for device in self.devices if net in device.diffusions}


@dataclasses.dataclass(frozen=True)
class Target:
    state: str
    kind: str  # single, pair or protective
    drains: tuple


# NETLIST
def read_cell(text, name):
    """The transistors of one .subckt of an extracted netlist; wiring capacitors are left to ngspice."""
    lines = joined(text)

    ports, devices, inside = None, [], False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = tuple(words[2:]), True
        elif first == ".ends" and inside:
            inside = False
            break
        elif inside and first[0] in "xm":
            model = next((word for word in words[5:] if "=" not in word), "")
            kind = NMOS if "nmos" in model.lower() else PMOS if "pmos" in model.lower() else None
            if kind is None or len(words) < 6:
                raise NetlistError(f"line {number}: {line.strip()!r} is not a MOS transistor")
            devices.append(Device(words[0], kind, words[1], words[2], words[3]))
        elif inside and first[0] != "c":
            raise NetlistError(f"line {number}: {line.strip()!r} is neither a transistor nor a capacitor")
    if ports is None or inside:
        raise NetlistError(f"the netlist has no complete .subckt {name}")
    if not devices:
        raise NetlistError(f".subckt {name} has no transistors")
    nets = Cell(name, ports, tuple(devices)).nets
    odd = [net for net in nets if not re.fullmatch(r"[A-Za-z_][\w]*", net)]
    if odd:
        raise NetlistError(f".subckt {name} has nets that ngspice cannot name from the top: {', '.join(odd)}")
    # ngspice folds case, so two such nets would be one node in the decks.
    folded = [net for net in nets if [other.lower() for other in nets].count(net.lower()) > 1]
    if folded:
        raise NetlistError(f".subckt {name} has nets that differ only in case: {', '.join(folded)}")
    return Cell(name, ports, tuple(devices))


# LEVELS
def level(volts, vdd):
    """1, 0, or None between the rails."""
    if volts >= HIGH * vdd:
        return 1
    if volts <= LOW * vdd:
        return 0
    return None


def sensitive_kinds(cell, net, volts, vdd):
    """Drain types whose strike moves the net away from its level; both for a net between the rails."""
    wanted = {1: (NMOS,), 0: (PMOS,), None: (NMOS, PMOS)}[level(volts, vdd)]
    present = cell.drain_kinds(net)
    return [kind for kind in wanted if kind in present]


# HOLDING LATCH
def holding_nets(cell, values, vdd, inputs):
    """Nets of every closed loop that nothing outside it drives.

    Nets joined by conducting channels form one region, and a device's gate drives the regions of
    its channel. A loop is a strongly connected set of regions. It is written, not holding, when one
    of its storage nets (a net that gates a device of the loop) reaches a supply or an input through
    conducting devices that are all gated from outside the loop.
    """
    fixed = set(SUPPLIES)
    parent = {net: net for net in cell.nets if net not in fixed}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    def on(device):
        gate = values[device.gate]
        return gate >= vdd / 2 if device.kind == NMOS else gate < vdd / 2

    for device in cell.devices:
        if on(device) and device.drain not in fixed and device.source not in fixed:
            parent[root(device.drain)] = root(device.source)

    regions = {}
    for net in parent:
        regions.setdefault(root(net), set()).add(net)
    edges = {region: set() for region in regions}
    for device in cell.devices:
        if device.gate in fixed:
            continue
        for net in device.diffusions:
            if net not in fixed:
                edges[root(device.gate)].add(root(net))

    held = set()
    for component in _strong_components(edges):
        looped = len(component) > 1 or any(region in edges[region] for region in component)
        nets = {net for region in component for net in regions[region]}
        if looped and not _written(cell, nets, on, set(inputs) | fixed):
            held |= nets
    return sorted(held - set(inputs), key=cell.nets.index)


def _written(cell, loop, on, sources):
    storage = {device.gate for device in cell.devices if device.gate in loop and set(device.diffusions) & loop}
    outside = [device for device in cell.devices if device.gate not in loop and on(device)]
    reached, waiting = set(storage), list(storage)
    while waiting:
        net = waiting.pop()
        if net in sources:
            return True
        for device in outside:
            if net in device.diffusions:
                other = device.source if device.drain == net else device.drain
                if other not in reached:
                    reached.add(other)
                    waiting.append(other)
    return False


def _strong_components(edges):
    """Tarjan's strongly connected components, without recursion."""
    index, low, order, stack, on_stack, found = {}, {}, [0], [], set(), []
    for start in edges:
        if start in index:
            continue
        work = [(start, iter(sorted(edges[start])))]
        index[start] = low[start] = order[0]
        order[0] += 1
        stack.append(start)
        on_stack.add(start)
        while work:
            node, children = work[-1]
            for child in children:
                if child not in index:
                    index[child] = low[child] = order[0]
                    order[0] += 1
                    stack.append(child)
                    on_stack.add(child)
                    work.append((child, iter(sorted(edges[child]))))
                    break
                if child in on_stack:
                    low[node] = min(low[node], index[child])
            else:
                work.pop()
                if work:
                    low[work[-1][0]] = min(low[work[-1][0]], low[node])
                if low[node] == index[node]:
                    component = set()
                    while True:
                        member = stack.pop()
                        on_stack.discard(member)
                        component.add(member)
                        if member == node:
                            break
                    found.append(component)
    return found


# TARGET LISTS
def singles(cell, state, values, vdd, inputs):
    nets = [net for net in cell.nets if net not in SUPPLIES and net not in inputs]
    return [Target(state, "single", (Drain(net, kind),))
            for net in nets for kind in sensitive_kinds(cell, net, values[net], vdd)]


def pairs(cell, state, values, vdd, inputs):
    """Every two sensitive drains of the holding latch on two different nets."""
    drains = [Drain(net, kind) for net in holding_nets(cell, values, vdd, inputs)
              for kind in sensitive_kinds(cell, net, values[net], vdd)]
    return [Target(state, "pair", (first, second))
            for first, second in itertools.combinations(drains, 2) if first.net != second.net]


def protective(cell, state, values, vdd, inputs, share=PROTECTIVE_SHARE):
    """Each net of the holding latch with both drain types; the PMOS drain takes share of the NMOS drain's charge."""
    return [Target(state, "protective", (Drain(net, NMOS), Drain(net, PMOS, share)))
            for net in holding_nets(cell, values, vdd, inputs) if cell.drain_kinds(net) == {NMOS, PMOS}]


def every(cell, state, values, vdd, inputs):
    return [*singles(cell, state, values, vdd, inputs), *pairs(cell, state, values, vdd, inputs),
            *protective(cell, state, values, vdd, inputs)]
