import re
from typing import NamedTuple


class Device(NamedTuple):
    name: str
    nets: tuple
    model: str


def statements(text):
    """Netlist lines in lower case, continuations joined and comments dropped."""
    lines = []
    for line in text.lower().splitlines():
        line = re.split(r"\s[;$]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell):
    """Ports and subcircuit-called devices of one subcircuit, in netlist order."""
    ports, devices, inside = None, [], False
    for line in statements(text):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            if ports is not None:
                raise ValueError(f"subcircuit {cell} is defined twice")
            ports = tuple(word for word in words[2:] if "=" not in word)
            inside = True
        elif words[0] == ".subckt" and inside:
            raise ValueError(f"subcircuit {cell} holds a nested subcircuit {words[1]}")
        elif words[0] == ".ends" and inside:
            inside = False
        elif inside and words[0].startswith("x"):
            terminals = [word for word in words[1:] if "=" not in word]
            if len(terminals) < 2:
                raise ValueError(f"subcircuit {cell}: cannot read device line '{line}'")
            devices.append(Device(words[0], tuple(terminals[:-1]), terminals[-1]))
    if ports is None:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise ValueError(f"subcircuit {cell} has no .ends")
    return ports, devices
