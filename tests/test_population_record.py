import numpy as np
import pytest

from benches import noise, population_record, records
from model import population, receiver

NOMINAL = receiver.figures(receiver.nominal(868e6))


def test_mismatch_spread_of_printed_samples():
    text = ("params tt_1v20_27: r_sw=8.2648\n"
            "params tt_1v20_27 mismatch: r_sw=8.2592..8.3008(sigma 0.0294), c_rf=2.982e-13..2.983e-13(sigma 6.93e-17), c_dac7=0\n")
    spread = records.spreads(text, "params")["tt_1v20_27"]
    assert spread["r_sw"] == {"low": 8.2592, "high": 8.3008, "sigma": 0.0294}
    assert spread["c_rf"]["sigma"] == pytest.approx(6.93e-17)
    assert spread["c_dac7"] == {"low": 0.0, "high": 0.0, "sigma": 0.0}


def test_samples_must_match_the_printed_spread():
    samples = {f"tt_1v20_27 sample={k}": {name: value * (1 + share) for name, value in NOMINAL.items()}
               for k, share in enumerate([0.01, -0.03, 0.002])}
    spread = {name: {"low": min(v[name] for v in samples.values()), "high": max(v[name] for v in samples.values()),
                     "sigma": 0.0} for name in population.NAMES}
    population_record.check_spread(samples, spread)
    spread["r_sw"] = dict(spread["r_sw"], high=spread["r_sw"]["high"] * 1.001)
    with pytest.raises(ValueError, match="r_sw"):
        population_record.check_spread(samples, spread)


def test_mismatch_spread_refuses_garbled_lines():
    with pytest.raises(ValueError, match="garbled"):
        records.spreads("params tt_1v20_27 mismatch: r_sw=8.25..(sigma 0.03)\n", "params")
    with pytest.raises(ValueError, match="garbled"):
        records.spreads("params tt_1v20_27 mismatch: r_sw=8.2 and 4 more\n", "params")
    with pytest.raises(ValueError, match="no mismatch"):
        records.spreads("params tt_1v20_27: r_sw=8.2648\n", "params")


def test_noise_runs_split_by_code():
    log = "head\nnoise_run_code 0\nonoise_spectrum = 1e-8\nnoise_run_code 7\nonoise_spectrum = 2e-8\n"
    runs = noise.split_runs(log)
    assert [code for code, _ in runs] == [0, 7]
    assert noise.device_noise(runs[1][1]) == {"spectrum": 2e-8}
    assert noise.split_runs("no marks at all\n") == []
    for mark in ("x", "8"):
        with pytest.raises(Exception, match="garbled"):
            noise.split_runs(f"noise_run_code {mark}\nonoise_spectrum = 1e-8\n")


def test_recovery_lines_need_every_corner():
    runs = {corner: {"code": 4, "tau_gate_ns": 19.0, "tau_cm_ns": 18.6, "tau_blocks_ns": 21.7, "model_recovery_us": 0.105}
            for corner in population_record.CORNERS}
    lines = population_record.recovery_lines(runs)
    assert "| tt_1v20_27 | 4 | 19.0 | 18.6 | 21.7 | 0.105 |" in lines
    with pytest.raises(ValueError, match="no recovery_model run at ff_1v26_85"):
        population_record.recovery_lines({corner: runs[corner] for corner in population_record.CORNERS[:2]})
    del runs["ss_1v14_m40"]["tau_cm_ns"]
    with pytest.raises(ValueError, match="lacks 'tau_cm_ns'"):
        population_record.recovery_lines(runs)


def test_corner_lines_need_both_runs_at_every_corner():
    params_runs = {corner: NOMINAL for corner in population_record.CORNERS}
    noise_runs = {corner: {f"nf_code{code}_db": 7.0 + 0.1 * code for code in range(receiver.CODES)}
                  for corner in population_record.CORNERS}
    lines = population_record.corner_lines(params_runs, noise_runs)
    assert sum("(chosen)" in line for line in lines) == 3
    assert sum(line.startswith("| 7 ") and line.endswith("| 7.70 |") for line in lines) == 3

    with pytest.raises(ValueError, match="no params or params_noise run at ff_1v26_85"):
        population_record.corner_lines(params_runs, {corner: noise_runs[corner] for corner in population_record.CORNERS[:2]})
    noise_runs["tt_1v20_27"] = {name: value for name, value in noise_runs["tt_1v20_27"].items() if name != "nf_code3_db"}
    with pytest.raises(ValueError, match="lacks nf_code3_db"):
        population_record.corner_lines(params_runs, noise_runs)


def test_population_lines_quote_shares_codes_and_losses():
    counts = {(24.0, 28.0): {"test": 990, "held": 990, "own": 995, "lost": {}},
              (25.0, 27.0): {"test": 900, "held": 850, "own": 880,
                             "lost": {(1.26, 85.0, "high"): 20, (1.14, -40.0, "low"): 30}}}
    codes_found = np.array([10, 0, 0, 50, 300, 400, 200, 40, 0])
    checked = {"parts": 100, "gain_test_db": 0.01, "s11_test_db": 0.2, "codes_differ": 0,
               "gain_range_db": 0.02, "gain_own_db": 0.03}
    sigma = np.full(len(population.NAMES), 0.01)
    lines = population_record.population_lines(1000, 868, sigma, 16, checked, counts, codes_found)
    text = "\n".join(lines)

    assert "binomial standard error of a share is 1.581% at most" in text
    assert "| 24 to 28 | 99.0 | 99.0 | 99.5 |" in lines
    assert "| 25 to 27 | 90.0 | 85.0 | 88.0 |" in lines
    assert "| parts (%) | 0.0 | 0.0 | 5.0 | 30.0 | 40.0 | 20.0 | 4.0 | 0.0 | 1.0 |" in lines
    assert "Every part within 24 to 28 dB at the test condition stays there over the range." in lines
    assert "(5.00% of the population)" in text

    # the worst condition first
    low, high = lines.index("| 1.14 | -40 | low | 3.00 |"), lines.index("| 1.26 | 85 | high | 2.00 |")
    assert low < high
    assert "| r_sw | 1 |" in lines
    assert "on the first 100 parts" in text


def test_main_refuses_bad_options_and_missing_runs(tmp_path):
    runs = tmp_path / "model.txt"
    runs.write_text("params tt_1v20_27: r_sw=8.2648\n")
    for options in (["--jobs", "0"], ["--checked", "0"], ["--size", "10", "--checked", "11"]):
        with pytest.raises(ValueError, match="--jobs and --checked"):
            population_record.main([str(runs), "--samples", str(tmp_path), *options])
    with pytest.raises(SystemExit):
        population_record.main([str(runs)])
    with pytest.raises(ValueError, match="params_noise"):
        population_record.main([str(runs), "--samples", str(tmp_path)])
