import numpy as np

from .waves import finite_array, time_axis

PAIRS = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s"), "vgb": ("g", "b")}


def peak_difference(t, a, b):
    """The largest |a - b| over the record and the first time it occurs."""
    t = time_axis(t)
    a = finite_array(a, "a", minimum=2)
    b = finite_array(b, "b", minimum=2)
    if a.size != t.size or b.size != t.size:
        raise ValueError(f"waveforms of {a.size} and {b.size} points against {t.size} times")
    difference = np.abs(a - b)
    index = int(np.argmax(difference))
    return float(difference[index]), float(t[index])


def device_stress(t, voltages, terminals):
    """Peak gate-source, gate-drain, drain-source and gate-bulk voltage of one MOS device.

    terminals maps d, g, s and b to nets, and voltages maps each net but ground ("0") to its waveform.
    """
    t = time_axis(t)
    if set(terminals) != {"d", "g", "s", "b"}:
        raise ValueError(f"terminals {sorted(terminals)} are not d, g, s and b")
    missing = [net for net in terminals.values() if net != "0" and net not in voltages]
    if missing:
        raise ValueError(f"no waveform for {', '.join(missing)}")
    wave = {terminal: np.zeros(t.size) if net == "0" else voltages[net] for terminal, net in terminals.items()}
    return {name: peak_difference(t, wave[first], wave[second]) for name, (first, second) in PAIRS.items()}


def worst(stresses):
    """Per voltage, the largest value over devices, with its device and time.

    stresses maps each device to what device_stress returned; ties go to the first device.
    """
    if not stresses:
        raise ValueError("no devices given")
    found = {}
    for device, peaks in stresses.items():
        if set(peaks) != set(PAIRS):
            raise ValueError(f"{device}: voltages {sorted(peaks)} are not {sorted(PAIRS)}")
        for name, (value, time) in peaks.items():
            if not np.isfinite(value):
                raise ValueError(f"{device}: {name} is not finite")
            if name not in found or value > found[name][0]:
                found[name] = (value, device, time)
    return {name: found[name] for name in PAIRS}


def largest_to_ground(t, voltages, nets):
    """The largest |v| of the given nets over the record, with its net and time; ties go to the first net."""
    nets = list(nets)
    if not nets:
        raise ValueError("no nets given")
    t = time_axis(t)
    ground = np.zeros(t.size)
    found = None
    for net in nets:
        if net not in voltages:
            raise ValueError(f"no waveform for {net}")
        value, time = peak_difference(t, voltages[net], ground)
        if found is None or value > found[0]:
            found = (value, net, time)
    return found
