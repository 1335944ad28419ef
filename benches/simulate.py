import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(r"(?im)^(error\b.*|.*\berror:.*|.*timestep too small.*|.*singular matrix.*|.*no such vector.*)$")


class SimulationFailed(Exception):
    pass


def environment_file(key):
    value = os.environ.get(f"SIGNOFF_{key}")
    if not value or not Path(value).is_file():
        raise SimulationFailed(f"SIGNOFF_{key} does not name a file; run this bench through signoff")
    return Path(value)


def corner():
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationFailed(f"{missing} is not set; run this bench through signoff") from None


def restored(text):
    """Netlist text with the top subcircuit lines restored, since xschem comments them out."""
    return re.sub(r"(?m)^\*\*\.(subckt|ends)\b", r".\1", text)


def lo2x_duty():
    """High time of lo2x as a share of its period: 0.5 unless a run sets the lo2x_duty parameter."""
    value = os.environ.get("SIGNOFF_LO2X_DUTY", "0.5")
    try:
        duty = float(value)
    except ValueError:
        raise SimulationFailed(f"lo2x_duty = {value!r} is not a number") from None
    if not 0.3 <= duty <= 0.7:
        raise SimulationFailed(f"lo2x_duty = {duty} lies outside 0.3 to 0.7")
    return duty


def trim_code():
    """The trim code that a run sets with the code parameter, or None where it sets none."""
    value = os.environ.get("SIGNOFF_CODE")
    if value is None:
        return None
    try:
        code = float(value)
    except ValueError:
        raise SimulationFailed(f"code = {value!r} is not a number") from None
    if not code.is_integer() or not 0 <= code <= 7:
        raise SimulationFailed(f"code = {value} is not an integer from 0 to 7")
    return int(code)


def mismatch_seed():
    """The seed of a mismatch sample, or None for the nominal part."""
    return os.environ.get("SIGNOFF_SEED") or None


def cells_text():
    return restored(environment_file("NETLIST").read_text())


def deck_head(title):
    header = environment_file("HEADER")
    return "\n".join([
        title,
        f'.include "{header}"',
        f'.include "{write_cells()}"',
    ])


def write_cells():
    path = corner()["dir"] / "cells_restored.spice"
    if not path.exists():
        path.write_text(cells_text())
    return path


def run(deck, name, minutes=60):
    """Runs one deck in the bench's folder and returns its log; any ngspice error or a bad exit fails."""
    folder = corner()["dir"]
    path = folder / f"{name}.sp"
    path.write_text(deck.rstrip() + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationFailed(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationFailed(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log")
    if bad := ERROR.search(log):
        raise SimulationFailed(f"{name}: {bad[0].strip()}")
    return log


def measured(log, name):
    """A .meas or print value by name; a missing or failed one raises."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise SimulationFailed(f"no value for {name} in the log")
    return float(found[-1])


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main(function):
    """Runs a bench's main function; any failure prints its reason and exits non-zero."""
    try:
        function()
    except (SimulationFailed, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
