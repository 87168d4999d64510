# ------------------------------------------------------------------------------
# test_model_bench.py     model bench: environment, margins, supply terms
# ------------------------------------------------------------------------------
import pytest

from rotdq import model, model_bench
from tests import synthetic_parameters as synthetic


def test_bench_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(model_bench.BenchError, match="run by signoff"):
        model_bench.environment()


def test_bench_fails_on_a_garbled_supply(monkeypatch, tmp_path):
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDQ": "one",
                "SIGNOFF_TEMP": "27"}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(model_bench.BenchError, match="garbled"):
        model_bench.environment()


def records(strobes, temperatures):
    return [{"time_us": 8.0 * index, "temperature": temperature, "vddq": 1.2,
             "codes": model.Codes(32, 32, 32, strobe)}
            for index, (strobe, temperature) in enumerate(zip(strobes, temperatures))]


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_margins_pick_the_worst_record_in_either_order(order):
    params = model.Parameters(synthetic.parameters("tt"))
    centre = max(range(0, 256, 4), key=lambda code: model.margins(
        params, model.Codes(32, 32, 32, code)).timing_ui)
    strobes = [centre, centre + 12][::order]
    timing, voltage, offsets = model_bench.smallest_margins(params, records(strobes, [27, 27]))
    worse = model.margins(params, model.Codes(32, 32, 32, centre + 12)).timing_ui
    assert timing[0] == pytest.approx(worse)
    assert timing[1]["codes"].strobe == centre + 12
    assert len(offsets) == 4


def test_smallest_margins_follow_the_temperature_of_a_record():
    params = model.Parameters(synthetic.parameters("tt"))
    codes = model.Codes(32, 32, 32, 116)
    hot = model.margins(params, codes, temperature=110.0).timing_ui
    cold = model.margins(params, codes, temperature=0.0).timing_ui
    timing, _, _ = model_bench.smallest_margins(params, records([116, 116], [0.0, 110.0]))
    assert timing[0] == pytest.approx(min(hot, cold))
    assert hot != pytest.approx(cold)


def test_smallest_margins_need_a_record():
    params = model.Parameters(synthetic.parameters("tt"))
    with pytest.raises(model_bench.BenchError):
        model_bench.smallest_margins(params, [])


def test_generated_by_names_the_make_command_that_ran_the_bench(monkeypatch):
    monkeypatch.setenv("ROTDQ_GENERATED_BY", "make model CORNER=tt")
    monkeypatch.delenv("ROTDQ_MODEL_STOP", raising=False)
    assert model_bench.generated_by("tt") == "make model CORNER=tt"


def test_generated_by_falls_back_to_the_signoff_command(monkeypatch):
    monkeypatch.delenv("ROTDQ_GENERATED_BY", raising=False)
    monkeypatch.delenv("ROTDQ_MODEL_STOP", raising=False)
    assert model_bench.generated_by("slow") == \
        "signoff sim signoff/rotdq.toml model --corner slow"
    monkeypatch.setenv("ROTDQ_MODEL_STOP", "characterise")
    assert model_bench.generated_by("fast") == \
        "ROTDQ_MODEL_STOP=characterise signoff sim signoff/rotdq.toml model --corner fast"
    monkeypatch.setenv("ROTDQ_GENERATED_BY", "  ")
    assert model_bench.generated_by("fast").startswith("ROTDQ_MODEL_STOP=characterise signoff")


@pytest.mark.parametrize("order", [1, -1])
def test_strobe_end_distance_takes_the_nearer_end_in_either_order(order):
    trained = model.Codes(32, 32, 32, 120)
    strobes = [30, 240][::order]
    assert model_bench.strobe_end_distance(trained, records(strobes, [27, 27])) == 15
    assert model_bench.strobe_end_distance(trained, records([100, 130], [27, 27])) == 100
    assert model_bench.strobe_end_distance(model.Codes(32, 32, 32, 3),
                                           records([100, 130], [27, 27])) == 3


def test_strobe_end_distance_needs_a_record():
    with pytest.raises(model_bench.BenchError):
        model_bench.strobe_end_distance(model.Codes(32, 32, 32, 120), [])


def known_sensitivity():
    # 2 ns/V at code 64 and 4 ns/V at code 192 between strobe and data
    data = synthetic.parameters("tt")
    data["sensitivity"]["vddq"].update(strobe_codes=[64, 192], sample_s=[-3e-9, -5e-9],
                                       data_s=-1e-9)
    return model.Parameters(data)


@pytest.mark.parametrize("order", [1, -1])
def test_supply_terms_at_the_trained_code_and_the_worst_record(order):
    params = known_sensitivity()
    terms = model_bench.supply_terms(params, model.Codes(32, 32, 32, 64),
                                     records([128, 192][::order], [27, 27]))
    assert terms["supply_sensitivity_ps_per_mv"] == pytest.approx(-2.0)
    assert terms["supply_jitter_ps"] == pytest.approx(40.0)
    assert terms["supply_jitter_max_ps"] == pytest.approx(80.0)


def test_supply_terms_need_a_record_and_the_sensitivity():
    params = known_sensitivity()
    with pytest.raises(model_bench.BenchError):
        model_bench.supply_terms(params, model.Codes(32, 32, 32, 64), [])
    data = synthetic.parameters("tt")
    del data["sensitivity"]["vddq"]["sample_s"]
    with pytest.raises(model.ParameterError, match="sample_s"):
        model.Parameters(data)
