import itertools
import os
import sys
from pathlib import Path

from measure import loop, waves

COLUMNS = ["vre", "vim", "ire", "iim"]


def probe(path):
    f, data = waves.read_wrdata(path, COLUMNS, axis="frequency")
    return f, data["vre"] + 1j * data["vim"], data["ire"] + 1j * data["iim"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    margins = {}
    for code, on, mode in itertools.product(range(8), (0, 1), (-1, 1)):
        case = f"stab_{code >> 2 & 1}{code >> 1 & 1}{code & 1}_{on}_{mode}"
        f, v1, i1 = probe(folder / f"{case}_v.txt")
        f2, v2, i2 = probe(folder / f"{case}_i.txt")
        if len(f) != len(f2) or (f != f2).any():
            raise ValueError(f"{case}: the two probe runs have different frequencies")
        margins[(code, "on" if on else "off", "dm" if mode < 0 else "cm")] = loop.phase_margin(f, loop.tian_loop_gain(v1, i1, v2, i2))

    for (code, switch, mode), margin in sorted(margins.items()):
        print(f"code {code} pair {switch} {mode}: {margin:.1f} deg")
    worst = min(margins, key=margins.get)
    print(f"worst case: code {worst[0]} pair {worst[1]} {worst[2]}")
    print(f"pm_deg = {margins[worst]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
