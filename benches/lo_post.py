import os
from pathlib import Path

from benches import simulate
from measure import waves, windows

GATES = [f"v(g{k})" for k in range(4)]
SAMPLED_PERIODS = 16


def gate_figures(t, gates, t_lo, v_t):
    """Windows above the switch threshold over the last sampled periods, the gaps between them, and the
    image rejection that their first harmonics give an ideal four-phase mixer."""
    span = (t[-1] - SAMPLED_PERIODS * t_lo, t[-1])
    starts, widths = windows.conduction_windows(t, gates, v_t, t_lo, span)
    harmonics = windows.first_harmonics(t, gates, v_t, t_lo, span)
    gaps, smallest = windows.boundary_gaps(t, gates, v_t, t_lo, span)
    figures = {"irr_db": windows.ideal_mixer_image_rejection_db(harmonics),
               "iq_window_ps": windows.iq_width_difference(widths) * t_lo * 1e12,
               "window_sum": sum(widths)}
    figures |= {f"gap{k}{(k + 1) % 4}_ps": gap * t_lo * 1e12 for k, gap in enumerate(gaps)}
    figures["gap_min_ps"] = smallest * t_lo * 1e12
    figures |= {f"window{k}": width for k, width in enumerate(widths)}
    figures |= {f"start{k}": start for k, start in enumerate(starts) if k}
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text()
    t_lo = simulate.measured(log, "lo_period_ps") * 1e-12
    v_t = simulate.measured(log, "vt_switch")
    divider_period = simulate.measured(log, "i_period_ps") * 1e-12
    if abs(divider_period / t_lo - 1) > 0.01:
        raise simulate.SimulationFailed(f"the divider's period is {divider_period * 1e12:.1f} ps, not the LO's {t_lo * 1e12:.1f} ps")
    t, wave = waves.read_wrdata(folder / "lo_gates.txt", GATES)

    # vgb settled ahead of the sampled periods
    settled = simulate.measured(log, "m_en") + simulate.measured(log, "vgb_settle_ns") * 1e-9
    if settled > t[-1] - SAMPLED_PERIODS * t_lo:
        raise simulate.SimulationFailed(f"vgb settles at {settled * 1e9:.1f} ns, inside the sampled periods; "
                                        "raise the stop time t_stop")

    figures = gate_figures(t, [wave[name] for name in GATES], t_lo, v_t)
    simulate.report({"vt_switch_v": v_t, "divider_period_ps": divider_period * 1e12, **figures})


if __name__ == "__main__":
    simulate.main(main)
