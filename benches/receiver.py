import numpy as np

from benches import blocks, simulate
from measure import response, rf, tones, waves, windows

# image rejection settles last, within 1 dB from 100 ns at tt_1v20_27 and ss_1v14_m40, 120 ns at ss_1v14_85
SETTLE = 130e-9
WINDOW = 200e-9
F_TONE = 5e6
PILOTS = (10e6, 15e6, 20e6, 25e6, 30e6)
OFFSETS = (F_TONE, *PILOTS)
TONE_DBM = -60.0
Z0 = 50.0
DUT = "xdut rfp rfn lo2x en trim0 trim1 trim2 bbip bbin bbqp bbqn vdda vddlo 0 temrix_rx"
NAMES = ["v(port)", "i(vport)", "v(bbip)", "v(bbin)", "v(bbqp)", "v(bbqn)", "i(vdda)", "i(vddlo)"]
GATES = [f"v(xdut.g{k})" for k in range(4)]


def emf_amplitude(dbm):
    """Peak EMF of a 50 ohm source with this available power."""
    return 2 * np.sqrt(2 * Z0 * 1e-3 * 10 ** (dbm / 10))


def port_source(tones_at):
    """The port's EMF as series sine sources from node emf to ground, one per (frequency, dBm, on, off)."""
    lines, node = [], "emf"
    for k, (frequency, dbm, on, off) in enumerate(tones_at):
        amplitude = emf_amplitude(dbm)
        following = "0" if k == len(tones_at) - 1 else f"emf{k + 1}"
        if off is None:
            lines.append(f"vtone{k} {node} {following} sin(0 {amplitude} {frequency} {on} 0 0)")
        else:
            # from the off time a second source of opposite sign and equal phase cancels the first
            phase = 360 * ((frequency * (off - on)) % 1)
            lines.append(f"vtone{k} {node} emf{k}off sin(0 {amplitude} {frequency} {on} 0 0)")
            lines.append(f"vstop{k} emf{k}off {following} sin(0 {-amplitude} {frequency} {off} 0 {phase})")
        node = following
    return lines


def deck(f_lo, code, tones_at, stop, name, saved=NAMES, enable=None, discharged=False, max_step=20e-12):
    """The whole receiver's deck; enable replaces the steady en source, and discharged starts every node at 0 V."""
    lines = [
        simulate.deck_head(f"* temrix_rx at lo {f_lo / 1e6:g} MHz, code {code}"),
        f'.include "{simulate.ROOT / "spice/temrix_rx.spice"}"',
        f'.include "{simulate.ROOT / "benches/board.spice"}"',
        "vdda vdda 0 {vdd}", "vddlo vddlo 0 {vdd}", enable or "ven en 0 {vdd}",
        blocks.trim_sources(code),
        blocks.clock_source(f_lo),
        *port_source(tones_at),
        f"rsource emf sense {Z0}",
        "vport sense port 0",
        "xboard port rfp rfn board",
        DUT,
        blocks.output_loads(),
        ".control",
        f"save {' '.join(saved)}",
        f"tran 5p {stop} 0 {max_step * 1e12:g}p{' uic' if discharged else ''}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {' '.join(saved)}",
        ".endc",
    ]
    return "\n".join(lines)


def simulate_receiver(f_lo, code, tones_at, stop, name, saved=NAMES, enable=None, discharged=False, minutes=60):
    simulate.run(deck(f_lo, code, tones_at, stop, name, saved, enable, discharged), name, minutes)
    return waves.read_wrdata(simulate.corner()["dir"] / f"{name}.txt", saved)


def measure_window(t, wave, f_lo, start, offsets, emf, extra_rf=(), extra_bb=()):
    """Gain, S11, image rejection, response and power over one window after start.

    Each offset is a tone at f_lo + offset; extra_rf and extra_bb are other known tones, such as a blocker,
    that the fits must take out.
    """
    window = (start, start + WINDOW)
    rf_freqs = [f_lo + offset for offset in offsets] + list(extra_rf)
    bb_freqs = list(offsets) + list(extra_bb)
    port = tones.fit(t, wave["v(port)"], rf_freqs, window)
    current = tones.fit(t, wave["i(vport)"], rf_freqs, window)
    i_out = tones.fit(t, wave["v(bbip)"] - wave["v(bbin)"], bb_freqs, window)
    q_out = tones.fit(t, wave["v(bbqp)"] - wave["v(bbqn)"], bb_freqs, window)
    tone_rf = f_lo + F_TONE
    iq_gain_db, iq_phase_deg = rf.iq_error(i_out[F_TONE], q_out[F_TONE])
    inside = (t >= window[0]) & (t <= window[1])
    supply = -(np.trapezoid(wave["i(vdda)"][inside] + wave["i(vddlo)"][inside], t[inside]) / WINDOW)
    offsets_dc = [np.trapezoid(wave[plus][inside] - wave[minus][inside], t[inside]) / WINDOW
                  for plus, minus in (("v(bbip)", "v(bbin)"), ("v(bbqp)", "v(bbqn)"))]
    return {
        "gain_db": rf.gain_db(i_out[F_TONE], port[tone_rf]),
        "s11_db": rf.s11_db(port[tone_rf], current[tone_rf]),
        "irr_db": rf.image_rejection_db(i_out[F_TONE], q_out[F_TONE]),
        "iq_gain_db": iq_gain_db,
        "iq_phase_deg": iq_phase_deg,
        "response": {offset: abs(i_out[offset]) / emf for offset in offsets},
        "power_mw": supply * simulate.corner()["vdd"] * 1e3,
        "offset_mv": max(abs(value) for value in offsets_dc) * 1e3,
    }


def gate_windows(t, wave, f_lo, v_t):
    """The switch gates' windows above the switch threshold over the measured window, the gaps between
    them, and the image rejection that their first harmonics give an ideal four-phase mixer."""
    gates = [wave[name] for name in GATES]
    span = (SETTLE, SETTLE + WINDOW)
    starts, widths = windows.conduction_windows(t, gates, v_t, 1 / f_lo, span)
    harmonics = windows.first_harmonics(t, gates, v_t, 1 / f_lo, span)
    gaps, smallest = windows.boundary_gaps(t, gates, v_t, 1 / f_lo, span)
    return {"starts": starts, "widths": widths,
            "iq_window_ps": windows.iq_width_difference(widths) / f_lo * 1e12,
            "lo_irr_db": windows.ideal_mixer_image_rejection_db(harmonics),
            "gaps_ps": [gap / f_lo * 1e12 for gap in gaps], "gap_min_ps": smallest / f_lo * 1e12}


def receive(f_lo, code, name, v_t=None):
    """The tone and pilot tones through the whole receiver, measured over one window with its bandwidth and pole.

    Given the switch threshold v_t, the switch gates are saved and their windows measured too.
    """
    tones_at = [(f_lo + offset, TONE_DBM, 0.0, None) for offset in OFFSETS]
    saved = NAMES + GATES if v_t is not None else NAMES
    t, wave = simulate_receiver(f_lo, code, tones_at, SETTLE + WINDOW, name, saved)
    result = measure_window(t, wave, f_lo, SETTLE, OFFSETS, emf_amplitude(TONE_DBM))
    if v_t is not None:
        result["gates"] = gate_windows(t, wave, f_lo, v_t)
    h = [result["response"][offset] for offset in OFFSETS]
    h0, pole = response.single_pole_fit(OFFSETS, h)
    result["bw_mhz"] = response.bandwidth_3db(OFFSETS, h, h0) / 1e6
    result["pole_mhz"] = pole / 1e6
    return result
