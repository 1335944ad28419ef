import os
from pathlib import Path

import numpy as np

from benches import simulate
from measure import settle, waves

RELEASE = 100e-9
BAND = 0.02
TAIL = 0.4e-6
RAIL_LIMIT = 0.05
RUNS = {"wake_same": False, "wake_opposite": True, "wake_same_loaded": False, "wake_opposite_loaded": True}
OUTPUTS = ["v(bbip)", "v(bbin)", "v(bbqp)", "v(bbqn)"]
PAIRS = (("v(bbip)", "v(bbin)"), ("v(bbqp)", "v(bbqn)"))


def wake_figures(runs, force, vdd):
    """Worst settling and final differential output over runs of {name: (t, wave, opposite)}.

    Each output must start within 50 mV of the rail it was forced to: force for the p outputs, and the
    other rail for the n outputs of a run with opposite set.
    """
    cm_settle, dm_settle, final_dm = [], [], []
    for name, (t, wave, opposite) in runs.items():
        rail_p = force * vdd
        rail_n = abs(force - opposite) * vdd
        for output, rail in zip(OUTPUTS, (rail_p, rail_n, rail_p, rail_n)):
            released = np.interp(RELEASE, t, wave[output])
            if abs(released - rail) > RAIL_LIMIT:
                raise ValueError(f"{name}: {output} is {released:.3f} V at release, not within 50 mV of {rail:.2f} V")

        for plus, minus in PAIRS:
            common = (wave[plus] + wave[minus]) / 2
            differential = wave[plus] - wave[minus]
            cm_settle.append(settle.settling_time(t, common, RELEASE, BAND, tail=TAIL))
            dm_settle.append(settle.settling_time(t, differential, RELEASE, BAND, tail=TAIL))
            final_dm.append(abs(np.mean(differential[t >= t[-1] - TAIL])))
    return {"cm_settle_us": max(cm_settle) * 1e6, "dm_settle_us": max(dm_settle) * 1e6, "final_dm_mv": max(final_dm) * 1e3}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    force = int(float(os.environ["SIGNOFF_FORCE"]))
    runs = {}
    for name, opposite in RUNS.items():
        t, wave = waves.read_wrdata(folder / f"{name}.txt", OUTPUTS)
        runs[name] = (t, wave, opposite)
    simulate.report(wake_figures(runs, force, float(os.environ["SIGNOFF_VDD"])))


if __name__ == "__main__":
    simulate.main(main)
