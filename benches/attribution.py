import re
import sys
from pathlib import Path

import numpy as np

from benches import records, simulate
from model import quadrature, receiver

GATE = re.compile(r"^receiver gate (?P<phase>\d): start (?P<start>\S+), window (?P<width>\S+) of the period above \S+ V$")
NOTES = ("model code ", "lo phase ")
FIGURES = ("irr_db", "iq_gain_db", "iq_phase_deg", "lo_irr_db")
BOUNDARIES = ("01", "12", "23", "30")
GAPS = tuple(f"gap{boundary}_ps" for boundary in BOUNDARIES)
SAMPLE_FIGURES = ("irr_db", "iq_gain_db", "iq_phase_deg", "offset_mv", "gap_min_ps", "gain_db", "code", *GAPS)
LO_FIGURES = ("irr_db", "gap_min_ps", *GAPS)
# no overlap in mismatch: each boundary's mean gap at least this many standard deviations, no sample negative
GAP_SIGMAS = 3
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


def sample(run):
    """A mismatch sample's corner and seed from its run folder's name."""
    corner, mark, seed = run.name.rpartition("_sample_")
    if not mark or not corner or not seed.isdigit():
        raise ValueError(f"{run} is not a mismatch sample")
    return corner, int(seed)


def sample_runs(folders, read, needed):
    """The figures of every mismatch sample in a bench's run folders, by corner and seed."""
    found = {}
    for folder in folders:
        for run in records.run_folders(folder):
            if "_sample_" not in run.name:
                continue
            figures = read(run)
            if missing := [name for name in needed if name not in figures]:
                raise ValueError(f"{run}: no {', '.join(missing)}")
            if sample(run) in found:
                raise ValueError(f"{run}: the sample stands in two folders")
            found[sample(run)] = figures
    return found


def gap_statistics(runs):
    """Mean, sample standard deviation and least value of each boundary's gap over the samples, and whether
    every boundary keeps its mean GAP_SIGMAS deviations from zero with no sample negative."""
    if len(runs) < 2:
        raise ValueError(f"{len(runs)} samples, at least 2 needed for a spread")
    found = {}
    for boundary, name in zip(BOUNDARIES, GAPS):
        if missing := [k for k, run in enumerate(runs) if name not in run]:
            raise ValueError(f"no {name} in samples {missing}")
        gaps = np.array([run[name] for run in runs], dtype=float)
        if not np.all(np.isfinite(gaps)):
            raise ValueError(f"{name} is not a number in every sample")
        found[boundary] = {"mean": float(gaps.mean()), "sigma": float(gaps.std(ddof=1)), "least": float(gaps.min())}
    held = all(gap["least"] >= 0 and gap["mean"] >= GAP_SIGMAS * gap["sigma"] for gap in found.values())
    return found, held


def gap_line(corner, source, runs):
    found, held = gap_statistics(runs)
    parts = [f"{boundary[0]}-{boundary[1]} mean {gap['mean']:.1f} ps, sigma {gap['sigma']:.2f} ps, least {gap['least']:.1f} ps"
             for boundary, gap in found.items()]
    verdict = "holds" if held else "is missed"
    return (f"Gaps at {corner}, {len(runs)} samples of the {source}: {'; '.join(parts)}. "
            f"The bound of a mean at least {GAP_SIGMAS} sigma with no sample negative {verdict}.")


def sample_table(rx_folders, lo_folders):
    """Each sample's receiver figures beside the LO testbench's figures of the same corner and seed, and the
    worst at each corner."""
    rx = sample_runs(rx_folders, lambda run: rx_run((run / "command.log").read_text(), run / "command.log")[0],
                     SAMPLE_FIGURES)
    lo = sample_runs(lo_folders, lambda run: records.printed((run / "post.log").read_text(), run / "post.log"),
                     LO_FIGURES)
    if not rx or sorted(rx) != sorted(lo):
        raise ValueError(f"the rx samples {sorted(rx)} and the lo samples {sorted(lo)} differ")
    lines = ["| corner | seed | image rejection (dB) | I/Q amplitude error (dB) | phase error (deg) | output offset (mV) | "
             "smallest gap (ps) | gain (dB) | code | LO windows alone, ideal mixer (dB) | LO testbench, smallest gap (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, k in sorted(rx):
        run, alone = rx[corner, k], lo[corner, k]
        lines.append(f"| {corner} | {k} | {run['irr_db']:.1f} | {run['iq_gain_db']:+.3f} | {run['iq_phase_deg']:+.2f} | "
                     f"{run['offset_mv']:.2f} | {run['gap_min_ps']:.1f} | {run['gain_db']:.2f} | {run['code']:.0f} | "
                     f"{alone['irr_db']:.1f} | {alone['gap_min_ps']:.1f} |")
    for corner in sorted({corner for corner, _ in rx}):
        runs = {k: figures for (where, k), figures in rx.items() if where == corner}
        worst = min(runs, key=lambda k: runs[k]["irr_db"])
        narrowest = min(runs, key=lambda k: runs[k]["gap_min_ps"])
        gains = [run["gain_db"] for run in runs.values()]
        lines += ["", (
            f"At {corner}, worst image rejection {runs[worst]['irr_db']:.1f} dB (seed {worst}), with an I/Q amplitude "
            f"error of {runs[worst]['iq_gain_db']:+.3f} dB and a phase error of {runs[worst]['iq_phase_deg']:+.2f} "
            f"degrees, and the LO windows of that seed alone give {lo[corner, worst]['irr_db']:.1f} dB. Smallest gap "
            f"{runs[narrowest]['gap_min_ps']:.1f} ps (seed {narrowest}), {lo[corner, narrowest]['gap_min_ps']:.1f} ps "
            f"in the LO testbench. Worst output offset {max(run['offset_mv'] for run in runs.values()):.2f} mV. "
            f"Gain {min(gains):.2f} to {max(gains):.2f} dB over {len(runs)} samples.")]
        lines += ["", gap_line(corner, "rx testbench", list(runs.values())),
                  "", gap_line(corner, "lo testbench", [figures for (where, _), figures in lo.items() if where == corner])]
    return lines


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
    if len(argv) == 3 and argv[0] == "samples":
        print("\n".join(sample_table([Path(name) for name in argv[1].split(",")], [Path(name) for name in argv[2].split(",")])))
        return 0
    if len(argv) != 1:
        print("usage: python3 -m benches.attribution FOLDER (holding run_all, run_lo, run_mixer, run_tia)\n"
              "       python3 -m benches.attribution samples SPEC_FOLDER/rx[,SPEC_FOLDER/rx...] SPEC_FOLDER/lo[,...]", file=sys.stderr)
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
    simulate.main(lambda: sys.exit(main(sys.argv[1:])))
