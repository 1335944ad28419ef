import sys

from benches import receiver, simulate
from measure import response

TONE_DBM = -60.0
F_LO = 868e6
CODES = (4, 0, 7)


def main():
    offsets = [receiver.F_TONE, *receiver.PILOTS]
    tones_at = [(F_LO + offset, TONE_DBM, 0.0, None) for offset in offsets]
    emf = receiver.emf_amplitude(TONE_DBM)
    figures = {}
    for code in CODES:
        t, wave = receiver.simulate_receiver(F_LO, code, tones_at, receiver.SETTLE + receiver.WINDOW, f"receiver_code{code}")
        result = receiver.measure_window(t, wave, F_LO, receiver.SETTLE, offsets, emf)
        h = [result["response"][offset] for offset in offsets]
        h0, pole = response.single_pole_fit(offsets, h)
        figures |= {
            f"gain_code{code}_db": result["gain_db"],
            f"s11_code{code}_db": result["s11_db"],
            f"bw_code{code}_mhz": response.bandwidth_3db(offsets, h, h0) / 1e6,
            f"pole_code{code}_mhz": pole / 1e6,
        }
    simulate.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (simulate.SimulationFailed, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
