from benches import blocks, simulate
from model import receiver

F_TRIM = 868e6


def parameters(f_lo):
    """Model parameters from short block runs at this corner."""
    lo = blocks.lo_path(f_lo)
    tia = blocks.tia()
    mixer = blocks.mixer(lo["v_on"], lo["v_off"], tia["v_in"])
    lo["window"], lo["windows"] = blocks.conduction_window(lo.pop("gates"), mixer["v_t"])
    capacitors = blocks.bb_cap()
    params = receiver.Params(
        f_lo=f_lo, r_sw=mixer["r_sw"], c_rf=mixer["c_rf"], window=lo["window"],
        c_bb_dm=capacitors["c_bb_dm"], c_bb_cm=capacitors["c_bb_cm"],
        gm=tia["gm"], g_o=tia["g_o"], c_o=tia["c_o"], c_in=tia["c_in"],
        r_f=tia["r_f"], c_dac=tia["c_dac"], c_f=tia["c_f"],
    )
    return params, {"lo": lo, "tia": tia, "mixer": mixer, "bb_cap": capacitors}


def chosen_code():
    """The tester's code: the model's choice at 868 MHz from this corner's block runs, or the code that the
    run sets with the code parameter."""
    forced = simulate.trim_code()
    params, found = parameters(F_TRIM)
    table = receiver.code_table(params)
    code = receiver.choose_code(table) if forced is None else forced
    return code, table, params, found
