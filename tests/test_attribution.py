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


def write_runs(tmp_path, corner, irrs, lo_irrs, gaps=None, lo_gaps=None):
    """Mismatch samples 1, 2, ... of the rx and lo testbenches at one corner."""
    gaps = gaps or [20.0] * len(irrs)
    lo_gaps = lo_gaps or [25.0] * len(irrs)
    rx, lo = tmp_path / "rx", tmp_path / "lo"
    for k, (irr, lo_irr, gap, lo_gap) in enumerate(zip(irrs, lo_irrs, gaps, lo_gaps), 1):
        run = rx / f"{corner}_sample_{k}"
        run.mkdir(parents=True)
        text = RUN.replace("irr_db = 24.2", f"irr_db = {irr}")
        (run / "command.log").write_text(text + f"offset_mv = {k}.5\ngain_db = 25.7\ncode = 4\ngap_min_ps = {gap}\n"
                                         + boundary_gaps(gap))
        run = lo / f"{corner}_sample_{k}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"irr_db = {lo_irr}\niq_window_ps = 3.0\ngap_min_ps = {lo_gap}\n" + boundary_gaps(lo_gap))
    # the nominal run, which the table skips
    (rx / corner).mkdir(exist_ok=True)
    return rx, lo


def boundary_gaps(smallest):
    return "".join(f"gap{boundary}_ps = {smallest + extra}\n" for boundary, extra in zip(attribution.BOUNDARIES, (0, 5, 6, 7)))


def summary(lines, corner):
    found = [line for line in lines if line.startswith(f"At {corner},")]
    assert len(found) == 1
    return found[0]


def test_sample_table_names_the_worst_seed_in_either_order(tmp_path):
    rx, lo = write_runs(tmp_path / "a", "tt_1v20_27", [31.0, 27.5], [40.0, 35.0], [12.0, 30.0], [14.0, 33.0])
    line = summary(attribution.sample_table([rx], [lo]), "tt_1v20_27")
    assert "worst image rejection 27.5 dB (seed 2)" in line
    assert "alone give 35.0 dB" in line
    assert "Smallest gap 12.0 ps (seed 1), 14.0 ps in the LO testbench" in line
    assert "Worst output offset 2.50 mV" in line
    rx, lo = write_runs(tmp_path / "b", "tt_1v20_27", [27.5, 31.0], [35.0, 40.0], [30.0, -4.0], [33.0, 2.0])
    line = summary(attribution.sample_table([rx], [lo]), "tt_1v20_27")
    assert "worst image rejection 27.5 dB (seed 1)" in line
    assert "Smallest gap -4.0 ps (seed 2), 2.0 ps in the LO testbench" in line


def test_sample_table_keeps_the_corners_apart(tmp_path):
    write_runs(tmp_path, "tt_1v20_27", [31.0, 27.5], [40.0, 35.0], [12.0, 30.0])
    rx, lo = write_runs(tmp_path, "ff_1v26_85", [22.0, 45.0], [30.0, 50.0], [40.0, 8.0])
    lines = attribution.sample_table([rx], [lo])
    assert "worst image rejection 27.5 dB (seed 2)" in summary(lines, "tt_1v20_27")
    assert "Smallest gap 12.0 ps (seed 1)" in summary(lines, "tt_1v20_27")
    assert "worst image rejection 22.0 dB (seed 1)" in summary(lines, "ff_1v26_85")
    assert "Smallest gap 8.0 ps (seed 2)" in summary(lines, "ff_1v26_85")
    assert "| ff_1v26_85 | 1 | 22.0 | -0.915 | -3.68 | 1.50 | 40.0 | 25.70 | 4 | 30.0 | 25.0 |" in lines
    gaps = [line for line in lines if line.startswith("Gaps at ff_1v26_85, 2 samples of the rx testbench")]
    assert len(gaps) == 1 and "0-1 mean 24.0 ps" in gaps[0] and gaps[0].endswith("is missed.")


def test_sample_table_joins_the_corners_of_two_folders(tmp_path):
    rx_tt, lo_tt = write_runs(tmp_path / "tt", "tt_1v20_27", [31.0, 27.5], [40.0, 35.0], [12.0, 30.0])
    rx_ff, lo_ff = write_runs(tmp_path / "ff", "ff_1v26_85", [22.0, 45.0], [30.0, 50.0], [40.0, 8.0])
    lines = attribution.sample_table([rx_tt, rx_ff], [lo_tt, lo_ff])
    assert "worst image rejection 27.5 dB (seed 2)" in summary(lines, "tt_1v20_27")
    assert "worst image rejection 22.0 dB (seed 1)" in summary(lines, "ff_1v26_85")
    with pytest.raises(ValueError, match="two folders"):
        attribution.sample_table([rx_tt, rx_tt], [lo_tt])


def test_sample_table_refuses_unequal_seeds(tmp_path):
    rx, lo = write_runs(tmp_path, "tt_1v20_27", [31.0, 27.5], [40.0, 35.0])
    (lo / "tt_1v20_27_sample_2" / "post.log").unlink()
    (lo / "tt_1v20_27_sample_2").rmdir()
    with pytest.raises(ValueError, match="differ"):
        attribution.sample_table([rx], [lo])


def test_sample_table_refuses_the_same_seeds_at_another_corner(tmp_path):
    rx, _ = write_runs(tmp_path / "a", "tt_1v20_27", [31.0, 27.5], [40.0, 35.0])
    _, lo = write_runs(tmp_path / "b", "ff_1v26_85", [31.0, 27.5], [40.0, 35.0])
    with pytest.raises(ValueError, match="differ"):
        attribution.sample_table([rx], [lo])


def test_sample_table_refuses_a_missing_gap(tmp_path):
    rx, lo = write_runs(tmp_path, "tt_1v20_27", [31.0, 27.5], [40.0, 35.0])
    (lo / "tt_1v20_27_sample_1" / "post.log").write_text("irr_db = 40.0\niq_window_ps = 3.0\n" + boundary_gaps(25.0))
    with pytest.raises(ValueError, match="no gap_min_ps"):
        attribution.sample_table([rx], [lo])
    (lo / "tt_1v20_27_sample_1" / "post.log").write_text("irr_db = 40.0\niq_window_ps = 3.0\ngap_min_ps = 25.0\n" + boundary_gaps(25.0))
    attribution.sample_table([rx], [lo])
    log = rx / "tt_1v20_27_sample_2" / "command.log"
    log.write_text(log.read_text().replace("gap_min_ps = 20.0\n", ""))
    with pytest.raises(ValueError, match="no gap_min_ps"):
        attribution.sample_table([rx], [lo])


def gap_runs(**boundaries):
    count = len(next(iter(boundaries.values())))
    return [{f"gap{boundary}_ps": values[k] for boundary, values in boundaries.items()} for k in range(count)]


def test_gap_statistics_known_spread_in_either_order():
    runs = gap_runs(**{"01": [10.0, 14.0], "12": [30.0, 36.0], "23": [20.0, 20.5], "30": [18.0, 22.0]})
    found, held = attribution.gap_statistics(runs)
    assert found["01"] == pytest.approx({"mean": 12.0, "sigma": 2 ** 1.5, "least": 10.0})
    assert found["12"]["least"] == 30.0
    assert held
    reversed_found, _ = attribution.gap_statistics(runs[::-1])
    for boundary, gap in found.items():
        assert reversed_found[boundary] == pytest.approx(gap)


def test_gap_statistics_misses_a_wide_spread_or_an_overlap():
    # mean 6 ps against a sigma of 4.24 ps at one boundary
    _, held = attribution.gap_statistics(gap_runs(**{"01": [20.0, 21.0], "12": [3.0, 9.0], "23": [20.0, 21.0], "30": [20.0, 21.0]}))
    assert not held
    # a wide mean, but one sample overlaps
    _, held = attribution.gap_statistics(gap_runs(**{"01": [-0.5, 40.0, 40.0, 40.0, 40.0, 40.0, 40.0, 40.0, 40.0, 40.0, 40.0, 40.0],
                                                      "12": [20.0] * 11 + [21.0], "23": [20.0] * 11 + [21.0],
                                                      "30": [20.0] * 11 + [21.0]}))
    assert not held


def test_gap_statistics_refuses_missing_or_garbled_gaps():
    runs = gap_runs(**{"01": [10.0, 14.0], "12": [30.0, 36.0], "23": [20.0, 20.5], "30": [18.0, 22.0]})
    del runs[1]["gap23_ps"]
    with pytest.raises(ValueError, match="no gap23_ps"):
        attribution.gap_statistics(runs)
    runs = gap_runs(**{"01": [10.0, float("nan")], "12": [30.0, 36.0], "23": [20.0, 20.5], "30": [18.0, 22.0]})
    with pytest.raises(ValueError, match="not a number"):
        attribution.gap_statistics(runs)
    with pytest.raises(ValueError, match="at least 2"):
        attribution.gap_statistics(runs[:1])
