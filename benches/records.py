import re
import sys
from pathlib import Path

from model import receiver

LINE = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<figures>.*)$")
FIGURE = re.compile(r"^(?P<name>\w+)=(?P<value>[-+0-9.eE]+|nan|inf|-inf)$")
PRINTED = re.compile(r"^(?P<name>\w+) = (?P<value>[-+0-9.eE]+|nan|inf|-inf)$")
SETTING = re.compile(r"_([a-z]+)_(-?\d+(?:\.\d+)?)$")


def bench_lines(text, bench, mismatch):
    """Condition and figure items of each of a bench's lines, its mismatch lines or its others."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match["bench"] != bench or match["where"].endswith(" mismatch") != mismatch:
            continue
        where = match["where"].removesuffix(" mismatch")
        if where in found:
            raise ValueError(f"{bench}{' mismatch' if mismatch else ''} at {where} is printed twice")
        found[where] = (line.strip(), match["figures"].split(", "))
    if not found:
        raise ValueError(f"no {'mismatch ' if mismatch else ''}figures of the {bench} bench")
    return found


def figures(text, bench):
    """Figures of one bench from signoff sim's printed lines, by condition ('ss_1v14_m40 vdd=1.2 temp=27')."""
    found = {}
    for where, (line, items) in bench_lines(text, bench, mismatch=False).items():
        values = {}
        for item in items:
            figure = FIGURE.match(item)
            if not figure:
                raise ValueError(f"garbled figure {item!r} in: {line}")
            values[figure["name"]] = float(figure["value"])
        found[where] = values
    return found


def printed(text, source):
    """Figures that a bench printed as 'name = value', every line of them; anything else raises."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = PRINTED.match(line.strip())
        if not match:
            raise ValueError(f"{source}: unparsed line {line.strip()!r}")
        values[match["name"]] = float(match["value"])
    if not values:
        raise ValueError(f"{source}: no figures")
    return values


def condition(folder_name):
    """signoff's condition from a run folder's name: ss_1v14_m40_vdd_1.2_temp_27.0 is 'ss_1v14_m40 vdd=1.2 temp=27.0'."""
    settings = []
    while match := SETTING.search(folder_name):
        settings.insert(0, f"{match[1]}={match[2]}")
        folder_name = folder_name[:match.start()]
    return " ".join([folder_name, *settings])


def run_folders(folder):
    folder = Path(folder)
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise ValueError(f"no runs in {folder}")
    return runs


def bench_runs(folder):
    """Every run of a command bench under signoff's spec/BENCH folder, by condition, from its whole output.

    signoff's own summary line shortens a long list of figures, so the record takes each run's log.
    """
    return {condition(run.name): printed((run / "command.log").read_text(), run / "command.log")
            for run in run_folders(folder)}


def line(bench, where, values):
    return f"{bench} {where}: " + ", ".join(f"{name}={value:.6g}" for name, value in values.items())


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPREAD = re.compile(rf"^(?P<name>\w+)=(?:(?P<value>{NUMBER})|(?P<low>{NUMBER})\.\.(?P<high>{NUMBER})\(sigma (?P<sigma>{NUMBER})\))$")


def spreads(text, bench):
    """Lowest, highest and sigma of each figure from signoff sim's mismatch lines, by condition."""
    found = {}
    for where, (line, items) in bench_lines(text, bench, mismatch=True).items():
        values = {}
        for item in items:
            spread = SPREAD.match(item)
            if not spread:
                raise ValueError(f"garbled mismatch figure {item!r} in: {line}")
            if spread["value"] is not None:
                value = float(spread["value"])
                values[spread["name"]] = {"low": value, "high": value, "sigma": 0.0}
            else:
                values[spread["name"]] = {name: float(spread[name]) for name in ("low", "high", "sigma")}
        found[where] = values
    return found


def code_rows(values):
    """Per-code tester and model figures of one trim line, in code order."""
    try:
        return [{
            "code": code,
            "gain_db": values[f"gain_code{code}_db"], "s11_db": values[f"s11_code{code}_db"],
            "model_gain_db": values[f"model_gain_code{code}_db"], "model_s11_db": values[f"model_s11_code{code}_db"],
            "bw_mhz": values[f"bw_code{code}_mhz"], "pole_mhz": values[f"pole_code{code}_mhz"],
        } for code in range(receiver.CODES)]
    except KeyError as missing:
        raise ValueError(f"the trim figures lack {missing}") from None


def trim_table(where, values):
    rows = code_rows(values)
    tester, chosen = int(values["tester_code"]), int(values["model_code"])
    if tester != receiver.choose_code(rows):
        raise ValueError(f"{where}: the printed tester code {tester} is not the rule's choice")
    lines = [
        f"Every code at {where}, whole receiver, LO 868 MHz, -60 dBm tone 5 MHz above",
        "",
        "| code | gain (dB) | S11 (dB) | model gain (dB) | model S11 (dB) | bandwidth (MHz) | pole (MHz) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        marks = [name for name, code in (("tester", tester), ("model", chosen)) if code == row["code"]]
        label = f"{row['code']} ({', '.join(marks)})" if marks else str(row["code"])
        lines.append(f"| {label} | {row['gain_db']:.2f} | {row['s11_db']:.1f} | {row['model_gain_db']:.2f} | "
                     f"{row['model_s11_db']:.1f} | {row['bw_mhz']:.1f} | {row['pole_mhz']:.1f} |")
    lines.append("")
    if tester == chosen:
        lines.append(f"The tester and the model both choose code {tester}: {rows[tester]['gain_db']:.2f} dB on transistors.")
    else:
        lines.append(f"The tester and the model choose differently: code {tester} gives {rows[tester]['gain_db']:.2f} dB "
                     f"and the model's code {chosen} gives {rows[chosen]['gain_db']:.2f} dB on transistors.")
    return lines


def run_logs(bench, folder):
    """Each run's whole output under a heading, since signoff's summary line shortens long figure lists."""
    lines = []
    for run in run_folders(folder):
        log = (run / "command.log").read_text().rstrip()
        if not any(PRINTED.match(text.strip()) for text in log.splitlines()):
            raise ValueError(f"{run / 'command.log'}: no figures")
        lines += ["", f"{bench} at {condition(run.name)}, the run's own output:", "", log]
    return lines


LINEARITY_PRODUCTS = {
    "linearity_oob": [("im3", "out-of-band IIP3, 2 f1 - f2 at +5 MHz")],
    "linearity_inband": [("im3_below", "in-band IIP3, 2 f1 - f2 at +2.5 MHz"),
                         ("im3_above", "in-band IIP3, 2 f2 - f1 at +10 MHz")],
    "linearity_iip2": [("im2", "IIP2, f2 - f1 at +5 MHz")],
}


def linearity_table(folders):
    """The record's table of intercepts, compression points and harmonic rejection from each run's output,
    with the worst IIP2 of the mismatch samples."""
    found = {}
    for folder in folders:
        found.setdefault(Path(folder).name, {}).update(bench_runs(folder))
    missing = [bench for bench in (*LINEARITY_PRODUCTS, "linearity_compression", "linearity_harmonics")
               if bench not in found]
    if missing:
        raise ValueError(f"no runs of {', '.join(missing)}")
    rows = []
    try:
        for bench, products in LINEARITY_PRODUCTS.items():
            for where, values in found[bench].items():
                powers = f"{values['low_dbm']:g} and {values['high_dbm']:g}"
                for name, label in products:
                    rows.append((label, where, values["code"], f"{values[f'{name}_intercept_dbm']:.1f} dBm",
                                 f"{values[f'{name}_slope']:.2f}", powers))
        for where, values in found["linearity_compression"].items():
            point = (f"{values['p1db_dbm']:.1f} dBm" if "p1db_dbm" in values
                     else f"above {values['p1db_above_dbm']:g} dBm")
            rows.append(("blocker 1-dB compression, +55 MHz", where, values["code"], point, "", ""))
        for where, values in found["linearity_harmonics"].items():
            rows.append(("third harmonic rejection, 3 f_LO - 5 MHz", where, values["code"], f"{values['hr3_db']:.1f} dB",
                         "", ""))
            rows.append(("fifth harmonic rejection, 5 f_LO + 5 MHz", where, values["code"], f"{values['hr5_db']:.1f} dB",
                         "", ""))
        iip2 = {where: values["im2_intercept_dbm"] for where, values in found["linearity_iip2"].items()}
    except KeyError as missing:
        raise ValueError(f"a linearity run lacks {missing}") from None

    worst = min(iip2, key=iip2.get)
    lines = ["| figure | where | code | value | slope | tone powers (dBm) |", "|---|---|---|---|---|---|"]
    lines += [f"| {label} | {where} | {code:.0f} | {value} | {slope} | {powers} |"
              for label, where, code, value, slope, powers in rows]
    lines += ["", f"Worst IIP2 of {len(iip2)} mismatch samples: {iip2[worst]:.1f} dBm at {worst}."]
    return lines


def main(argv):
    if len(argv) == 3 and argv[0] == "log":
        print("\n".join(run_logs(argv[1], argv[2])))
        return 0
    if len(argv) >= 2 and argv[0] == "linearity":
        print("\n".join(linearity_table(argv[1:])))
        return 0
    if len(argv) != 2 or argv[0] != "trim":
        print("usage: python3 -m benches.records trim SPEC_FOLDER/trim | log BENCH SPEC_FOLDER/BENCH"
              " | linearity SPEC_FOLDER/BENCH...", file=sys.stderr)
        return 2
    for where, values in bench_runs(argv[1]).items():
        print("\n".join([line("trim", where, values), "", *trim_table(where, values), ""]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
