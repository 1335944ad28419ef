import argparse
import sys

from benches import receiver, simulate, trim
from measure import response
from model import receiver as model

TONE_DBM = -60.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lo", type=float, required=True)
    f_lo = parser.parse_args().lo
    corner = simulate.corner()

    code, table, params, found = trim.chosen_code()
    offsets = [receiver.F_TONE, *receiver.PILOTS]
    tones_at = [(f_lo + offset, TONE_DBM, 0.0, None) for offset in offsets]
    stop = receiver.SETTLE + receiver.WINDOW
    emf = receiver.emf_amplitude(TONE_DBM)

    t, wave = receiver.simulate_receiver(f_lo, code, tones_at, stop, "receiver")
    result = receiver.measure_window(t, wave, f_lo, receiver.SETTLE, offsets, emf)
    figures = {"code": code, "gain_db": result["gain_db"], "s11_db": result["s11_db"]}

    if f_lo == trim.F_TRIM:
        h = [result["response"][offset] for offset in offsets]
        h0, pole = response.single_pole_fit(offsets, h)
        predicted = table[code]["gain_db"]
        figures |= {
            "model_gain_db": predicted,
            "model_error_db": abs(predicted - result["gain_db"]),
            "bw_mhz": response.bandwidth_3db(offsets, h, h0) / 1e6,
            "pole_mhz": pole / 1e6,
            "irr_db": result["irr_db"],
            "power_mw": result["power_mw"],
            "gm_ms": found["tia"]["gm"] * 1e3,
        }
        if corner["name"].startswith("tt"):
            if code == 4:
                figures["gain_pretrim_db"] = result["gain_db"]
            else:
                t, wave = receiver.simulate_receiver(f_lo, 4, tones_at, stop, "receiver_code4")
                figures["gain_pretrim_db"] = receiver.measure_window(t, wave, f_lo, receiver.SETTLE, offsets, emf)["gain_db"]

    for row in table:
        print(f"model code {row['code']}: gain {row['gain_db']:.2f} dB, rin {row['rin_ohm']:.1f} ohm, s11 {row['s11_db']:.1f} dB")
    simulate.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (simulate.SimulationFailed, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
