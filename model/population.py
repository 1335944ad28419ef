import math
from concurrent.futures import ProcessPoolExecutor

import numpy as np
from scipy.interpolate import CubicSpline

from model import receiver

PROCESSES = {"ss": -1.0, "tt": 0.0, "ff": 1.0}
TEST_VDD, TEST_TEMP = 1.2, 27.0
SUPPLY = (1.14, 1.26)
TEMPERATURE = (-40.0, 85.0)
F_LO = 868e6
TARGET_DB = 26.0
GAIN_WINDOWS = ((24.0, 28.0), (25.0, 27.0))
NAMES = tuple(receiver.figures(receiver.nominal(F_LO)))
# the gain's dependence on these moves with the condition: the window counts only below a quarter
# period, which the cold ends reach, and gm and g_o set the tia's loop gain; so the surrogate takes
# their derivatives at every grid point, gm and g_o to second order, the window to first order
# because the model's gain has a kink at a quarter period
LOCAL = tuple(NAMES.index(name) for name in ("window", "gm", "g_o"))

CHUNK = 100_000

# surrogate grid
GRID_PROCESS = np.linspace(-1.0, 1.0, 21)
GRID_SUPPLY = np.array([1.14, 1.2, 1.26])
GRID_TEMPERATURE = np.linspace(-40.0, 85.0, 6)


def condition(where):
    """Process, supply and temperature of a run printed at a corner with --at vdd and temp."""
    corner, *settings = where.split(" ")
    process = corner.split("_")[0]
    found = {}
    for setting in settings:
        name, _, value = setting.partition("=")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"garbled setting {setting!r} in run condition {where!r}") from None
    if process not in PROCESSES or sorted(found) != ["temp", "vdd"]:
        raise ValueError(f"run condition {where!r} names no process with a supply and a temperature")
    return PROCESSES[process], found["vdd"], found["temp"]


# fit over process, supply and temperature

def basis(process, vdd, temp):
    """Columns of the fit: 1, p and p^2, each times 1, v, t and v t, with v and t scaled to about +-1."""
    process, vdd, temp = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (process, vdd, temp)))
    v = (vdd - TEST_VDD) / (SUPPLY[1] - TEST_VDD)
    t = (temp - TEST_TEMP) / (TEMPERATURE[1] - TEST_TEMP)
    columns = []
    for power in range(3):
        for term in (np.ones_like(v), v, t, v * t):
            columns.append(process ** power * term)
    return np.stack(columns, axis=-1)


def fit(runs):
    """Least-squares coefficients of every parameter over the runs, and each run's residual.

    runs maps a condition as printed ('ss_1v14_m40 vdd=1.14 temp=-40') to its parameters. Every
    process needs both supply ends at both temperature ends and the test condition.
    """
    if not isinstance(runs, dict) or not runs:
        raise ValueError("no runs to fit")
    points = np.array([condition(where) for where in runs])
    needed = {(process, vdd, temp) for process in PROCESSES.values()
              for vdd, temp in [(v, t) for v in SUPPLY for t in TEMPERATURE] + [(TEST_VDD, TEST_TEMP)]}
    present = {tuple(point) for point in np.round(points, 6)}
    if missing := needed - present:
        raise ValueError(f"the fit lacks runs at {sorted(missing)}")

    values = np.empty((len(runs), len(NAMES)))
    for row, (where, figures) in enumerate(runs.items()):
        for column, name in enumerate(NAMES):
            if name not in figures:
                raise ValueError(f"the run at {where} lacks {name}")
            values[row, column] = receiver.check_number(f"{name} at {where}", figures[name], allow_zero=True)

    design = basis(points[:, 0], points[:, 1], points[:, 2])
    coefficients, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise ValueError(f"the runs fix only {rank} of the fit's {design.shape[1]} terms")
    return coefficients, values - design @ coefficients, points


def evaluate(coefficients, process, vdd, temp):
    """Fitted parameters at each point, one column per name."""
    return basis(process, vdd, temp) @ coefficients


def params_of(values):
    return receiver.from_figures(dict(zip(NAMES, values)), F_LO)


# mismatch

def mismatch_deviations(samples, nominal):
    """Each seeded sample's parameters as shares of their values without mismatch, one row per sample.

    Mismatch is applied as a factor, so a part at another corner keeps the relative spread of tt.
    """
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} mismatch samples are too few for a spread")
    rows = []
    for where, values in samples.items():
        row = []
        for name in NAMES:
            try:
                value = receiver.check_number(name, nominal[name], allow_zero=True)
                varied = receiver.check_number(f"{name} of {where}", values[name], allow_zero=True)
            except KeyError as missing:
                raise ValueError(f"the mismatch sample {where} or the nominal run lacks {missing}") from None
            if value == 0 and varied != 0:
                raise ValueError(f"{name} is zero without mismatch but {varied:g} in {where}")
            row.append(varied / value - 1 if value else 0.0)
        rows.append(row)
    return np.array(rows)


def spread_of(deviations):
    """Sigma of each parameter's share over the samples."""
    return np.std(np.asarray(deviations, dtype=float), axis=0, ddof=1)


# sampling

def sample(size, seed, deviations):
    """Process uniform from ss to ff, normal mismatch with the covariance of the seeded samples, and a
    supply and temperature per part.

    Each part's mismatch is a random combination of the samples' centred deviations, so parameters
    that move together in the block runs (the four windows, r_sw and the gate levels) move together here.
    Drawn from numpy's default generator in this order: process, mismatch, supply, temperature.
    """
    if isinstance(size, bool) or not isinstance(size, (int, np.integer)) or size < 1:
        raise ValueError(f"population size must be a positive integer, not {size!r}")
    deviations = np.asarray(deviations, dtype=float)
    if deviations.ndim != 2 or deviations.shape[0] < 2 or not np.all(np.isfinite(deviations)):
        raise ValueError("mismatch deviations must be a finite table of at least two samples")
    count = deviations.shape[0]
    centred = deviations - deviations.mean(axis=0)
    generator = np.random.default_rng(seed)
    process = generator.uniform(-1.0, 1.0, size)
    deviation = generator.standard_normal((size, count)) @ centred / math.sqrt(count - 1)
    vdd = generator.uniform(*SUPPLY, size)
    temp = generator.uniform(*TEMPERATURE, size)
    return {"process": process, "deviation": deviation, "vdd": vdd, "temp": temp}


def standard_error(share, size):
    return math.sqrt(share * (1 - share) / size)


def size_for(error):
    """Smallest population whose binomial standard error is at most error for any share."""
    return math.ceil(0.25 / error ** 2)



# tester rule, vectorised

def choose_codes(gains, s11s, target_db=TARGET_DB):
    """receiver.choose_code on every row: gain nearest target among codes with S11 at the limit or better,
    the lower code on a tie, -1 where no code qualifies."""
    gains, s11s = np.asarray(gains, dtype=float), np.asarray(s11s, dtype=float)
    if gains.ndim != 2 or gains.shape != s11s.shape or gains.shape[1] != receiver.CODES:
        raise ValueError(f"gains and S11 need one column per code, not shapes {gains.shape} and {s11s.shape}")
    if not (np.all(np.isfinite(gains)) and np.all(np.isfinite(s11s))):
        raise ValueError("gains and S11 must be finite")
    distance = np.where(s11s <= receiver.S11_LIMIT, np.abs(gains - target_db), np.inf)
    codes = np.argmin(distance, axis=1)
    return np.where(np.isfinite(distance[np.arange(len(codes)), codes]), codes, -1)


# model runs

def table_of(values):
    table = receiver.code_table(params_of(values))
    return [(row["gain_db"], row["s11_db"]) for row in table]


def gain_of(p, code):
    result = receiver.solve(p, code)
    return 20 * math.log10(abs(result["out_i"]) / abs(result["port"]))


def tables(values, jobs):
    """Gain and S11 at every code for each row of parameters, shape (rows, codes, 2)."""
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return np.array(list(pool.map(table_of, values, chunksize=4)))


def part_gains(job):
    values, code = job
    return gain_of(params_of(values), code)


def process_weights(process):
    """Lower grid index and weight of the upper one for linear interpolation in process."""
    position = np.interp(process, GRID_PROCESS, np.arange(len(GRID_PROCESS)))
    lower = np.minimum(np.floor(position).astype(int), len(GRID_PROCESS) - 2)
    return lower, position - lower


class Surrogate:
    """Code tables of the full model on a grid of process, supply and temperature, splined in process.

    Mismatch enters through derivatives of each code's gain and S11 by the relative change of each
    parameter, at tt and the test condition, except for the LOCAL parameters.
    """

    def __init__(self, coefficients, sigma, jobs):
        test = evaluate(coefficients, GRID_PROCESS, TEST_VDD, TEST_TEMP)
        process, vdd, temp = np.meshgrid(GRID_PROCESS, GRID_SUPPLY, GRID_TEMPERATURE, indexing="ij")
        over_range = evaluate(coefficients, process.ravel(), vdd.ravel(), temp.ravel())
        grid = np.vstack([test, over_range])

        # derivatives by central differences of one sigma
        centre = evaluate(coefficients, 0.0, TEST_VDD, TEST_TEMP)
        varied = [index for index, spread in enumerate(sigma) if spread > 0 and index not in LOCAL]
        steps = []
        for index in varied:
            for sign in (1, -1):
                values = centre.copy()
                values[index] *= 1 + sign * sigma[index]
                steps.append(values)
        local_steps = []
        for index in LOCAL:
            for sign in (1, -1):
                values = grid.copy()
                values[:, index] *= 1 + sign * sigma[index]
                local_steps.append(values)

        found = tables(np.vstack([grid, *local_steps, *steps]), jobs)
        count, rows = len(GRID_PROCESS), len(grid)
        shape = (len(GRID_PROCESS), len(GRID_SUPPLY), len(GRID_TEMPERATURE), receiver.CODES)
        self.test = CubicSpline(GRID_PROCESS, found[:count], axis=0)
        self.over_range = CubicSpline(GRID_PROCESS, found[count:rows, :, 0].reshape(shape), axis=0)

        # first and second derivative of each local parameter at every grid point
        base = found[:rows]
        local = np.zeros((rows, len(LOCAL), 2, receiver.CODES, 2))
        for position, index in enumerate(LOCAL):
            if sigma[index] == 0:
                continue
            plus = found[rows * (1 + 2 * position):rows * (2 + 2 * position)]
            minus = found[rows * (2 + 2 * position):rows * (3 + 2 * position)]
            local[:, position, 0] = (plus - minus) / (2 * sigma[index])
            if index != NAMES.index("window"):
                local[:, position, 1] = (plus + minus - 2 * base) / sigma[index] ** 2
        self.local_test = local[:count]
        self.local_range = np.moveaxis(local[count:, ..., 0].reshape(
            len(GRID_PROCESS), len(GRID_SUPPLY), len(GRID_TEMPERATURE), len(LOCAL), 2, receiver.CODES), -1, 3)

        self.slope = np.zeros((len(sigma), receiver.CODES, 2))
        differences = found[rows * (1 + 2 * len(LOCAL)):]
        for position, index in enumerate(varied):
            self.slope[index] = (differences[2 * position] - differences[2 * position + 1]) / (2 * sigma[index])

    def local_terms(self, deviation):
        """Each local parameter's deviation and half its square, (parts, local, 2)."""
        local = deviation[:, LOCAL]
        return np.stack([local, local ** 2 / 2], axis=-1)

    def at_test(self, process, deviation):
        """Gain and S11 at every code at the test condition, each (parts, codes)."""
        lower, weight = process_weights(process)
        local = (1 - weight)[:, None, None, None, None] * self.local_test[lower] + weight[:, None, None, None, None] * self.local_test[lower + 1]
        found = (self.test(process) + np.einsum("pn,nck->pck", deviation, self.slope)
                 + np.einsum("plo,plock->pck", self.local_terms(deviation), local))
        return found[..., 0], found[..., 1]

    def range_gains(self, process, deviation, codes):
        """Gain at each part's code at every grid supply and temperature, (parts, supplies, temperatures)."""
        parts = np.arange(len(process))
        lower, weight = process_weights(process)
        local = ((1 - weight)[:, None, None, None, None] * self.local_range[lower, :, :, codes]
                 + weight[:, None, None, None, None] * self.local_range[lower + 1, :, :, codes])
        gains = self.over_range(process)[parts, :, :, codes]
        gains += np.einsum("plo,pvtlo->pvt", self.local_terms(deviation), local)
        return gains + (deviation @ self.slope[:, :, 0])[parts, codes][:, None, None]

    def own_gain(self, process, deviation, codes, vdd, temp):
        """Gain at each part's own supply and temperature, bilinear between grid points."""
        gains = self.range_gains(process, deviation, codes)
        v = np.interp(vdd, GRID_SUPPLY, np.arange(len(GRID_SUPPLY)))
        t = np.interp(temp, GRID_TEMPERATURE, np.arange(len(GRID_TEMPERATURE)))
        v0 = np.minimum(np.floor(v).astype(int), len(GRID_SUPPLY) - 2)
        t0 = np.minimum(np.floor(t).astype(int), len(GRID_TEMPERATURE) - 2)
        dv, dt = v - v0, t - t0
        parts = np.arange(len(process))
        return ((1 - dv) * (1 - dt) * gains[parts, v0, t0] + dv * (1 - dt) * gains[parts, v0 + 1, t0]
                + (1 - dv) * dt * gains[parts, v0, t0 + 1] + dv * dt * gains[parts, v0 + 1, t0 + 1])


# the population

def trim(surrogate, parts, windows=GAIN_WINDOWS):
    """The tester's code for every part at the test condition, and the shares of each window."""
    size = len(parts["process"])
    counts = {window: {"test": 0, "held": 0, "own": 0, "lost": {}} for window in windows}
    codes_found = np.zeros(receiver.CODES + 1, dtype=int)
    for start in range(0, size, CHUNK):
        chunk = slice(start, min(start + CHUNK, size))
        process, deviation = parts["process"][chunk], parts["deviation"][chunk]
        gains, s11s = surrogate.at_test(process, deviation)
        codes = choose_codes(gains, s11s)
        codes_found += np.bincount(codes + 1, minlength=receiver.CODES + 1)
        found = codes >= 0
        safe = np.where(found, codes, 0)
        rows = np.arange(len(codes))
        chosen = gains[rows, safe]
        over = surrogate.range_gains(process, deviation, safe).reshape(len(codes), -1)
        own = surrogate.own_gain(process, deviation, safe, parts["vdd"][chunk], parts["temp"][chunk])

        for window in windows:
            low, high = window
            at_test = found & (chosen >= low) & (chosen <= high)
            held = at_test & np.all((over >= low) & (over <= high), axis=1)
            tally = counts[window]
            tally["test"] += int(at_test.sum())
            tally["held"] += int(held.sum())
            tally["own"] += int((found & (own >= low) & (own <= high)).sum())

            # where each part lost over the range is furthest out
            lost = over[at_test & ~held]
            worst = np.argmax(np.maximum(low - lost, lost - high), axis=1)
            below = lost[np.arange(len(worst)), worst] < low
            supply, temperature = np.unravel_index(worst, (len(GRID_SUPPLY), len(GRID_TEMPERATURE)))
            for key in zip(GRID_SUPPLY[supply], GRID_TEMPERATURE[temperature], np.where(below, "low", "high")):
                key = (float(key[0]), float(key[1]), str(key[2]))
                tally["lost"][key] = tally["lost"].get(key, 0) + 1
    return counts, codes_found


def check(surrogate, coefficients, parts, count, jobs):
    """Largest differences between the surrogate and the full model on the first count parts."""
    process, deviation = parts["process"][:count], parts["deviation"][:count]
    vdd, temp = parts["vdd"][:count], parts["temp"][:count]
    values = evaluate(coefficients, process, TEST_VDD, TEST_TEMP) * (1 + deviation)
    full = tables(values, jobs)
    gains, s11s = surrogate.at_test(process, deviation)
    codes = choose_codes(gains, s11s)
    full_codes = []
    for table in full:
        try:
            full_codes.append(receiver.choose_code([{"code": code, "gain_db": gain, "s11_db": s11}
                                                    for code, (gain, s11) in enumerate(table)]))
        except ValueError:
            full_codes.append(-1)
    safe = np.where(codes >= 0, codes, 0)

    # the chosen code over the grid and at each part's own condition
    jobs_list, grid = [], [(v, t) for v in GRID_SUPPLY for t in GRID_TEMPERATURE]
    for part in range(count):
        for v, t in grid + [(vdd[part], temp[part])]:
            jobs_list.append((evaluate(coefficients, process[part], v, t) * (1 + deviation[part]), int(safe[part])))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        found = np.array(list(pool.map(part_gains, jobs_list, chunksize=8))).reshape(count, len(grid) + 1)
    over = surrogate.range_gains(process, deviation, safe).reshape(count, -1)
    own = surrogate.own_gain(process, deviation, safe, vdd, temp)

    near_limit = full[..., 1] >= -20.0
    return {
        "parts": count,
        "gain_test_db": float(np.max(np.abs(gains - full[..., 0]))),
        "s11_test_db": float(np.max(np.abs(s11s - full[..., 1])[near_limit])) if near_limit.any() else 0.0,
        "codes_differ": int(np.sum(codes != np.array(full_codes))),
        "gain_range_db": float(np.max(np.abs(over - found[:, :-1]))),
        "gain_own_db": float(np.max(np.abs(own - found[:, -1]))),
    }
