from pathlib import Path

import pytest

from benches import stress as bench
from measure import netlist

CASE = Path(__file__).parent / "cases" / "stress_hierarchy.spice"
THIN = {"sg13_lv_nmos", "sg13_lv_pmos"}
LEAVES = {"sg13_hv_pmos", "cap_cmim", "rsil"}
DUT = "xdut rfp lo en trim0 trim1 trim2 bbp bbn vdd 0 rx"


def flattened(text=None):
    library, _ = netlist.parse(CASE.read_text() if text is None else text, "case")
    _, (root,) = netlist.parse(DUT)
    return netlist.flatten(library, root, THIN, LEAVES)


def by_path(devices):
    return {device.path: device for device in devices}


def test_nets_take_the_names_ngspice_gives_them():
    devices = by_path(flattened()[0])
    assert devices["xdut.xmix.xm0"].terminals == {"d": "xdut.ip", "g": "xdut.g0", "s": "rfp", "b": "0"}
    assert devices["xdut.xmix.xm1"].terminals == {"d": "xdut.in", "g": "xdut.g1", "s": "rfp", "b": "0"}
    assert devices["xdut.xlob.xmp"].terminals == {"d": "xdut.g1", "g": "xdut.g0", "s": "xdut.xlob.vdd_gated",
                                                  "b": "xdut.xlob.vdd_gated"}
    assert devices["xdut.xtia.x3"].terminals == {"d": "xdut.xtia.net9", "g": "xdut.xtia.net3", "s": "xdut.ip", "b": "0"}
    assert devices["xdut.xtia.x7"].terminals["s"] == "vdd"


def test_only_thin_devices_are_kept_and_blocks_are_the_first_level():
    devices, blocks = flattened()
    assert len(devices) == 2 + 2 * 2 + 7
    assert {device.model for device in devices} == THIN
    assert sorted(blocks) == ["xdut.xlo", "xdut.xlob", "xdut.xmix", "xdut.xtia"]
    assert blocks["xdut.xtia"]["inp"] == "xdut.ip" and blocks["xdut.xtia"]["trim2"] == "trim2"
    assert by_path(devices)["xdut.xtia.x5"].cell == "tia"


def test_dac_switches_are_found_by_their_nets():
    grouped = bench.groups(*flattened())
    names = {group: sorted(device.path.rsplit(".", 1)[1] for device in members) for group, members in grouped.items()}
    assert names == {
        "mixer": ["xm0", "xm1"],
        "lo_path": ["xmn", "xmn", "xmp", "xmp"],
        "tia_dac": ["x3", "x4"],
        "tia": ["x12", "x5", "x6", "x7", "x8"],
    }


def test_a_tia_without_its_dac_drivers_fails():
    text = CASE.read_text().replace("X7 net3 TRIM0", "X7 net3 INN")
    with pytest.raises(ValueError, match="no tia DAC switches"):
        bench.groups(*flattened(text))


def test_an_unknown_cell_fails():
    with pytest.raises(ValueError, match="cell sg13_lv_nmos_rf is neither defined"):
        flattened(CASE.read_text().replace("X5 OUTN INP VSS VSS sg13_lv_nmos", "X5 OUTN INP VSS VSS sg13_lv_nmos_rf"))


@pytest.mark.parametrize("old, new, message", [
    (".ends mixer", "", ".subckt inside mixer"),
    (".ENDS TIA", ".ends tia_old", "closes tia"),
    ("XM0 bbp g0 rf vss sg13_lv_nmos", "XM0 bbp g0 rf sg13_lv_nmos", "has 3 nodes"),
    ("xtia vdd vss trim0", "xtia vdd trim0", "ports of tia"),
    ("CW1 rf vss 10f", ".include other.spice", "not followed"),
    ("* a small receiver", "+ a small receiver", "nothing to continue"),
])
def test_garbled_netlists_fail(old, new, message):
    with pytest.raises(ValueError, match=message):
        flattened(CASE.read_text().replace(old, new, 1))


def test_a_missing_end_or_definition_fails():
    with pytest.raises(ValueError, match="no .ends"):
        flattened(CASE.read_text().replace(".ends rx", ""))
    library, _ = netlist.parse(CASE.read_text().replace(" rx", " other"))
    _, (root,) = netlist.parse(DUT)
    with pytest.raises(ValueError, match="not defined"):
        netlist.flatten(library, root, THIN, LEAVES)
