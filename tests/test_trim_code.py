import pytest

from benches import simulate, trim


def fake_model(monkeypatch, model_code):
    monkeypatch.setattr(trim, "parameters", lambda f_lo: ("params", {"lo": {}}))
    table = [{"code": code, "gain_db": 26.0 - abs(code - model_code), "s11_db": -20.0} for code in range(8)]
    monkeypatch.setattr(trim.receiver, "code_table", lambda params: table)
    return table


@pytest.mark.parametrize("model_code, forced", [(2, 6), (6, 2)])
def test_code_parameter_overrides_the_model_in_either_order(monkeypatch, model_code, forced):
    table = fake_model(monkeypatch, model_code)
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    assert trim.chosen_code()[0] == model_code
    monkeypatch.setenv("SIGNOFF_CODE", f"{forced}.0")
    code, printed, _, _ = trim.chosen_code()
    assert code == forced
    assert printed is table


@pytest.mark.parametrize("value, expected", [("0", 0), ("7", 7), ("5.0", 5)])
def test_code_parameter_reads_whole_numbers(monkeypatch, value, expected):
    monkeypatch.setenv("SIGNOFF_CODE", value)
    assert simulate.trim_code() == expected


@pytest.mark.parametrize("value", ["8", "-1", "6.5", "six", "", "nan"])
def test_code_parameter_refuses_garbled_values(monkeypatch, value):
    fake_model(monkeypatch, 4)
    monkeypatch.setenv("SIGNOFF_CODE", value)
    with pytest.raises(simulate.SimulationFailed, match="code ="):
        trim.chosen_code()


@pytest.mark.parametrize("value, expected", [("3", "3"), ("", None), (None, None)])
def test_mismatch_seed_only_for_a_sample(monkeypatch, value, expected):
    if value is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", value)
    assert simulate.mismatch_seed() == expected
