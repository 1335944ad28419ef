import os
import sys
from pathlib import Path

import numpy as np

from measure import settle, waves

RELEASE = 100e-9
BAND = 0.02
TAIL = 0.4e-6
RAIL_LIMIT = 0.05
RUNS = {"wake_same": False, "wake_opposite": True, "wake_same_loaded": False, "wake_opposite_loaded": True}
OUTPUTS = ["v(bbip)", "v(bbin)", "v(bbqp)", "v(bbqn)"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    force = int(float(os.environ["SIGNOFF_FORCE"]))
    cm_settle, dm_settle, final_dm = [], [], []

    for name, opposite in RUNS.items():
        t, wave = waves.read_wrdata(folder / f"{name}.txt", OUTPUTS)
        rail_p = force * vdd
        rail_n = abs(force - opposite) * vdd
        for output, rail in zip(OUTPUTS, (rail_p, rail_n, rail_p, rail_n)):
            released = np.interp(RELEASE, t, wave[output])
            if abs(released - rail) > RAIL_LIMIT:
                raise ValueError(f"{name}: {output} is {released:.3f} V at release, not within 50 mV of {rail:.2f} V")

        for plus, minus in (("v(bbip)", "v(bbin)"), ("v(bbqp)", "v(bbqn)")):
            common = (wave[plus] + wave[minus]) / 2
            differential = wave[plus] - wave[minus]
            cm_settle.append(settle.settling_time(t, common, RELEASE, BAND, tail=TAIL))
            dm_settle.append(settle.settling_time(t, differential, RELEASE, BAND, tail=TAIL))
            tail = t >= t[-1] - TAIL
            final_dm.append(abs(np.mean(differential[tail])))

    print(f"cm_settle_us = {max(cm_settle) * 1e6:.6g}")
    print(f"dm_settle_us = {max(dm_settle) * 1e6:.6g}")
    print(f"final_dm_mv = {max(final_dm) * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
