# ------------------------------------------------------------------------------
# test_closed_loop.py     harness helpers of the closed-loop logic bench
# ------------------------------------------------------------------------------
import dataclasses
import pathlib
import random

import pytest

from rotdq import closed_loop, model, training
from rotdq.closed_loop import stream_errors
from rotdq.cocotb_run import count_results

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "model_tt.json"


# ---------------------------------------------------------------- word streams
_words = random.Random(5)
SENT = [_words.getrandbits(16) for _ in range(40)]


def test_stream_matches_from_its_first_words():
    assert stream_errors(SENT, SENT[3:30]) == (0, 27 * 16, 3)


def test_stream_counts_a_planted_bit_error():
    received = SENT[2:20]
    received[7] ^= 0x0100
    assert stream_errors(SENT, received) == (1, 18 * 16, 2)


def test_stream_counts_a_dropped_word_in_full_after_it():
    received = SENT[:10] + SENT[11:20]
    errors, bits, start = stream_errors(SENT, received)
    assert start == 0 and bits == 19 * 16
    assert errors >= 16 * 9 / 2


def test_stream_counts_an_extra_idle_word_and_words_past_the_end():
    received = SENT[:10] + [0x5A3C] + SENT[10:]
    errors, bits, _ = stream_errors(SENT, received)
    assert errors >= 16 and bits == 41 * 16
    assert stream_errors(SENT, SENT[36:] + [0, 0])[0] == 32


def test_stream_found_nowhere_counts_every_bit():
    received = [word ^ 0xFFFF for word in SENT[:8]]
    assert stream_errors(SENT, received) == (8 * 16, 8 * 16, None)
    assert stream_errors(SENT, []) == (0, 0, None)


# ---------------------------------------------------------------- shared decision tables
def run_lane(lane, steps=600):
    bytes_in = random.Random(2)
    out = []
    for step in range(steps):
        vref = 2 + (step // 37) % 60
        strobe = 40 + (step // 5) % 160
        codes = model.Codes(driver=33, termination=33, vref=vref, strobe=strobe)
        out.append(lane.cycle(bytes_in.getrandbits(8), codes))
    return out


def test_shared_lane_decides_as_the_model():
    parameters = model.Parameters.load(PARAMETERS)
    plain = run_lane(model.Lane(parameters, seed=4))
    shared = run_lane(closed_loop.SharedLane(parameters, seed=4))
    assert shared == plain
    assert len(set(plain)) > 20


def test_shared_lane_with_a_wrong_threshold_differs():
    parameters = model.Parameters.load(PARAMETERS)
    plain = run_lane(model.Lane(parameters, seed=4))

    class ShiftedVref(closed_loop.SharedLane):
        def decider(self, codes):
            return super().decider(dataclasses.replace(codes, vref=min(codes.vref + 4, 63)))

    assert run_lane(ShiftedVref(parameters, seed=4)) != plain


def test_shared_lane_clears_its_tables_with_the_conditions():
    parameters = model.Parameters.load(PARAMETERS)
    lane = closed_loop.SharedLane(parameters, seed=4)
    run_lane(lane, 50)
    assert lane.shared
    lane.set_conditions(temperature=parameters.temperature + 20)
    assert not lane.shared


# ---------------------------------------------------------------- values and maps
@pytest.mark.parametrize("value, unknown", [("0101", 0), ("01x1", 1), ("zzzz", 4), ("X0Z1", 2)])
def test_unknown_bits(value, unknown):
    assert closed_loop.unknown_bits(value) == unknown


def test_map_by_code_places_coarse_and_fine_columns():
    rows = [[row * 100 + column for column in range(64)] for row in range(64)]
    table = closed_loop.map_by_code(rows, left_window=70, right_window=140, fine=True)
    assert table[3][8 * 5 + 4] == 305 and table[4][8 * 5] == 405
    assert table[3][70] == 332 and table[3][85] == 347
    assert table[3][140] == 348 and table[3][155] == 363
    assert table[3][1] is None
    coarse = closed_loop.map_by_code(rows, left_window=70, right_window=140, fine=False)
    assert coarse[3][70] is None and coarse[3][76] == 309


# ---------------------------------------------------------------- results files
def write_results(path, cases):
    body = "".join(f'<testcase name="{name}">{inner}</testcase>' for name, inner in cases)
    path.write_text(f'<testsuites><testsuite name="all">{body}</testsuite></testsuites>')


def test_results_count_skips_out_and_failures_in(tmp_path):
    path = tmp_path / "results.xml"
    write_results(path, [("a", ""), ("b", "<skipped />"), ("c", "<failure />"),
                         ("d", "<error />"), ("e", "")])
    assert count_results(path) == (4, 2, ["c", "d"])


def test_results_missing_or_garbled_fail(tmp_path):
    with pytest.raises(RuntimeError):
        count_results(tmp_path / "none.xml")
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testsuite>")
    with pytest.raises(RuntimeError):
        count_results(path)


# ---------------------------------------------------------------- training interface
@pytest.mark.parametrize("vddq, end", [(1.2, 1.14), (1.14, 1.197), (1.26, 1.197)])
def test_vddq_ramp_stays_in_the_supply_range(vddq, end):
    class Corner:
        pass
    corner = Corner()
    corner.vddq = vddq
    start, stop = training.vddq_ramp_ends(corner, 0.05)
    assert start == vddq and stop == pytest.approx(end)


def test_training_fails_without_a_simulator(monkeypatch, tmp_path):
    parameters = model.Parameters.load(PARAMETERS)
    monkeypatch.setattr(training.shutil, "which", lambda name: None)
    with pytest.raises(training.TrainingError):
        training.train(parameters, work=tmp_path)


@pytest.mark.parametrize("options", [{"latency_bits": -1}, {"latency_bits": 1.5},
                                     {"simulator": "xcelium"}])
def test_training_rejects_bad_settings(tmp_path, options):
    parameters = model.Parameters.load(PARAMETERS)
    with pytest.raises(training.TrainingError):
        training.train(parameters, work=tmp_path, **options)


def test_training_rejects_other_parameters(tmp_path):
    with pytest.raises(training.TrainingError):
        training.train({"corner": "tt"}, work=tmp_path)
