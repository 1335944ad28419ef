import itertools
import os
from pathlib import Path

from benches import simulate
from measure import loop, waves

COLUMNS = ["vre", "vim", "ire", "iim"]


def probe(path):
    f, data = waves.read_wrdata(path, COLUMNS, axis="frequency")
    return f, data["vre"] + 1j * data["vim"], data["ire"] + 1j * data["iim"]


def margin(folder, case):
    f, v1, i1 = probe(folder / f"{case}_v.txt")
    f2, v2, i2 = probe(folder / f"{case}_i.txt")
    if len(f) != len(f2) or (f != f2).any():
        raise ValueError(f"{case}: the two probe runs have different frequencies")
    return loop.phase_margin(f, loop.tian_loop_gain(v1, i1, v2, i2))


def worst(margins):
    """The case with the smallest phase margin."""
    if not margins:
        raise ValueError("no stability case was measured")
    return min(margins, key=margins.get)


def report_margins(prefix, switched):
    """Margins of every code, switched case and mode written by a deck as PREFIX_CODE_ON_MODE, and the worst."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    margins = {}
    for code, on, mode in itertools.product(range(8), (0, 1), (-1, 1)):
        case = f"{prefix}_{code >> 2 & 1}{code >> 1 & 1}{code & 1}_{on}_{mode}"
        margins[(code, switched[on], "dm" if mode < 0 else "cm")] = margin(folder, case)

    for (code, state, mode), value in sorted(margins.items()):
        print(f"code {code} {state} {mode}: {value:.1f} deg")
    case = worst(margins)
    print(f"worst case: code {case[0]} {case[1]} {case[2]}")
    simulate.report({"pm_deg": margins[case]})


def main():
    report_margins("stab", ("pair off", "pair on"))


if __name__ == "__main__":
    simulate.main(main)
