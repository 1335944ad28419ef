import math
import re

from benches import blocks, simulate, trim
from model import noise

T_REFERENCE = 290.0
SWITCHES = ("xmix.xm0p", "xmix.xm0n")
FEEDBACK = re.compile(r"xtiai\.x(r\d|s\d)[pn]$")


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


def main():
    corner = simulate.corner()
    code, _, params, found = trim.chosen_code()
    lo = found["lo"]
    source = noise.source_impedance(params)
    inductance = source.imag / (2 * math.pi * params.f_if)
    if inductance <= 0:
        raise ValueError(f"the source impedance {source:.1f} ohm at the lo is not inductive")

    # one switch pair held on, the port and board network as their differential impedance at the lo
    deck = "\n".join([
        simulate.deck_head("* on-phase linear equivalent for noise"),
        "vdda vdda 0 {vdd}", "ven en 0 {vdd}", blocks.trim_sources(code),
        f"rsource rfp sa {source.real}", f"lsource sa sb {inductance}", "vemf sb rfn dc 0 ac 1",
        f"vg0 g0 0 {lo['v_on']}", *[f"vg{k} g{k} 0 {lo['v_off']}" for k in (1, 2, 3)],
        "xmix rfp rfn g0 g1 g2 g3 ip in qp qn 0 mixer",
        "xbb ip in qp qn 0 bb_cap",
        "xtiai vdda 0 en trim0 trim1 trim2 ip in bbip bbin bbip bbin tia",
        "xtiaq vdda 0 en trim0 trim1 trim2 qp qn bbqp bbqn bbqp bbqn tia",
        blocks.output_loads(),
        ".control", f"noise v(bbip,bbin) vemf lin 1 {params.f_if} {params.f_if} 1", "setplot noise1", "print all", ".endc",
    ])
    log = simulate.run(deck, "noise")
    devices = device_noise(log)
    if "spectrum" not in devices or "rsource" not in devices:
        raise simulate.SimulationFailed("the noise run printed no total or no source contribution")
    switches = [devices[name] for name in devices if name.startswith(SWITCHES)]
    feedback = [value for name, value in devices.items() if FEEDBACK.search(name)]
    if len(switches) != 2 or len(feedback) != 14:
        raise simulate.SimulationFailed(f"found {len(switches)} switches and {len(feedback)} feedback legs in the noise run")

    # the figure refers the source to 290 K, while ngspice's resistor sits at the corner's temperature
    port = devices["rsource"] * math.sqrt(T_REFERENCE / (corner["temp"] + 273.15))
    total = math.sqrt(devices["spectrum"] ** 2 - devices["rsource"] ** 2 + port ** 2)
    nf = noise.nf_estimate_db(params, code, onoise_spectrum=total, onoise_port=port,
                              onoise_switches=switches, onoise_feedback=feedback)
    simulate.report({"code": code, "nf_db": nf})


if __name__ == "__main__":
    simulate.main(main)
