import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?")


class GarbledNetlist(ValueError):
    pass


def value(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise GarbledNetlist(f"{where}: {text} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def cards(text):
    """Logical lines with their first line number, continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("+"):
            if not joined:
                raise GarbledNetlist(f"line {number}: continuation with nothing to continue")
            joined[-1] = (joined[-1][0], f"{joined[-1][1]} {line[1:].strip()}")
        elif line:
            joined.append((number, line))
    return joined


def instance(line, where):
    """Name, nodes, cell and numeric parameters of an X line."""
    tokens = line.split()
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    fields = tokens[1:first]
    if len(fields) < 3:
        raise GarbledNetlist(f"{where}: no nodes and cell before the parameters")
    parameters = {}
    for token in tokens[first:]:
        key, equals, text = token.partition("=")
        if not equals or not key:
            raise GarbledNetlist(f"{where}: {token} is no parameter")
        parameters[key.lower()] = value(text, where)
    return tokens[0], fields[:-1], fields[-1].lower(), parameters


def length(metres):
    return f"{metres * 1e6:.6g}u"


def area(square_metres):
    return f"{square_metres * 1e12:.6g}p"


def merge(text):
    """The netlist with parallel MOS fingers merged into one device each, and the count of both."""
    out, groups, fingers = [], {}, 0
    inside = ended = False
    for number, line in cards(text):
        where = f"line {number}"
        keyword = line.split()[0].lower()
        if keyword.startswith("*"):
            out.append(line)
        elif keyword == ".subckt":
            if inside or ended:
                raise GarbledNetlist(f"{where}: a second subcircuit")
            inside = True
            out.append(line)
        elif keyword == ".ends":
            if not inside:
                raise GarbledNetlist(f"{where}: .ends outside a subcircuit")
            inside, ended = False, True
            out.append(line)
        elif not inside:
            raise GarbledNetlist(f"{where}: {keyword} outside the subcircuit")
        elif keyword[0] in "cr":
            tokens = line.split()
            if len(tokens) != 4:
                raise GarbledNetlist(f"{where}: {tokens[0]} needs two nodes and a value")
            value(tokens[3], where)
            out.append(line)
        elif keyword[0] == "x":
            name, nodes, cell, parameters = instance(line, where)
            if cell not in MOS:
                out.append(line)
                continue
            if len(nodes) != 4 or "w" not in parameters or "l" not in parameters:
                raise GarbledNetlist(f"{where}: {cell} needs four nodes, w and l")
            if parameters.get("m", 1) != 1:
                raise GarbledNetlist(f"{where}: a multiplier is not merged")
            fingers += 1
            drain, gate, source, bulk = nodes
            count = parameters.get("ng", 1)
            others = tuple(sorted((key, number) for key, number in parameters.items()
                                  if key not in ("w", "l", "ng", "m", *JUNCTIONS)))
            key = (cell, parameters["l"], parameters["w"] / count, gate, bulk, frozenset((drain, source)), others)
            if key not in groups:
                groups[key] = {"name": name, "nodes": nodes, "w": 0.0, "ng": 0, **dict.fromkeys(JUNCTIONS, 0.0)}
                out.append(key)
            group = groups[key]
            group["w"] += parameters["w"]
            group["ng"] += count
            swapped = drain != group["nodes"][0]
            for junction in JUNCTIONS:
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[junction] if swapped else junction
                group[side] += parameters.get(junction, 0.0)
        else:
            raise GarbledNetlist(f"{where}: {line.split()[0]} is no element this netlist holds")
    if not ended:
        raise GarbledNetlist("no complete subcircuit")

    lines = []
    for entry in out:
        if not isinstance(entry, tuple):
            lines.append(entry)
            continue
        cell, l, _, _, _, _, others = entry
        group = groups[entry]
        figures = [f"w={length(group['w'])}", f"l={length(l)}", f"ng={group['ng']}",
                   f"ad={area(group['ad'])}", f"as={area(group['as'])}",
                   f"pd={length(group['pd'])}", f"ps={length(group['ps'])}",
                   *(f"{key}={number:g}" for key, number in others)]
        lines.append(" ".join([group["name"], *group["nodes"], cell, *figures]))
    return "\n".join(lines) + "\n", fingers, len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source, target = map(Path, sys.argv[1:])
    try:
        text, fingers, devices = merge(source.read_text())
    except (GarbledNetlist, OSError) as error:
        sys.exit(f"merge_fingers: {source}: {error}")
    target.write_text(f"* merged from {source.name} by layout/merge_fingers.py\n{text}")
    print(f"{source}: {fingers} fingers merged into {devices} devices, written to {target}")


if __name__ == "__main__":
    main()
