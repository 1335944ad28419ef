import math

from benches import blocks, simulate, trim
from model import receiver


def main():
    code, table, params, found = trim.chosen_code()
    lo, tia, mixer = found["lo"], found["tia"], found["mixer"]
    for row in table:
        print(f"model code {row['code']}: gain {row['gain_db']:.2f} dB, rin {row['rin_ohm']:.1f} ohm, s11 {row['s11_db']:.1f} dB, "
              f"rf {tia['r_f'][row['code']]:.0f} ohm")
    print("\n".join(blocks.phase_lines(lo)))

    # the model's choice at 915 MHz too, since s11 there is a row of its own
    params_915, _ = trim.parameters(915e6)
    s11_915 = receiver.code_table(params_915)[code]["s11_db"]
    simulate.report({
        "code": code,
        "model_gain_db": table[code]["gain_db"],
        "model_s11_db": table[code]["s11_db"],
        "model_s11_915_db": s11_915,
        "model_gain_code4_db": table[4]["gain_db"],
        "model_span_db": table[7]["gain_db"] - table[0]["gain_db"],
        "gm_ms": tia["gm"] * 1e3,
        "ro_ohm": 1 / tia["g_o"],
        "rf_code4_ohm": tia["r_f"][4],
        "tia_in_v": tia["v_in"],
        "tia_out_v": tia["v_out"],
        "tia_current_ma": tia["current"] * 1e3,
        "gate_on_v": lo["v_on"],
        "gate_off_v": lo["v_off"],
        "window": lo["window"],
        "r_sw_ohm": mixer["r_sw"],
        "switch_vt_v": mixer["v_t"],
        "c_bb_dm_pf": found["bb_cap"]["c_bb_dm"] * 1e12,
        "gain_step_max_db": max(abs(table[k + 1]["gain_db"] - table[k]["gain_db"]) for k in range(len(table) - 1)),
    })
    if not math.isfinite(table[code]["gain_db"]):
        raise simulate.SimulationFailed("the model gave no gain at the chosen code")


if __name__ == "__main__":
    simulate.main(main)
