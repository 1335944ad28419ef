from pathlib import Path

import pytest

from layout.merge_fingers import GarbledNetlist, merge, value

CASE = (Path(__file__).parent / "cases" / "merge_fingers.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] == "X":
            parameters = dict(token.split("=") for token in tokens if "=" in token)
            nodes = [token for token in tokens[1:] if "=" not in token]
            found[tokens[0]] = (nodes, {key: value(number, key) for key, number in parameters.items()})
    return found


def test_fingers_in_both_orientations_merge():
    text, fingers, merged = merge(CASE)
    assert (fingers, merged) == (6, 5)
    nodes, pmos = devices(text)["X0"]
    assert nodes == ["out", "in", "vdd", "vdd", "sg13_lv_pmos"]
    assert pmos["w"] == pytest.approx(24e-6)
    assert pmos["ng"] == 2

    # the reversed finger's drain figures land on the source side
    assert pmos["ad"] == pytest.approx(4.56e-12)
    assert pmos["as"] == pytest.approx(2.12e-12)
    assert pmos["pd"] == pytest.approx(24.76e-6)
    assert pmos["ps"] == pytest.approx(13.06e-6)
    assert "X1" not in devices(text)


def test_other_length_or_nets_stay_apart():
    found = devices(merge(CASE)[0])
    assert found["X2"][1]["w"] == pytest.approx(6e-6)
    assert found["X3"][1]["l"] == pytest.approx(0.13e-6)
    assert found["X4"][0][0] == "mid"
    assert found["X5"][0][:4] == ["vss"] * 4


def test_capacitors_resistors_and_other_cells_are_kept():
    text = merge(CASE)[0]
    assert "Cw0 in out 1.5e-16" in text
    assert "Cw1 out vss 2.25e-15" in text
    assert "Rfloat0 net_1_2 0 1e15" in text
    assert "X6 out mid vss rsil l=42.74u w=0.5u b=9 ps=0.18u" in text
    assert text.splitlines()[-1] == ".ends cell"


@pytest.mark.parametrize("broken", [
    "X2 out in vss vss sg13_lv_nmos ad=1.14p w=6u l=0.5u pre_layout",
    "X2 out in vss vss sg13_lv_nmos ad=1.14p w=6x l=0.5u",
    "X2 out in vss sg13_lv_nmos w=6u l=0.5u",
    "X2 out in vss vss sg13_lv_nmos l=0.5u",
    "Cw9 out vss",
    "Cw9 out vss 2,25e-15",
    "V1 out 0 1",
])
def test_a_garbled_line_fails(broken):
    lines = CASE.splitlines()
    at = next(index for index, line in enumerate(lines) if line.startswith("X2 "))
    lines[at] = broken
    with pytest.raises(GarbledNetlist):
        merge("\n".join(lines))


def test_a_truncated_netlist_fails():
    with pytest.raises(GarbledNetlist):
        merge(CASE.replace(".ends cell", ""))
    with pytest.raises(GarbledNetlist):
        merge("")
