import subprocess
from pathlib import Path

import pytest

from benches import records

ROOT = Path(__file__).resolve().parent.parent


def trim_line(where, gains, s11=-20.0, tester=None, chosen=4):
    values = {}
    for code, gain in enumerate(gains):
        values |= {f"gain_code{code}_db": gain, f"s11_code{code}_db": s11, f"model_gain_code{code}_db": gain + 0.2,
                   f"model_s11_code{code}_db": s11, f"bw_code{code}_mhz": 10.0, f"pole_code{code}_mhz": 11.0}
    if tester is None:
        tester = min(range(len(gains)), key=lambda code: (abs(gains[code] - 26), code))
    values = {"tester_code": tester, "model_code": chosen} | values
    return f"trim {where}: " + ", ".join(f"{name}={value:.6g}" for name, value in values.items())


GAINS = [23.1, 23.7, 24.3, 24.9, 25.5, 26.1, 26.7, 27.3]


def test_figures_by_condition():
    text = "\n".join(["# header", trim_line("ss_1v14_m40", GAINS), trim_line("ss_1v14_m40 vdd=1.2 temp=27", GAINS[::-1]),
                      "rx tt_1v20_27: gain_db=25.7", "Not a sign-off."])
    found = records.figures(text, "trim")
    assert list(found) == ["ss_1v14_m40", "ss_1v14_m40 vdd=1.2 temp=27"]
    assert found["ss_1v14_m40"]["gain_code7_db"] == 27.3
    assert found["ss_1v14_m40 vdd=1.2 temp=27"]["gain_code7_db"] == 23.1
    assert records.figures(text, "rx") == {"tt_1v20_27": {"gain_db": 25.7}}


def test_figures_refuse_garbled_missing_and_repeated_lines():
    with pytest.raises(ValueError, match="garbled"):
        records.figures("trim tt_1v20_27: gain_code0_db=25.1, s11_code0_db", "trim")
    with pytest.raises(ValueError, match="no figures"):
        records.figures("rx tt_1v20_27: gain_db=25.7", "trim")
    with pytest.raises(ValueError, match="twice"):
        records.figures("trim tt: a=1\ntrim tt: a=2", "trim")


def test_trim_table_marks_both_choices_and_says_when_they_differ():
    values = records.figures(trim_line("ss_1v14_m40", GAINS, chosen=4), "trim")["ss_1v14_m40"]
    lines = records.trim_table("ss_1v14_m40", values)
    assert "| 5 (tester) | 26.10 |" in "\n".join(lines)
    assert "| 4 (model) | 25.50 |" in "\n".join(lines)
    assert lines[-1].startswith("The tester and the model choose differently: code 5 gives 26.10 dB")
    same = records.trim_table("ss_1v14_m40", records.figures(trim_line("x", GAINS, chosen=5), "trim")["x"])
    assert same[-1] == "The tester and the model both choose code 5: 26.10 dB on transistors."


def test_trim_table_refuses_a_wrong_or_incomplete_line():
    values = records.figures(trim_line("x", GAINS, tester=6), "trim")["x"]
    with pytest.raises(ValueError, match="not the rule's choice"):
        records.trim_table("x", values)
    values = records.figures(trim_line("x", GAINS), "trim")["x"]
    del values["s11_code3_db"]
    with pytest.raises(ValueError, match="s11_code3_db"):
        records.trim_table("x", values)


def test_make_trim_refuses_a_corner_the_configuration_lacks():
    done = subprocess.run(["make", "-s", "trim", "CORNER=nokit_1v20_27"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "there is no corner nokit_1v20_27" in done.stdout + done.stderr
    assert not (ROOT / "records" / "trim_nokit_1v20_27.txt").exists()


def test_condition_from_run_folder_names():
    assert records.condition("tt_1v20_27") == "tt_1v20_27"
    assert records.condition("ss_1v14_m40_vdd_1.2_temp_27.0") == "ss_1v14_m40 vdd=1.2 temp=27.0"
    assert records.condition("ff_1v26_85_temp_-40") == "ff_1v26_85 temp=-40"


def test_bench_runs_read_each_run_log_whole(tmp_path):
    for name, gain in (("ss_1v14_m40", 26.24), ("ss_1v14_m40_vdd_1.2_temp_27.0", 27.1)):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(f"tester_code = 7\ngain_code7_db = {gain}\n\n")
    runs = records.bench_runs(tmp_path)
    assert runs == {"ss_1v14_m40": {"tester_code": 7.0, "gain_code7_db": 26.24},
                    "ss_1v14_m40 vdd=1.2 temp=27.0": {"tester_code": 7.0, "gain_code7_db": 27.1}}
    back = records.figures(records.line("trim", "ss_1v14_m40", runs["ss_1v14_m40"]), "trim")
    assert back == {"ss_1v14_m40": runs["ss_1v14_m40"]}


def test_bench_runs_refuse_a_missing_or_garbled_log(tmp_path):
    with pytest.raises(ValueError, match="no runs"):
        records.bench_runs(tmp_path)
    (tmp_path / "tt_1v20_27").mkdir()
    with pytest.raises(FileNotFoundError):
        records.bench_runs(tmp_path)
    (tmp_path / "tt_1v20_27" / "command.log").write_text("tester_code = 4\nTraceback (most recent call last):\n")
    with pytest.raises(ValueError, match="unparsed line"):
        records.bench_runs(tmp_path)
    (tmp_path / "tt_1v20_27" / "command.log").write_text("")
    with pytest.raises(ValueError, match="no figures"):
        records.bench_runs(tmp_path)


def test_run_logs_keep_each_whole_output_under_its_condition(tmp_path):
    for name in ("tt_1v20_27", "ss_1v14_m40"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(f"lo phase 0: gate on 1.5 V\ncode = 4\nnote for {name}\n")
    lines = records.run_logs("recovery", tmp_path)
    assert lines.index("recovery at ss_1v14_m40, the run's own output:") < lines.index("recovery at tt_1v20_27, the run's own output:")
    assert "lo phase 0: gate on 1.5 V\ncode = 4\nnote for tt_1v20_27" in lines
    (tmp_path / "tt_1v20_27" / "command.log").write_text("Traceback (most recent call last):\n")
    with pytest.raises(ValueError, match="no figures"):
        records.run_logs("recovery", tmp_path)
    with pytest.raises(ValueError, match="no runs"):
        records.run_logs("recovery", tmp_path / "missing")


def write_run(folder, figures):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def linearity_folders(base, iip2=(41.0, 37.5)):
    spec = base / "spec"
    for corner, shift in (("tt_1v20_27", 0.0), ("ff_1v26_85", -1.0)):
        write_run(spec / "linearity_oob" / corner, {"code": 3, "low_dbm": -30, "high_dbm": -20,
                                                     "im3_intercept_dbm": 7.24 + shift, "im3_slope": 2.951})
        write_run(spec / "linearity_inband" / corner, {
            "code": 3, "low_dbm": -45, "high_dbm": -35, "im3_below_intercept_dbm": -12.0 + shift,
            "im3_below_slope": 3.02, "im3_above_intercept_dbm": -11.0 + shift, "im3_above_slope": 3.05})
        write_run(spec / "linearity_compression" / corner,
                  {"code": 3, "p1db_dbm": -9.46} if shift else {"code": 3, "p1db_above_dbm": -5})
    for seed, value in enumerate(iip2, 1):
        write_run(spec / "linearity_iip2" / f"tt_1v20_27_sample_{seed}", {
            "code": 3, "low_dbm": -30, "high_dbm": -20, "im2_intercept_dbm": value, "im2_slope": 2.01})
    write_run(spec / "linearity_harmonics" / "tt_1v20_27", {"code": 3, "hr3_db": 12.54, "hr5_db": 31.0})
    return [spec / bench for bench in ("linearity_oob", "linearity_inband", "linearity_compression",
                                       "linearity_iip2", "linearity_harmonics")]


@pytest.mark.parametrize("iip2, worst", [((41.0, 37.5), "sample=2"), ((37.5, 41.0), "sample=1")])
def test_linearity_table_rows_and_worst_iip2(tmp_path, iip2, worst):
    text = "\n".join(records.linearity_table(linearity_folders(tmp_path, iip2)))
    assert "| out-of-band IIP3, 2 f1 - f2 at +5 MHz | ff_1v26_85 | 3 | 6.2 dBm | 2.95 | -30 and -20 |" in text
    assert "| in-band IIP3, 2 f2 - f1 at +10 MHz | tt_1v20_27 | 3 | -11.0 dBm | 3.05 | -45 and -35 |" in text
    assert "| blocker 1-dB compression, +55 MHz | tt_1v20_27 | 3 | above -5 dBm |" in text
    assert "| blocker 1-dB compression, +55 MHz | ff_1v26_85 | 3 | -9.5 dBm |" in text
    assert "| third harmonic rejection, 3 f_LO - 5 MHz | tt_1v20_27 | 3 | 12.5 dB |" in text
    assert text.endswith(f"Worst IIP2 of 2 mismatch samples: 37.5 dBm at tt_1v20_27 {worst}.")


def test_linearity_table_missing_bench_or_figure_fails(tmp_path):
    folders = linearity_folders(tmp_path)
    with pytest.raises(ValueError, match="no runs of linearity_harmonics"):
        records.linearity_table(folders[:-1])
    (folders[2] / "ff_1v26_85" / "command.log").write_text("code = 3\n")
    with pytest.raises(ValueError, match="lacks"):
        records.linearity_table(folders)
    (folders[2] / "ff_1v26_85" / "command.log").write_text("code = 3\np1db = \n")
    with pytest.raises(ValueError, match="unparsed"):
        records.linearity_table(folders)
