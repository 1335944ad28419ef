import itertools

import numpy as np
import pytest
from scipy.interpolate import CubicSpline

from model import population, receiver

NOMINAL = receiver.figures(receiver.nominal(868e6))
CONDITIONS = [(process, vdd, temp) for process in ("ss", "tt", "ff")
              for vdd, temp in [(1.14, -40), (1.14, 85), (1.26, -40), (1.26, 85), (1.2, 27)]]
CORNER = {"ss": "ss_1v14_m40", "tt": "tt_1v20_27", "ff": "ff_1v26_85"}


def known(process, vdd, temp):
    """Each parameter's nominal value times a factor quadratic in process and bilinear in supply and temperature."""
    v, t = (vdd - 1.2) / 0.06, (temp - 27) / 58
    factor = 1 + 0.2 * process - 0.05 * process ** 2 + 0.03 * v - 0.08 * t + 0.01 * v * t + 0.02 * process * t
    return {name: value * factor for name, value in NOMINAL.items()}


def runs(conditions=CONDITIONS):
    return {f"{CORNER[process]} temp={temp:.1f} vdd={vdd}": known(population.PROCESSES[process], vdd, temp)
            for process, vdd, temp in conditions}


def test_condition_of_a_printed_run():
    assert population.condition("ss_1v14_m40 temp=-40.0 vdd=1.26") == (-1.0, 1.26, -40.0)
    assert population.condition("ff_1v26_85 vdd=1.2 temp=27") == (1.0, 1.2, 27.0)
    for where in ("tt_1v20_27", "tt_1v20_27 temp=27", "xx_1v20_27 temp=27 vdd=1.2", "tt_1v20_27 temp=hot vdd=1.2"):
        with pytest.raises(ValueError):
            population.condition(where)


def test_fit_recovers_a_known_dependence():
    coefficients, residuals, points = population.fit(runs())
    assert len(points) == 15
    assert np.max(np.abs(residuals)) < 1e-9 * max(abs(value) for value in NOMINAL.values())

    # between the runs, and ss and ff told apart
    for process, vdd, temp in [(-0.5, 1.17, 0.0), (0.7, 1.25, 60.0), (-1.0, 1.14, -40.0)]:
        fitted = population.evaluate(coefficients, process, vdd, temp)
        expected = known(process, vdd, temp)
        assert fitted == pytest.approx([expected[name] for name in population.NAMES], rel=1e-9, abs=1e-30)
    ss, ff = (population.evaluate(coefficients, process, 1.2, 27)[population.NAMES.index("gm")] for process in (-1, 1))
    assert ff / ss == pytest.approx(1.15 / 0.75, rel=1e-9)


def test_fit_residual_shows_curvature_at_the_test_condition():
    # a bump at the centre of each process's rectangle leaves the bilinear fit by 1 / (1 + sum of the
    # squared interpolation weights of the four ends)
    found = runs()
    for where in found:
        if where.endswith("vdd=1.2"):
            found[where] = dict(found[where], r_sw=found[where]["r_sw"] * 1.02)
    _, residuals, points = population.fit(found)
    column = population.NAMES.index("r_sw")
    cold = (-40 - 27) / 58
    hot_weight = -cold / (1 - cold)
    kept = 1 / (1 + 2 * (hot_weight / 2) ** 2 + 2 * ((1 - hot_weight) / 2) ** 2)
    centre = np.isclose(points[:, 1], 1.2)
    bumps = [0.02 * known(process, 1.2, 27)["r_sw"] for process in (-1, 0, 1)]
    assert residuals[centre, column] == pytest.approx(kept * np.array(bumps), rel=1e-9)
    assert np.all(residuals[~centre, column] < 0)


def test_fit_refuses_missing_and_garbled_runs():
    with pytest.raises(ValueError, match="lacks runs"):
        population.fit(runs(CONDITIONS[1:]))
    with pytest.raises(ValueError):
        population.fit({})
    broken = runs()
    first = next(iter(broken))
    broken[first] = {name: value for name, value in broken[first].items() if name != "gm"}
    with pytest.raises(ValueError, match="lacks gm"):
        population.fit(broken)
    for bad in (float("nan"), "8.3", -1.0):
        broken = runs()
        broken[first] = dict(broken[first], r_sw=bad)
        with pytest.raises((ValueError, TypeError)):
            population.fit(broken)


def samples_with(sigma, count=400, seed=11):
    """Deviation rows whose spread is sigma, with the last two parameters moving together."""
    rows = np.random.default_rng(seed).standard_normal((count, len(sigma))) * sigma
    rows[:, -1] = rows[:, -2] * sigma[-1] / sigma[-2]
    return rows


def test_sampling_spans_the_ranges_with_the_samples_spread_and_correlation():
    sigma = np.array([0.0, 1.0, 0.02, 0.05])
    deviations = samples_with(sigma)
    parts = population.sample(200_000, 5, deviations)
    again = population.sample(200_000, 5, deviations)
    assert all(np.array_equal(parts[name], again[name]) for name in parts)
    assert parts["process"].min() >= -1 and parts["process"].max() <= 1
    assert np.std(parts["process"]) == pytest.approx(1 / np.sqrt(3), rel=0.01)
    assert parts["vdd"].min() >= 1.14 and parts["vdd"].max() <= 1.26
    assert parts["temp"].min() >= -40 and parts["temp"].max() <= 85
    assert np.mean(parts["temp"]) == pytest.approx(22.5, abs=0.5)
    assert np.std(parts["deviation"], axis=0) == pytest.approx(population.spread_of(deviations), rel=0.01)
    assert population.spread_of(deviations)[1:] == pytest.approx(sigma[1:], rel=0.1)
    assert np.corrcoef(parts["deviation"][:, 2], parts["deviation"][:, 3])[0, 1] == pytest.approx(1.0, abs=1e-9)
    assert abs(np.corrcoef(parts["deviation"][:, 1], parts["deviation"][:, 2])[0, 1]) < 0.15
    assert not np.array_equal(population.sample(1000, 6, deviations)["process"], parts["process"][:1000])


def test_sampling_refuses_bad_input():
    deviations = samples_with(np.array([0.01, 0.02]))
    for size in (0, -5, 2.5, True):
        with pytest.raises(ValueError):
            population.sample(size, 1, deviations)
    for bad in ([0.01, 0.02], [[0.01, 0.02]], [[0.01, float("nan")], [0.0, 0.0]]):
        with pytest.raises(ValueError):
            population.sample(10, 1, bad)


def test_population_size_for_a_tenth_of_a_percent():
    assert population.size_for(0.0005) == 1_000_000
    assert population.standard_error(0.5, 1_000_000) == pytest.approx(0.0005)
    assert population.standard_error(0.99, 10_000) == pytest.approx(0.000995, rel=1e-3)


def table_rows(gains, s11s):
    return [{"code": code, "gain_db": gain, "s11_db": s11} for code, (gain, s11) in enumerate(zip(gains, s11s))]


def test_vectorised_choice_is_the_tester_rule():
    generator = np.random.default_rng(3)
    gains = np.sort(generator.uniform(22, 30, (500, 8)), axis=1)
    s11s = generator.uniform(-30, -5, (500, 8))
    codes = population.choose_codes(gains, s11s)
    for row, code in enumerate(codes):
        try:
            expected = receiver.choose_code(table_rows(gains[row], s11s[row]))
        except ValueError:
            expected = -1
        assert code == expected


def test_vectorised_choice_in_both_orders_and_ties():
    s11 = np.full((1, 8), -20.0)
    rising = np.array([[23.0, 24.0, 25.0, 25.8, 26.5, 27.0, 28.0, 29.0]])
    assert population.choose_codes(rising, s11)[0] == 3
    assert population.choose_codes(rising[:, ::-1], s11)[0] == 4
    tie = np.array([[25.5, 26.5, 27.0, 28.0, 29.0, 30.0, 31.0, 32.0]])
    assert population.choose_codes(tie, s11)[0] == 0
    unmatched = s11.copy()
    unmatched[0, 3] = -9.0
    assert population.choose_codes(rising, unmatched)[0] == 4
    assert population.choose_codes(rising, np.full((1, 8), -5.0))[0] == -1


def test_vectorised_choice_refuses_garbled_tables():
    with pytest.raises(ValueError):
        population.choose_codes(np.zeros((2, 7)), np.zeros((2, 7)))
    with pytest.raises(ValueError):
        population.choose_codes(np.zeros((2, 8)), np.zeros((3, 8)))
    with pytest.raises(ValueError):
        population.choose_codes(np.full((1, 8), np.nan), np.full((1, 8), -20.0))


def fake_surrogate(test_gain, over_range):
    """A surrogate whose gain at the test condition and over the grid are given, S11 always -20 dB."""
    surrogate = object.__new__(population.Surrogate)
    codes = np.arange(8)
    grid = np.broadcast_to(over_range[..., None] + (codes - 4), (len(population.GRID_PROCESS), *over_range.shape, 8))
    surrogate.over_range = CubicSpline(population.GRID_PROCESS, np.array(grid), axis=0)
    table = np.stack([np.broadcast_to(test_gain + codes - 4, (len(population.GRID_PROCESS), 8)),
                      np.full((len(population.GRID_PROCESS), 8), -20.0)], axis=-1)
    surrogate.test = CubicSpline(population.GRID_PROCESS, table, axis=0)
    surrogate.slope = np.zeros((len(population.NAMES), 8, 2))
    surrogate.slope[0, :, 0] = 1.0
    local = len(population.LOCAL)
    surrogate.local_test = np.zeros((len(population.GRID_PROCESS), local, 2, 8, 2))
    surrogate.local_range = np.zeros((*np.shape(grid), local, 2))
    return surrogate


def shifts(*offsets):
    """Mismatch that moves every code's gain by each offset, through the first parameter's slope."""
    deviation = np.zeros((len(offsets), len(population.NAMES)))
    deviation[:, 0] = offsets
    return deviation


def test_own_gain_is_bilinear_in_supply_and_temperature():
    supply, temperature = np.meshgrid(population.GRID_SUPPLY, population.GRID_TEMPERATURE, indexing="ij")
    over = 26 + 10 * (supply - 1.2) + 0.01 * (temperature - 27)
    surrogate = fake_surrogate(26.0, over)
    parts = {"process": np.array([0.3, -0.6]), "deviation": shifts(0.0, 0.5)}
    own = surrogate.own_gain(parts["process"], parts["deviation"], np.array([4, 6]), np.array([1.17, 1.25]), np.array([-30.0, 70.0]))
    assert own == pytest.approx([26 + 10 * -0.03 + 0.01 * -57, 26 + 10 * 0.05 + 0.01 * 43 + 2 + 0.5], abs=1e-9)


def test_trim_shares_and_where_parts_are_lost():
    supply, temperature = np.meshgrid(population.GRID_SUPPLY, population.GRID_TEMPERATURE, indexing="ij")
    # gain falls by 1.8 dB from 85 C to -40 C at 1.14 V and by 1 dB elsewhere
    over = 26 + np.where(supply < 1.15, 1.8, 1.0) * (temperature - 85) / 125
    surrogate = fake_surrogate(26.0, over)

    # each code steps 1 dB and mismatch adds to every code alike, so the parts trim to 26, 25.5 (a tie
    # with 26.5 goes to the lower code), 25.9 and 29 dB
    parts = {"process": np.zeros(4), "deviation": shifts(0.0, 1.5, -0.1, 7.0),
             "vdd": np.full(4, 1.2), "temp": np.full(4, 85.0)}
    counts, codes = population.trim(surrogate, parts, windows=((24.0, 28.0), (25.0, 27.0)))
    assert list(codes) == [0, 1, 0, 1, 0, 2, 0, 0, 0]
    wide, narrow = counts[(24.0, 28.0)], counts[(25.0, 27.0)]
    assert (wide["test"], wide["held"], wide["own"]) == (3, 2, 3)
    assert wide["lost"] == {(1.14, -40.0, "low"): 1}
    assert (narrow["test"], narrow["held"], narrow["own"]) == (3, 0, 3)
    assert sum(narrow["lost"].values()) == 3 and narrow["lost"][(1.14, -40.0, "low")] == 3


@pytest.mark.parametrize("low_drop, high_rise, expected", [(2.5, 2.2, (1.14, -40.0, "low")), (2.2, 2.5, (1.26, 85.0, "high"))])
def test_trim_blames_the_condition_furthest_out(low_drop, high_rise, expected):
    over = np.full((len(population.GRID_SUPPLY), len(population.GRID_TEMPERATURE)), 26.0)
    over[0, 0] -= low_drop
    over[-1, -1] += high_rise
    parts = {"process": np.zeros(1), "deviation": shifts(0.0), "vdd": np.full(1, 1.2), "temp": np.full(1, 27.0)}
    counts, _ = population.trim(fake_surrogate(26.0, over), parts, windows=((24.0, 28.0),))
    assert counts[(24.0, 28.0)]["lost"] == {expected: 1}


def sample_runs(shares):
    return {f"tt_1v20_27 sample={k}": {name: value * (1 + share) for name, value in NOMINAL.items()}
            for k, share in enumerate(shares)}


def test_mismatch_deviations_are_shares_of_the_nominal_value():
    samples = sample_runs([0.01, -0.03])
    samples["tt_1v20_27 sample=1"]["gm"] = NOMINAL["gm"]
    deviations = population.mismatch_deviations(samples, NOMINAL)
    gm = population.NAMES.index("gm")
    expected = [[0.0 if NOMINAL[name] == 0 else share for name in population.NAMES] for share in (0.01, -0.03)]
    expected[1][gm] = 0.0
    assert deviations == pytest.approx(np.array(expected), abs=1e-12)
    assert population.spread_of(deviations)[gm] == pytest.approx(0.01 / np.sqrt(2), rel=1e-9)
    with pytest.raises(ValueError, match="zero without mismatch"):
        population.mismatch_deviations(samples, dict(NOMINAL, c_rf=0.0))
    with pytest.raises(ValueError, match="lacks"):
        population.mismatch_deviations({where: {name: value for name, value in values.items() if name != "r_sw"}
                                        for where, values in samples.items()}, NOMINAL)
    with pytest.raises(ValueError, match="too few"):
        population.mismatch_deviations(sample_runs([0.01]), NOMINAL)
    with pytest.raises((ValueError, TypeError)):
        population.mismatch_deviations({**samples, "tt_1v20_27 sample=2": dict(NOMINAL, r_sw=float("nan"))}, NOMINAL)
