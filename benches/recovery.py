import argparse

import numpy as np

from benches import blocks, receiver, simulate, stress, trim
from measure import recovery
from measure import stress as oxide
from model import recovery as model

F_LO = trim.F_TRIM
EN = 20e-9
EDGE = 100e-12
STOP = 1.0e-6
WINDOW = 50e-9
STEP = 10e-9
TAIL = 200e-9
DISCHARGED_V = 0.05
MINUTES = 100
SHOWN = 300e-9


def predicted():
    """The model's recovery at the chosen code from the block runs' time constants."""
    code, table, _, found = trim.chosen_code()
    lo, tia = found["lo"], found["tia"]
    gate = blocks.gate_bias(tia["v_in"])
    common = blocks.tia_common_mode(code)
    charge = blocks.dc_blocks(code, lo["v_on"])
    figures = {
        "code": code,
        "model_recovery_us": model.recovery_time(gate["tau_gate"], common["tau_cm"], charge["tau_blocks"]) * 1e6,
        "model_gain_db": table[code]["gain_db"],
        "tau_gate_ns": gate["tau_gate"] * 1e9,
        "tau_cm_ns": common["tau_cm"] * 1e9,
        "tau_blocks_ns": charge["tau_blocks"] * 1e9,
        "gate_bias_v": gate["v_gate"],
        "tia_cm_v": common["v_cm"],
    }
    return figures, lo


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-only", action="store_true", help="the block runs and the model, no transient")
    model_only = parser.parse_args().model_only
    expected, lo = predicted()
    code = expected["code"]
    print("\n".join(blocks.phase_lines(lo)))
    if model_only:
        simulate.report(expected)
        return

    devices, cells = stress.thin_devices()
    grouped = stress.groups(devices, cells)
    nets = sorted({net for device in devices for net in device.terminals.values()} - {"0"})
    saved = sorted({"v(port)", "v(bbip)", "v(bbin)", *(f"v({net})" for net in nets)})

    # every node starts at 0 V (tran uic) with the supplies up and en low, the LO and tone running
    tones_at = [(F_LO + receiver.F_TONE, receiver.TONE_DBM, 0.0, None)]
    enable = f"ven en 0 pwl(0 0 {EN} 0 {EN + EDGE} {{vdd}})"
    t, wave = receiver.simulate_receiver(F_LO, code, tones_at, STOP, "recovery", saved, enable, discharged=True,
                                         minutes=MINUTES)
    voltages = {net: wave[f"v({net})"] for net in nets}

    # the mixer's nets hold the switch gates, the DC blocks' pins and bb_cap
    mixer_nets = sorted({net for device in grouped["mixer"] for net in device.terminals.values()} - {"0"})
    recovery.check_discharged(t, {net: voltages[net] for net in mixer_nets}, EN, DISCHARGED_V)

    times, gains = recovery.gain_track(t, wave["v(port)"], wave["v(bbip)"] - wave["v(bbin)"],
                                       F_LO + receiver.F_TONE, receiver.F_TONE, EN, STOP, WINDOW, STEP,
                                       rf_others=(2 * F_LO,))
    recovered, final = recovery.recovery_time(times, gains, EN, TAIL)

    found_stress, stress_lines = stress.figures(t, voltages, grouped, "wake")
    gate_nets = sorted({device.terminals["g"] for device in devices} - {"0"})
    peak, peak_net, peak_time = oxide.largest_to_ground(t, voltages, gate_nets)
    switch_nets = sorted({device.terminals["g"] for device in grouped["mixer"]})
    switch_peak, switch_net, switch_time = oxide.largest_to_ground(t, voltages, switch_nets)

    simulate.report({
        "code": code,
        "recovery_us": recovered * 1e6,
        "model_recovery_us": expected["model_recovery_us"],
        "final_gain_db": final,
        **{name: value for name, value in expected.items() if name not in ("code", "model_recovery_us")},
        "gate_to_ground_max_v": peak,
        "switch_gate_to_ground_max_v": switch_peak,
        **found_stress,
    })
    print(f"largest gate voltage to ground {peak:.3f} V at {peak_net}, {peak_time * 1e9:.2f} ns; "
          f"of the mixer switches {switch_peak:.3f} V at {switch_net}, {switch_time * 1e9:.2f} ns")
    print("\n".join(stress_lines))
    print(f"gain over {WINDOW * 1e9:.0f} ns windows from en at {EN * 1e9:.0f} ns, by window centre:")
    for time, gain in zip(times, gains):
        if time - EN <= SHOWN:
            print(f"  {(time - EN) * 1e9:6.0f} ns after en: {gain:7.2f} dB")


if __name__ == "__main__":
    simulate.main(main)
