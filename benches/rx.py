import argparse

from benches import blocks, receiver, simulate, trim


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lo", type=float, required=True)
    f_lo = parser.parse_args().lo

    code, table, _, found = trim.chosen_code()
    for row in table:
        print(f"model code {row['code']}: gain {row['gain_db']:.2f} dB, rin {row['rin_ohm']:.1f} ohm, s11 {row['s11_db']:.1f} dB")
    lo = found["lo"]
    print("\n".join(blocks.phase_lines(lo)))

    result = receiver.receive(f_lo, code, "receiver", found["mixer"]["v_t"])
    figures = {"code": code, "gain_db": result["gain_db"], "s11_db": result["s11_db"],
               "gate_on_spread_mv": (max(lo["phase_on"]) - min(lo["phase_on"])) * 1e3,
               "gate_off_spread_mv": (max(lo["phase_off"]) - min(lo["phase_off"])) * 1e3,
               "gate_drift_mv": lo["drift"] * 1e3}
    if f_lo == trim.F_TRIM:
        predicted = table[code]["gain_db"]
        figures |= {
            "model_gain_db": predicted,
            "model_error_db": abs(predicted - result["gain_db"]),
            "bw_mhz": result["bw_mhz"],
            "pole_mhz": result["pole_mhz"],
            "irr_db": result["irr_db"],
            "iq_gain_db": result["iq_gain_db"],
            "iq_phase_deg": result["iq_phase_deg"],
            "iq_window_ps": result["gates"]["iq_window_ps"],
            "lo_irr_db": result["gates"]["lo_irr_db"],
            **{f"gap{k}{(k + 1) % 4}_ps": gap for k, gap in enumerate(result["gates"]["gaps_ps"])},
            "gap_min_ps": result["gates"]["gap_min_ps"],
            "power_mw": result["power_mw"],
            "offset_mv": result["offset_mv"],
            "gm_ms": found["tia"]["gm"] * 1e3,
        }
        # the untrimmed part beside the trimmed one; no row reads it from a mismatch sample or from a run
        # at a fixed code, so those skip its second receiver run
        if simulate.mismatch_seed() is None and simulate.trim_code() is None:
            untrimmed = result if code == 4 else receiver.receive(f_lo, 4, "receiver_code4")
            figures["gain_pretrim_db"] = untrimmed["gain_db"]
    gates = result["gates"]
    for phase, (start, width) in enumerate(zip(gates["starts"], gates["widths"])):
        print(f"receiver gate {phase}: start {start:.5f}, window {width:.5f} of the period above {found['mixer']['v_t']:.3f} V")
    simulate.report(figures)


if __name__ == "__main__":
    simulate.main(main)
