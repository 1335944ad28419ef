import re

import numpy as np

from benches import simulate
from measure import recovery, waves

F_BLOCK = 5e6
C_LOAD = 0.5e-12
CODES = range(8)


def clock_source(f_lo):
    """lo2x through 50 ohm with 50 ps edges, its high time set by the lo2x_duty parameter where given."""
    t_clock = 1 / (2 * f_lo)
    duty = simulate.lo2x_duty()
    return "\n".join([f"vclk clk 0 pulse(0 {{vdd}} {t_clock / 2} 50p 50p {duty * t_clock - 50e-12} {t_clock})",
                      "rclk clk lo2x 50"])


def trim_sources(code):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(3))


def output_loads():
    """The next stage's 0.5 pF on each baseband output."""
    return "\n".join(f"xload{k} {node} 0 cap_cmim w=18.2u l=18.2u m=1" for k, node in enumerate(("bbip", "bbin", "bbqp", "bbqn")))


def alter_trim(code):
    vdd = simulate.corner()["vdd"]
    return "\n".join(f"alter vtrim{bit} dc = {((code >> bit) & 1) * vdd}" for bit in range(3))


def printed(log, names):
    """Every printed value of each name, as rows in the order printed."""
    columns = [[float(value) for value in re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)] for name in names]
    if not columns[0] or len({len(column) for column in columns}) != 1:
        raise simulate.SimulationFailed(f"missing or uneven results for {', '.join(names)}")
    return list(zip(*columns))


def tia():
    """Small-signal figures of one tia at 5 MHz for every code, its loop opened for ac only."""
    omega = 2 * np.pi * F_BLOCK
    lines = [
        simulate.deck_head("* tia block run"),
        "vdd vdda 0 {vdd}", "ven en 0 {vdd}", trim_sources(0),
        "xdut vdda 0 en trim0 trim1 trim2 inp inn outp outn fbp fbn tia",
        "lfp fbp outp 1e3", "lfn fbn outn 1e3",
        "cip inp sip 1", "cin inn sin 1", "cop outp sop 1", "con outn son 1", "cfp fbp sfp 1", "cfn fbn sfn 1",
        "vip sip 0 dc 0 ac 0.5", "vin sin 0 dc 0 ac -0.5", "vop sop 0 dc 0 ac 0", "von son 0 dc 0 ac 0",
        "vfp sfp 0 dc 0 ac 0", "vfn sfn 0 dc 0 ac 0",
        ".control", "op", "print v(inp) v(outp) i(vdd)",
    ]
    for code in CODES:
        lines += [alter_trim(code), f"ac lin 1 {F_BLOCK} {F_BLOCK}",
                  "print real(i(von)) imag(i(von)) real(i(vfn)) imag(i(vfn)) real(i(vip)) imag(i(vip))"]
    lines += ["alter vip ac = 0", "alter vin ac = 0", "alter vop ac = 0.5", "alter von ac = -0.5",
              f"ac lin 1 {F_BLOCK} {F_BLOCK}", "print real(i(vop)) imag(i(vop))", ".endc"]
    log = simulate.run("\n".join(lines), "block_tia")

    (v_in, v_out, supply), = printed(log, ["v(inp)", "v(outp)", "i(vdd)"])
    runs = printed(log, ["real(i(von))", "imag(i(von))", "real(i(vfn))", "imag(i(vfn))", "real(i(vip))", "imag(i(vip))"])
    output = printed(log, ["real(i(vop))", "imag(i(vop))"])
    if len(runs) != len(CODES) or len(output) != 1:
        raise simulate.SimulationFailed("the tia block run printed the wrong number of results")

    # a source's current flows in at its + node, so a driving source delivers its negative and the
    # grounded feedback terminal's source carries the feedback current itself
    r_f, c_f, gm, c_input = [], [], [], []
    for von_re, von_im, vfn_re, vfn_im, vip_re, vip_im in runs:
        feedback = complex(vfn_re, vfn_im) / 0.5
        r_f.append(1 / feedback.real)
        c_f.append(feedback.imag / omega)
        gm.append(abs(complex(von_re, von_im)) / 0.5)
        c_input.append((-complex(vip_re, vip_im) / 0.5 - feedback).imag / omega)
    admittance = -complex(*output[0]) / 0.5
    c_in = min(c_input)
    return {
        "v_in": v_in, "v_out": v_out, "current": -supply,
        "gm": float(np.mean(gm)), "g_o": admittance.real, "c_o": admittance.imag / omega + C_LOAD,
        "c_in": c_in, "c_dac": [c - c_in for c in c_input], "r_f": r_f, "c_f": float(np.mean(c_f)),
    }


def bb_cap():
    omega = 2 * np.pi * F_BLOCK
    deck = "\n".join([
        simulate.deck_head("* bb_cap block run"),
        "xdut ip in qp qn 0 bb_cap",
        "vip ip 0 dc 0 ac 0.5", "vin in 0 dc 0 ac -0.5", "vqp qp 0 0", "vqn qn 0 0",
        ".control", f"ac lin 1 {F_BLOCK} {F_BLOCK}", "print imag(i(vip))",
        "alter vin ac = 0.5", f"ac lin 1 {F_BLOCK} {F_BLOCK}", "print imag(i(vip))", ".endc",
    ])
    (differential,), (common,) = printed(simulate.run(deck, "block_bb_cap"), ["imag(i(vip))"])
    # per node: dm sees 2 c_dm + c_cm, cm sees c_cm alone
    per_node_dm, per_node_cm = -differential / 0.5 / omega, -common / 0.5 / omega
    return {"c_bb_dm": (per_node_dm - per_node_cm) / 2, "c_bb_cm": per_node_cm}


def mixer(v_on, v_off, v_bb):
    """Switch resistance at the gate's on level, its threshold, and each rf node's capacitance with every switch off."""
    omega = 2 * np.pi * F_BLOCK
    step = 0.25
    deck = "\n".join([
        simulate.deck_head("* mixer block run"),
        "xdut rfp rfn g0 g1 g2 g3 ip in qp qn 0 mixer",
        f"vg0 g0 0 {v_on}", f"vg1 g1 0 {v_off}", f"vg2 g2 0 {v_off}", f"vg3 g3 0 {v_off}",
        f"vip ip 0 {v_bb}", f"vin in 0 {v_bb}", f"vqp qp 0 {v_bb}", f"vqn qn 0 {v_bb}",
        f"vrp rfp 0 dc {v_bb + 0.01} ac 0", f"vrn rfn 0 dc {v_bb} ac 0",
        ".control", "op", "print i(vrp)",
        f"alter vg0 dc = {v_on - step}", "op", "print i(vrp)",
        f"alter vg0 dc = {v_off}", "alter vrp ac = 1", f"ac lin 1 {F_BLOCK} {F_BLOCK}", "print imag(i(vrp))", ".endc",
    ])
    log = simulate.run(deck, "block_mixer")
    (on_current,), (lower_current,) = printed(log, ["i(vrp)"])
    (susceptance,), = printed(log, ["imag(i(vrp))"])
    # the triode conductance is close to linear in gate voltage, so two points give the threshold
    g_on, g_lower = -on_current / 0.01, -lower_current / 0.01
    return {"r_sw": 1 / g_on, "v_t": v_on - step * g_on / (g_on - g_lower), "c_rf": -susceptance / omega}


# the gate bias settles through its rppd with a time constant of about 7.5 ns, so the gates are
# sampled only after 8 of them
GATE_SETTLE = 60e-9
SAMPLED_PERIODS = 8
DRIFT_LIMIT = 3e-3


def lo_path(f_lo):
    """Gate levels and conduction window of the four switch gates, the mixer as their load."""
    t_lo = 1 / f_lo
    periods = int(np.ceil(GATE_SETTLE / t_lo)) + SAMPLED_PERIODS
    stop = periods * t_lo
    deck = "\n".join([
        simulate.deck_head("* lo path block run"),
        "vdda vdda 0 {vdd}", "vddlo vddlo 0 {vdd}", "ven en 0 {vdd}",
        clock_source(f_lo),
        "xdiv vddlo 0 en lo2x li lib lq lqb lo_div2",
        "xphase vddlo 0 en li lib lq lqb p0 p1 p2 p3 lo_phase",
        *[f"xdrv{k} vddlo 0 en p{k} d{k} lo_driver" for k in range(4)],
        "xbias vdda 0 en d0 d1 d2 d3 g0 g1 g2 g3 sw_bias",
        "xmix rfp rfn g0 g1 g2 g3 ip in qp qn 0 mixer",
        "vbb ip 0 0.5", "rbbn in ip 1", "rbqp qp ip 1", "rbqn qn ip 1", "rrfp rfp ip 1", "rrfn rfn ip 1",
        ".control", "save v(g0) v(g1) v(g2) v(g3)", f"tran 2p {stop} 0 10p",
        "set wr_singlescale", "set wr_vecnames", "wrdata lo_gates.txt v(g0) v(g1) v(g2) v(g3)", ".endc",
    ])
    simulate.run(deck, "block_lo")
    t, gates = waves.read_wrdata(simulate.corner()["dir"] / "lo_gates.txt", ["v(g0)", "v(g1)", "v(g2)", "v(g3)"])
    return gate_levels(t, list(gates.values()), t_lo)


def gate_levels(t, gates, t_lo):
    """Per-phase on and off levels over the last sampled periods; a gate still drifting fails."""
    stop = t[-1]
    span = SAMPLED_PERIODS * t_lo
    if stop < 2 * span:
        raise ValueError(f"the gate record of {stop * 1e9:.1f} ns is shorter than two sampled spans")
    grid = np.linspace(stop - span, stop, SAMPLED_PERIODS * 400)
    earlier = np.linspace(stop - 2 * span, stop - span, SAMPLED_PERIODS * 400)
    sampled = [np.interp(grid, t, gate) for gate in gates]
    drift = [abs(float(np.mean(gate)) - float(np.mean(np.interp(earlier, t, raw)))) for gate, raw in zip(sampled, gates)]
    if max(drift) > DRIFT_LIMIT:
        raise simulate.SimulationFailed(f"the switch gate bias still drifts by {max(drift) * 1e3:.1f} mV per {SAMPLED_PERIODS} periods")
    v_on = [float(gate.max()) for gate in sampled]
    v_off = [float(gate.min()) for gate in sampled]
    return {"v_on": float(np.mean(v_on)), "v_off": float(np.mean(v_off)), "phase_on": v_on, "phase_off": v_off,
            "drift": max(drift), "gates": sampled}


def phase_lines(lo):
    return [f"lo phase {phase}: gate on {on:.4f} V, off {off:.4f} V, window {window:.4f}"
            for phase, (on, off, window) in enumerate(zip(lo["phase_on"], lo["phase_off"], lo["windows"]))]


def conduction_window(gates, v_t):
    """Each switch's share of the period with its gate above the switch threshold."""
    shares = [float(np.mean(gate > v_t)) for gate in gates]
    return float(np.mean(shares)), shares


# wake block runs
WAKE_STEP = 10e-9
WAKE_EDGE = 100e-12
WAKE_TAIL = 50e-9
CM_STOP = 400e-9
GATE_STOP = 300e-9
BLOCK_STOP = 1000e-9


def enable_source():
    return f"ven en 0 pwl(0 0 {WAKE_STEP} 0 {WAKE_STEP + WAKE_EDGE} {{vdd}})"


def wake_run(lines, name, saved, stop, uic=True):
    deck = "\n".join([*lines, ".control", f"save {' '.join(saved)}",
                      f"tran 20p {stop} 0 200p{' uic' if uic else ''}",
                      "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(saved)}", ".endc"])
    simulate.run(deck, name)
    return waves.read_wrdata(simulate.corner()["dir"] / f"{name}.txt", saved)


def gate_bias(v_bb):
    """Time constant of each switch gate's bias after en, from discharged, the drivers' outputs held low.

    The gates settle to vgb through their rppd into the coupling capacitors, with the mixer as load.
    """
    gates = [f"v(g{k})" for k in range(4)]
    t, wave = wake_run([
        simulate.deck_head("* gate bias wake block run"),
        "vdda vdda 0 {vdd}", enable_source(),
        *[f"vd{k} d{k} 0 0" for k in range(4)],
        "xbias vdda 0 en d0 d1 d2 d3 g0 g1 g2 g3 sw_bias",
        "xmix rfp rfn g0 g1 g2 g3 ip in qp qn 0 mixer",
        f"vbb ip 0 {v_bb}", "rbbn in ip 1", "rbqp qp ip 1", "rbqn qn ip 1", "rrfp rfp ip 1", "rrfn rfn ip 1",
    ], "block_gate_wake", gates, GATE_STOP)
    constants = [recovery.time_constant(t, wave[gate], WAKE_STEP, WAKE_TAIL) for gate in gates]
    tau, phase = recovery.slowest(constants)
    return {"tau_gate": tau, "gate_phase": phase, "v_gate": float(np.mean([wave[gate][-1] for gate in gates]))}


def tia_common_mode(code):
    """Time constant of the tia output common mode after en, from discharged, with bb_cap and the output loads.

    The overshoot as the outputs slew up through Rf counts in the time constant.
    """
    saved = ["v(bbip)", "v(bbin)"]
    t, wave = wake_run([
        simulate.deck_head("* tia common mode wake block run"),
        "vdda vdda 0 {vdd}", enable_source(), trim_sources(code),
        "xbb ip in qp qn 0 bb_cap",
        "xtiai vdda 0 en trim0 trim1 trim2 ip in bbip bbin bbip bbin tia",
        "xtiaq vdda 0 en trim0 trim1 trim2 qp qn bbqp bbqn bbqp bbqn tia",
        output_loads(),
    ], "block_tia_wake", saved, CM_STOP)
    common = (wave["v(bbip)"] + wave["v(bbin)"]) / 2
    return {"tau_cm": recovery.time_constant(t, common, WAKE_STEP, WAKE_TAIL), "v_cm": float(common[-1])}


def dc_blocks(code, v_on):
    """Time constant of the board's DC blocks recharging through the switches into the tia inputs.

    The tias start at their operating point, the rf pins held at 0 V until every switch gate steps to
    its on level at once, which connects each pin to all four baseband nodes as the four phases do in
    turn.
    """
    saved = ["v(rfp)", "v(rfn)"]
    t, wave = wake_run([
        simulate.deck_head("* dc block wake block run"),
        f'.include "{simulate.ROOT / "benches/board.spice"}"',
        "vdda vdda 0 {vdd}", "ven en 0 {vdd}", trim_sources(code),
        "rport port 0 50",
        "xboard port rfp rfn board",
        *[f"vg{k} g{k} 0 pwl(0 0 {WAKE_STEP} 0 {WAKE_STEP + WAKE_EDGE} {v_on})" for k in range(4)],
        "xmix rfp rfn g0 g1 g2 g3 ip in qp qn 0 mixer",
        "xbb ip in qp qn 0 bb_cap",
        "xtiai vdda 0 en trim0 trim1 trim2 ip in bbip bbin bbip bbin tia",
        "xtiaq vdda 0 en trim0 trim1 trim2 qp qn bbqp bbqn bbqp bbqn tia",
        output_loads(),
        # the operating point is found with the pins held, which the transient then releases
        ".ic v(rfp)=0 v(rfn)=0",
    ], "block_dc_blocks", saved, BLOCK_STOP, uic=False)
    pins = (wave["v(rfp)"] + wave["v(rfn)"]) / 2
    return {"tau_blocks": recovery.time_constant(t, pins, WAKE_STEP, WAKE_TAIL), "v_pins": float(pins[-1])}
