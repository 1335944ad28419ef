import math
from pathlib import Path

import numpy as np
import pytest

from measure.waves import read_wrdata, resample

CASES = Path(__file__).parent / "cases"
RC_FILE = CASES / "wrdata_rc.txt"


def rc_lines():
    return RC_FILE.read_text().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_ngspice_rc_charge():
    t, waves = read_wrdata(RC_FILE, ["v(in)", "v(out)", "i(v1)"])
    assert list(waves) == ["v(in)", "v(out)", "i(v1)"]
    assert t.size == 40 and t[0] == 0.0 and t[-1] == pytest.approx(5e-9)
    assert np.all(np.diff(t) > 0)
    assert waves["v(out)"][-1] == pytest.approx(1 - math.exp(-5), abs=2e-3)

    # current into the source's plus terminal is negative while it charges the capacitor
    assert np.allclose(waves["i(v1)"], -(waves["v(in)"] - waves["v(out)"]) / 1e3, rtol=1e-4, atol=1e-9)


def test_names_match_without_case():
    _, waves = read_wrdata(RC_FILE, ["V(IN)"])
    assert waves["V(IN)"][-1] == 1.0


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


def test_missing_vector_fails():
    with pytest.raises(ValueError, match="no vector 'v\\(bbip\\)'"):
        read_wrdata(RC_FILE, ["v(out)", "v(bbip)"])


def test_no_names_fails():
    with pytest.raises(ValueError):
        read_wrdata(RC_FILE, [])


def test_non_numeric_row_fails(tmp_path):
    lines = rc_lines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    with pytest.raises(ValueError, match="line 6: non-numeric"):
        read_wrdata(write(tmp_path, lines), ["v(out)"])


def test_short_row_fails(tmp_path):
    lines = rc_lines()
    lines[-1] = lines[-1].rsplit(maxsplit=1)[0]
    with pytest.raises(ValueError, match="3 fields, header has 4"):
        read_wrdata(write(tmp_path, lines), ["v(out)"])


def test_nan_row_fails(tmp_path):
    lines = rc_lines()
    fields = lines[3].split()
    fields[2] = "nan"
    lines[3] = " ".join(fields)
    with pytest.raises(ValueError, match="line 4: NaN"):
        read_wrdata(write(tmp_path, lines), ["v(in)"])


def test_single_point_fails(tmp_path):
    with pytest.raises(ValueError, match="1 data rows"):
        read_wrdata(write(tmp_path, rc_lines()[:2]), ["v(out)"])


def test_file_without_header_fails(tmp_path):
    with pytest.raises(ValueError, match="not time"):
        read_wrdata(write(tmp_path, rc_lines()[1:]), ["v(out)"])


def test_two_runs_in_one_file_fail(tmp_path):
    lines = rc_lines()
    with pytest.raises(ValueError, match="line 42: non-numeric"):
        read_wrdata(write(tmp_path, lines + lines), ["v(out)"])


def test_resample_is_linear_between_points():
    t = np.array([0.0, 1.0, 1.5, 4.0])
    v = np.array([0.0, 2.0, 1.0, 6.0])
    assert resample(t, v, [0.5, 1.25, 2.5, 4.0]) == pytest.approx([1.0, 1.5, 3.0, 6.0])


def test_resample_of_sine_on_uneven_grid():
    rng = np.random.default_rng(3)
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.5e-9, 1.5e-9, 1000))))
    uniform = np.linspace(10e-9, 900e-9, 777)
    out = resample(t, np.sin(2 * np.pi * 5e6 * t), uniform)
    assert np.max(np.abs(out - np.sin(2 * np.pi * 5e6 * uniform))) < 1e-3


def test_resample_refuses_extrapolation_and_nan():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="outside the record"):
        resample(t, t, [0.5, 1.2])
    with pytest.raises(ValueError, match="NaN"):
        resample(t, np.where(t > 0.5, np.nan, t), [0.2])
    with pytest.raises(ValueError):
        resample(t, t, [])
