import pytest

from benches import attribution, quiet

RUN = """model code 4: gain 25.91 dB, rin 70.2 ohm, s11 -31.0 dB
lo phase 0: gate on 1.5672 V, off 0.5529 V, window 0.2637
receiver gate 0: start 0.00000, window 0.26137 of the period above 1.052 V
receiver gate 1: start 0.24272, window 0.26068 of the period above 1.052 V
receiver gate 2: start 0.50353, window 0.25603 of the period above 1.052 V
receiver gate 3: start 0.75547, window 0.24427 of the period above 1.052 V
irr_db = 24.2
iq_gain_db = -0.915
iq_phase_deg = -3.68
lo_irr_db = 33.9
"""


def test_rx_run_reads_figures_and_windows():
    figures, starts, widths = attribution.rx_run(RUN, "run")
    assert figures["irr_db"] == pytest.approx(24.2)
    assert figures["iq_phase_deg"] == pytest.approx(-3.68)
    assert starts == pytest.approx([0.0, 0.24272, 0.50353, 0.75547])
    assert widths == pytest.approx([0.26137, 0.26068, 0.25603, 0.24427])


def test_rx_run_refuses_missing_and_garbled_lines():
    with pytest.raises(ValueError, match="phases"):
        attribution.rx_run(RUN.replace("receiver gate 3", "receiver gate 2"), "run")
    with pytest.raises(ValueError, match="iq_phase_deg"):
        attribution.rx_run(RUN.replace("iq_phase_deg = -3.68\n", ""), "run")
    with pytest.raises(ValueError, match="unparsed"):
        attribution.rx_run(RUN + "irr_db = about 24\n", "run")


def test_quiet_turns_off_every_kit_device():
    text = """XM1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XR1 a b vss rppd w=1u l=9.4u m=1 b=0
cw1 a vss 2f m=1
XC1 a b cap_cmim w=10u l=10u m=1
"""
    lines = quiet.quiet(text).splitlines()
    assert [line.endswith(" mm_ok=0") for line in lines] == [True, True, False, True]


def test_quiet_refuses_a_netlist_without_kit_devices_or_with_mm_ok_set():
    with pytest.raises(ValueError, match="no kit device"):
        quiet.quiet("cw1 a vss 2f m=1\n")
    with pytest.raises(ValueError, match="already"):
        quiet.quiet("XM1 d g s b sg13_lv_nmos w=1u l=0.13u mm_ok=1\n")


def write_runs(tmp_path, irrs, lo_irrs):
    rx, lo = tmp_path / "rx", tmp_path / "lo"
    for k, (irr, lo_irr) in enumerate(zip(irrs, lo_irrs), 1):
        run = rx / f"tt_1v20_27_sample_{k}"
        run.mkdir(parents=True)
        text = RUN.replace("irr_db = 24.2", f"irr_db = {irr}")
        (run / "command.log").write_text(text + "offset_mv = 1.5\ngain_db = 25.7\ncode = 4\n")
        run = lo / f"tt_1v20_27_sample_{k}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"irr_db = {lo_irr}\niq_window_ps = 3.0\n")
    return rx, lo


def test_sample_table_names_the_worst_seed_in_either_order(tmp_path):
    rx, lo = write_runs(tmp_path / "a", [31.0, 27.5], [40.0, 35.0])
    assert "Worst image rejection 27.5 dB (seed 2)" in attribution.sample_table(rx, lo)[-1]
    assert "alone give 35.0 dB" in attribution.sample_table(rx, lo)[-1]
    rx, lo = write_runs(tmp_path / "b", [27.5, 31.0], [35.0, 40.0])
    assert "Worst image rejection 27.5 dB (seed 1)" in attribution.sample_table(rx, lo)[-1]


def test_sample_table_refuses_unequal_seeds(tmp_path):
    rx, lo = write_runs(tmp_path, [31.0, 27.5], [40.0, 35.0])
    (lo / "tt_1v20_27_sample_2" / "post.log").unlink()
    (lo / "tt_1v20_27_sample_2").rmdir()
    with pytest.raises(ValueError, match="differ"):
        attribution.sample_table(rx, lo)
