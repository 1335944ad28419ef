import re
from dataclasses import dataclass, field

GROUND = ("0", "gnd")
TERMINALS = ("d", "g", "s", "b")


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Device:
    path: str
    model: str
    terminals: dict
    block: str
    cell: str


def cards(text, source):
    """Logical lines with their first line number: continuations joined, comments and case dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"{source} line {number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:].strip()}")
        else:
            joined.append((number, line))
    return joined


def connection(tokens, number, source):
    """Nodes and cell of an instance line, whose parameters start at the first token holding '='."""
    fields = []
    for token in tokens[1:]:
        if "=" in token or token == "params:":
            break
        fields.append(token)
    if len(fields) < 2:
        raise ValueError(f"{source} line {number}: instance {tokens[0]} names no nodes and cell")
    return fields[:-1], fields[-1]


def parse(text, source="netlist", library=None, top=None):
    """Subcircuits and top-level instances of a SPICE text, added to library and top when given."""
    library = {} if library is None else library
    top = [] if top is None else top
    current = None
    for number, line in cards(text, source):
        tokens = line.split()
        keyword = tokens[0]

        # subcircuit definitions
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"{source} line {number}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise ValueError(f"{source} line {number}: .subckt without a name")
            name = tokens[1]
            if name in library:
                raise ValueError(f"{source} line {number}: subcircuit {name} defined twice")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = Subcircuit(name, ports)
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"{source} line {number}: .ends outside a subcircuit")
            if len(tokens) > 1 and tokens[1] != current.name:
                raise ValueError(f"{source} line {number}: .ends {tokens[1]} closes {current.name}")
            library[current.name] = current
            current = None

        # a hidden file could hold devices that are never classified
        elif keyword in (".include", ".inc", ".lib"):
            raise ValueError(f"{source} line {number}: {keyword} is not followed here")
        elif keyword == ".end":
            break
        elif keyword.startswith("."):
            continue

        # instances
        elif keyword[0] in "xm":
            nodes, cell = connection(tokens, number, source)
            instance = Instance(keyword, nodes, cell)
            (current.instances if current is not None else top).append(instance)

    if current is not None:
        raise ValueError(f"{source}: subcircuit {current.name} has no .ends")
    return library, top


def flatten(library, root, models, leaves):
    """Every instance of models below the top-level instance root, and the blocks directly below root.

    Nets are named as ngspice names them: a net inside a subcircuit instance is the instance path and the
    net's name, and a port takes the name of the net it is joined to above. Each device carries the block
    it lies in, and blocks maps each block's path to its ports' nets. Instances of leaves are skipped, and
    any other unknown cell fails.
    """
    if root.cell not in library:
        raise ValueError(f"{root.name} instantiates {root.cell}, which is not defined")
    devices, blocks = [], {}

    def ground(net):
        return "0" if net in GROUND else net

    def resolve(net, path, joined):
        if net in joined:
            return joined[net]
        return "0" if net in GROUND else f"{path}.{net}"

    def walk(subcircuit, path, joined, block, above=()):
        if subcircuit.name in above:
            raise ValueError(f"{path}: {subcircuit.name} instantiates itself")
        for instance in subcircuit.instances:
            nodes = [resolve(net, path, joined) for net in instance.nodes]
            name = f"{path}.{instance.name}"
            if instance.cell in models:
                if len(nodes) != len(TERMINALS):
                    raise ValueError(f"{name}: {instance.cell} has {len(nodes)} nodes, not {len(TERMINALS)}")
                owner = block or (path, subcircuit.name)
                devices.append(Device(name, instance.cell, dict(zip(TERMINALS, nodes)), *owner))
            elif instance.cell in library:
                child = library[instance.cell]
                if len(nodes) != len(child.ports):
                    raise ValueError(f"{name}: {len(nodes)} nodes for the {len(child.ports)} ports of {child.name}")
                joined_below = dict(zip(child.ports, nodes))
                if block is None:
                    blocks[name] = joined_below
                walk(child, name, joined_below, block or (name, child.name), (*above, subcircuit.name))
            elif instance.cell not in leaves:
                raise ValueError(f"{name}: cell {instance.cell} is neither defined nor a known device")

    subcircuit = library[root.cell]
    if len(root.nodes) != len(subcircuit.ports):
        raise ValueError(f"{root.name}: {len(root.nodes)} nodes for the {len(subcircuit.ports)} ports of {subcircuit.name}")
    walk(subcircuit, root.name, dict(zip(subcircuit.ports, map(ground, root.nodes))), None)
    return devices, blocks
