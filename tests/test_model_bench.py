# ------------------------------------------------------------------------------
# test_model_bench.py     model bench: environment and smallest margins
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
