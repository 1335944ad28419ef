import re
from pathlib import Path

import numpy as np
import pytest

from benches import noise, simulate, stability_post, wake_post

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

VDD = 1.2


def wake_run(force, opposite, cm_tau, latch=0.0):
    """Outputs released from their rails at 100 ns, settling to 0.5 V with time constant cm_tau."""
    t = np.linspace(0, 3e-6, 30001)
    after = t > wake_post.RELEASE
    decay = np.where(after, np.exp(-(t - wake_post.RELEASE) / cm_tau), 1.0)
    rail_p, rail_n = force * VDD, abs(force - opposite) * VDD
    p = 0.5 + latch / 2 * (1 - decay) + (rail_p - 0.5) * decay
    n = 0.5 - latch / 2 * (1 - decay) + (rail_n - 0.5) * decay
    return t, {"v(bbip)": p, "v(bbin)": n, "v(bbqp)": p, "v(bbqn)": n}, opposite


def test_wake_settling_known_answer():
    figures = wake_post.wake_figures({"same": wake_run(1, False, 100e-9)}, 1, VDD)
    # 0.7 V decaying into a 20 mV band takes tau ln(35)
    assert figures["cm_settle_us"] == pytest.approx(0.1 * np.log(35), rel=0.02)
    assert figures["final_dm_mv"] < 1


def test_wake_picks_the_slower_run_in_either_order():
    slow, fast = wake_run(0, False, 200e-9), wake_run(0, False, 50e-9)
    first = wake_post.wake_figures({"slow": slow, "fast": fast}, 0, VDD)
    second = wake_post.wake_figures({"fast": fast, "slow": slow}, 0, VDD)
    assert first["cm_settle_us"] == second["cm_settle_us"] == pytest.approx(0.2 * np.log(25), rel=0.02)


def test_wake_sees_a_latch():
    figures = wake_post.wake_figures({"latched": wake_run(0, True, 50e-9, latch=0.6)}, 0, VDD)
    assert figures["final_dm_mv"] == pytest.approx(600, rel=0.01)


def test_wake_refuses_an_output_off_its_rail():
    t, wave, opposite = wake_run(1, False, 100e-9)
    wave["v(bbin)"] = np.where(t < 2 * wake_post.RELEASE, 1.07, wave["v(bbin)"])
    with pytest.raises(ValueError, match="not within 50 mV"):
        wake_post.wake_figures({"same": (t, wave, opposite)}, 1, VDD)
    with pytest.raises(ValueError, match="not within 50 mV"):
        wake_post.wake_figures({"swapped": wake_run(1, True, 100e-9)}, 0, VDD)


def test_stability_picks_the_smallest_margin_in_either_order():
    assert stability_post.worst({"a": 95.0, "b": 47.0, "c": 60.0}) == "b"
    assert stability_post.worst({"c": 60.0, "b": 47.0, "a": 95.0}) == "b"
    with pytest.raises(ValueError):
        stability_post.worst({})


NOISE_LOG = """\
onoise_n.xmix.xm0p.nsg13_lv_nmos = 2.0e-09
onoise_n.xmix.xm0p.nsg13_lv_nmos_idid = 1.5e-09
onoise_n.xtiai.xr0p.nr1 = 1.6e-09
onoise_n.xtiai.xr0p.nr1_body thermal noise = 1.59e-09
onoise_rsource = 3.0e-09
onoise_spectrum = 5.0e-09
"""


def test_noise_takes_each_device_total():
    devices = noise.device_noise(NOISE_LOG)
    assert devices == {"xmix.xm0p": 2.0e-09, "xtiai.xr0p": 1.6e-09, "rsource": 3.0e-09, "spectrum": 5.0e-09}
    assert noise.picked(devices, "xtiai", ["xr0p"]) == [1.6e-09]
    with pytest.raises(simulate.SimulationFailed, match="xtiaq.xr0p"):
        noise.picked(devices, "xtiaq", ["xr0p"])


def test_noise_parse_of_an_empty_log_finds_nothing():
    assert noise.device_noise("no noise here\n") == {}


def test_feedback_legs_of_an_extraction():
    legs = noise.feedback_legs((CASES / "tia_extracted.spice").read_text())
    assert legs == {
        "inp": ["x20", "x21", "x31", "x33", "x35", "x36", "x39", "x41", "x42", "x43", "x44", "x49"],
        "inn": ["x22", "x32", "x34", "x37", "x38", "x40", "x45", "x46", "x47", "x48", "x50"],
    }


def test_feedback_legs_of_the_schematic():
    text = simulate.restored((ROOT / "build" / "netlist" / "tia.spice").read_text())
    assert noise.feedback_legs(text) == {
        "inp": ["xr0p", "xs0p", "xr1p", "xs1p", "xr2p", "xs2p", "xr3p"],
        "inn": ["xr0n", "xs0n", "xr1n", "xs1n", "xr2n", "xs2n", "xr3n"],
    }


def test_feedback_legs_need_an_rsil_and_a_switch_on_each_side():
    text = (CASES / "tia_extracted.spice").read_text()
    with pytest.raises(ValueError, match="inp has no rsil leg"):
        noise.feedback_legs(text.replace(" rsil", " rppd"))
    without_switches = re.sub(r"(?m)^(X(3[12]|3[5-8]|4[1-8]) .*) sg13_lv_nmos", r"\1 sg13_lv_pmos", text)
    with pytest.raises(ValueError, match="inp has no switch"):
        noise.feedback_legs(without_switches)
    with pytest.raises(ValueError, match="no subcircuit tia"):
        noise.feedback_legs(text.replace(".subckt tia ", ".subckt tia_core "))
    with pytest.raises(ValueError, match="x33 has 2 terminals"):
        noise.feedback_legs(text.replace("X33 a_6420_n388# fbn vss rsil", "X33 a_6420_n388# fbn rsil"))


def test_feedback_legs_refuse_joined_or_stray_networks():
    text = (CASES / "tia_extracted.spice").read_text()
    with pytest.raises(ValueError, match="joined"):
        noise.feedback_legs(text.replace("X22 inn fbp", "X22 inn fbn"))
    with pytest.raises(ValueError, match="x51 is in neither"):
        noise.feedback_legs(text.replace("X51 vss vss vss rsil", "X51 outp vss vss rsil"))


def test_on_switches_of_the_mixer():
    text = simulate.restored((ROOT / "build" / "netlist" / "mixer.spice").read_text())
    assert noise.on_switches(text) == {"ip": ["xm0p"], "in": ["xm0n"]}
    with pytest.raises(ValueError, match="no switch on g0"):
        noise.on_switches(text.replace("XM0N in g0", "XM0N in g1"))


def test_conduction_window_is_the_share_above_threshold():
    from benches import blocks

    phase = np.linspace(0, 1, 4000, endpoint=False)
    gates = [np.where((phase - k / 4) % 1 < 0.25, 1.6, 0.58) for k in range(4)]
    window, shares = blocks.conduction_window(gates, 1.05)
    assert window == pytest.approx(0.25, abs=1e-3)
    # a higher threshold on a sloped edge shortens the window, a lower one lengthens it
    ramp = [0.58 + 1.02 * np.clip(1 - abs(phase - 0.5) * 4, 0, 1)]
    assert blocks.conduction_window(ramp, 1.3)[0] < blocks.conduction_window(ramp, 0.9)[0]


def lo_gates(settle_tau, levels=(0.0, 0.0, 0.0, 0.0), periods=70, f_lo=868e6):
    """Four 25% gates between 0.58 and 1.6 V, each offset by its level and decaying towards it."""
    t = np.linspace(0, periods / f_lo, periods * 400 + 1)
    phase = (t * f_lo) % 1
    gates = []
    for k, level in enumerate(levels):
        pulse = np.where((phase - k / 4) % 1 < 0.25, 1.6, 0.58)
        start = -0.5 if k == 3 else 0.0
        gates.append(pulse + level + start * np.exp(-t / settle_tau))
    return t, gates


def test_gate_levels_known_answer():
    from benches import blocks

    t, gates = lo_gates(2e-9, levels=(0.0, 0.002, -0.003, 0.004))
    found = blocks.gate_levels(t, gates, 1 / 868e6)
    assert found["v_on"] == pytest.approx(1.60075, abs=1e-4)
    assert found["phase_on"][3] - found["phase_on"][2] == pytest.approx(0.007, abs=1e-4)
    assert found["v_off"] == pytest.approx(0.58075, abs=1e-4)


def test_gate_levels_refuse_an_unsettled_bias():
    from benches import blocks, simulate

    t, gates = lo_gates(7.5e-9, periods=32)
    with pytest.raises(simulate.SimulationFailed, match="still drifts"):
        blocks.gate_levels(t, gates, 1 / 868e6)


def test_gate_levels_refuse_a_short_record():
    from benches import blocks

    t, gates = lo_gates(2e-9, periods=12)
    with pytest.raises(ValueError, match="shorter than"):
        blocks.gate_levels(t, gates, 1 / 868e6)
