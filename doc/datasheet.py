import argparse
import csv
import hashlib
import json
import math
import re
import statistics
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt

from benches import receiver, records, stress, wake_post
from measure import rf, tones, waves
from model import board as boards
from model import receiver as model

matplotlib.use("Agg")

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "doc/datasheet.py (make datasheet)"
LIMITS = ("signoff/temrix.limits.toml", "signoff/tia.limits.toml")
TYPICAL = "tt_1v20_27"
TRIM_RECORDS = ("tt_1v20_27", "ss_1v14_m40", "ff_1v26_85",
                "ss_1v14_m40_at_vdd1.2_temp27", "ff_1v26_85_at_vdd1.2_temp27")
MAX_PLOT_BYTES = 100_000
WIDTH = 100
COLUMNS = ["row", "where", "value", "unit", "netlist"]
TITLE = re.compile(r"^\* temrix_rx at lo (?P<lo>[0-9.]+) MHz, code (?P<code>[0-7])$")
HEADER = re.compile(r"^# written by (?P<command>make \w+) at (?P<revision>[0-9a-f]{7,40}), (?P<views>.+)$")
WAKE_FOLDER = re.compile(r"^(?P<corner>\w+?)_force_(?P<force>[01])(?:\.0)?(?:_sample_(?P<sample>\d+))?$")
EXTRACTED = re.compile(r"^\* (?P<cell>\w+), extracted by (?P<by>.+)$")
SUBCKT = re.compile(r"^\.subckt (?P<cell>\w+)\b", re.IGNORECASE)
COLOURS = {"tt_1v20_27": "tab:green", "ss_1v14_m40": "tab:blue", "ff_1v26_85": "tab:red"}


class InputError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read {what} {path}: {error}") from None


# limits and values

def limit_rows(paths):
    rows, corners = [], []
    for path in paths:
        try:
            table = tomllib.loads(read_text(path, "limits file"))
        except tomllib.TOMLDecodeError as error:
            raise InputError(f"{path} is not TOML: {error}") from None
        corners += [corner["name"] for corner in table.get("corner", []) if corner["name"] not in corners]
        for spec in table.get("spec", []):
            if "name" not in spec or "figure" not in spec or not ("min" in spec or "max" in spec):
                raise InputError(f"{path}: row {spec!r} lacks a name, figure or limit")
            rows.append({**spec, "source": str(path)})
    if not rows:
        raise InputError(f"no rows in {', '.join(map(str, paths))}")
    return rows, corners


def read_values(path):
    """Values of a sign-off's spec/values.csv by row, each (where, value, unit, netlist)."""
    text = read_text(path, "sign-off values")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise InputError(f"{path}: header is {lines[0] if lines else 'missing'}, not {','.join(COLUMNS)}")
    found = {}
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS):
            raise InputError(f"{path} line {number}: {len(fields)} fields, not {len(COLUMNS)}")
        row, where, value, unit, netlist = fields
        if not row or not where.strip():
            raise InputError(f"{path} line {number}: no row or no corner")
        try:
            number_value = float(value)
        except ValueError:
            raise InputError(f"{path} line {number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise InputError(f"{path} line {number}: value {value} is not finite")
        found.setdefault(row, []).append((where, number_value, unit, netlist))
    if not found:
        raise InputError(f"{path} holds no values")
    return found


def merged_values(*paths):
    merged = {}
    for path in paths:
        values = read_values(path)
        if repeated := sorted(set(values) & set(merged)):
            raise InputError(f"{path} repeats the rows {', '.join(repeated)}")
        merged |= values
    return merged


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    return f"at most {high:g}"


def summary(spec, entries, typical=TYPICAL):
    """Least, typical and greatest value of one row over its corners and samples.

    The typical value is the value at the typical corner, or the median where a row holds several
    there (mismatch samples and conditions).
    """
    if not entries:
        raise InputError(f"row {spec['name']} has no values")
    for where, _, unit, _ in entries:
        if unit != spec.get("unit", unit):
            raise InputError(f"row {spec['name']} at {where} is in {unit}, not {spec['unit']}")
    values = [value for _, value, _, _ in entries]
    at_typical = [value for where, value, _, _ in entries if where.split()[0] == typical]
    return {
        "least": min(values),
        "greatest": max(values),
        "typical": statistics.median(at_typical) if at_typical else None,
        "count": len(values),
        "typical_count": len(at_typical),
        "corners": sorted({where.split()[0] for where, _, _, _ in entries}),
    }


def number(value):
    return "" if value is None else f"{value:.3g}"


# records

def record_header(text, path):
    first = text.splitlines()[0] if text.strip() else ""
    match = HEADER.match(first)
    if not match:
        raise InputError(f"{path}: first line {first!r} does not say which command and revision wrote it")
    return match.groupdict()


def record_figures(path, what, bench):
    """A record's header and the figures of one bench's lines in it."""
    text = read_text(path, what)
    header = record_header(text, path)
    try:
        return header, records.figures(text, bench)
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None


def trim_record(path):
    header, found = record_figures(path, "trim record", "trim")
    if len(found) != 1:
        raise InputError(f"{path}: holds {len(found)} trim conditions, not one")
    (where, values), = found.items()
    try:
        rows = records.code_rows(values)
        tester, chosen = int(values["tester_code"]), int(values["model_code"])
        rule = model.choose_code(rows)
    except (KeyError, ValueError) as error:
        raise InputError(f"{path}: {error}") from None
    if tester != rule:
        raise InputError(f"{path}: the tester code {tester} is not the trim rule's choice ({rule})")
    return {"where": where, "rows": rows, "tester": tester, "model": chosen, **header}


DUTY = re.compile(r"^tt_1v20_27 lo2x_duty=(?P<duty>[0-9.]+)$")


def duty_record(path, limit):
    """Image rejection and gain at tt_1v20_27 against the lo2x duty cycle, from the corners record, and the
    range of duty cycles over which the image rejection meets limit."""
    header, found = record_figures(path, "corners record", "rx")
    rows = {}
    for where, values in found.items():
        match = DUTY.match(where)
        duty = float(match["duty"]) if match else 0.5 if where == TYPICAL else None
        if duty is None:
            continue
        if "irr_db" not in values or "gain_db" not in values:
            raise InputError(f"{path}: the rx line at {where} has no irr_db or gain_db")
        rows[duty] = (values["irr_db"], values["gain_db"])
    if len(rows) < 3 or 0.5 not in rows:
        raise InputError(f"{path}: the lo2x duty sweep needs 50% and at least two other duty cycles, found {sorted(rows)}")
    duties = sorted(rows)
    centre = duties.index(0.5)
    if rows[0.5][0] < limit:
        raise InputError(f"{path}: the image rejection misses {limit:g} dB even at 50% duty")
    low, high = centre, centre
    while low > 0 and rows[duties[low - 1]][0] >= limit:
        low -= 1
    while high < len(duties) - 1 and rows[duties[high + 1]][0] >= limit:
        high += 1
    return {"rows": [(duty, *rows[duty]) for duty in duties], "low": duties[low], "high": duties[high], **header}


def noise_record(path, corners):
    """Noise figure estimate against code at each corner from the model's record."""
    text = read_text(path, "model record")
    header = record_header(text, path)
    benches = {match["bench"] for match in map(records.LINE.match, text.splitlines())
               if match and "nf_code0_db=" in match["figures"]}
    if len(benches) != 1:
        raise InputError(f"{path}: {len(benches)} kinds of line carry nf_code0_db, not one")
    try:
        found = records.figures(text, benches.pop())
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None
    noise = {}
    for where, values in found.items():
        if "nf_code0_db" not in values:
            continue
        try:
            noise[where] = [values[f"nf_code{code}_db"] for code in range(model.CODES)]
        except KeyError as missing:
            raise InputError(f"{path}: {where} lacks {missing}") from None
    missing = [corner for corner in corners if corner not in noise]
    if missing:
        raise InputError(f"{path}: no noise figures at {', '.join(missing)}")
    return {"noise": {corner: noise[corner] for corner in corners}, **header}


RUN_HEADING = re.compile(r"^recovery at (?P<where>\S+), the run's own output:$")
RECOVERY_FIGURES = ("code", "recovery_us", "model_recovery_us", "final_gain_db", "switch_gate_to_ground_max_v")
SHARE = re.compile(r"^\| (?P<low>\d+) to (?P<high>\d+) \| (?P<test>[0-9.]+) \| (?P<held>[0-9.]+) \| (?P<own>[0-9.]+) \|$")
POPULATION = re.compile(r"^Population: (?P<size>\d+) parts .* with seed (?P<seed>\d+),")


def recovery_record(path, corners):
    """Gain recovery with the LO running at each corner, from the recovery runs' output in the wake record."""
    text = read_text(path, "wake record")
    header = record_header(text, path)
    runs, current = {}, None
    for line in text.splitlines():
        if match := RUN_HEADING.match(line.strip()):
            current = runs.setdefault(match["where"], {})
        elif current is not None and (figure := records.PRINTED.match(line.strip())):
            try:
                current[figure["name"]] = float(figure["value"])
            except ValueError:
                raise InputError(f"{path}: garbled figure {line.strip()!r}") from None
    found = {}
    for corner in corners:
        if corner not in runs:
            raise InputError(f"{path}: no recovery run at {corner}")
        missing = [name for name in RECOVERY_FIGURES if name not in runs[corner]]
        if missing:
            raise InputError(f"{path}: the recovery run at {corner} lacks {', '.join(missing)}")
        found[corner] = {name: runs[corner][name] for name in RECOVERY_FIGURES}
    return {"recovery": found, **header}


def population_record(path):
    """Size, seed and shares of the model's trimmed population, from its record."""
    text = read_text(path, "model record")
    header = record_header(text, path)
    shares, size = {}, None
    for line in text.splitlines():
        if match := POPULATION.match(line):
            size, seed = int(match["size"]), int(match["seed"])
        elif match := SHARE.match(line.strip()):
            shares[(int(match["low"]), int(match["high"]))] = {name: float(match[name]) for name in ("test", "held", "own")}
    if size is None:
        raise InputError(f"{path}: no population size and seed")
    for window in ((24, 28), (25, 27)):
        if window not in shares:
            raise InputError(f"{path}: no population share for {window[0]} to {window[1]} dB")
    return {"size": size, "seed": seed, "shares": shares, **header}


STRESS_CORNERS = ("ss_1v14_m40", "ff_1v26_85")
STRESS_HEADING = re.compile(r"^stress at (?P<where>\S+), the run's own output:$")
STRESS_FIGURE = re.compile(rf"^(?P<name>\w+) = (?P<value>{records.NUMBER})$")
PEAK = re.compile(rf"^(?P<group>[^,:]+)(?P<settled>, settled)?: (?P<quantity>\w+) (?P<value>{records.NUMBER}) V at "
                  rf"(?P<device>\S+), {records.NUMBER} ns, (?:within|OVER) the (?P<rating>{records.NUMBER}) V rating "
                  rf"by {records.NUMBER} V$")
VOLTAGES = {"vgs": "gate-to-source", "vgd": "gate-to-drain", "vgb": "gate-to-bulk", "vds": "drain-to-source"}


def stress_run(lines, where, path):
    """Largest voltages of one stress run by group and voltage, over the whole run and settled."""
    labels = {label: group for group, label in stress.GROUPS.items()}
    values, peaks = {}, {}
    for line in lines:
        if figure := STRESS_FIGURE.match(line):
            values[figure["name"]] = float(figure["value"])
        elif (peak := PEAK.match(line)) and peak["group"] in labels and peak["quantity"] in VOLTAGES:
            name = f"{labels[peak['group']]}_{peak['quantity']}{'_settled' if peak['settled'] else ''}"
            if name in peaks:
                raise InputError(f"{path}: the stress run at {where} prints the device line of {name} twice")
            peaks[name] = peak
        else:
            raise InputError(f"{path}: garbled line in the stress run at {where}: {line!r}")

    found = {}
    for group in stress.GROUPS:
        for quantity in VOLTAGES:
            for tag in ("", "_settled"):
                name = f"{group}_{quantity}{tag}"
                if f"{name}_max_v" not in values or name not in peaks:
                    raise InputError(f"{path}: the stress run at {where} lacks {name}_max_v or its device line")
                value, peak = values[f"{name}_max_v"], peaks[name]
                if float(peak["rating"]) != stress.RATING_V:
                    raise InputError(f"{path}: the stress run at {where} rates {name} at {peak['rating']} V, "
                                     f"not {stress.RATING_V} V")
                if abs(float(peak["value"]) - value) > 6e-4:
                    raise InputError(f"{path}: the stress run at {where} prints {name} as {value} and {peak['value']}")
                found[name] = {"value": value, "device": peak["device"]}
    return found


def stress_record(path):
    """Largest voltage of each device group and kind over the stress runs in the corners record, with its
    corner, device and whether it occurs before the settling time."""
    text = read_text(path, "corners record")
    header = record_header(text, path)
    blocks, current = {}, None
    for line in text.splitlines():
        if match := STRESS_HEADING.match(line.strip()):
            if match["where"] in blocks:
                raise InputError(f"{path}: the stress run at {match['where']} is printed twice")
            current = blocks[match["where"]] = []
        elif current is not None and line.strip():
            current.append(line.strip())
        elif current:
            current = None
    missing = [corner for corner in STRESS_CORNERS if corner not in blocks]
    if missing:
        raise InputError(f"{path}: no stress run at {', '.join(missing)}")
    runs = {corner: stress_run(blocks[corner], corner, path) for corner in STRESS_CORNERS}

    rows = []
    for group in stress.GROUPS:
        for quantity in VOLTAGES:
            name = f"{group}_{quantity}"
            corner = max(sorted(runs), key=lambda where: runs[where][name]["value"])
            worst, settled = runs[corner][name], runs[corner][f"{name}_settled"]
            rows.append({"group": group, "quantity": quantity, "corner": corner, "value": worst["value"],
                         "device": worst["device"], "early": worst["value"] > settled["value"],
                         "settled": max(run[f"{name}_settled"]["value"] for run in runs.values())})
    return {"rows": rows, "corners": list(STRESS_CORNERS), **header}


LINEARITY_HEADING = re.compile(r"^(?P<bench>linearity_\w+) at (?P<where>.+), the run's own output:$")
LINEARITY_CORNERS = ("tt_1v20_27", "ss_1v14_m40", "ff_1v26_85")
TWO_TONE_FIGURES = {
    "linearity_oob": [("im3", "out-of-band IIP3", "2 f1 - f2 at +5 MHz, tones at +50 and +95 MHz")],
    "linearity_inband": [("im3_below", "in-band IIP3", "2 f1 - f2 at +2.5 MHz, tones at +5 and +7.5 MHz"),
                         ("im3_above", "in-band IIP3", "2 f2 - f1 at +10 MHz, tones at +5 and +7.5 MHz")],
}


def linearity_runs(text, path):
    """Each linearity run's own figures by bench and condition."""
    runs, current = {}, None
    for line in text.splitlines():
        if match := LINEARITY_HEADING.match(line.strip()):
            bench = runs.setdefault(match["bench"], {})
            if match["where"] in bench:
                raise InputError(f"{path}: the {match['bench']} run at {match['where']} is printed twice")
            current = bench[match["where"]] = {}
        elif current is not None and (figure := records.PRINTED.match(line.strip())):
            current[figure["name"]] = float(figure["value"])
        elif current is not None and line.strip():
            current = None
    return runs


def linearity_record(path):
    """Intercepts, compression points and harmonic rejection from the linearity record."""
    text = read_text(path, "linearity record")
    header = record_header(text, path)
    runs = linearity_runs(text, path)
    rows, iip2 = [], {}
    try:
        for bench, products in TWO_TONE_FIGURES.items():
            for corner in LINEARITY_CORNERS:
                values = runs[bench][corner]
                for name, label, product in products:
                    rows.append({"figure": label, "product": product, "corner": corner, "code": int(values["code"]),
                                 "value": values[f"{name}_intercept_dbm"], "slope": values[f"{name}_slope"],
                                 "powers": (values["low_dbm"], values["high_dbm"]), "unit": "dBm"})
        for corner in LINEARITY_CORNERS:
            values = runs["linearity_compression"][corner]
            above = "p1db_dbm" not in values
            rows.append({"figure": "blocker 1-dB compression", "product": "-60 dBm tone at +5 MHz, blocker at +55 MHz",
                         "corner": corner, "code": int(values["code"]),
                         "value": values["p1db_above_dbm" if above else "p1db_dbm"], "above": above, "unit": "dBm"})
        for where, values in runs["linearity_iip2"].items():
            if not where.startswith(f"{TYPICAL} sample="):
                raise InputError(f"{path}: the IIP2 run at {where} is not a mismatch sample at {TYPICAL}")
            iip2[int(float(where.split("=")[1]))] = {"value": values["im2_intercept_dbm"], "slope": values["im2_slope"],
                                                     "code": int(values["code"]),
                                                     "powers": (values["low_dbm"], values["high_dbm"])}
        harmonics = runs["linearity_harmonics"][TYPICAL]
        for name, label, product in (("hr3", "third harmonic rejection", "tone at 3 f_LO - 5 MHz"),
                                     ("hr5", "fifth harmonic rejection", "tone at 5 f_LO + 5 MHz")):
            rows.append({"figure": label, "product": product, "corner": TYPICAL, "code": int(harmonics["code"]),
                         "value": harmonics[f"{name}_db"], "unit": "dB"})
        plot = runs["linearity_oob"][TYPICAL]
    except KeyError as missing:
        raise InputError(f"{path}: no linearity figure or run {missing}") from None
    if not iip2:
        raise InputError(f"{path}: no IIP2 samples")
    worst = min(sorted(iip2), key=lambda seed: iip2[seed]["value"])
    return {"rows": rows, "iip2": iip2, "worst_iip2": worst, "plot": plot, **header}


# sign-off runs

def run_folders(signoff, bench):
    folder = Path(signoff) / "spec" / bench
    runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise InputError(f"no run folders of the {bench} bench under {folder}")
    return runs


def cell_views(folder):
    """Cells of one run by view, from the cells file that signoff wrote for it."""
    text = read_text(Path(folder) / "cells.spice", "cells of the run")
    extracted, cells = {}, []
    for line in text.splitlines():
        if match := EXTRACTED.match(line):
            extracted[match["cell"]] = match["by"]
        elif match := SUBCKT.match(line):
            cells.append(match["cell"])
    if not cells:
        raise InputError(f"{folder}/cells.spice defines no cells")
    return {cell: extracted.get(cell, "schematic") for cell in cells}


def project_extractions(config=ROOT / "signoff" / "temrix.toml"):
    try:
        table = tomllib.loads(read_text(config, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{config} is not TOML: {error}") from None
    return {cell["name"]: cell["extracted"] for cell in table.get("cell", []) if "extracted" in cell}


def listed(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def views_text(views):
    parts = []
    for cell, view in views.items():
        if view == "Magic":
            parts.append(f"the {cell} from Magic's extraction of its layout")
        elif view == "the project":
            path = project_extractions().get(cell)
            if not path:
                raise InputError(f"the {cell} was extracted by the project, but signoff/temrix.toml names no file")
            parts.append(f"the {cell} from the extraction in {path}")
        elif view != "schematic":
            raise InputError(f"the {cell} was extracted by {view}, which the datasheet cannot name")
    schematic = [cell for cell, view in views.items() if view == "schematic"]
    if schematic:
        parts.append(f"{listed(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}")
    return ", ".join(parts[:-1]) + " and " + parts[-1] if len(parts) > 1 else parts[0]


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":(exclude)doc/datasheet*"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise InputError(f"cannot read the project's revision: {error}") from None
    return f"{head} with local changes" if changes else head


def signoff_name(signoff):
    """The sign-off run as the datasheet names it.

    A folder of signoff run must hold a report whose input hashes match the project's files, so that
    the revision named is the one that was signed off. A folder of signoff sim has no report.
    """
    report = Path(signoff) / "report.json"
    if not report.is_file():
        if not (Path(signoff) / "spec").is_dir():
            raise InputError(f"{signoff} holds neither a sign-off report nor a spec folder")
        return f"the signoff sim run in {signoff} (not a sign-off)"
    try:
        found = json.loads(read_text(report, "sign-off report"))
    except json.JSONDecodeError as error:
        raise InputError(f"{report} is not JSON: {error}") from None
    verdict, inputs = found.get("verdict"), found.get("inputs")
    if not verdict or not isinstance(inputs, dict) or not inputs:
        raise InputError(f"{report} gives no verdict or no inputs")
    for name, digest in inputs.items():
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise InputError(f"{report} was made from another {name}; run the sign-off again")
    return f"the sign-off of revision {revision()} (signoff run in {signoff}, verdict {verdict})"


def port_power_dbm(amplitude, z0=receiver.Z0):
    """Power that a tone of this peak amplitude at the port delivers into the 50 ohm source."""
    power = abs(rf.phasor(amplitude, "port amplitude")) ** 2 / (2 * z0)
    if power == 0:
        raise ValueError("no power at the port")
    return 10 * math.log10(power / 1e-3)


def receiver_sweep(folder):
    """S11 and gain at the tone and every pilot of one receiver run, refitted from its transient."""
    folder = Path(folder)
    first = (read_text(folder / "receiver.sp", "receiver deck").splitlines() or [""])[0]
    title = TITLE.match(first)
    if not title:
        raise InputError(f"{folder}/receiver.sp: title {first!r} gives no LO and code")
    f_lo = float(title["lo"]) * 1e6
    try:
        t, wave = waves.read_wrdata(folder / "receiver.txt", receiver.NAMES)
        window = (receiver.SETTLE, receiver.SETTLE + receiver.WINDOW)
        rf_freqs = [f_lo + offset for offset in receiver.OFFSETS]
        port = tones.fit(t, wave["v(port)"], rf_freqs + [f_lo, 2 * f_lo], window)
        current = tones.fit(t, wave["i(vport)"], rf_freqs, window)
        output = tones.fit(t, wave["v(bbip)"] - wave["v(bbin)"], receiver.OFFSETS, window)
        emf = receiver.emf_amplitude(receiver.TONE_DBM)
        sweep = {
            "offset_mhz": [offset / 1e6 for offset in receiver.OFFSETS],
            "s11_db": [rf.s11_db(port[f_lo + offset], current[f_lo + offset]) for offset in receiver.OFFSETS],
            "port_gain_db": [rf.gain_db(output[offset], port[f_lo + offset]) for offset in receiver.OFFSETS],
            "emf_gain_db": [rf.gain_db(output[offset], emf) for offset in receiver.OFFSETS],
            "emission_dbm": {harmonic: port_power_dbm(port[harmonic * f_lo]) for harmonic in (1, 2)},
        }
    except ValueError as error:
        raise InputError(f"{folder}: {error}") from None
    return {"f_lo": f_lo, "code": int(title["code"]), **sweep}


def receiver_runs(signoff, bench, corners):
    runs = {folder.name: folder for folder in run_folders(signoff, bench)}
    missing = [corner for corner in corners if corner not in runs]
    if missing:
        raise InputError(f"the {bench} bench has no run at {', '.join(missing)} under {signoff}")
    return {corner: {**receiver_sweep(runs[corner]), "views": cell_views(runs[corner])} for corner in corners}


def wake_runs(signoff, corners):
    """Outputs of every wake run, both pairs, from the same-rail and opposite-rail transients."""
    found = []
    for folder in run_folders(signoff, "wake"):
        match = WAKE_FOLDER.match(folder.name)
        if not match:
            raise InputError(f"wake run folder {folder.name} names no corner and force")
        try:
            t_same, same = waves.read_wrdata(folder / "wake_same.txt", wake_post.OUTPUTS)
            t_opposite, opposite = waves.read_wrdata(folder / "wake_opposite.txt", wake_post.OUTPUTS)
        except ValueError as error:
            raise InputError(str(error)) from None
        found.append({"corner": match["corner"], "force": int(match["force"]), "sample": match["sample"],
                      "same": (t_same, same), "opposite": (t_opposite, opposite), "views": cell_views(folder)})
    for corner in corners:
        for force in (0, 1):
            if not any(run["corner"] == corner and run["force"] == force for run in found):
                raise InputError(f"no wake run at {corner} with the outputs forced to {('vss', 'vdd')[force]}")
    return found


def tia_area(signoff):
    """Area of the drawn tia from its sign-off's report."""
    report = Path(signoff) / "report.json"
    try:
        figures = json.loads(read_text(report, "tia sign-off report")).get("figures", {})
    except json.JSONDecodeError as error:
        raise InputError(f"{report} is not JSON: {error}") from None
    area = figures.get("tia.area_um2") if isinstance(figures, dict) else None
    if not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        raise InputError(f"{report} gives no area of the tia (tia.area_um2)")
    return float(area)


# plots

def saved(figure, path, description):
    figure.savefig(path, dpi=90, metadata={"Software": GENERATOR, "Description": description})
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > MAX_PLOT_BYTES:
        raise InputError(f"{path} is {size} bytes, above {MAX_PLOT_BYTES}")
    return Path(path).name


def trim_plot(trims, path):
    figure, (gain_axis, s11_axis) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    gain_axis.axhspan(24, 28, color="0.9", label="24 to 28 dB")
    s11_axis.axhline(model.S11_LIMIT, color="0.5", linestyle=":")
    for trim, colour in zip(trims, plt.cm.tab10.colors):
        codes = [row["code"] for row in trim["rows"]]
        gain_axis.plot(codes, [row["gain_db"] for row in trim["rows"]], "o-", color=colour, label=trim["where"])
        gain_axis.plot(codes, [row["model_gain_db"] for row in trim["rows"]], "x", color=colour)
        chosen = trim["rows"][trim["tester"]]
        gain_axis.plot(chosen["code"], chosen["gain_db"], "o", markersize=12, markerfacecolor="none", color=colour)
        s11_axis.plot(codes, [row["s11_db"] for row in trim["rows"]], "o-", color=colour)
    gain_axis.set_ylabel("conversion gain (dB)")
    gain_axis.legend(fontsize=7, loc="upper left")
    s11_axis.set_ylabel("S11 at the tone (dB)")
    s11_axis.set_xlabel("trim code")
    s11_axis.set_xticks(range(model.CODES))
    for axis in (gain_axis, s11_axis):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    return saved(figure, path, "gain and S11 against trim code from the make trim records")


def s11_plot(runs, path):
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for bench, style in (("rx", "o-"), ("rx915", "s--")):
        for corner, run in runs[bench].items():
            axis.plot(run["offset_mhz"], run["s11_db"], style, color=COLOURS.get(corner), markersize=4,
                      label=f"LO {run['f_lo'] / 1e6:g} MHz, {corner}, code {run['code']}")
    axis.axhline(model.S11_LIMIT, color="0.5", linestyle=":")
    axis.axvline(receiver.F_TONE / 1e6, color="0.7", linewidth=0.8)
    axis.set_xlabel("RF offset above the LO (MHz)")
    axis.set_ylabel("S11 (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    return saved(figure, path, "S11 from the rx and rx915 transients of the sign-off")


def baseband_plot(runs, path):
    figure, axis = plt.subplots(figsize=(7, 3.6))
    for corner, run in runs["rx"].items():
        colour = COLOURS.get(corner)
        axis.plot(run["offset_mhz"], run["port_gain_db"], "o-", color=colour, markersize=4,
                  label=f"{corner}, code {run['code']}, to the port")
        axis.plot(run["offset_mhz"], run["emf_gain_db"], "s--", color=colour, markersize=4,
                  label=f"{corner}, code {run['code']}, to the source EMF")
    axis.set_xlabel("baseband frequency (MHz)")
    axis.set_ylabel("I output over input (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    return saved(figure, path, "baseband response from the rx transients of the sign-off")


def wake_plot(runs, path):
    figure, (common_axis, differential_axis) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for run in runs:
        colour = COLOURS.get(run["corner"])
        style = "-" if run["force"] == 0 else "--"
        t, same = run["same"]
        t_opposite, opposite = run["opposite"]
        for plus, minus in (("v(bbip)", "v(bbin)"), ("v(bbqp)", "v(bbqn)")):
            common_axis.plot((t - wake_post.RELEASE) * 1e6, (same[plus] + same[minus]) / 2, style, color=colour,
                             linewidth=0.6)
            differential_axis.plot((t_opposite - wake_post.RELEASE) * 1e6, opposite[plus] - opposite[minus], style,
                                   color=colour, linewidth=0.6)
    for corner, colour in COLOURS.items():
        for force, style in ((0, "-"), (1, "--")):
            if any(run["corner"] == corner and run["force"] == force for run in runs):
                common_axis.plot([], [], style, color=colour, label=f"{corner}, from {('vss', 'vdd')[force]}")
    for axis in (common_axis, differential_axis):
        axis.axvline(1.5, color="0.5", linestyle=":")
        axis.grid(alpha=0.3)
    common_axis.set_ylabel("common mode, same rail (V)")
    differential_axis.set_ylabel("differential, opposite rails (V)")
    differential_axis.set_xlabel("time after en rises (us)")
    common_axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    return saved(figure, path, "wake transients of the sign-off's wake runs")


def noise_plot(noise, limits, path):
    figure, axis = plt.subplots(figsize=(7, 3.4))
    for corner, values in noise.items():
        axis.plot(range(model.CODES), values, "o-", color=COLOURS.get(corner), markersize=4, label=corner)
    for spec in limits:
        if spec["figure"] == "noise.nf_db":
            axis.axhline(spec["max"], color="0.5", linestyle=":" if spec.get("stretch") else "-", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("noise figure estimate (dB)")
    axis.set_xticks(range(model.CODES))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    return saved(figure, path, "noise figure estimate from the model record")


def intercept_plot(values, path):
    """Output of a wanted tone at the product's frequency and of the third-order product against the power
    of each tone, with the lines that meet at the intercept."""
    gain = values["im3_gain_db"]
    intercept = values["im3_intercept_dbm"]
    powers = [values["low_dbm"], values["high_dbm"]]
    levels = [values["im3_at_low_dbm"], values["im3_at_high_dbm"]]

    def output_dbv(dbm):
        return 20 * math.log10(receiver.emf_amplitude(dbm)) + gain

    figure, axis = plt.subplots(figsize=(7, 4))
    sweep = [min(powers) - 10, intercept + 5]
    axis.plot(sweep, [output_dbv(power) for power in sweep], "-", color="tab:blue",
              label="wanted tone at +5 MHz, slope 1")
    third = [output_dbv(level) for level in levels]
    offset = sum(level - 3 * power for level, power in zip(third, powers)) / 2
    axis.plot(sweep, [3 * power + offset for power in sweep], "--", color="tab:red", label="third-order line, slope 3")
    axis.plot(powers, third, "o", color="tab:red", label=f"2 f1 - f2, measured (slope {values['im3_slope']:.2f})")
    axis.axvline(intercept, color="0.5", linestyle=":")
    axis.set_title(f"IIP3 {intercept:+.1f} dBm", fontsize=9)
    axis.set_ylim(min(third) - 10, output_dbv(intercept) + 10)
    axis.set_xlabel("available power of each tone (dBm)")
    axis.set_ylabel("I output at +5 MHz (dBV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    return saved(figure, path, "out-of-band IIP3 at the typical corner from the linearity record")


# document

PINS = [
    ("rfp, rfn", "in", "differential RF from the board network, biased through the switches at the baseband "
                       "common mode"),
    ("lo2x", "in", "CMOS clock at twice the LO frequency (1736 MHz for 868 MHz, 1830 MHz for 915 MHz)"),
    ("en", "in", "high enables the receiver, low powers it down"),
    ("trim0, trim1, trim2", "in", "feedback DAC code, trim2 the most significant bit, code 4 untrimmed"),
    ("bbip, bbin, bbqp, bbqn", "out", "differential I and Q baseband outputs, each specified with 0.5 pF of load"),
    ("vdda", "supply", "1.2 V for the tia blocks and the gate bias vgb"),
    ("vddlo", "supply", "1.2 V for the LO path"),
    ("vss", "ground", "substrate and ground"),
]


def macro_ports():
    text = read_text(ROOT / "spice" / "temrix_rx.spice", "top level")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "temrix_rx":
            return words[2:]
    raise InputError("spice/temrix_rx.spice defines no temrix_rx")


def check_pins():
    listed = [pin for names, _, _ in PINS for pin in names.split(", ")]
    ports = macro_ports()
    if sorted(listed) != sorted(ports):
        raise InputError(f"the pin table ({' '.join(listed)}) differs from temrix_rx ({' '.join(ports)})")


def check_board():
    deck = read_text(ROOT / "benches" / "board.spice", "board deck")
    if deck != boards.DEFAULT.spice(model.BOARD_COMMAND):
        raise InputError("benches/board.spice is not the model's default board; rerun python3 -m model.receiver board")
    return boards.DEFAULT


def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    return lines + [""]


def heading(text, underline):
    return [text, underline * len(text), ""]


def paragraph(*sentences):
    return [textwrap.fill(" ".join(sentences), WIDTH), ""]


def figure_block(name, caption):
    return [f".. figure:: {name}", "", textwrap.fill(caption, WIDTH, initial_indent="   ", subsequent_indent="   "), ""]


def bench_views(signoff, benches):
    """Sentences naming the views each bench simulated, from one run folder of each."""
    groups = {}
    for bench in benches:
        views = cell_views(run_folders(signoff, bench)[0])
        groups.setdefault(views_text(views), []).append(bench)
    return [f"The {listed(names)} "
            f"{'benches simulate' if len(names) > 1 else 'bench simulates'} {text}."
            for text, names in groups.items()]


def results_rows(limits, values, corners):
    rows, notes = [], []
    for spec in limits:
        entries = values.get(spec["name"])
        if not entries:
            raise InputError(f"row {spec['name']} ({spec['source']}) has no value in the sign-off")
        found = summary(spec, entries)
        # a mismatch row without a corner list runs its samples at the typical corner alone
        expected = spec.get("corners", [TYPICAL] if spec.get("samples") else corners)
        missing = [corner for corner in expected if corner not in found["corners"]]
        if missing:
            raise InputError(f"row {spec['name']} has no value at {', '.join(missing)}")
        typical = number(found["typical"])
        if found["typical_count"] > 1:
            typical += f" (median of {found['typical_count']})"
            notes.append(spec["name"])
        name = f"{spec['name']} (stretch)" if spec.get("stretch") else spec["name"]
        about = spec.get("about", f"stretch goal on {spec['figure']}" if spec.get("stretch") else spec["figure"])
        rows.append([name, about, limit_text(spec), number(found["least"]), typical,
                     number(found["greatest"]), spec.get("unit", ""), str(found["count"])])
    return rows, notes


def document(inputs, plots):
    limits, corners = inputs["limits"], inputs["corners"]
    board = inputs["board"]
    signoff_run = inputs["signoff_name"]
    rx_views = views_text(inputs["runs"]["rx"][TYPICAL]["views"])
    note = (f"Generated by {GENERATOR} from the records in {inputs['records']} and the sign-off in "
            f"{inputs['signoff']}. Edit the generator, not this file.")
    lines = [textwrap.fill(note, WIDTH, initial_indent=".. ", subsequent_indent="   "), ""]

    lines += heading("Temrix receiver front end", "=")
    lines += paragraph(
        "Temrix is a four-phase passive-mixer-first receiver front end for the 868 MHz and 915 MHz bands,",
        "built as a hard macro in IHP SG13G2. No LNA precedes the mixer.",
        "The RF pins drive four pairs of NMOS switches, and the impedance they present is set by the two",
        "inverter-based transimpedance amplifiers (tia) behind them, so the feedback resistors of the tia set",
        "both the input match and the conversion gain.",
        "A 3-bit feedback-resistor DAC, programmed once at production test, holds the conversion gain at",
        "26 dB within 2 dB. The macro powers down while en is low and receives again 1.5 us after en rises.")
    lines += paragraph(
        "The LO path divides lo2x by two into four 25% phases and drives each switch pair through a coupling",
        "capacitor. The gate DC level vgb comes from a replica of the mixer switch at the baseband common",
        "mode, so that the switch threshold sits at the same fraction of the gate swing at every corner.",
        "Each baseband node is connected to rfp in one phase and to rfn in the opposite one.",
        "Baseband capacitors across each tia input pair set the dominant baseband pole, and the tia common mode",
        "is held by diode-connected and cross-coupled inverters.")

    lines += heading("Pins", "-")
    lines += table(["Pin", "Direction", "Description"], [list(pin) for pin in PINS], widths=[20, 12, 68])

    lines += heading("Operating modes", "-")
    lines += table(["Mode", "en", "lo2x", "State"], [
        ["receive", "high", "running", "every block on, outputs near 0.5 V common mode"],
        ["power-down", "low", "running or static", "headers off, divider in reset, lo2x gated at its first "
                                                   "stage, vgb pulled to vss"],
        ["wake", "rising", "static or running", "tia outputs settle to their operating point"],
    ], widths=[15, 10, 20, 55])
    lines += paragraph(
        "In receive mode the trim pins must be held at the code chosen at test.",
        "The conversion gain is the amplitude of the differential I output at 5 MHz over the amplitude of the",
        "port voltage at the tone, with the board network below between a 50 ohm port and the RF pins.")
    duty = inputs["duty"]
    lines += paragraph(
        "The I switch windows last the high time of the divider's clock and the Q windows its low time, so",
        "the image rejection depends on the duty cycle of lo2x.",
        f"The quadrature row's {quadrature_limit(limits):g} dB holds for lo2x duty cycles from {duty['low'] * 100:g}% to",
        f"{duty['high'] * 100:g}% at {TYPICAL} (records/corners.txt, written by {duty['command']} at {duty['revision']},",
        f"{duty['views']}), and the clock source must stay within that range.")
    lines += table(["lo2x duty (%)", "Image rejection (dB)", "Gain (dB)"], [
        [f"{duty_cycle * 100:g}", f"{irr:.1f}", f"{gain:.2f}"] for duty_cycle, irr, gain in duty["rows"]],
        widths=[30, 35, 35])
    lines += paragraph(
        "In power-down, thick-oxide headers disconnect every block from its supply, so a running LO draws no",
        "current inside the macro. With the LO held static every switch gate settles to vgb, and no switch",
        "pair stays on.")
    lines += paragraph(
        "The wake figures are measured with lo2x held static and with the tia outputs forced to either rail",
        "until en rises. Settling counts from en to the last exit of the output common mode or the",
        "differential output from a 20 mV band around its final value.",
        "With the LO running, a wake also recharges the DC blocks of the board through the switches.")
    recovery = inputs["recovery"]
    lines += paragraph(
        "The gain recovers within 0.5 dB of its final value in the times below after en rises with lo2x",
        "running and every capacitor of the macro and the board discharged, the tone present and the code",
        "chosen by the model. The figures come from the recovery runs in records/wake.txt (written by",
        f"{recovery['command']} at {recovery['revision']}, {recovery['views']}), and the model's figure",
        "comes from the time constants of short block runs.")
    lines += table(["Corner", "Code", "Recovery (us)", "Model (us)", "Final gain (dB)", "Largest switch gate (V)"], [
        [corner, f"{values['code']:.0f}", f"{values['recovery_us']:.3f}", f"{values['model_recovery_us']:.3f}",
         f"{values['final_gain_db']:.2f}", f"{values['switch_gate_to_ground_max_v']:.2f}"]
        for corner, values in recovery["recovery"].items()], widths=[20, 10, 15, 15, 20, 20])

    lines += heading("Board network", "-")
    lines += paragraph(
        "The network between the 50 ohm port and rfp and rfn must be placed on the board.",
        "It is a lumped lattice balun with a series inductor on each output and a DC block into each RF pin.",
        "The lattice inductors run from the port to the p side and from ground to the n side, and the lattice",
        "capacitors from the port to the n side and from ground to the p side.",
        f"Every receiver testbench contains this network, with the losses of inductors of Q {board.q_inductor:g}",
        f"and capacitors of Q {board.q_capacitor:g} at {boards.F_Q / 1e6:g} MHz as series resistors.")
    lines += table(["Element", "Value", "Count"], [
        ["lattice inductor", f"{board.l_lattice * 1e9:g} nH", "2"],
        ["lattice capacitor", f"{board.c_lattice * 1e12:g} pF", "2"],
        ["series inductor", f"{board.l_series * 1e9:g} nH", "2"],
        ["DC block", f"{board.c_block * 1e12:g} pF", "2"],
    ], widths=[40, 30, 30])
    lines += paragraph(
        "The DC blocks must not exceed 100 pF, because they recharge through the mixer after a wake.")

    lines += heading("Results", "-")
    rows, medians = results_rows(limits, inputs["values"], corners)
    lines += paragraph(
        f"Every value below comes from {signoff_run}, over the corners {listed(corners)}.",
        *bench_views(inputs["signoff"], sorted({spec["figure"].split(".")[0] for spec in limits
                                                 if Path(spec["source"]).name == Path(LIMITS[0]).name})),
        f"The tia_stability row comes from {inputs['tia_name']}, which simulates",
        f"{views_text(inputs['tia_views'])}.")
    lines += table(["Row", "Description", "Limit", "Least", "Typical", "Greatest", "Unit", "Values"], rows,
                   widths=[14, 36, 10, 8, 10, 8, 6, 8])
    sampled = [spec["name"] for spec in limits if spec.get("samples")]
    if sampled:
        lines += paragraph(
            f"The rows {', '.join(sampled)} run with mismatch, so they hold several values at each corner",
            "(one for each seeded sample and condition).",
            "Least and greatest are taken over every value, and typical is the median of the values at",
            f"{TYPICAL}." if medians else f"{TYPICAL}.")
    lines += paragraph(
        "A row limited to fewer corners has values at those alone, and a stretch row gates nothing.")

    lines += heading("Input match", "~")
    lines += figure_block(plots["s11"], " ".join([
        "S11 at the tone (5 MHz above the LO) and at the pilot tones 10 to 30 MHz above it, refitted from the",
        f"whole-receiver transients of the rx and rx915 benches in {signoff_run}.",
        f"Each run simulates {rx_views}, at the code chosen by the model at its corner."]))

    lines += paragraph(
        "The LO path leaks to the port as shown below, the power that the 50 ohm source receives at the LO",
        "and at lo2x, refitted from the same transients. No row of the specification limits it.")
    lines += table(["Corner", "LO (MHz)", "At the LO (dBm)", "At lo2x (dBm)"], [
        [corner, f"{run['f_lo'] / 1e6:g}", f"{run['emission_dbm'][1]:.1f}", f"{run['emission_dbm'][2]:.1f}"]
        for bench in ("rx", "rx915") for corner, run in inputs["runs"][bench].items()], widths=[25, 25, 25, 25])

    lines += heading("Baseband response", "~")
    lines += paragraph(
        "The response is given against the port voltage and against the EMF of the 50 ohm source.",
        "The bandwidth and pole rows use the second, which holds the available source power constant.")
    lines += figure_block(plots["baseband"], " ".join([
        "Differential I output at the tone and pilots over the port voltage at the same RF frequency",
        "(solid) and over the source EMF (dashed), refitted from the rx transients at LO 868 MHz in",
        f"{signoff_run}. Each run simulates {rx_views}."]))

    lines += heading("Wake", "~")
    wake_views = views_text(inputs["wake"][0]["views"])
    lines += figure_block(plots["wake"], " ".join([
        "Output common mode with both outputs of each pair forced to the same rail (top), and differential",
        f"output with them forced to opposite rails (bottom), for both pairs and all {len(inputs['wake'])}",
        f"wake runs of {signoff_run}. Solid lines start from vss and dashed lines from vdd.",
        f"Each run simulates {wake_views}."]))

    lines += heading("Noise figure estimate", "~")
    noise = inputs["noise"]
    lines += paragraph(
        "The noise figure is an estimate. The switched circuit is replaced by its on-phase linear",
        "equivalent, analysed with .noise at 5 MHz, and the folding of the four phases is applied by the",
        "model. The limit lines are the row at 9 dB and the stretch goal at 7 dB.")
    lines += figure_block(plots["noise"], " ".join([
        f"Double-sideband noise figure estimate against trim code, from the model record {inputs['model_path']}",
        f"(written by {noise['command']} at {noise['revision']}, {noise['views']})."]))

    lines += heading("Linearity", "~")
    linearity = inputs["linearity"]
    lines += paragraph(
        "The whole receiver is driven after trim, at the code chosen by the model at each corner, with the",
        "LO at 868 MHz and every tone from the 50 ohm port source through the board network.",
        "Each intercept comes from one transient that holds a -60 dBm reference tone at the product's output",
        "frequency, then the two equal tones at two powers 10 dB apart, each window following 150 ns of settling.",
        "The product at the differential I output is referred to the available source power through the",
        "reference tone's gain, and the intercept is where a line of slope 3 (slope 2 for IIP2) fitted to both",
        "powers meets the line of slope 1. The slope between the two powers is printed beside it, and a run",
        "whose slope lies more than 0.3 from 3 (or 2) fails.",
        "The compression point is the power of a blocker 55 MHz above the LO at which the gain of the -60 dBm",
        "tone against the source EMF has dropped by 1 dB, interpolated between steps of 2.5 dB from -20 to -5 dBm.",
        "Harmonic rejection is the wanted tone's gain over that of a tone of the same power near the third or",
        "fifth LO harmonic, which the four-phase mixer folds onto the wanted tone's output, and includes the",
        "board network's response at those frequencies.")
    lines += paragraph(
        f"The figures come from records/linearity.txt (written by {linearity['command']} at",
        f"{linearity['revision']}, {linearity['views']}). The two-tone and harmonic runs are simulated with",
        "reltol=1e-4, because the products lie 50 dB or more under the reference tone.",
        "The in-band products share their frequencies with even-order ones (f2 - f1 at 2.5 MHz, 2 f1 at 10 MHz),",
        "which only mismatch makes at the balanced output, and the runs at the three corners draw none.")
    lines += table(["Figure", "Product or stimulus", "Corner", "Code", "Value", "Slope", "Tone powers (dBm)"], [
        [row["figure"], row["product"], row["corner"], str(row["code"]),
         f"{'above ' if row.get('above') else ''}{row['value']:.1f} {row['unit']}",
         f"{row['slope']:.2f}" if "slope" in row else "",
         f"{row['powers'][0]:g}, {row['powers'][1]:g}" if "powers" in row else ""]
        for row in linearity["rows"]], widths=[16, 24, 12, 6, 12, 8, 12])
    worst = linearity["iip2"][linearity["worst_iip2"]]
    lines += paragraph(
        f"IIP2 (f2 - f1 at +5 MHz from tones at +50 and +55 MHz) needs mismatch, and {len(linearity['iip2'])}",
        f"seeded samples at {TYPICAL} give {min(run['value'] for run in linearity['iip2'].values()):.1f} to",
        f"{max(run['value'] for run in linearity['iip2'].values()):.1f} dBm, the worst in sample",
        f"{linearity['worst_iip2']} with a slope of {worst['slope']:.2f} between {worst['powers'][0]:g} and",
        f"{worst['powers'][1]:g} dBm.")
    lines += figure_block(plots["intercept"], " ".join([
        f"Out-of-band IIP3 at {TYPICAL}, code {linearity['plot']['code']:.0f}: the output that a wanted tone of the",
        "same available power would give, and the third-order product at both powers with its line of slope 3."]))

    lines += heading("Device voltages", "-")
    voltages = inputs["stress"]
    lines += paragraph(
        "The gate-to-source, gate-to-drain, gate-to-bulk and drain-to-source voltages of every thin-oxide device",
        f"are held to {stress.RATING_V:g} V, the gate-to-source rating of NMOS and PMOS at 125 C (SG13G2 Process",
        "Specification, Sections 2.1 and 2.2). The gate-to-drain and gate-to-bulk voltages stress the same oxide,",
        "and the kit gives no operating limit for drain-to-source.")
    lines += paragraph(
        f"The table gives the largest of each voltage over the stress runs at {listed(voltages['corners'])} in",
        f"records/corners.txt (written by {voltages['command']} at {voltages['revision']}, {voltages['views']}).",
        f"Each run receives a {receiver.TONE_DBM:g} dBm tone {receiver.F_TONE / 1e6:g} MHz above an",
        f"{stress.F_LO / 1e6:g} MHz LO, at the code chosen by the model, with a {stress.BLOCKER_DBM:g} dBm blocker",
        f"50 MHz above the tone from the start. The blocker moves 50 MHz below the tone {stress.SEGMENT * 1e9:g} ns",
        f"after the settling time of {receiver.SETTLE * 1e9:g} ns.",
        "The first LO periods after the operating point lift the switch gates above their settled swing, so the",
        "table tells whether each value occurs in those periods (before the settling time) or with the receiver",
        "settled.")
    lines += table(["Devices", "Voltage", "Largest (V)", "Corner", "Device", "Occurs"], [
        [stress.GROUPS[row["group"]], VOLTAGES[row["quantity"]], f"{row['value']:.3f}", row["corner"], row["device"],
         "first LO periods" if row["early"] else "settled"] for row in voltages["rows"]],
        widths=[25, 15, 10, 15, 20, 15])
    over = [row for row in voltages["rows"] if row["value"] > stress.RATING_V]
    sentences = [] if over else ["Every value is within the rating."]
    for row in over:
        sentences.append(f"The {VOLTAGES[row['quantity']]} voltage of the {stress.GROUPS[row['group']]} exceeds the "
                         f"rating by {row['value'] - stress.RATING_V:.3f} V at {row['corner']} ({row['device']}), "
                         f"{'in the first LO periods' if row['early'] else 'with the receiver settled'}.")
        if row["early"]:
            above = ", also above the rating" if row["settled"] > stress.RATING_V else ""
            sentences.append(f"Once settled it reaches at most {row['settled']:.3f} V{above}.")
    lines += paragraph(*sentences)

    lines += heading("Trim at production test", "-")
    lines += paragraph(
        "The trim code is chosen once, at 1.2 V and 27 C, and the part keeps it over supply and temperature.",
        "The tester drives the port through the board network with lo2x at 1736 MHz (LO 868 MHz) and a",
        "-60 dBm tone 5 MHz above the LO, from a 50 ohm source.",
        "The records at the corners' own supply and temperature show the same search away from the test",
        "condition.")
    lines += [
        "#. Apply each of the eight codes in turn and measure the conversion gain and S11 at the tone.",
        "#. Among the codes with S11 of -10 dB or better, take the one whose gain is nearest 26 dB.",
        "   Of two codes equally near, take the lower.",
        "#. Store that code and hold it on trim2 to trim0 whenever the receiver is enabled.",
        "",
    ]
    trim_rows = []
    for trim in inputs["trims"]:
        tester = trim["rows"][trim["tester"]]
        trim_rows.append([trim["where"], str(trim["tester"]), f"{tester['gain_db']:.2f}", f"{tester['s11_db']:.1f}",
                          str(trim["model"]), f"{trim['path']} at {trim['revision']}"])
    lines += table(["Condition", "Tester code", "Gain (dB)", "S11 (dB)", "Model code", "Record"], trim_rows,
                   widths=[24, 10, 10, 10, 10, 36])
    population = inputs["population"]
    held, close = population["shares"][(24, 28)], population["shares"][(25, 27)]
    lines += paragraph(
        f"The model runs the same procedure on a sampled population of {population['size']} parts (seed",
        f"{population['seed']}, {inputs['model_path']}, written by {population['command']} at",
        f"{population['revision']}), with process between the slow and fast corners, mismatch from seeded block",
        "runs, and each part's supply and temperature anywhere in 1.14 to 1.26 V and -40 to 85 C.",
        f"Of these parts {held['test']:.1f}% are within 24 to 28 dB at the test condition and {held['held']:.1f}%",
        "hold that window over the whole supply and temperature range with their one code.",
        f"For 26 +- 1 dB the shares are {close['test']:.1f}% and {close['held']:.1f}%.")
    views = sorted({trim["views"] for trim in inputs["trims"]})
    lines += figure_block(plots["trim"], " ".join([
        "Conversion gain (top) and S11 (bottom) of the whole receiver against trim code, from the make trim",
        "records in the table above, with the 24 to 28 dB window shaded.",
        "Crosses are the model's gain and the open circle marks the tester's code.",
        f"The records simulate {' and '.join(views)}."]))

    lines += heading("Drawn tia", "-")
    lines += paragraph(
        f"The I-channel tia occupies {inputs['tia_area']:.0f} um2, the figure tia.area_um2 of",
        f"{inputs['tia_name']}.",
        "The picture is drawn by make layout_png from the GDS of layout/tia.tcl.")
    lines += figure_block("tia_layout.png", "The drawn tia.")
    return "\n".join(lines).rstrip() + "\n"


def quadrature_limit(limits):
    found = [spec["min"] for spec in limits if spec["name"] == "quadrature"]
    if len(found) != 1:
        raise InputError("the limits hold no single quadrature row")
    return found[0]


def gather(signoff, tia_signoff, records_folder, model_path):
    limits, corners = limit_rows([ROOT / path for path in LIMITS])
    check_pins()
    inputs = {
        "limits": limits, "corners": corners, "signoff": signoff, "records": records_folder,
        "board": check_board(),
        "signoff_name": signoff_name(signoff),
        "values": merged_values(Path(signoff) / "spec" / "values.csv", Path(tia_signoff) / "spec" / "values.csv"),
        "tia_name": signoff_name(tia_signoff),
        "tia_views": cell_views(run_folders(tia_signoff, "tia_loop")[0]),
        "tia_area": tia_area(tia_signoff),
        "runs": {bench: receiver_runs(signoff, bench, corners) for bench in ("rx", "rx915")},
        "wake": wake_runs(signoff, corners),
        "model_path": model_path,
        "noise": noise_record(model_path, corners),
        "population": population_record(model_path),
        "recovery": recovery_record(Path(records_folder) / "wake.txt", corners),
        "duty": duty_record(Path(records_folder) / "corners.txt", quadrature_limit(limits)),
        "stress": stress_record(Path(records_folder) / "corners.txt"),
        "linearity": linearity_record(Path(records_folder) / "linearity.txt"),
    }
    trims = []
    for tag in TRIM_RECORDS:
        path = Path(records_folder) / f"trim_{tag}.txt"
        trims.append({**trim_record(path), "path": str(path)})
    inputs["trims"] = trims
    return inputs


def generate(signoff, tia_signoff, records_folder, model_path, output):
    inputs = gather(signoff, tia_signoff, records_folder, model_path)
    output = Path(output)
    folder = output.parent
    plots = {
        "trim": trim_plot(inputs["trims"], folder / "datasheet_trim.png"),
        "s11": s11_plot(inputs["runs"], folder / "datasheet_s11.png"),
        "baseband": baseband_plot(inputs["runs"], folder / "datasheet_baseband.png"),
        "wake": wake_plot(inputs["wake"], folder / "datasheet_wake.png"),
        "noise": noise_plot(inputs["noise"]["noise"], inputs["limits"], folder / "datasheet_noise.png"),
        "intercept": intercept_plot(inputs["linearity"]["plot"], folder / "datasheet_intercept.png"),
    }
    output.write_text(document(inputs, plots))
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doc.datasheet")
    parser.add_argument("--signoff", default="build/signoff/temrix")
    parser.add_argument("--tia-signoff", default="build/signoff/tia")
    parser.add_argument("--records", default="records")
    parser.add_argument("--model", default="records/model.txt")
    parser.add_argument("--output", default="doc/datasheet.rst")
    arguments = parser.parse_args(argv)
    try:
        written = generate(arguments.signoff, arguments.tia_signoff, arguments.records, arguments.model,
                           arguments.output)
    except InputError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
