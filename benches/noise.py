import math
import re

from benches import blocks, simulate, trim
from measure import netlist
from model import noise, receiver

T_REFERENCE = 290.0
TIA_INSTANCE = "xtiai"
MIXER_INSTANCE = "xmix"
RESISTOR = "rsil"
NMOS = ("sg13_lv_nmos", "sg13_hv_nmos")
RUN_MARK = "noise_run_code"


def device_noise(log):
    """Output noise density of each device, its total taken from ngspice's per-device summary."""
    found = {}
    for name, value in re.findall(r"(?m)^onoise_(\S+)\s*=\s*(\S+)$", log):
        found[name] = float(value)
    devices = {}
    for name, value in found.items():
        path = name.rsplit(".", 1)[0] if name.startswith("n.") else name
        if path not in devices or len(name) < len(devices[path][0]):
            devices[path] = (name, value)
    return {path.removeprefix("n."): value for path, (_, value) in devices.items()}


def subcircuit(text, cell):
    library, _ = netlist.parse(text, "the simulated netlist")
    if cell not in library:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    return library[cell].ports, library[cell].instances


def channel(device):
    """The two nets that a switch or resistor joins: drain and source, or the resistor's ends."""
    terminals = 4 if device.cell in NMOS else 3
    if len(device.nodes) != terminals:
        raise ValueError(f"{device.cell} {device.name} has {len(device.nodes)} terminals, not {terminals}")
    return (device.nodes[0], device.nodes[2]) if device.cell in NMOS else tuple(device.nodes[:2])


def feedback_legs(text, cell="tia", inputs=("inp", "inn")):
    """The rsil resistors and DAC switches of a tia's feedback for each input, found by model and nets.

    A switch is an NMOS whose channel joins an input to another net that an rsil touches, so the
    extraction's device names and finger split do not matter.
    """
    ports, devices = subcircuit(text, cell)
    if missing := [net for net in inputs if net not in ports]:
        raise ValueError(f"subcircuit {cell} has no port {', '.join(missing)}")

    # a shorted dummy puts no noise on any net
    resistors = [device for device in devices if device.cell == RESISTOR and len(set(channel(device))) == 2]
    resistor_nets = {net for device in resistors for net in channel(device)}
    switches = []
    for device in devices:
        if device.cell not in NMOS:
            continue
        for near, far in (channel(device), channel(device)[::-1]):
            if near in inputs and far not in inputs and far in resistor_nets:
                switches.append(device)
                break

    # each input's network, joined through resistor and switch channels
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for device in resistors + switches:
        first, second = channel(device)
        parent[root(first)] = root(second)
    sides = {root(net): net for net in inputs}
    if len(sides) != len(inputs):
        raise ValueError(f"subcircuit {cell}: the feedback networks of {' and '.join(inputs)} are joined")

    legs = {net: [] for net in inputs}
    for device in devices:
        if device in resistors or device in switches:
            side = sides.get(root(channel(device)[0]))
            if side is None:
                raise ValueError(f"subcircuit {cell}: {RESISTOR} {device.name} is in neither feedback network")
            legs[side].append(device)
    for net, found in legs.items():
        if not any(device.cell == RESISTOR for device in found):
            raise ValueError(f"subcircuit {cell}: the feedback of {net} has no {RESISTOR} leg")
        if not any(device.cell in NMOS for device in found):
            raise ValueError(f"subcircuit {cell}: the feedback of {net} has no switch")
    return {net: [device.name for device in found] for net, found in legs.items()}


def on_switches(text, cell="mixer", gate="g0", outputs=("ip", "in")):
    """The mixer switches driven from one gate net, for each baseband output."""
    ports, devices = subcircuit(text, cell)
    if missing := [net for net in (gate, *outputs) if net not in ports]:
        raise ValueError(f"subcircuit {cell} has no port {', '.join(missing)}")
    found = {net: [device.name for device in devices if device.cell in NMOS and net in channel(device)
                   and device.nodes[1] == gate] for net in outputs}
    if empty := [net for net, names in found.items() if not names]:
        raise ValueError(f"subcircuit {cell}: no switch on {gate} reaches {', '.join(empty)}")
    return found


def picked(devices, instance, names):
    """Each named device's output noise, as ngspice names it under the instance."""
    paths = [f"{instance}.{name}" for name in names]
    if missing := [path for path in paths if path not in devices]:
        raise simulate.SimulationFailed(f"the noise run printed nothing for {', '.join(missing)}")
    return [devices[path] for path in paths]


def estimate(params, lo, codes):
    """Noise-figure estimate at each code from one deck, the trim sources altered between the .noise runs."""
    codes = [receiver.check_code(code) for code in codes]
    if not codes:
        raise ValueError("no code to estimate the noise figure at")
    corner = simulate.corner()
    cells = simulate.cells_text()
    feedback_names = [name for names in feedback_legs(cells).values() for name in names]
    switch_names = [name for names in on_switches(cells).values() for name in names]
    source = noise.source_impedance(params)
    inductance = source.imag / (2 * math.pi * params.f_if)
    if inductance <= 0:
        raise ValueError(f"the source impedance {source:.1f} ohm at the lo is not inductive")

    # a .noise run at one frequency leaves only its spectrum plot, so the runs are noise1, noise2 and on
    analyses = []
    for index, code in enumerate(codes):
        analyses += [blocks.alter_trim(code), f"noise v(bbip,bbin) vemf lin 1 {params.f_if} {params.f_if} 1",
                     f"setplot noise{index + 1}", f"echo {RUN_MARK} {code}", "print all"]

    # one switch pair held on, the port and board network as their differential impedance at the lo
    deck = "\n".join([
        simulate.deck_head("* on-phase linear equivalent for noise"),
        "vdda vdda 0 {vdd}", "ven en 0 {vdd}", blocks.trim_sources(codes[0]),
        f"rsource rfp sa {source.real}", f"lsource sa sb {inductance}", "vemf sb rfn dc 0 ac 1",
        f"vg0 g0 0 {lo['v_on']}", *[f"vg{k} g{k} 0 {lo['v_off']}" for k in (1, 2, 3)],
        f"{MIXER_INSTANCE} rfp rfn g0 g1 g2 g3 ip in qp qn 0 mixer",
        "xbb ip in qp qn 0 bb_cap",
        f"{TIA_INSTANCE} vdda 0 en trim0 trim1 trim2 ip in bbip bbin bbip bbin tia",
        "xtiaq vdda 0 en trim0 trim1 trim2 qp qn bbqp bbqn bbqp bbqn tia",
        blocks.output_loads(),
        ".control", *analyses, ".endc",
    ])
    log = simulate.run(deck, "noise")
    runs = split_runs(log)
    if [code for code, _ in runs] != codes:
        raise simulate.SimulationFailed(f"the noise deck printed codes {[code for code, _ in runs]}, not {codes}")

    # the figure refers the source to 290 K, while ngspice's resistor sits at the corner's temperature
    figures = {}
    for code, text in runs:
        devices = device_noise(text)
        if "spectrum" not in devices or "rsource" not in devices:
            raise simulate.SimulationFailed(f"the noise run at code {code} printed no total or no source contribution")
        switches = picked(devices, MIXER_INSTANCE, switch_names)
        feedback = picked(devices, TIA_INSTANCE, feedback_names)
        port = devices["rsource"] * math.sqrt(T_REFERENCE / (corner["temp"] + 273.15))
        total = math.sqrt(devices["spectrum"] ** 2 - devices["rsource"] ** 2 + port ** 2)
        figures[code] = noise.nf_estimate_db(params, code, onoise_spectrum=total, onoise_port=port,
                                             onoise_switches=switches, onoise_feedback=feedback)
    return figures


def split_runs(log):
    """The log of each .noise run, after its mark, with the code it was run at."""
    parts = re.split(rf"(?m)^{RUN_MARK} (\S+)\s*$", log)
    runs = []
    for code, text in zip(parts[1::2], parts[2::2]):
        try:
            runs.append((receiver.check_code(int(code)), text))
        except ValueError:
            raise simulate.SimulationFailed(f"garbled noise run mark {code!r}") from None
    return runs


def main():
    code, _, params, found = trim.chosen_code()
    nf = estimate(params, found["lo"], [code])[code]
    simulate.report({"code": code, "nf_db": nf})


if __name__ == "__main__":
    simulate.main(main)
