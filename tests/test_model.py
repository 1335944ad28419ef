import math

import numpy as np
import pytest

from model import board, mixer, noise, receiver, tia

SINC_QUARTER = math.sin(math.pi / 4) / (math.pi / 4)


def params(**changes):
    return receiver.nominal(868e6, **changes)


def test_gamma_of_four_and_eight_phases():
    assert mixer.gamma() == pytest.approx(2 / math.pi ** 2, rel=1e-12)
    assert mixer.gamma(0.125, phases=8) == pytest.approx((math.sin(math.pi / 8) / (math.pi / 8)) ** 2 / 8, rel=1e-12)


def test_shunt_impedance_of_a_resistive_source():
    # Zsh is Ra' N gamma / (1 - N gamma), 8 Ra' / (pi^2 - 8) for four phases
    orders = mixer.folded_orders()
    assert list(orders[orders > 0][:3]) == [5, 9, 13]
    assert list(orders[orders < 0][-3:]) == [-11, -7, -3]
    z_sh = mixer.shunt_impedance(np.full(len(orders), 111.0), orders)
    assert z_sh == pytest.approx(111.0 * 8 / (math.pi ** 2 - 8), rel=1e-9)


def test_ideal_four_phase_mixer_into_a_resistive_baseband():
    r_a, r_sw, r_b = 100.0, 11.0, 550.0
    r_a_total = r_a + r_sw
    orders = mixer.folded_orders()
    z_sh = mixer.shunt_impedance(np.full(len(orders), r_a_total), orders)
    z_in = mixer.input_impedance(r_b, z_sh, r_sw)

    # eq. (4.7) admittance behind Ra
    admittance = (4 * r_a_total + (1 - SINC_QUARTER ** 2) * r_b) / (r_a_total * r_b + 4 * r_a_total ** 2)
    assert 1 / (r_a + z_in) == pytest.approx(admittance, rel=1e-9)

    # eq. (4.4) path voltage
    shunt = mixer.parallel(z_sh, mixer.gamma() * r_b)
    v_path = mixer.baseband_voltage(shunt / (r_a_total + shunt))
    assert v_path == pytest.approx(r_b * SINC_QUARTER / (r_b + 4 * r_a_total), rel=1e-9)
    assert mixer.charge_balance_voltage(1.0, r_b, r_a_total) == pytest.approx(v_path, rel=1e-12)


def test_two_windows_per_node_halve_the_source_resistance():
    # a node of Rb fed from both pins holds 0.90 Rb / (Rb + 2 Ra') of the half EMF
    r_node, r_a_total = 275.0, 111.0
    v_node = mixer.charge_balance_voltage(1.0, 2 * r_node, r_a_total)
    assert v_node == pytest.approx(0.9003 * r_node / (r_node + 2 * r_a_total), rel=1e-4)


def test_harmonic_balance_with_dead_time_and_a_resistive_source():
    # between windows the pins float to the EMF, so eq. (4.4) holds over the shorter window
    r_a, r_sw, r_b = 100.0, 10.0, 500.0
    orders = 1 + 4 * np.arange(-256, 257)
    y_pin = np.tile(np.eye(2) / r_a, (len(orders), 1, 1))
    current = np.zeros((len(orders), 2), dtype=complex)
    current[orders == 1] = np.array([1.0, -1.0]) / r_a
    for window in (0.2, 0.15):
        _, v_path = mixer.harmonic_balance(y_pin, current, orders, r_sw, r_b, window)
        assert v_path.real == pytest.approx(mixer.charge_balance_voltage(1.0, r_b, r_a + r_sw, window), rel=3e-3)
        assert abs(v_path.imag) < 1e-9


def test_harmonic_balance_meets_figure_four_six_at_a_full_window():
    full = receiver.solve(params(), 4)
    assert receiver.solve(params(window=0.252), 4)["out_i"] == full["out_i"]
    nearly = receiver.solve(params(window=0.25 - 1e-7), 4)
    assert abs(nearly["out_i"] / full["out_i"] - 1) < 1e-3
    assert abs(nearly["z_pin"] - full["z_pin"]) < 0.05
    assert abs(nearly["port"] / full["port"] - 1) < 1e-3


def test_rin_is_figure_four_six_behind_the_pin_capacitance():
    p = params()
    orders = mixer.folded_orders()
    z_sh = mixer.shunt_impedance(receiver.antenna_impedances(p, p.f_if, orders), orders)
    z_in = mixer.input_impedance(tia.baseband_impedance(p, 4, p.f_if), z_sh, p.r_sw)
    result = receiver.solve(p, 4)
    assert result["z_mixer"] == pytest.approx(z_in, rel=1e-9)
    assert receiver.code_table(p)[4]["rin_ohm"] == pytest.approx(z_in.real, rel=1e-9)
    y_pin = 1 / z_in + 2j * math.pi * (p.f_lo + p.f_if) * p.c_rf
    assert result["z_pin"] == pytest.approx(1 / y_pin, rel=1e-9)


def test_tia_of_known_resistances():
    p = params(c_bb_dm=1e-30, c_bb_cm=0, c_o=0, c_in=0, c_f=0)
    r_f, r_o = p.r_f[4], 1 / p.g_o
    node = (r_f + r_o) / (1 + p.gm * r_o)
    assert tia.baseband_impedance(p, 4, 1.0) == pytest.approx(2 * node, rel=1e-6)
    assert tia.voltage_gain(p, 4, 1.0) == pytest.approx(-(p.gm - 1 / r_f) / (p.g_o + 1 / r_f), rel=1e-9)


def test_gain_and_match_of_the_design_point():
    result = receiver.solve(params(), 4)
    gain = 20 * math.log10(abs(result["out_i"] / result["port"]))
    assert 25.5 < gain < 27.5
    assert abs(result["port"]) == pytest.approx(0.5, rel=0.02)


def test_code_table_rises_with_feedback_resistance():
    table = receiver.code_table(params())
    assert [row["code"] for row in table] == list(range(8))
    gains = [row["gain_db"] for row in table]
    assert all(later > earlier for earlier, later in zip(gains, gains[1:]))
    assert all(0 < later - earlier <= 1.2 for earlier, later in zip(gains, gains[1:]))
    assert all(row["s11_db"] < -10 for row in table)


def test_baseband_response_at_constant_available_power():
    p = params()
    offsets = [5e6, 10e6, 20e6, 30e6]
    response = receiver.baseband_response(p, 4, offsets)
    assert response[0] == pytest.approx(receiver.solve(p, 4)["out_i"])
    magnitudes = np.abs(response)
    assert all(later < earlier for earlier, later in zip(magnitudes, magnitudes[1:]))
    assert 8e6 < np.interp(3.0, -20 * np.log10(magnitudes / magnitudes[0]), offsets) < 20e6


def row(code, gain, rin=100.0, s11=-20.0):
    return {"code": code, "gain_db": gain, "rin_ohm": rin, "s11_db": s11}


def test_choose_code_nearest_in_both_orders():
    table = [row(2, 25.1), row(5, 26.3), row(6, 27.4)]
    assert receiver.choose_code(table) == 5
    assert receiver.choose_code(table[::-1]) == 5
    assert receiver.choose_code(table, target_db=25.0) == 2
    assert receiver.choose_code(table[::-1], target_db=27.0) == 6


def test_choose_code_skips_codes_without_a_match():
    table = [row(3, 26.0, s11=-9.0), row(4, 26.1, s11=-9.5), row(5, 26.2, rin=40.0), row(6, 27.9)]
    assert receiver.choose_code(table) == 5
    assert receiver.choose_code(table[::-1]) == 5
    assert receiver.choose_code([row(1, 26.5, s11=-10.0), row(2, 26.2, s11=-9.99)]) == 1


def test_choose_code_ties_go_to_the_lower_code():
    assert receiver.choose_code([row(5, 26.5), row(4, 25.5)]) == 4


def test_choose_code_refuses_bad_tables():
    with pytest.raises(ValueError, match="no code"):
        receiver.choose_code([row(0, 26.0, s11=-9.0), row(1, 26.0, s11=-5.0)])
    with pytest.raises(ValueError):
        receiver.choose_code([])
    with pytest.raises(ValueError):
        receiver.choose_code([{"code": 1, "gain_db": 26.0}])
    with pytest.raises(ValueError):
        receiver.choose_code([row(1, math.nan)])
    with pytest.raises(ValueError):
        receiver.choose_code([row(1, "26 dB")])
    with pytest.raises(ValueError):
        receiver.choose_code([row(9, 26.0)])
    with pytest.raises(ValueError):
        receiver.choose_code([row(3, 26.0), row(3, 25.0)])


def test_params_refuse_missing_and_garbled_values():
    values = dict(f_lo=868e6, r_sw=11.0, c_rf=0.35e-12, c_bb_dm=50e-12, c_bb_cm=5e-12, gm=15e-3, g_o=1.1e-3,
                  c_o=0.6e-12, c_in=0.7e-12, r_f=[3900.0] * 8, c_dac=[0.0] * 8, c_f=1e-12)
    receiver.Params(**values)
    for name in ("gm", "r_f", "c_dac"):
        with pytest.raises(TypeError):
            receiver.Params(**{key: value for key, value in values.items() if key != name})
    for name, value in [("gm", -15e-3), ("r_sw", math.nan), ("r_f", [3900.0] * 7), ("r_f", [3900.0] * 7 + [0.0]),
                        ("c_dac", [0.0] * 7 + [-1e-15]), ("window", 0.28), ("f_if", 500e6), ("c_rf", math.inf)]:
        with pytest.raises(ValueError):
            receiver.Params(**{**values, name: value})
    for name, value in [("gm", "15m"), ("r_f", "3900"), ("board", None)]:
        with pytest.raises((TypeError, ValueError)):
            receiver.Params(**{**values, name: value})
    with pytest.raises(ValueError):
        receiver.solve(receiver.Params(**values), 8)


def test_folding_factor_of_the_thesis():
    assert noise.folding_factor() == pytest.approx(math.pi ** 2 / 8, rel=1e-12)
    assert noise.folding_factor(8) == pytest.approx(1 / (math.sin(math.pi / 8) / (math.pi / 8)) ** 2, rel=1e-12)


def test_folding_term_of_a_resistive_source():
    r_a, r_sw = 100.0, 11.0
    z_sh = (r_a + r_sw) * 8 / (math.pi ** 2 - 8)
    assert noise.folding_term(complex(r_a), z_sh, r_sw) == pytest.approx((math.pi ** 2 / 8 - 1) * (r_a + r_sw) / r_a)


def noise_figures(p, code, switches=1.0, amplifier=1.0):
    """On-phase output densities of a tia with 4kT gm at each output and 4kT/Rf across each leg."""
    k_t = 4 * 1.380649e-23 * 290
    z_on = noise.source_impedance(p) + 2 * p.r_sw
    z_bb = tia.baseband_impedance(p, code, p.f_if)
    gain = abs(tia.voltage_gain(p, code, p.f_if) * z_bb / (z_on + z_bb))
    port = math.sqrt(k_t * noise.source_impedance(p).real) * gain
    switch = math.sqrt(k_t * p.r_sw) * gain * switches
    transistor = math.sqrt(k_t * p.gm) * abs(noise.half_circuit_output(p, code, p.f_if, z_on, 0, 1)) * amplifier
    leg = math.sqrt(k_t / p.r_f[code]) * abs(noise.half_circuit_output(p, code, p.f_if, z_on, 1, -1)) * amplifier
    total = math.sqrt(port ** 2 + 2 * switch ** 2 + 2 * transistor ** 2 + 2 * leg ** 2)
    return dict(onoise_spectrum=total, onoise_port=port, onoise_switches=[switch, switch], onoise_feedback=[leg, leg])


def test_noise_estimate_adds_switch_noise_by_its_resistance():
    p = params()
    quiet = noise.nf_estimate_db(p, 4, **noise_figures(p, 4, switches=0.0, amplifier=0.0))
    folded = 10 * math.log10(noise.folding_factor())
    assert folded < quiet < folded + 1.5
    doubled = noise.nf_estimate_db(p, 4, **noise_figures(p, 4, switches=math.sqrt(2), amplifier=0.0))
    single = noise.nf_estimate_db(p, 4, **noise_figures(p, 4, amplifier=0.0))
    factors = [10 ** (figure / 10) for figure in (quiet, single, doubled)]
    assert factors[2] - factors[1] == pytest.approx(factors[1] - factors[0], rel=1e-9)
    assert noise.nf_estimate_db(p, 4, **noise_figures(p, 4)) > single + 0.5


def test_noise_estimate_refuses_garbled_figures():
    p = params()
    figures = noise_figures(p, 4)
    garbled = [("onoise_port", 0.0), ("onoise_switches", []), ("onoise_feedback", [math.nan]),
               ("onoise_spectrum", -1.0), ("onoise_spectrum", figures["onoise_port"] / 2), ("onoise_port", "1n")]
    for name, value in garbled:
        with pytest.raises((TypeError, ValueError)):
            noise.nf_estimate_db(p, 4, **{**figures, name: value})
    with pytest.raises(TypeError):
        noise.nf_estimate_db(p, 4, **{key: value for key, value in figures.items() if key != "onoise_feedback"})


def test_board_default_is_the_one_in_params():
    assert params().board == board.DEFAULT


def test_parameters_survive_their_printed_figures():
    p = receiver.nominal(868e6)
    back = receiver.from_figures({name: float(f"{value:.6g}") for name, value in receiver.figures(p).items()}, 868e6)
    assert back.r_f[7] == pytest.approx(p.r_f[7], rel=1e-5)
    assert back.c_dac[0] == pytest.approx(p.c_dac[0], rel=1e-5)
    assert receiver.code_table(back)[4]["gain_db"] == pytest.approx(receiver.code_table(p)[4]["gain_db"], abs=1e-3)
    figures = receiver.figures(p)
    del figures["c_dac3"]
    with pytest.raises(ValueError, match="c_dac3"):
        receiver.from_figures(figures, 868e6)
