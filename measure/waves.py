from pathlib import Path

import numpy as np


def finite_array(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of real numbers ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def finite_scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a real number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite: {number}")
    return number


def time_axis(t, name="t"):
    t = finite_array(t, name, minimum=2)
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{name} is not in increasing order")
    if t[-1] <= t[0]:
        raise ValueError(f"{name} spans no time")
    return t


def waveform(t, v, name="v"):
    t = time_axis(t)
    v = finite_array(v, name, minimum=2)
    if v.size != t.size:
        raise ValueError(f"{name} has {v.size} points but t has {t.size}")
    return t, v


def read_wrdata(path, names, axis="time"):
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("no vector names requested")

    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read wrdata file {path}: {error}") from None
    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise ValueError(f"{path} is empty")

    # header
    _, header = rows[0]
    columns = [column.lower() for column in header]
    if columns[0] != axis:
        raise ValueError(
            f"{path}: first column is {header[0]!r}, not {axis} "
            "(write it with wr_singlescale and wr_vecnames set)"
        )
    wanted = {}
    for name in names:
        matches = [index for index, column in enumerate(columns) if column == str(name).lower()]
        if not matches:
            raise ValueError(f"{path}: no vector {name!r} among {', '.join(header)}")
        if len(matches) > 1:
            raise ValueError(f"{path}: vector {name!r} appears {len(matches)} times in the header")
        wanted[name] = matches[0]

    # rows
    data = np.empty((len(rows) - 1, len(columns)))
    for row, (number, fields) in enumerate(rows[1:]):
        if len(fields) != len(columns):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, header has {len(columns)}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path} line {number}: non-numeric field in {' '.join(fields)!r}") from None
        if not np.all(np.isfinite(data[row])):
            raise ValueError(f"{path} line {number}: NaN or infinite value")
    if len(data) < 2:
        raise ValueError(f"{path} holds {len(data)} data rows, at least 2 needed")

    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{path}: {axis} goes backwards (more than one run in the file?)")
    if t[-1] <= t[0]:
        raise ValueError(f"{path}: {axis} spans nothing")
    return t.copy(), {name: data[:, index].copy() for name, index in wanted.items()}


def resample(t, v, t_uniform):
    t, v = waveform(t, v)
    t_uniform = finite_array(t_uniform, "t_uniform")
    if t_uniform.min() < t[0] or t_uniform.max() > t[-1]:
        raise ValueError(
            f"resample points {t_uniform.min():.6g} to {t_uniform.max():.6g} s "
            f"lie outside the record {t[0]:.6g} to {t[-1]:.6g} s"
        )
    return np.interp(t_uniform, t, v)
