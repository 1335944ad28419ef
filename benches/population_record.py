import argparse
import math
import sys
from pathlib import Path

import numpy as np

from benches import records, simulate
from model import population, receiver

CORNERS = ("tt_1v20_27", "ss_1v14_m40", "ff_1v26_85")
SEED = 868
CHECKED = 100
# a standard error of 0.05% at most, so that every share can be quoted to a tenth of a percent
SIZE = population.size_for(0.0005)


def check_spread(samples, spread, digits=5):
    """The samples read from their run folders must span what signoff printed for the same run."""
    for name in population.NAMES:
        found = [values[name] for values in samples.values()]
        for printed, value in ((spread[name]["low"], min(found)), (spread[name]["high"], max(found))):
            if not math.isclose(printed, value, rel_tol=10.0 ** (1 - digits), abs_tol=1e-30):
                raise ValueError(f"the sample folders give {name} from {min(found):g} to {max(found):g}, "
                                 f"but signoff printed {spread[name]['low']:g} to {spread[name]['high']:g}")


def percent(count, size):
    return 100.0 * count / size


def corner_lines(params_runs, noise_runs):
    lines = []
    for corner in CORNERS:
        if corner not in params_runs or corner not in noise_runs:
            raise ValueError(f"no params or params_noise run at {corner}")
        table = receiver.code_table(receiver.from_figures(params_runs[corner], population.F_LO))
        chosen = receiver.choose_code(table)
        lines += [f"Gain against code at {corner}, LO 868 MHz, tone 5 MHz above (model, the corner's params run):", "",
                  "| code | gain (dB) | S11 (dB) | Rin (ohm) | noise figure, estimate (dB) |", "|---|---|---|---|---|"]
        for row in table:
            code = row["code"]
            try:
                nf = noise_runs[corner][f"nf_code{code}_db"]
            except KeyError:
                raise ValueError(f"the params_noise run at {corner} lacks nf_code{code}_db") from None
            label = f"{code} (chosen)" if code == chosen else str(code)
            lines.append(f"| {label} | {row['gain_db']:.2f} | {row['s11_db']:.1f} | {row['rin_ohm']:.1f} | {nf:.2f} |")
        lines += ["", f"The model chooses code {chosen} at {corner}: {table[chosen]['gain_db']:.2f} dB.", ""]
    return lines


def fit_lines(coefficients, residuals, values, points, jobs):
    lines = ["Fit of each parameter over process (ss, tt, ff as -1, 0, 1), supply and temperature, from the "
             f"{len(points)} params runs at the crossings and the test condition: quadratic in process, and at each "
             "process linear in supply and temperature with their product.", "",
             "| parameter | at tt, 1.2 V, 27 C | largest residual | largest residual (% of its largest value) |",
             "|---|---|---|---|"]
    centre = population.evaluate(coefficients, 0.0, population.TEST_VDD, population.TEST_TEMP)
    for index, name in enumerate(population.NAMES):
        scale = np.max(np.abs(values[:, index]))
        worst = np.max(np.abs(residuals[:, index]))
        share = 100 * worst / scale if scale > 0 else 0.0
        lines.append(f"| {name} | {centre[index]:.5g} | {worst:.3g} | {share:.3f} |")

    fitted = population.tables(values - residuals, jobs)
    measured = population.tables(values, jobs)
    error = np.abs(fitted[..., 0] - measured[..., 0])
    run, code = np.unravel_index(np.argmax(error), error.shape)
    process, vdd, temp = points[run]
    lines += ["", f"The model's gain from the fitted parameters differs from its gain from each run's own parameters "
              f"by {error.max():.3f} dB at most over the {len(points)} runs and {receiver.CODES} codes "
              f"(code {code} at process {process:+.0f}, {vdd:.2f} V, {temp:.0f} C).", ""]
    return lines


def population_lines(size, seed, sigma, samples, checked, counts, codes_found):
    lines = [f"Population: {size} parts drawn from numpy's default generator (PCG64) with seed {seed}, in the order "
             "process, mismatch, supply, temperature. Process is uniform from ss to ff (-1 to 1), and moves the "
             "transistors, rsil and MIM together as the corners do. Mismatch is normal, a share of each parameter's "
             f"value, with the covariance of the {samples} seeded samples of the params bench at {CORNERS[0]}, each "
             "read from its own run's output, so that parameters which move together there move together in the "
             "population. Its sigma is listed below. Each part has a supply uniform in 1.14 to 1.26 V "
             "and a temperature uniform in -40 to 85 C. The binomial standard error of a share is "
             f"{100 * population.standard_error(0.5, size):.3f}% at most.", "",
             "The tester measures gain and S11 at every code at 1.2 V and 27 C and applies choose_code (gain nearest "
             "26 dB among codes with S11 at -10 dB or better). The part then keeps that code. Held over the range "
             f"means within the window at every grid point of {len(population.GRID_SUPPLY)} supplies and "
             f"{len(population.GRID_TEMPERATURE)} temperatures spanning the range.", "",
             "| window (dB) | at the test condition (%) | held over the range (%) | at the part's own supply and temperature (%) |",
             "|---|---|---|---|"]
    for (low, high), tally in counts.items():
        lines.append(f"| {low:g} to {high:g} | {percent(tally['test'], size):.1f} | {percent(tally['held'], size):.1f} | "
                     f"{percent(tally['own'], size):.1f} |")
    lines += ["", "| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | none |", "|---|---|---|---|---|---|---|---|---|---|",
              "| parts (%) | " + " | ".join(f"{percent(count, size):.1f}" for count in codes_found[1:]) +
              f" | {percent(codes_found[0], size):.1f} |", ""]

    for (low, high), tally in counts.items():
        lost = tally["test"] - tally["held"]
        if not lost:
            lines += [f"Every part within {low:g} to {high:g} dB at the test condition stays there over the range.", ""]
            continue
        lines += [f"Parts within {low:g} to {high:g} dB at the test condition that leave it over the range "
                  f"({percent(lost, size):.2f}% of the population), by where each is furthest out:", "",
                  "| supply (V) | temperature (C) | side | parts (%) |", "|---|---|---|---|"]
        for (vdd, temp, side), count in sorted(tally["lost"].items(), key=lambda item: -item[1]):
            lines.append(f"| {vdd:.2f} | {temp:.0f} | {side} | {percent(count, size):.2f} |")
        lines.append("")

    lines += ["Mismatch sigma of each parameter from the seeded samples at tt_1v20_27, as a share of its value "
              "without mismatch:", "", "| parameter | sigma (%) |", "|---|---|"]
    lines += [f"| {name} | {100 * spread:.3g} |" for name, spread in zip(population.NAMES, sigma)]
    lines += ["", f"Surrogate against the full model on the first {checked['parts']} parts: gain at the test condition "
              f"{checked['gain_test_db']:.4f} dB at most over every code, S11 {checked['s11_test_db']:.3f} dB at most where "
              f"the full model's S11 is -20 dB or above, {checked['codes_differ']} chosen codes differ, gain at the chosen "
              f"code {checked['gain_range_db']:.4f} dB at most over the range grid and {checked['gain_own_db']:.4f} dB at "
              "the part's own supply and temperature.", ""]
    return lines


def recovery_lines(runs):
    """The model's gain recovery at each corner from the wake block runs' time constants."""
    lines = ["Time after en until the gain stays within 0.5 dB of its final value, the LO running and every "
             "capacitor discharged (model, the recovery_model runs at the chosen code). The make wake record "
             "sets the transistors' figure beside each.", "",
             "| corner | code | gate bias tau (ns) | tia common mode tau (ns) | DC blocks tau (ns) | recovery (us) |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner not in runs:
            raise ValueError(f"no recovery_model run at {corner}")
        try:
            values = runs[corner]
            lines.append(f"| {corner} | {values['code']:.0f} | {values['tau_gate_ns']:.1f} | {values['tau_cm_ns']:.1f} | "
                         f"{values['tau_blocks_ns']:.1f} | {values['model_recovery_us']:.3f} |")
        except KeyError as missing:
            raise ValueError(f"the recovery_model run at {corner} lacks {missing}") from None
    return lines + [""]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m benches.population_record")
    parser.add_argument("runs", type=Path, help="signoff sim's printed lines of the params and params_noise benches")
    parser.add_argument("--samples", type=Path, required=True, help="signoff sim's folder of the params mismatch runs")
    parser.add_argument("--size", type=int, default=SIZE)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--checked", type=int, default=CHECKED)
    parser.add_argument("--jobs", type=int, default=3)
    options = parser.parse_args(argv)
    if options.jobs < 1 or options.checked < 1 or options.checked > options.size:
        raise ValueError("--jobs and --checked must be at least 1, and --checked at most --size")

    text = options.runs.read_text()
    params_runs = records.figures(text, "params")
    noise_runs = records.figures(text, "params_noise")
    crossings = {where: values for where, values in params_runs.items() if " vdd=" in where}
    spread = records.spreads(text, "params")
    if CORNERS[0] not in spread:
        raise ValueError(f"no mismatch samples at {CORNERS[0]}")
    if CORNERS[0] not in params_runs:
        raise ValueError(f"no params run at {CORNERS[0]}")
    samples = {where: values for where, values in records.bench_runs(options.samples).items()
               if where.startswith(f"{CORNERS[0]} sample=")}
    check_spread(samples, spread[CORNERS[0]])
    deviations = population.mismatch_deviations(samples, params_runs[CORNERS[0]])
    sigma = population.spread_of(deviations)

    coefficients, residuals, points = population.fit(crossings)
    values = residuals + population.basis(points[:, 0], points[:, 1], points[:, 2]) @ coefficients
    surrogate = population.Surrogate(coefficients, sigma, options.jobs)
    parts = population.sample(options.size, options.seed, deviations)
    checked = population.check(surrogate, coefficients, parts, options.checked, options.jobs)
    counts, codes_found = population.trim(surrogate, parts)

    lines = ["", "## Model", "", *corner_lines(params_runs, noise_runs),
             "## Gain recovery after wake", "", *recovery_lines(records.figures(text, "recovery_model")),
             "## Fit", "", *fit_lines(coefficients, residuals, values, points, options.jobs),
             "## Population trim", "", *population_lines(options.size, options.seed, sigma, len(samples), checked, counts, codes_found)]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    simulate.main(lambda: sys.exit(main(sys.argv[1:])))
