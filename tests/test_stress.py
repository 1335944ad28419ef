import math

import numpy as np
import pytest

from benches import stress as bench
from measure.netlist import Device
from measure.stress import device_stress, largest_to_ground, peak_difference, worst

T = np.linspace(0, 10e-9, 2001)
F = 1e9


def switch_nets():
    """A gate at 0.6 +- 1.0 V, a source at 0.5 +- 0.2 V out of phase and a drain held at 1.2 V."""
    gate = 0.6 + 1.0 * np.sin(2 * math.pi * F * T)
    source = 0.5 - 0.2 * np.sin(2 * math.pi * F * T)
    drain = np.full(T.size, 1.2)
    return {"g": gate, "s": source, "d": drain}


def test_peak_difference_known_answer():
    nets = switch_nets()
    value, time = peak_difference(T, nets["g"], nets["s"])
    assert value == pytest.approx(1.3, abs=1e-3)
    assert time == pytest.approx(0.25e-9, abs=0.01e-9)

    # the gate's low swing below the drain wins, in either order
    for first, second in (("g", "d"), ("d", "g")):
        value, time = peak_difference(T, nets[first], nets[second])
        assert value == pytest.approx(1.6, abs=1e-3)
        assert time == pytest.approx(0.75e-9, abs=0.01e-9)


def test_device_stress_of_each_pair():
    nets = switch_nets()
    voltages = {"xdut.g0": nets["g"], "rfp": nets["s"], "xdut.ip": nets["d"]}
    peaks = device_stress(T, voltages, {"d": "xdut.ip", "g": "xdut.g0", "s": "rfp", "b": "0"})
    assert peaks["vgs"][0] == pytest.approx(1.3, abs=1e-3)
    assert peaks["vgd"][0] == pytest.approx(1.6, abs=1e-3)
    assert peaks["vgd"][1] == pytest.approx(0.75e-9, abs=0.01e-9)
    assert peaks["vds"][0] == pytest.approx(0.9, abs=1e-3)
    assert peaks["vgb"][0] == pytest.approx(1.6, abs=1e-3)
    assert peaks["vgb"][1] == pytest.approx(0.25e-9, abs=0.01e-9)


def test_worst_picks_the_larger_in_either_order():
    high = {"vgs": (1.2, 1e-9), "vgd": (0.4, 2e-9), "vds": (0.3, 3e-9), "vgb": (1.5, 4e-9)}
    low = {"vgs": (1.1, 5e-9), "vgd": (0.9, 6e-9), "vds": (0.2, 7e-9), "vgb": (1.4, 8e-9)}
    expected = {"vgs": (1.2, "a", 1e-9), "vgd": (0.9, "b", 6e-9), "vds": (0.3, "a", 3e-9), "vgb": (1.5, "a", 4e-9)}
    assert worst({"a": high, "b": low}) == expected
    assert worst({"b": low, "a": high}) == expected


def test_missing_or_garbled_input_fails():
    nets = switch_nets()
    terminals = {"d": "xdut.ip", "g": "xdut.g0", "s": "rfp", "b": "0"}
    with pytest.raises(ValueError, match="no waveform for rfp"):
        device_stress(T, {"xdut.g0": nets["g"], "xdut.ip": nets["d"]}, terminals)
    with pytest.raises(ValueError, match="not d, g, s and b"):
        device_stress(T, {"xdut.g0": nets["g"]}, {"g": "xdut.g0", "s": "0"})
    with pytest.raises(ValueError, match="NaN"):
        peak_difference(T, np.where(T > 5e-9, np.nan, nets["g"]), nets["s"])
    with pytest.raises(ValueError):
        peak_difference(T, nets["g"][:-1], nets["s"])
    with pytest.raises(ValueError):
        peak_difference(T[::-1], nets["g"], nets["s"])
    with pytest.raises(ValueError, match="no devices"):
        worst({})
    with pytest.raises(ValueError, match="not"):
        worst({"a": {"vgs": (1.0, 0.0)}})


def test_figures_report_the_margin_and_an_overstress():
    nets = switch_nets()
    voltages = {"g0": nets["g"], "rf": nets["s"], "bb": nets["d"], "g1": nets["g"] + 0.2}
    grouped = {
        "mixer": [Device("x.m0", "sg13_lv_nmos", {"d": "bb", "g": "g0", "s": "rf", "b": "0"}, "x", "mixer")],
        "lo_path": [Device("x.m1", "sg13_lv_nmos", {"d": "bb", "g": "g1", "s": "rf", "b": "0"}, "x", "lo_driver")],
    }
    found, lines = bench.figures(T, voltages, grouped)
    assert found["mixer_vgb_max_v"] == pytest.approx(1.6, abs=1e-3)
    assert found["mixer_vgb_margin_v"] == pytest.approx(bench.RATING_V - 1.6, abs=1e-3)
    assert found["lo_path_vgb_margin_v"] == pytest.approx(bench.RATING_V - 1.8, abs=1e-3)
    assert found["worst_margin_v"] == found["lo_path_vgb_margin_v"]
    assert found["mixer_devices"] == 1
    assert any(line.startswith("LO path: vgb 1.800 V at x.m1") and "OVER" in line for line in lines)


def test_figures_of_a_labelled_window_carry_the_label():
    nets = switch_nets()
    grouped = {"mixer": [Device("x.m0", "sg13_lv_nmos", {"d": "bb", "g": "g0", "s": "rf", "b": "0"}, "x", "mixer")]}
    found, lines = bench.figures(T, {"g0": nets["g"], "rf": nets["s"], "bb": nets["d"]}, grouped, "settled")
    assert found["mixer_vgb_settled_max_v"] == pytest.approx(1.6, abs=1e-3)
    assert found["worst_settled_margin_v"] == pytest.approx(bench.RATING_V - 1.6, abs=1e-3)
    assert "mixer_vgb_max_v" not in found
    assert lines[3].startswith("mixer switches, settled: vgb 1.600 V at x.m0, 0.25 ns, within")


def test_largest_to_ground_in_either_order():
    nets = switch_nets()
    voltages = {"gate": nets["g"], "drain": nets["d"]}
    for order in (["gate", "drain"], ["drain", "gate"]):
        value, net, time = largest_to_ground(T, voltages, order)
        assert (net, value) == ("gate", pytest.approx(1.6, abs=1e-3))
        assert time == pytest.approx(0.25e-9, abs=0.01e-9)
    undershoot = {"low": -1.3 + 0 * T, "high": 1.2 + 0 * T}
    assert largest_to_ground(T, undershoot, ["high", "low"])[:2] == (pytest.approx(1.3), "low")


def test_largest_to_ground_refuses_a_missing_net():
    with pytest.raises(ValueError, match="no waveform"):
        largest_to_ground(T, {"gate": switch_nets()["g"]}, ["gate", "drain"])
    with pytest.raises(ValueError):
        largest_to_ground(T, {}, [])
