import re
import sys
from pathlib import Path

import numpy as np

from benches import records
from model import quadrature, receiver

GATE = re.compile(r"^receiver gate (?P<phase>\d): start (?P<start>\S+), window (?P<width>\S+) of the period above \S+ V$")
NOTES = ("model code ", "lo phase ")
FIGURES = ("irr_db", "iq_gain_db", "iq_phase_deg", "lo_irr_db")
GROUPS = {"all": "every cell", "lo": "lo_div2, lo_phase, lo_driver and sw_bias", "mixer": "mixer and bb_cap",
          "tia": "both tias"}
F_LO = 868e6
CODE = 4


def rx_run(text, source):
    """Figures and the four receiver gate windows (starts, widths) of one rx run's output."""
    figures, starts, widths = {}, {}, {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(NOTES):
            continue
        if gate := GATE.match(line):
            starts[int(gate["phase"])] = float(gate["start"])
            widths[int(gate["phase"])] = float(gate["width"])
        elif value := records.PRINTED.match(line):
            figures[value["name"]] = float(value["value"])
        else:
            raise ValueError(f"{source}: unparsed line {line!r}")
    if sorted(starts) != list(range(quadrature.PHASES)):
        raise ValueError(f"{source}: gate windows of phases {sorted(starts)}, not 0 to 3")
    if missing := [name for name in FIGURES if name not in figures]:
        raise ValueError(f"{source}: no {', '.join(missing)}")
    return figures, [starts[k] for k in range(4)], [widths[k] for k in range(4)]


def samples(folder, mismatch=True):
    """Every mismatch sample of an rx run folder, or its nominal run, with the model's I/Q figures from its
    gate windows."""
    p = receiver.nominal(F_LO)
    found = []
    for run in records.run_folders(Path(folder) / "spec" / "rx"):
        if ("_sample_" in run.name) != mismatch:
            continue
        figures, starts, widths = rx_run((run / "command.log").read_text(), run / "command.log")
        result = quadrature.solve_windows(p, CODE, starts, widths)
        gain, phase = quadrature.iq_error(result["out_i"], result["out_q"])
        found.append(figures | {"model_irr_db": quadrature.image_rejection_db(p, CODE, starts, widths),
                                "model_iq_gain_db": gain, "model_iq_phase_deg": phase})
    if not found:
        raise ValueError(f"no {'mismatch samples' if mismatch else 'nominal run'} in {folder}")
    return found


def row(group, runs):
    irr = [run["irr_db"] for run in runs]
    gain = np.array([run["iq_gain_db"] for run in runs])
    phase = np.array([run["iq_phase_deg"] for run in runs])
    lo_alone = [run["lo_irr_db"] for run in runs]
    model = [run["model_irr_db"] for run in runs]
    return (f"| {group} | {len(runs)} | {min(irr):.1f} | {np.median(irr):.1f} | "
            f"{np.std(gain):.3f} | {np.max(np.abs(gain)):.3f} | {np.std(phase):.2f} | {np.max(np.abs(phase)):.2f} | "
            f"{min(lo_alone):.1f} | {min(model):.1f} |")


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m benches.attribution FOLDER (holding run_all, run_lo, run_mixer, run_tia)", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    print("| mismatch in | samples | image rejection, worst (dB) | median (dB) | I/Q amplitude error, sigma (dB) | "
          "worst (dB) | phase error, sigma (deg) | worst (deg) | first harmonics of the gate windows, worst (dB) | "
          "model from the gate windows, worst (dB) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    print(row("none", samples(folder / "run_all", mismatch=False)))
    for group in GROUPS:
        print(row(group, samples(folder / f"run_{group}")))
    print()
    for group, cells in GROUPS.items():
        if group != "all":
            print(f"{group}: mismatch in {cells}, every other device drawn without it (mm_ok=0)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
