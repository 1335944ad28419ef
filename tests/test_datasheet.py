import json
import math

import numpy as np
import pytest

from benches import receiver
from doc import datasheet
from model import receiver as model

CORNERS = ["tt_1v20_27", "ss_1v14_m40", "ff_1v26_85"]
HEADER = "# written by make trim at 8338fc5, the tia from its merged extraction, the other cells schematic"


def write_values(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(["row,where,value,unit,netlist", *lines]) + "\n")
    return path


def trim_line(where, gains, s11s, tester, chosen):
    figures = [f"tester_code={tester}", f"model_code={chosen}"]
    for code, (gain, s11) in enumerate(zip(gains, s11s)):
        figures += [f"gain_code{code}_db={gain}", f"s11_code{code}_db={s11}",
                    f"model_gain_code{code}_db={gain + 0.2}", f"model_s11_code{code}_db={s11 - 1}",
                    f"bw_code{code}_mhz={14 - code * 0.7}", f"pole_code{code}_mhz={15 - code * 0.8}"]
    return f"trim {where}: {', '.join(figures)}"


GAINS = [21.0, 21.8, 22.6, 23.4, 24.2, 25.0, 25.8, 26.6]
S11S = [-15.0, -16.0, -18.0, -20.0, -22.0, -19.0, -14.0, -9.0]


# values and rows

def test_values_are_grouped_by_row(tmp_path):
    path = write_values(tmp_path / "values.csv", [
        "gain,tt_1v20_27,25.7,dB,schematic",
        "gain,ss_1v14_m40,26.2,dB,schematic",
        "wake_cm,tt_1v20_27 force=0.0 sample 1,0.26,us,schematic",
    ])
    values = datasheet.read_values(path)
    assert values["gain"] == [("tt_1v20_27", 25.7, "dB", "schematic"), ("ss_1v14_m40", 26.2, "dB", "schematic")]
    assert values["wake_cm"][0][0] == "tt_1v20_27 force=0.0 sample 1"


@pytest.mark.parametrize("lines", [
    ["gain,tt_1v20_27,abc,dB,schematic"],
    ["gain,tt_1v20_27,nan,dB,schematic"],
    ["gain,tt_1v20_27,25.7,dB"],
    [],
])
def test_garbled_values_fail(tmp_path, lines):
    with pytest.raises(datasheet.InputError):
        datasheet.read_values(write_values(tmp_path / "values.csv", lines))


def test_wrong_header_and_missing_file_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ngain,25.7\n")
    with pytest.raises(datasheet.InputError, match="header"):
        datasheet.read_values(path)
    with pytest.raises(datasheet.InputError, match="cannot read"):
        datasheet.read_values(tmp_path / "absent.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_typical_from_the_typical_corner(order):
    entries = [("ss_1v14_m40", 23.8, "dB", "schematic"), ("tt_1v20_27", 25.7, "dB", "schematic"),
               ("ff_1v26_85", 26.7, "dB", "schematic")][::order]
    found = datasheet.summary({"name": "gain", "unit": "dB"}, entries)
    assert (found["least"], found["typical"], found["greatest"]) == (23.8, 25.7, 26.7)
    assert found["count"] == 3 and found["typical_count"] == 1


def test_summary_of_samples_gives_the_median_at_typical():
    entries = [(f"tt_1v20_27 force={force}.0 sample {sample}", value, "us", "schematic")
               for force, sample, value in [(0, 1, 0.30), (0, 2, 0.10), (1, 1, 0.20), (1, 2, 0.90)]]
    entries.append(("ff_1v26_85 force=0.0 sample 1", 0.05, "us", "schematic"))
    found = datasheet.summary({"name": "wake_cm", "unit": "us"}, entries)
    assert found["typical"] == pytest.approx(0.25)
    assert (found["least"], found["greatest"], found["typical_count"]) == (0.05, 0.90, 4)


def test_summary_refuses_a_wrong_unit_and_no_values():
    with pytest.raises(datasheet.InputError, match="mV"):
        datasheet.summary({"name": "startup", "unit": "mV"}, [("tt_1v20_27", 9.0, "V", "schematic")])
    with pytest.raises(datasheet.InputError):
        datasheet.summary({"name": "startup", "unit": "mV"}, [])


def test_limit_text():
    assert datasheet.limit_text({"min": 24, "max": 28}) == "24 to 28"
    assert datasheet.limit_text({"min": 45}) == "at least 45"
    assert datasheet.limit_text({"max": -10}) == "at most -10"


def test_every_row_needs_values_at_its_corners():
    limits = [{"name": "gain", "figure": "rx.gain_db", "min": 24, "max": 28, "unit": "dB", "source": "x"},
              {"name": "power", "figure": "rx.power_mw", "max": 20, "unit": "mW", "corners": ["tt_1v20_27"],
               "source": "x"}]
    values = {"gain": [(corner, 25.0, "dB", "schematic") for corner in CORNERS],
              "power": [("tt_1v20_27", 12.2, "mW", "schematic")]}
    rows, _ = datasheet.results_rows(limits, values, CORNERS)
    assert rows[1][2:6] == ["at most 20", "12.2", "12.2", "12.2"]
    with pytest.raises(datasheet.InputError, match="ff_1v26_85"):
        datasheet.results_rows(limits, {**values, "gain": values["gain"][:2]}, CORNERS)
    with pytest.raises(datasheet.InputError, match="power"):
        datasheet.results_rows(limits, {"gain": values["gain"]}, CORNERS)


def test_a_mismatch_row_needs_its_samples_at_the_typical_corner_alone():
    limits = [{"name": "quadrature_mismatch", "figure": "rx.irr_db", "min": 25, "unit": "dB", "samples": 8,
               "source": "x"}]
    values = {"quadrature_mismatch": [(f"tt_1v20_27 sample {k}", 30.0 + k, "dB", "schematic") for k in (1, 2)]}
    rows, _ = datasheet.results_rows(limits, values, CORNERS)
    assert rows[0][3:6] == ["31", "31.5 (median of 2)", "32"]
    moved = {"quadrature_mismatch": [("ff_1v26_85 sample 1", 31.0, "dB", "schematic")]}
    with pytest.raises(datasheet.InputError, match="tt_1v20_27"):
        datasheet.results_rows(limits, moved, CORNERS)


def test_project_limits_parse():
    rows, corners = datasheet.limit_rows([datasheet.ROOT / path for path in datasheet.LIMITS])
    assert corners == CORNERS
    assert {"gain", "s11_915", "wake_cm", "tia_stability"} <= {row["name"] for row in rows}


# records

def test_trim_record_gives_the_tester_code(tmp_path):
    path = tmp_path / "trim_ss_1v14_m40.txt"
    path.write_text("\n".join([HEADER, trim_line("ss_1v14_m40", GAINS, S11S, 6, 7), "Not a sign-off.", ""]))
    found = datasheet.trim_record(path)
    assert (found["where"], found["tester"], found["model"], found["revision"]) == ("ss_1v14_m40", 6, 7, "8338fc5")
    assert [row["gain_db"] for row in found["rows"]] == GAINS
    assert found["rows"][3]["s11_db"] == -20.0


def test_trim_record_with_a_code_against_the_rule_fails(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text("\n".join([HEADER, trim_line("ss_1v14_m40", GAINS, S11S, 7, 7)]))
    with pytest.raises(datasheet.InputError, match="rule"):
        datasheet.trim_record(path)


@pytest.mark.parametrize("text", [
    trim_line("ss_1v14_m40", GAINS, S11S, 6, 7),
    HEADER + "\n" + trim_line("ss_1v14_m40", GAINS, S11S, 6, 7).replace("gain_code3_db=23.4", "gain_code3_db=x"),
    HEADER + "\n" + trim_line("ss_1v14_m40", GAINS, S11S, 6, 7).replace(", gain_code7_db=26.6", ""),
    HEADER + "\nNot a sign-off.",
])
def test_garbled_trim_record_fails(tmp_path, text):
    path = tmp_path / "trim.txt"
    path.write_text(text)
    with pytest.raises(datasheet.InputError):
        datasheet.trim_record(path)


def noise_text(corners):
    lines = [HEADER.replace("make trim", "make model")]
    for index, corner in enumerate(corners):
        lines.append(f"model {corner}: " + ", ".join(f"nf_code{code}_db={4 + index + code / 10}" for code in range(8)))
    return "\n".join(lines) + "\n"


POPULATION_TEXT = """
Population: 1000000 parts drawn from numpy's default generator (PCG64) with seed 868, in the order process.

| window (dB) | at the test condition (%) | held over the range (%) | at the part's own supply and temperature (%) |
|---|---|---|---|
| 24 to 28 | 100.0 | 99.9 | 100.0 |
| 25 to 27 | 100.0 | 80.8 | 99.7 |
"""


def wake_text(corners):
    lines = [HEADER.replace("make trim", "make wake"), "wake tt_1v20_27 force=0.0 mismatch: cm_settle_us=0.26..0.27(sigma 0.001)"]
    for index, corner in enumerate(corners):
        lines += ["", f"recovery at {corner}, the run's own output:", "", "lo phase 0: gate on 1.5 V", f"code = {4 + index}",
                  f"recovery_us = {0.1 + index / 100}", f"model_recovery_us = {0.09 + index / 100}", "final_gain_db = 25.7",
                  "switch_gate_to_ground_max_v = 1.58", "gain over 50 ns windows from en at 20 ns, by window centre:",
                  "      25 ns after en:   13.64 dB"]
    return "\n".join(lines) + "\n"


def test_recovery_record_by_corner(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text(wake_text(CORNERS[::-1]))
    found = datasheet.recovery_record(path, CORNERS)
    assert list(found["recovery"]) == CORNERS
    assert found["recovery"][CORNERS[-1]]["code"] == 4
    assert found["recovery"][CORNERS[0]]["recovery_us"] == pytest.approx(0.12)
    assert found["command"] == "make wake"


def test_recovery_record_missing_or_short_fails(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text(wake_text(CORNERS[:2]))
    with pytest.raises(datasheet.InputError, match=f"no recovery run at {CORNERS[2]}"):
        datasheet.recovery_record(path, CORNERS)
    path.write_text(wake_text(CORNERS).replace("model_recovery_us", "model_recovery"))
    with pytest.raises(datasheet.InputError, match="lacks model_recovery_us"):
        datasheet.recovery_record(path, CORNERS)
    path.write_text(wake_text(CORNERS).replace("recovery_us = 0.1\n", "recovery_us = 0.1.2\n"))
    with pytest.raises(datasheet.InputError, match="garbled figure"):
        datasheet.recovery_record(path, CORNERS)
    with pytest.raises(datasheet.InputError, match="cannot read"):
        datasheet.recovery_record(tmp_path / "none.txt", CORNERS)


def test_population_record_shares(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text(HEADER.replace("make trim", "make model") + "\n" + POPULATION_TEXT)
    found = datasheet.population_record(path)
    assert (found["size"], found["seed"]) == (1000000, 868)
    assert found["shares"][(24, 28)] == {"test": 100.0, "held": 99.9, "own": 100.0}
    assert found["shares"][(25, 27)]["held"] == pytest.approx(80.8)
    path.write_text(HEADER + "\n" + POPULATION_TEXT.replace("| 25 to 27 |", "| 25 to 26 |"))
    with pytest.raises(datasheet.InputError, match="25 to 27"):
        datasheet.population_record(path)
    path.write_text(HEADER + "\n" + POPULATION_TEXT.replace("Population: 1000000", "Population: many"))
    with pytest.raises(datasheet.InputError, match="size and seed"):
        datasheet.population_record(path)


def test_noise_record_by_corner(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text(noise_text(CORNERS[::-1]))
    found = datasheet.noise_record(path, CORNERS)
    assert list(found["noise"]) == CORNERS
    assert found["noise"]["ff_1v26_85"][3] == pytest.approx(4.3)
    assert found["noise"]["tt_1v20_27"][0] == pytest.approx(6.0)


def test_noise_record_missing_or_short_fails(tmp_path):
    with pytest.raises(datasheet.InputError, match="cannot read"):
        datasheet.noise_record(tmp_path / "model.txt", CORNERS)
    path = tmp_path / "model.txt"
    path.write_text(noise_text(CORNERS[:2]))
    with pytest.raises(datasheet.InputError, match="ff_1v26_85"):
        datasheet.noise_record(path, CORNERS)
    path.write_text(noise_text(CORNERS).replace(", nf_code5_db=6.5", ""))
    with pytest.raises(datasheet.InputError, match="nf_code5_db"):
        datasheet.noise_record(path, CORNERS)


# receiver transients

IMPEDANCES = [75 + 25 * k for k in range(len(receiver.OFFSETS))]
RATIOS = [20.0 / (1 + 0.3 * k) for k in range(len(receiver.OFFSETS))]


LEAK = 0.6e-3


def write_receiver(folder, f_lo=868e6, code=5, sign=1.0):
    """A receiver run whose port impedance and gain at each tone, and lo2x leakage at the port, are known."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "receiver.sp").write_text(f"* temrix_rx at lo {f_lo / 1e6:g} MHz, code {code}\n.end\n")
    t = np.arange(0, 360e-9, 25e-12)
    port, current, output = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    amplitude = receiver.emf_amplitude(receiver.TONE_DBM) / 2
    for k, offset in enumerate(receiver.OFFSETS):
        phase = 0.4 * k
        port += amplitude * np.cos(2 * np.pi * (f_lo + offset) * t + phase)
        current += sign * amplitude / IMPEDANCES[k] * np.cos(2 * np.pi * (f_lo + offset) * t + phase)
        output += RATIOS[k] * amplitude * np.cos(2 * np.pi * offset * t - phase)
    port += LEAK * np.sin(2 * np.pi * 2 * f_lo * t)
    columns = {"v(port)": port, "i(vport)": current, "v(bbip)": 0.5 + output / 2, "v(bbin)": 0.5 - output / 2,
               "v(bbqp)": 0.5 + output / 3, "v(bbqn)": 0.5 - output / 3, "i(vdda)": -0.005 + 0 * t,
               "i(vddlo)": -0.005 + 0 * t}
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(t, *columns.values())]
    (folder / "receiver.txt").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text("* The cells of bench rx\n* tia, extracted by the project\n* tia\n"
                                        ".subckt tia a b\n.ends\n* mixer\n.subckt mixer a b\n.ends\n")
    return folder


def test_receiver_sweep_known_answers(tmp_path):
    found = datasheet.receiver_sweep(write_receiver(tmp_path / "tt_1v20_27", f_lo=915e6, code=3))
    assert (found["f_lo"], found["code"]) == (915e6, 3)
    assert found["offset_mhz"] == [5, 10, 15, 20, 25, 30]
    for k in range(len(receiver.OFFSETS)):
        reflection = (IMPEDANCES[k] - 50) / (IMPEDANCES[k] + 50)
        assert found["s11_db"][k] == pytest.approx(20 * math.log10(reflection), abs=0.05)
        assert found["port_gain_db"][k] == pytest.approx(20 * math.log10(RATIOS[k]), abs=0.02)
        assert found["emf_gain_db"][k] == pytest.approx(20 * math.log10(RATIOS[k] / 2), abs=0.02)
    assert found["emission_dbm"][2] == pytest.approx(10 * math.log10(LEAK ** 2 / 100 / 1e-3), abs=0.05)
    assert found["emission_dbm"][1] < -150


def test_port_power_known_answer_and_refusal():
    assert datasheet.port_power_dbm(0.316e-3) == pytest.approx(-60.0, abs=0.01)
    assert datasheet.port_power_dbm(-0.632e-3j) == pytest.approx(-53.99, abs=0.01)
    for bad in (0.0, float("nan"), "loud"):
        with pytest.raises(ValueError):
            datasheet.port_power_dbm(bad)


def test_receiver_current_out_of_the_port_fails(tmp_path):
    with pytest.raises(datasheet.InputError, match="negative real part"):
        datasheet.receiver_sweep(write_receiver(tmp_path / "run", sign=-1.0))


def test_receiver_without_title_or_transient_fails(tmp_path):
    folder = write_receiver(tmp_path / "run")
    (folder / "receiver.sp").write_text("* some other deck\n")
    with pytest.raises(datasheet.InputError, match="title"):
        datasheet.receiver_sweep(folder)
    folder = write_receiver(tmp_path / "other")
    (folder / "receiver.txt").write_text("time v(port)\n0 1\n")
    with pytest.raises(datasheet.InputError):
        datasheet.receiver_sweep(folder)


def test_receiver_runs_need_every_corner(tmp_path):
    for corner in CORNERS[:2]:
        write_receiver(tmp_path / "spec" / "rx" / corner)
    with pytest.raises(datasheet.InputError, match="ff_1v26_85"):
        datasheet.receiver_runs(tmp_path, "rx", CORNERS)
    with pytest.raises(datasheet.InputError, match="rx915"):
        datasheet.receiver_runs(tmp_path, "rx915", CORNERS)


def test_cell_views():
    views = datasheet.cell_views(datasheet.ROOT / "tests" / "cases" / "datasheet_cells")
    assert views == {"tia": "the project", "lo_div2": "schematic", "mixer": "schematic"}
    assert datasheet.views_text(views) == ("the tia from the extraction in build/extracted/tia_merged.spice "
                                           "and lo_div2 and mixer from their schematics")
    assert datasheet.views_text({"tia": "Magic"}) == "the tia from Magic's extraction of its layout"
    with pytest.raises(datasheet.InputError, match="KLayout"):
        datasheet.views_text({"tia": "KLayout"})


def test_cells_without_subcircuits_fail(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench pd\n")
    with pytest.raises(datasheet.InputError, match="no cells"):
        datasheet.cell_views(tmp_path)


# wake

def write_wake(folder, force):
    folder.mkdir(parents=True, exist_ok=True)
    rail = force * 1.2
    for name in ("wake_same", "wake_opposite"):
        other = rail if name == "wake_same" else 1.2 - rail
        lines = ["time v(bbip) v(bbin) v(bbqp) v(bbqn)", f"0 {rail} {other} {rail} {other}",
                 "1e-7 0.5 0.5 0.5 0.5", "2.1e-6 0.5 0.5 0.5 0.5"]
        (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text("* tia, extracted by the project\n.subckt tia a\n.ends\n")


def test_wake_runs_from_both_rails(tmp_path):
    for force in (0, 1):
        for sample in (1, 2):
            write_wake(tmp_path / "spec" / "wake" / f"tt_1v20_27_force_{force}.0_sample_{sample}", force)
    runs = datasheet.wake_runs(tmp_path, ["tt_1v20_27"])
    assert sorted((run["force"], run["sample"]) for run in runs) == [(0, "1"), (0, "2"), (1, "1"), (1, "2")]
    start = [run["same"][1]["v(bbin)"][0] for run in runs if run["force"] == 1]
    assert start == [1.2, 1.2]


def test_wake_runs_need_both_rails_and_named_folders(tmp_path):
    write_wake(tmp_path / "spec" / "wake" / "tt_1v20_27_force_0.0_sample_1", 0)
    with pytest.raises(datasheet.InputError, match="vdd"):
        datasheet.wake_runs(tmp_path, ["tt_1v20_27"])
    write_wake(tmp_path / "spec" / "wake" / "somewhere", 1)
    with pytest.raises(datasheet.InputError, match="somewhere"):
        datasheet.wake_runs(tmp_path, ["tt_1v20_27"])


# tia sign-off

def test_tia_area(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "SIGNOFF PASS", "figures": {"tia.area_um2": 16268}}))
    assert datasheet.tia_area(tmp_path) == 16268
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "SIGNOFF PASS", "figures": {}}))
    with pytest.raises(datasheet.InputError, match="area"):
        datasheet.tia_area(tmp_path)
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(datasheet.InputError, match="JSON"):
        datasheet.tia_area(tmp_path)


def test_pins_and_board_agree_with_the_project():
    datasheet.check_pins()
    assert datasheet.check_board().c_block == pytest.approx(33e-12)
    assert model.S11_LIMIT == -10


# lo2x duty sweep

def duty_text(irrs):
    lines = [CORNERS_HEADER]
    for duty, irr in irrs.items():
        where = "tt_1v20_27" if duty == 0.5 else f"tt_1v20_27 lo2x_duty={duty}"
        lines.append(f"rx {where}: code=4, gain_db=26.0{int(duty * 100)}, irr_db={irr}")
    return "\n".join(lines) + "\n"


CORNERS_HEADER = "# written by make corners at 1234567, the tia from its merged extraction, the other cells schematic"


def test_duty_range_around_fifty_percent(tmp_path):
    path = tmp_path / "corners.txt"
    path.write_text(duty_text({0.45: 22.0, 0.48: 31.0, 0.5: 47.0, 0.52: 33.0, 0.55: 24.0}))
    found = datasheet.duty_record(path, 25)
    assert (found["low"], found["high"]) == (0.48, 0.52)
    assert found["rows"][0] == (0.45, 22.0, 26.045)
    path.write_text(duty_text({0.55: 26.0, 0.52: 33.0, 0.5: 47.0, 0.48: 31.0, 0.45: 24.0}))
    assert (datasheet.duty_record(path, 25)["low"], datasheet.duty_record(path, 25)["high"]) == (0.48, 0.55)


def test_duty_record_missing_fifty_percent_or_garbled_fails(tmp_path):
    path = tmp_path / "corners.txt"
    path.write_text(duty_text({0.45: 22.0, 0.48: 31.0, 0.52: 33.0}))
    with pytest.raises(datasheet.InputError, match="50%"):
        datasheet.duty_record(path, 25)
    path.write_text(duty_text({0.45: 22.0, 0.5: 47.0, 0.55: 24.0}).replace("irr_db=47.0", "irr_db=forty"))
    with pytest.raises(datasheet.InputError):
        datasheet.duty_record(path, 25)
    path.write_text(duty_text({0.45: 22.0, 0.5: 20.0, 0.55: 24.0}))
    with pytest.raises(datasheet.InputError, match="even at 50%"):
        datasheet.duty_record(path, 25)


# device voltages

STRESS_CASE = datasheet.ROOT / "tests" / "cases" / "stress_corners.txt"


def stress_blocks(first):
    """The stress case with the run at first printed ahead of the other."""
    text = STRESS_CASE.read_text()
    ss, ff, end = (text.index(mark) for mark in ("\nstress at ss", "\nstress at ff", "\nThe lo testbench"))
    blocks = [text[ss:ff], text[ff:end]]
    return text[:ss] + "".join(blocks if first == "ss_1v14_m40" else blocks[::-1]) + text[end:]


@pytest.mark.parametrize("first", ["ss_1v14_m40", "ff_1v26_85"])
def test_stress_record_worst_by_group_and_corner(tmp_path, first):
    path = tmp_path / "corners.txt"
    path.write_text(stress_blocks(first))
    assert path.read_text().split("stress at ")[1].startswith(first)
    found = datasheet.stress_record(path)
    rows = {(row["group"], row["quantity"]): row for row in found["rows"]}
    assert len(rows) == 16 and (found["command"], found["revision"]) == ("make corners", "1234567")
    assert rows["mixer", "vgb"] == {"group": "mixer", "quantity": "vgb", "corner": "ff_1v26_85", "value": 1.8305,
                                    "device": "xdut.xmix.xm1n", "early": True, "settled": 1.6311}
    assert (rows["lo_path", "vds"]["corner"], rows["lo_path", "vds"]["value"]) == ("ss_1v14_m40", 1.45)
    assert rows["lo_path", "vds"]["device"] == "xdut.xdiv.xmncskb" and not rows["lo_path", "vds"]["early"]
    assert (rows["tia_dac", "vgs"]["corner"], rows["tia_dac", "vgs"]["device"]) == ("ss_1v14_m40", "xdut.xtiaq.x97")
    assert rows["tia_dac", "vgs"]["early"] and rows["tia_dac", "vgs"]["settled"] == pytest.approx(0.76667)
    assert (rows["tia_dac", "vgd"]["corner"], rows["tia_dac", "vgd"]["value"]) == ("ff_1v26_85", 0.7681)
    assert rows["tia", "vds"]["value"] == 1.2609
    assert [key for key, row in rows.items() if row["value"] > 1.65] == [("mixer", "vgb")]


@pytest.mark.parametrize("change, message", [
    (("\nstress at ss_1v14_m40, the run's own output:", "\nstress at tt_1v20_27, the run's own output:"), "ss_1v14_m40"),
    (("lo_path_vds_settled_max_v = 1.45\n", ""), "lo_path_vds_settled"),
    (("LO path, settled: vds 1.450 V at xdut.xdiv.xmncskb, 187.50 ns, within the 1.65 V rating by 0.200 V\n", ""),
     "lo_path_vds_settled"),
    (("tia_vgb_max_v = 1.26\n", "tia_vgb_max_v = 1.2.6\n"), "garbled"),
    (("LO path: vds 1.450 V at xdut.xdiv.xmncskb, 187.50", "LO path: vds 1.450 V at xdut.xdiv.xmncskb 187.50"), "garbled"),
    (("LO path: vds 1.450 V", "LO paths: vds 1.450 V"), "garbled"),
    (("LO path: vds 1.450 V", "LO path: vds 1.540 V"), "prints lo_path_vds"),
    (("LO path: vds 1.450 V", "tia DAC switches: vds 1.450 V"), "tia_dac_vds twice"),
    (("LO path: vds 1.450 V at xdut.xdiv.xmncskb, 187.50 ns, within the 1.65 V",
      "LO path: vds 1.450 V at xdut.xdiv.xmncskb, 187.50 ns, within the 1.8 V"), "rates"),
])
def test_stress_record_missing_or_garbled_fails(tmp_path, change, message):
    path = tmp_path / "corners.txt"
    text = STRESS_CASE.read_text()
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(datasheet.InputError, match=message):
        datasheet.stress_record(path)


def test_stress_record_printed_twice_or_without_header_fails(tmp_path):
    path = tmp_path / "corners.txt"
    text = STRESS_CASE.read_text()
    block = text[text.index("\nstress at ff_1v26_85"):text.index("\nThe lo testbench")]
    path.write_text(text + block)
    with pytest.raises(datasheet.InputError, match="twice"):
        datasheet.stress_record(path)
    path.write_text(text.partition("\n")[2])
    with pytest.raises(datasheet.InputError, match="revision"):
        datasheet.stress_record(path)


# linearity record

LINEARITY_HEADER = "# written by make linearity at 89abcde, the tia from its merged extraction, the other cells schematic"


def linearity_block(bench, where, values):
    return [f"{bench} at {where}, the run's own output:", "", *(f"{name} = {value}" for name, value in values.items()), ""]


def linearity_text(corners, iip2=(41.0, 37.5, 44.2), compression=None):
    lines = [LINEARITY_HEADER, "linearity_oob tt_1v20_27: code=3, im3_intercept_dbm=7.2", ""]
    for index, corner in enumerate(corners):
        lines += linearity_block("linearity_oob", corner, {
            "code": 3 + index, "low_dbm": -30, "high_dbm": -20, "im3_intercept_dbm": 7.2 - index,
            "im3_slope": 2.95, "im3_at_low_dbm": -104.4, "im3_at_high_dbm": -74.9, "im3_gain_db": 20.1})
        lines += linearity_block("linearity_inband", corner, {
            "code": 3 + index, "low_dbm": -45, "high_dbm": -35, "im3_below_intercept_dbm": -12.0 - index,
            "im3_below_slope": 3.02, "im3_above_intercept_dbm": -11.0 - index, "im3_above_slope": 3.05})
        values = {"code": 3 + index, "gain_db": 20.0}
        values |= compression or ({"p1db_dbm": -9.5 + index} if index else {"p1db_above_dbm": -5})
        lines += linearity_block("linearity_compression", corner, values)
    for seed, value in enumerate(iip2, 1):
        lines += linearity_block("linearity_iip2", f"tt_1v20_27 sample={seed}", {
            "code": 3, "low_dbm": -30, "high_dbm": -20, "im2_intercept_dbm": value, "im2_slope": 2.0 + seed / 100})
    lines += linearity_block("linearity_harmonics", "tt_1v20_27", {"code": 3, "gain_db": 20.0, "hr3_db": 12.5,
                                                                    "hr5_db": 31.0})
    return "\n".join(lines)


def test_linearity_record_known_figures(tmp_path):
    path = tmp_path / "linearity.txt"
    path.write_text(linearity_text(CORNERS))
    found = datasheet.linearity_record(path)
    assert found["revision"] == "89abcde"
    rows = {(row["figure"], row["product"][:10], row["corner"]): row for row in found["rows"]}
    assert rows[("out-of-band IIP3", "2 f1 - f2 ", "ss_1v14_m40")]["value"] == 6.2
    assert rows[("in-band IIP3", "2 f2 - f1 ", "ff_1v26_85")]["value"] == -13.0
    assert rows[("in-band IIP3", "2 f2 - f1 ", "ff_1v26_85")]["slope"] == 3.05
    compression = [row for row in found["rows"] if row["figure"] == "blocker 1-dB compression"]
    assert [(row["value"], row["above"]) for row in compression] == [(-5, True), (-8.5, False), (-7.5, False)]
    assert [row["value"] for row in found["rows"] if "harmonic" in row["figure"]] == [12.5, 31.0]
    assert found["plot"]["im3_at_high_dbm"] == -74.9


@pytest.mark.parametrize("iip2, worst", [((41.0, 37.5, 44.2), 2), ((37.5, 41.0, 44.2), 1), ((44.2, 41.0, 37.5), 3)])
def test_linearity_record_worst_iip2_in_any_order(tmp_path, iip2, worst):
    path = tmp_path / "linearity.txt"
    path.write_text(linearity_text(CORNERS, iip2))
    found = datasheet.linearity_record(path)
    assert found["worst_iip2"] == worst
    assert found["iip2"][worst]["value"] == 37.5


@pytest.mark.parametrize("change", [
    lambda text: text.replace("linearity_harmonics at tt_1v20_27", "linearity_harmonics at ss_1v14_m40"),
    lambda text: text.replace("im3_above_intercept_dbm = -13.0", "im3_above_intercept = -13.0"),
    lambda text: text.replace("im2_intercept_dbm", "im2_intercept"),
    lambda text: text.replace("linearity_oob at ff_1v26_85", "linearity_oob at tt_1v20_27"),
    lambda text: text.replace("# written by make linearity at 89abcde, ", ""),
    lambda text: text.replace("tt_1v20_27 sample=2", "ss_1v14_m40"),
])
def test_linearity_record_missing_or_garbled_fails(tmp_path, change):
    path = tmp_path / "linearity.txt"
    path.write_text(change(linearity_text(CORNERS)))
    with pytest.raises(datasheet.InputError):
        datasheet.linearity_record(path)
    with pytest.raises(datasheet.InputError):
        datasheet.linearity_record(tmp_path / "none.txt")


# whole datasheet

def trim_text(where, shift):
    gains = [g + shift for g in GAINS]
    tester = model.choose_code([{"code": c, "gain_db": g, "s11_db": s} for c, (g, s) in enumerate(zip(gains, S11S))])
    return "\n".join([HEADER, trim_line(where, gains, S11S, tester, tester), ""])


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    base = tmp_path_factory.mktemp("datasheet")
    limits, corners = datasheet.limit_rows([datasheet.ROOT / datasheet.LIMITS[0]])
    signoff = base / "temrix"
    lines = []
    for spec in limits:
        low, high = spec.get("min"), spec.get("max")
        value = (low + high) / 2 if low is not None and high is not None else (low + 1 if low is not None else high - 1)
        for index, corner in enumerate(spec.get("corners", corners)):
            wheres = [f"{corner} force={force}.0 sample {sample}" for force in (0, 1) for sample in (1, 2)] \
                if spec.get("samples") else [corner]
            lines += [f"{spec['name']},{where},{value + 0.1 * index},{spec['unit']},schematic" for where in wheres]
    write_values(signoff / "spec" / "values.csv", lines)
    digest = __import__("hashlib").sha256((datasheet.ROOT / "signoff" / "temrix.toml").read_bytes()).hexdigest()
    (signoff / "report.json").write_text(json.dumps({"verdict": "PASS", "inputs": {"signoff/temrix.toml": digest}}))
    for corner in corners:
        write_receiver(signoff / "spec" / "rx" / corner, f_lo=868e6)
        write_receiver(signoff / "spec" / "rx915" / corner, f_lo=915e6)
        for force in (0, 1):
            write_wake(signoff / "spec" / "wake" / f"{corner}_force_{force}.0_sample_1", force)
    for bench in ("blocker", "pd", "noise", "stability"):
        write_wake(signoff / "spec" / bench / "tt_1v20_27", 0)

    tia = base / "tia"
    write_values(tia / "spec" / "values.csv", [f"tia_stability,{corner},{97 + k},deg,layout"
                                               for k, corner in enumerate(corners)])
    (tia / "report.json").write_text(json.dumps({"verdict": "PASS", "inputs": {"signoff/temrix.toml": digest},
                                                 "figures": {"tia.area_um2": 16267.68}}))
    (tia / "spec" / "tia_loop" / "tt_1v20_27").mkdir(parents=True)
    (tia / "spec" / "tia_loop" / "tt_1v20_27" / "cells.spice").write_text("* tia, extracted by Magic\n.subckt tia a\n")

    records = base / "records"
    records.mkdir()
    for tag, shift in zip(datasheet.TRIM_RECORDS, (0.0, 1.5, -1.0, 1.0, -0.5)):
        where = tag.replace("_at_vdd1.2_temp27", " vdd=1.2 temp=27")
        (records / f"trim_{tag}.txt").write_text(trim_text(where, shift))
    (records / "model.txt").write_text(noise_text(corners) + POPULATION_TEXT)
    (records / "wake.txt").write_text(wake_text(corners))
    (records / "linearity.txt").write_text(linearity_text(corners))
    duty = duty_text({0.45: 22.0, 0.48: 31.0, 0.5: 47.0, 0.52: 33.0, 0.55: 24.0})
    (records / "corners.txt").write_text(duty + STRESS_CASE.read_text().partition("\n")[2])
    (base / "doc").mkdir()
    return base


def generate(base):
    return datasheet.generate(base / "temrix", base / "tia", base / "records", base / "records" / "model.txt",
                              base / "doc" / "datasheet.rst")


def test_datasheet_from_a_complete_set(project):
    text = generate(project).read_text()
    assert text.startswith(".. Generated by doc/datasheet.py")
    assert "16268 um2" in text
    assert "   * - gain\n     - conversion gain, port voltage" in text
    assert "     - 24 to 28\n     - 26\n     - 26\n     - 26.2\n     - dB\n     - 3\n" in text
    assert "   * - nf_stretch (stretch)\n     - stretch goal on noise.nf_db\n" in text
    assert "     - at most 1.5\n     - 0.5\n     - 0.5 (median of 4)\n     - 0.7\n     - us\n     - 12" in text
    assert "verdict PASS" in text and "Magic's extraction" in text
    assert "duty cycles from 48% to\n52%" in text or "duty cycles from 48% to 52%" in text
    assert "     - 0.120\n" in text and "99.9% hold that window" in text
    assert "   * - LO path\n     - drain-to-source\n     - 1.450\n     - ss_1v14_m40\n     - xdut.xdiv.xmncskb\n" in text
    assert "written by make corners at 1234567" in text
    assert " ".join(text.split()).count("exceeds the rating") == 1
    assert "gate-to-bulk voltage of the mixer switches exceeds the rating by 0.181 V at ff_1v26_85" in " ".join(text.split())
    assert "Once settled it reaches at most 1.631 V." in " ".join(text.split())
    assert "written by make linearity at 89abcde" in " ".join(text.split())
    assert "     - above -5.0 dBm\n" in text and "give 37.5 to 44.2 dBm, the worst in sample 2" in " ".join(text.split())
    plots = sorted((project / "doc").glob("*.png"))
    assert len(plots) == 6
    for plot in plots:
        assert plot.name in text
        assert 0 < plot.stat().st_size < datasheet.MAX_PLOT_BYTES


@pytest.mark.parametrize("missing", [
    "records/trim_ff_1v26_85_at_vdd1.2_temp27.txt", "records/model.txt", "records/wake.txt", "records/corners.txt",
    "records/linearity.txt",
    "temrix/spec/rx915/ff_1v26_85",
    "temrix/spec/wake/ss_1v14_m40_force_1.0_sample_1", "temrix/spec/values.csv", "tia/report.json",
    "temrix/spec/stability",
])
def test_datasheet_with_an_input_missing_fails(project, missing):
    path = project / missing
    aside = path.with_name(path.name + ".aside")
    path.rename(aside)
    try:
        with pytest.raises(datasheet.InputError):
            generate(project)
    finally:
        aside.rename(path)


def test_trim_record_with_two_conditions_fails(tmp_path):
    path = tmp_path / "trim.txt"
    path.write_text("\n".join([trim_text("ss_1v14_m40", 0.0), trim_line("ff_1v26_85", GAINS, S11S, 6, 6)]))
    with pytest.raises(datasheet.InputError, match="2 trim conditions"):
        datasheet.trim_record(path)


def test_plot_above_the_size_limit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "MAX_PLOT_BYTES", 1000)
    noise = {corner: [4.0 + code / 10 for code in range(8)] for corner in CORNERS}
    with pytest.raises(datasheet.InputError, match="bytes"):
        datasheet.noise_plot(noise, [], tmp_path / "noise.png")
