from benches import receiver, simulate, trim
from measure import netlist, stress

F_LO = trim.F_TRIM
BLOCKER_DBM = -15.0
SEGMENT = 100e-9
THIN = {"sg13_lv_nmos", "sg13_lv_pmos"}
KIT_DEVICES = {
    "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap", "cap_cmim", "cap_rfcmim", "rppd", "rsil", "rhigh",
    "dantenna", "dpantenna", "ntap1", "ptap1", "cparasitic", "rparasitic",
}
LO_CELLS = {"lo_div2", "lo_phase", "lo_driver", "sw_bias"}
TRIM_PORTS = ("trim0", "trim1", "trim2")
INPUT_PORTS = ("inp", "inn")
GROUPS = {
    "mixer": "mixer switches",
    "lo_path": "LO path",
    "tia_dac": "tia DAC switches",
    "tia": "tia other than the DAC switches",
}

# thin-oxide gate rating from the SG13G2 Process Specification, Sections 2.1 and 2.2: VGS at most 1.65 V
# at 125 C for NMOS and PMOS alike. Gate-to-drain and gate-to-bulk stress the same oxide, and drain-to-source
# is held to the same figure, since the kit gives a breakdown voltage for it but no operating limit.
RATING_V = 1.65


def thin_devices():
    """The thin-oxide devices of the simulated netlist and the blocks of temrix_rx that hold them."""
    library, _ = netlist.parse(simulate.cells_text(), "$SIGNOFF_NETLIST")
    top = simulate.ROOT / "spice/temrix_rx.spice"
    netlist.parse(top.read_text(), str(top), library)
    _, (dut,) = netlist.parse(receiver.DUT, "the receiver deck")
    return netlist.flatten(library, dut, THIN, KIT_DEVICES)


def dac_gates(devices, ports):
    """Nets that an inverter on a trim input drives, taken where the NMOS and PMOS channels meet."""
    trims = {ports[name] for name in TRIM_PORTS}
    channel = {"sg13_lv_nmos": {}, "sg13_lv_pmos": {}}
    for device in devices:
        if device.terminals["g"] in trims:
            ends = {device.terminals["d"], device.terminals["s"]}
            channel[device.model].setdefault(device.terminals["g"], set()).update(ends)
    nets = set()
    for trim_net, ends in channel["sg13_lv_nmos"].items():
        nets |= ends & channel["sg13_lv_pmos"].get(trim_net, set())
    return nets


def groups(devices, blocks):
    """Thin devices by group: mixer, LO path, the tia DAC switches found by their nets, and the rest of the tia."""
    grouped = {name: [] for name in GROUPS}
    for path, ports in blocks.items():
        members = [device for device in devices if device.block == path]
        if not members:
            continue
        cell = members[0].cell
        if cell == "mixer":
            grouped["mixer"] += members
        elif cell in LO_CELLS:
            grouped["lo_path"] += members
        elif cell == "tia":
            missing = [name for name in (*TRIM_PORTS, *INPUT_PORTS) if name not in ports]
            if missing:
                raise ValueError(f"{path}: the tia has no port {', '.join(missing)}")
            gates = dac_gates(members, ports)
            inputs = {ports[name] for name in INPUT_PORTS}
            for device in members:
                ends = {device.terminals["d"], device.terminals["s"]}
                switch = device.model == "sg13_lv_nmos" and device.terminals["g"] in gates and ends & inputs
                grouped["tia_dac" if switch else "tia"].append(device)
        else:
            raise ValueError(f"{path}: thin-oxide devices in cell {cell}, which belongs to no group")
    outside = [device.path for device in devices if device.block not in blocks]
    if outside:
        raise ValueError(f"thin-oxide devices outside the blocks: {', '.join(outside)}")
    for name, members in grouped.items():
        if not members:
            raise ValueError(f"no {GROUPS[name]} found in the netlist")
    return grouped


def figures(t, voltages, grouped, label=""):
    """Per group and voltage, the worst value with its device and time, and the margin to the rating."""
    found, lines = {}, []
    tag = f"_{label}" if label else ""
    for name, members in grouped.items():
        peaks = {device.path: stress.device_stress(t, voltages, device.terminals) for device in members}
        found[f"{name}_devices"] = len(members)
        for quantity, (value, device, time) in stress.worst(peaks).items():
            found[f"{name}_{quantity}{tag}_max_v"] = value
            found[f"{name}_{quantity}{tag}_margin_v"] = RATING_V - value
            verdict = "within" if value <= RATING_V else "OVER"
            lines.append(f"{GROUPS[name]}{', ' + label if label else ''}: {quantity} {value:.3f} V at {device}, "
                         f"{time * 1e9:.2f} ns, {verdict} the {RATING_V} V rating by {abs(RATING_V - value):.3f} V")
    found[f"worst{tag}_margin_v"] = min(value for key, value in found.items() if key.endswith(f"{tag}_margin_v"))
    return found, lines


def main():
    code, _, _, _ = trim.chosen_code()
    devices, blocks = thin_devices()
    grouped = groups(devices, blocks)
    nets = sorted({net for device in devices for net in device.terminals.values()} - {"0"})
    saved = [f"v({net})" for net in nets]

    # the blocker 50 MHz above the tone from the start, then 50 MHz below it
    tone = F_LO + receiver.F_TONE
    switch = receiver.SETTLE + SEGMENT
    stop = switch + SEGMENT
    tones_at = [(tone, receiver.TONE_DBM, 0.0, None), (tone + 50e6, BLOCKER_DBM, 0.0, switch),
                (tone - 50e6, BLOCKER_DBM, switch, None)]
    t, wave = receiver.simulate_receiver(F_LO, code, tones_at, stop, "stress", saved)

    # the whole run, then the blocker segments alone, since the first LO periods from the operating point
    # lift the switch gates above their settled swing
    whole, whole_lines = figures(t, {net: wave[f"v({net})"] for net in nets}, grouped)
    later = t >= receiver.SETTLE
    settled, settled_lines = figures(t[later], {net: wave[f"v({net})"][later] for net in nets}, grouped, "settled")
    simulate.report({"code": code, **whole, **settled})
    print("\n".join(whole_lines + settled_lines))


if __name__ == "__main__":
    simulate.main(main)
