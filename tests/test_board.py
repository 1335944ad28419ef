import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import board, receiver

DECK = Path(__file__).resolve().parents[1] / "benches" / "board.spice"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def elements(text):
    """Elements of the board subcircuit as name: (node, node, value); any other line fails."""
    found, inside = {}, False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            assert words[1:] == ["board", "port", "rfp", "rfn"], line
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) == 4 and words[0][0].lower() in "rlc":
            assert words[0].lower() not in found, f"repeated element {words[0]}"
            found[words[0].lower()] = (words[1], words[2], spice_number(words[3]))
        else:
            raise AssertionError(f"unparsed line in the board deck: {line}")
    return found


def test_deck_holds_the_model_board():
    text = DECK.read_text()
    assert f"* designed by {receiver.BOARD_COMMAND}" in text.splitlines()
    deck = elements(text)
    model = elements(board.DEFAULT.spice(receiver.BOARD_COMMAND))
    assert len(model) == 16
    assert deck.keys() == model.keys()
    for name, (a, b, value) in model.items():
        assert deck[name][:2] == (a, b), name
        assert deck[name][2] == pytest.approx(value, rel=1e-5), name


def test_design_command_gives_the_default_board():
    assert receiver.design_board() == board.DEFAULT


def test_designed_board_matches_at_both_los():
    for f_lo in receiver.DESIGN_LOS:
        result = receiver.solve(receiver.nominal(f_lo), receiver.DESIGN_CODE)
        assert receiver.s11_db(result["z_port"]) < -25


def test_series_resistors_give_the_quality_factors():
    network = board.Board(l_lattice=10e-9, c_lattice=2e-12, l_series=5e-9, c_block=100e-12)
    assert network.r_inductor(10e-9) == pytest.approx(2 * math.pi * 890e6 * 10e-9 / 30, rel=1e-12)
    assert network.r_inductor(10e-9) == pytest.approx(1.86401, rel=1e-5)
    assert network.r_capacitor(2e-12) == pytest.approx(0.894129, rel=1e-5)


def lossless_lattice(load):
    # a series inductor that cancels the dc block at the centre leaves the lattice alone
    omega = 2 * math.pi * board.F_Q
    reactance = math.sqrt(board.Z0 * load)
    return board.lattice(reactance, 1 / (omega ** 2 * board.C_BLOCK), q_inductor=1e12, q_capacitor=1e12), reactance


def test_lossless_lattice_at_its_centre():
    load = 200.0
    network, reactance = lossless_lattice(load)
    y_board, current = network.norton([board.F_Q])
    differential = np.array([[1, -1], [-1, 1]]) / load
    pins = np.linalg.solve(y_board[0] + differential, current[0])
    v_port = network.port_voltage(board.F_Q, pins)
    assert abs(v_port - 0.5) < 1e-6
    assert (pins[0] - pins[1]) / v_port == pytest.approx(-1j * math.sqrt(load / board.Z0), rel=1e-6)

    # the arms drive equal and opposite currents whatever loads the common mode
    unequal = differential + np.diag([1 / 30.0, 1 / 700.0])
    pins = np.linalg.solve(y_board[0] + unequal, current[0])
    into_pins = current[0] - y_board[0] @ pins
    assert into_pins[0] == pytest.approx(-into_pins[1], rel=1e-6)
    assert into_pins[0] == pytest.approx(network.port_voltage(board.F_Q, pins) / (1j * reactance), rel=1e-6)


def test_board_refuses_bad_values():
    with pytest.raises(ValueError):
        board.Board(l_lattice=13e-9, c_lattice=2.4e-12, l_series=10e-9, c_block=150e-12)
    with pytest.raises(ValueError):
        board.Board(l_lattice=-13e-9, c_lattice=2.4e-12, l_series=10e-9, c_block=100e-12)
    with pytest.raises(ValueError):
        board.Board(l_lattice=13e-9, c_lattice=math.nan, l_series=10e-9, c_block=100e-12)


def ngspice_ac(folder, frequency, z_side):
    """Port and differential pin voltages of the deck with z_side (a series R and C) from each pin to ground."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    c_load = -1 / (2 * math.pi * frequency * z_side.imag)
    names = ("real(v(port))", "imag(v(port))", "real(v(rfp)-v(rfn))", "imag(v(rfp)-v(rfn))")
    deck = folder / f"board_{frequency / 1e6:g}.cir"
    deck.write_text("\n".join([
        "* board deck against the model", f'.include "{DECK}"',
        "vs emf 0 dc 0 ac 1", "rs emf port 50", "xb port rfp rfn board",
        f"rlp rfp lp {z_side.real}", f"clp lp 0 {c_load}", f"rln rfn ln {z_side.real}", f"cln ln 0 {c_load}",
        ".control", "set num_threads=1", f"ac lin 1 {frequency} {frequency}", "print " + " ".join(names), ".endc",
        ".end",
    ]) + "\n")
    run = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    values = []
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", run.stdout, re.MULTILINE)
        assert len(found) == 1, f"ngspice printed no {name}"
        values.append(float(found[0]))
    return complex(values[0], values[1]), complex(values[2], values[3])


def test_deck_in_ngspice_meets_the_model(tmp_path):
    z_side = 53.5 - 56.3j
    for frequency in (873e6, 920e6):
        v_port, v_diff = ngspice_ac(tmp_path, frequency, z_side)
        y_board, current = board.DEFAULT.norton([frequency])
        pins = np.linalg.solve(y_board[0] + np.eye(2) / z_side, current[0])
        assert v_port == pytest.approx(board.DEFAULT.port_voltage(frequency, pins), rel=1e-4)
        assert v_diff == pytest.approx(pins[0] - pins[1], rel=1e-4)
