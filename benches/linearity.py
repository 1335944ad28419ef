import argparse
import os

from benches import receiver, simulate, trim
from measure import intercept, rf, tones, waves

F_LO = trim.F_TRIM
REFERENCE_DBM = receiver.TONE_DBM
# the lone tone's gain is within 0.02 dB of its settled value from 90 ns at ss_1v14_85 (blocker testbench)
FIRST_SETTLE = 100e-9
# within 0.02 dB 150 ns after a blocker step at ss_1v14_m40 (blocker testbench)
SETTLE = 150e-9
WINDOW = receiver.WINDOW
SAVED = ["v(bbip)", "v(bbin)"]
MINUTES = 110

# offsets from the LO; every tone and product lies on the grid of its window
TWO_TONE = {
    "oob": {"tones": (50e6, 95e6), "products": {"im3": (5e6, 3)}, "window": WINDOW, "powers": (-30.0, -20.0)},
    "inband": {"tones": (5e6, 7.5e6), "products": {"im3_below": (2.5e6, 3), "im3_above": (10e6, 3)},
               "window": 2 * WINDOW, "powers": (-42.5, -32.5)},
    "iip2": {"tones": (50e6, 55e6), "products": {"im2": (5e6, 2)}, "window": WINDOW, "powers": (-20.0, -10.0)},
}

BLOCKER_OFFSET = 55e6
BLOCKER_DBM = (-20.0, -15.0, -12.5, -10.0, -7.5, -5.0)

# the orders that a four-phase mixer folds onto the wanted tone's side, each 5 MHz from the harmonic
HARMONICS = {"hr3": (3, -receiver.F_TONE), "hr5": (5, receiver.F_TONE)}
HARMONIC_DBM = REFERENCE_DBM
HARMONIC_STEP = 11.5e-12


def powers(case):
    """The two tone powers of a case in dBm, or those that a run sets with the low and high parameters."""
    chosen = []
    for name, default in zip(("LOW", "HIGH"), TWO_TONE[case]["powers"]):
        value = os.environ.get(f"SIGNOFF_{name}")
        try:
            chosen.append(default if value is None else float(value))
        except ValueError:
            raise simulate.SimulationFailed(f"{name.lower()} = {value!r} is not a number") from None
    return tuple(chosen)


def transient(code, tones_at, stop, name, max_step=20e-12, precise=True):
    """One receiver transient of the I output; precise tightens reltol to 1e-4, because the products lie
    50 dB or more under the reference tone, where the configured 1e-3 leaves a floor about 51 dB down."""
    deck = receiver.deck(F_LO, code, tones_at, stop, name, SAVED, max_step=max_step)
    simulate.run(deck + ("\n.options reltol=1e-4" if precise else ""), name, MINUTES)
    t, wave = waves.read_wrdata(simulate.corner()["dir"] / f"{name}.txt", SAVED)
    return t, wave["v(bbip)"] - wave["v(bbin)"]


def two_tone(case, code):
    """Reference tones at the products' output frequencies, then the two tones at each power, in one transient."""
    settings = TWO_TONE[case]
    window = settings["window"]
    first, segment = FIRST_SETTLE + window, SETTLE + window
    low, high = powers(case)
    references = [F_LO + offset for offset, _ in settings["products"].values()]
    tones_at = [(frequency, REFERENCE_DBM, 0.0, first) for frequency in references]
    tones_at += [(F_LO + offset, low, first, first + segment) for offset in settings["tones"]]
    tones_at += [(F_LO + offset, high, first + segment, None) for offset in settings["tones"]]
    t, output = transient(code, tones_at, first + 2 * segment, f"linearity_{case}")
    windows = {low: (first + SETTLE, first + segment), high: (first + segment + SETTLE, first + 2 * segment)}
    fitted = intercept.products(settings["tones"])
    figures = {"code": code, "low_dbm": low, "high_dbm": high}
    for name, (offset, order) in settings["products"].items():
        found = intercept.two_tone_intercept(t, output, (FIRST_SETTLE, first), REFERENCE_DBM, windows,
                                             offset, fitted, order)
        figures |= {f"{name}_intercept_dbm": found["intercept_dbm"], f"{name}_slope": found["slope"],
                    f"{name}_at_low_dbm": found["referred_dbm"][low], f"{name}_at_high_dbm": found["referred_dbm"][high],
                    f"{name}_gain_db": rf.gain_db(found["reference"], receiver.emf_amplitude(REFERENCE_DBM))}
    return figures


def compression(code):
    """The tone alone, then beside the blocker at each step, in one transient."""
    tone = F_LO + receiver.F_TONE
    blocker = F_LO + BLOCKER_OFFSET
    first, segment = FIRST_SETTLE + WINDOW, SETTLE + WINDOW
    starts = [first + k * segment for k in range(len(BLOCKER_DBM))]
    tones_at = [(tone, REFERENCE_DBM, 0.0, None)]
    tones_at += [(blocker, dbm, start, start + segment if k < len(starts) - 1 else None)
                 for k, (dbm, start) in enumerate(zip(BLOCKER_DBM, starts))]
    # drops of tenths of a dB in a -60 dBm tone lie far above the configured reltol's floor
    t, output = transient(code, tones_at, starts[-1] + segment, "linearity_compression", precise=False)
    fitted = intercept.products((receiver.F_TONE, BLOCKER_OFFSET), order=2)
    alone = tones.fit(t, output, fitted, (FIRST_SETTLE, first))[receiver.F_TONE]
    figures = {"code": code, "gain_db": rf.gain_db(alone, receiver.emf_amplitude(REFERENCE_DBM))}
    drops = []
    for dbm, start in zip(BLOCKER_DBM, starts):
        beside = tones.fit(t, output, fitted, (start + SETTLE, start + segment))[receiver.F_TONE]
        drops.append(rf.gain_db(alone, beside))
        figures[f"drop_at_m{-dbm:g}_dbm".replace(".", "p")] = drops[-1]
    point = intercept.compression_dbm(BLOCKER_DBM, drops)
    if point is None:
        figures["p1db_above_dbm"] = max(BLOCKER_DBM)
    else:
        figures["p1db_dbm"] = point
    return figures


def harmonics(code):
    """The wanted tone, then a tone near each odd LO harmonic at the same power, in one transient."""
    first, segment = FIRST_SETTLE + WINDOW, SETTLE + WINDOW
    names = list(HARMONICS)
    starts = [first + k * segment for k in range(len(names))]
    tones_at = [(F_LO + receiver.F_TONE, HARMONIC_DBM, 0.0, first)]
    for k, (name, start) in enumerate(zip(names, starts)):
        multiple, offset = HARMONICS[name]
        tones_at.append((multiple * F_LO + offset, HARMONIC_DBM, start, start + segment if k < len(names) - 1 else None))
    # 20 points in a period of the tone near the fifth harmonic, where the other benches' 20 ps gives 11
    t, output = transient(code, tones_at, starts[-1] + segment, "linearity_harmonics", max_step=HARMONIC_STEP)
    fitted = [receiver.F_TONE]
    wanted = tones.fit(t, output, fitted, (FIRST_SETTLE, first))[receiver.F_TONE]
    figures = {"code": code, "gain_db": rf.gain_db(wanted, receiver.emf_amplitude(HARMONIC_DBM))}
    for name, start in zip(names, starts):
        folded = tones.fit(t, output, fitted, (start + SETTLE, start + segment))[receiver.F_TONE]
        figures[f"{name}_db"] = rf.gain_db(wanted, folded)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--case", choices=[*TWO_TONE, "compression", "harmonics"], required=True)
    case = parser.parse_args().case

    code, _, _, _ = trim.chosen_code()
    if case in TWO_TONE:
        figures = two_tone(case, code)
    elif case == "compression":
        figures = compression(code)
    else:
        figures = harmonics(code)
    simulate.report(figures)


if __name__ == "__main__":
    simulate.main(main)
