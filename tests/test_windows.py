import math

import numpy as np
import pytest

from measure import rf, windows

T_LO = 1 / 868e6
LEVEL = 1.0


def gates(starts, widths, periods=12, points=4000, high=1.6, low=0.6, edge=0.02):
    """Trapezoid gates of the given windows above LEVEL, as fractions of the period."""
    t = np.linspace(0, periods * T_LO, periods * points)
    waves = []
    for start, width in zip(starts, widths):
        phase = (t / T_LO - start) % 1.0
        # the level is crossed half way up each edge
        rise = np.clip((phase + edge / 2) / edge, 0, 1)
        fall = np.clip((width + edge / 2 - phase) / edge, 0, 1)
        shape = np.minimum(rise, fall) * (phase < 0.5 + width / 2) + np.clip((phase - 1 + edge / 2) / edge, 0, 1)
        waves.append(low + (high - low) * np.clip(shape, 0, 1))
    return t, waves


def span():
    return (2 * T_LO, 11 * T_LO)


def test_windows_of_known_gates():
    starts, widths = [0.1, 0.35, 0.6, 0.85], [0.26, 0.24, 0.255, 0.245]
    t, waves = gates(starts, widths)
    found_starts, found_widths = windows.conduction_windows(t, waves, (1.6 + 0.6) / 2, T_LO, span())
    assert found_starts == pytest.approx([0.0, 0.25, 0.5, 0.75], abs=2e-4)
    assert found_widths == pytest.approx(widths, abs=2e-4)
    assert windows.iq_width_difference(found_widths) == pytest.approx(0.015, abs=3e-4)


def test_width_difference_sign_in_both_orders():
    assert windows.iq_width_difference([0.26, 0.24, 0.26, 0.24]) == pytest.approx(0.02)
    assert windows.iq_width_difference([0.24, 0.26, 0.24, 0.26]) == pytest.approx(-0.02)


def test_swapped_gates_fail():
    t, waves = gates([0.0, 0.25, 0.5, 0.75], [0.25] * 4)
    with pytest.raises(ValueError, match="phase 1"):
        windows.conduction_windows(t, [waves[0], waves[2], waves[1], waves[3]], 1.1, T_LO, span())


def test_missing_or_garbled_gates_fail():
    t, waves = gates([0.0, 0.25, 0.5, 0.75], [0.25] * 4)
    with pytest.raises(ValueError):
        windows.conduction_windows(t, waves[:3], 1.1, T_LO, span())
    with pytest.raises(ValueError, match="whole windows"):
        windows.conduction_windows(t, waves, 2.0, T_LO, span())
    broken = waves[1].copy()
    broken[100] = math.nan
    with pytest.raises(ValueError):
        windows.first_harmonics(t, [waves[0], broken, waves[2], waves[3]], 1.1, T_LO, span())


@pytest.mark.parametrize("widths, expected", [
    ([0.24, 0.235, 0.22, 0.245], [0.01, 0.015, 0.03, 0.005]),
    ([0.245, 0.24, 0.235, 0.22], [0.005, 0.01, 0.015, 0.03]),
    ([0.22, 0.235, 0.24, 0.245], [0.03, 0.015, 0.01, 0.005]),
])
def test_gaps_of_known_gates_with_the_smallest_anywhere(widths, expected):
    t, waves = gates([0.0, 0.25, 0.5, 0.75], widths)
    gaps, smallest = windows.boundary_gaps(t, waves, 1.1, T_LO, span())
    assert gaps == pytest.approx(expected, abs=2e-4)
    assert smallest == pytest.approx(0.005, abs=2e-4)


def test_overlap_is_a_negative_gap():
    t, waves = gates([0.0, 0.25, 0.5, 0.75], [0.24, 0.26, 0.24, 0.24])
    gaps, smallest = windows.boundary_gaps(t, waves, 1.1, T_LO, span())
    assert gaps == pytest.approx([0.01, -0.01, 0.01, 0.01], abs=2e-4)
    assert smallest == pytest.approx(-0.01, abs=2e-4)


def test_gaps_of_missing_or_garbled_gates_fail():
    t, waves = gates([0.0, 0.25, 0.5, 0.75], [0.24] * 4)
    broken = waves[2].copy()
    broken[500] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        windows.boundary_gaps(t, [waves[0], waves[1], broken, waves[3]], 1.1, T_LO, span())
    with pytest.raises(ValueError, match="points"):
        windows.boundary_gaps(t, [waves[0], waves[1][:-1], waves[2], waves[3]], 1.1, T_LO, span())
    with pytest.raises(ValueError, match="whole windows"):
        windows.boundary_gaps(t, waves, 1.1, T_LO, (2 * T_LO, 3.5 * T_LO))
    with pytest.raises(ValueError, match="phase 1"):
        windows.boundary_gaps(t, [waves[0], waves[2], waves[1], waves[3]], 1.1, T_LO, span())
    with pytest.raises(ValueError):
        windows.boundary_gaps(t, waves[:3], 1.1, T_LO, span())


def test_equal_windows_reject_the_image():
    t, waves = gates([0.0, 0.25, 0.5, 0.75], [0.25] * 4)
    harmonics = windows.first_harmonics(t, waves, 1.1, T_LO, span())
    assert windows.ideal_mixer_image_rejection_db(harmonics) > 60


def test_image_rejection_of_wide_i_windows():
    # centred windows give an amplitude error alone, and the same with I and Q exchanged
    t, waves = gates([-0.005, 0.255, 0.495, 0.755], [0.26, 0.24, 0.26, 0.24])
    harmonics = windows.first_harmonics(t, waves, 0.6 + 1e-9, T_LO, span())
    t, swapped = gates([0.005, 0.245, 0.505, 0.745], [0.24, 0.26, 0.24, 0.26])
    other = windows.first_harmonics(t, swapped, 0.6 + 1e-9, T_LO, span())
    i_gain = abs(harmonics[0] - harmonics[2])
    q_gain = abs(harmonics[1] - harmonics[3])
    assert i_gain > q_gain
    ratio = q_gain / i_gain
    expected = 20 * math.log10((1 + ratio) / (1 - ratio))
    assert windows.ideal_mixer_image_rejection_db(harmonics) == pytest.approx(expected, abs=0.01)
    assert windows.ideal_mixer_image_rejection_db(other) == pytest.approx(expected, abs=0.1)
    assert 25 < expected < 45


def test_iq_error_sign_and_size():
    i = 0.02 * np.exp(0.4j)
    q = 1j * i * 1.1 * np.exp(1j * math.radians(3))
    gain, phase = rf.iq_error(i, q)
    assert gain == pytest.approx(20 * math.log10(1.1))
    assert phase == pytest.approx(3.0)
    gain, phase = rf.iq_error(q, i)
    assert gain == pytest.approx(-20 * math.log10(1.1))
    assert phase == pytest.approx(177.0)
    with pytest.raises(ValueError):
        rf.iq_error(0.0, q)
    with pytest.raises(ValueError):
        rf.iq_error(i, complex(math.nan, 0))


def test_lo_testbench_figures_of_known_gates():
    from benches import lo_post
    t, waves = gates([0.0, 0.25, 0.5, 0.75], [0.25, 0.24, 0.25, 0.24], periods=20)
    figures = lo_post.gate_figures(t, waves, T_LO, 1.1)
    assert figures["window_sum"] == pytest.approx(0.98, abs=5e-4)
    assert figures["iq_window_ps"] == pytest.approx(0.01 * T_LO * 1e12, abs=0.5)
    assert figures["start2"] == pytest.approx(0.5, abs=5e-4)
    assert figures["gap12_ps"] == pytest.approx(0.01 * T_LO * 1e12, abs=0.5)
    assert figures["gap01_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["gap_min_ps"] == pytest.approx(0.0, abs=0.5)
    with pytest.raises(ValueError):
        lo_post.gate_figures(t, waves[:3], T_LO, 1.1)


def write_lo_run(folder, settle_ns):
    t, waves = gates([0.0, 0.25, 0.5, 0.75], [0.24, 0.23, 0.235, 0.245], periods=20)
    rows = ["time v(g0) v(g1) v(g2) v(g3)"] + [" ".join(f"{value:.9e}" for value in row) for row in zip(t, *waves)]
    (folder / "lo_gates.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(f"m_en                =  1.050000e-09\nvgb_settle_ns = {settle_ns}\n"
                                    f"lo_period_ps = {T_LO * 1e12}\ni_period_ps = {T_LO * 1e12}\nvt_switch = 1.1\n")


def test_lo_testbench_samples_after_vgb_settles(tmp_path, monkeypatch, capsys):
    from benches import lo_post, simulate
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_lo_run(tmp_path, 2.0)
    lo_post.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gap12_ps"]) == pytest.approx(0.02 * T_LO * 1e12, abs=0.5)
    assert float(printed["gap_min_ps"]) == pytest.approx(0.005 * T_LO * 1e12, abs=0.5)
    write_lo_run(tmp_path, 5.0)
    with pytest.raises(simulate.SimulationFailed, match="vgb settles"):
        lo_post.main()
