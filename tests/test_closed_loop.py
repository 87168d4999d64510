# ------------------------------------------------------------------------------
# test_closed_loop.py     harness helpers of the closed-loop logic bench
# ------------------------------------------------------------------------------
import dataclasses
import pathlib
import random

import pytest

from rotdq import closed_loop, model, training
from rotdq.closed_loop import stream_errors, stream_runs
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


# ---------------------------------------------------------------- realigned streams
def misframed(words, shift=2):
    """words as a receiver framed shift bits late takes them."""
    return [((words[index] >> shift) | (words[index + 1] << (16 - shift))) & 0xFFFF
            for index in range(len(words) - 1)]


def test_runs_of_an_unbroken_stream_are_good():
    assert stream_runs(SENT, SENT[3:30]) == ([True] * 27, 0)
    assert stream_runs(SENT, []) == ([], 0)


def test_misframed_words_are_bad_and_the_realigned_run_good():
    received = SENT[:10] + misframed(SENT[10:21]) + SENT[24:40]
    good, skipped = stream_runs(SENT, received)
    assert good == [True] * 10 + [False] * 10 + [True] * 16
    assert skipped == 24 - 10


def test_a_run_shorter_than_the_anchor_is_not_good():
    received = SENT[:10] + SENT[30:33] + [0x1234] + SENT[34:40]
    good, skipped = stream_runs(SENT, received)
    assert good == [True] * 10 + [False] * 4 + [True] * 6
    assert skipped == 34 - 10


def test_a_run_never_starts_earlier_in_sent():
    received = SENT[:20] + SENT[4:12]
    good, _ = stream_runs(SENT, received)
    assert good == [True] * 20 + [False] * 8


def test_a_stream_found_nowhere_has_no_good_word():
    assert stream_runs(SENT, [word ^ 0x8001 for word in SENT]) == ([False] * 40, 0)


@pytest.mark.parametrize("sent, received, anchor", [
    (SENT, SENT[:5] + [None], 4),
    (SENT, SENT[:5] + [0x10000], 4),
    (SENT, SENT[:5] + [-1], 4),
    (SENT, SENT[:5] + ["0x1"], 4),
    (SENT[:5] + [True], SENT[:5], 4),
    (SENT, SENT[:5], 0),
])
def test_garbled_streams_raise(sent, received, anchor):
    with pytest.raises(closed_loop.LoopError):
        stream_runs(sent, received, anchor)


# ---------------------------------------------------------------- lost strobe edges
class EchoLane:
    """A lane that returns each byte it is sent in the same cycle."""

    parameters = "echo"

    def cycle(self, tx_byte, codes):
        return tx_byte


def codes_at(strobe):
    return model.Codes(driver=32, termination=32, vref=32, strobe=strobe)


def bits_of(values):
    return [(value >> bit) & 1 for value in values for bit in range(8)]


def run_echo(lane, sent, strobes=None, lose_at=()):
    out = []
    for cycle, byte in enumerate(sent):
        if cycle in lose_at:
            lane.lose_edge()
        out.append(lane.cycle(byte, codes_at(strobes[cycle] if strobes else 128)))
    return out


# A lost edge removes the two bits that would come next, so the bits after
# it arrive two bit times early; one byte of latency holds them.
@pytest.mark.parametrize("cycle", [5, 9])
def test_a_lost_edge_drops_two_bits(cycle):
    sent = [random.Random(cycle).getrandbits(8) for _ in range(16)]
    lane = closed_loop.EdgeLoss(EchoLane())
    out = run_echo(lane, sent, lose_at={cycle})
    stream = [0] * 8 + bits_of(sent)
    expected = stream[:8 * cycle] + stream[8 * cycle + 2:]
    assert bits_of(out) == expected[:8 * len(sent)]
    assert lane.losses == [cycle]
    assert lane.parameters == "echo"


def test_no_lost_edge_returns_every_byte_one_cycle_late():
    sent = list(range(1, 17))
    assert run_echo(closed_loop.EdgeLoss(EchoLane()), sent) == [0] + sent[:-1]


# Steps across seam 64 lose an edge each way; steps beside it lose none.
@pytest.mark.parametrize("strobes, losses", [
    ([60, 61, 62, 63, 63, 63, 63, 63], []),
    ([60, 62, 64, 66, 66, 66, 66, 66], [2]),
    ([66, 64, 63, 62, 62, 62, 62, 62], [2]),
    ([60, 62, 64, 66, 64, 63, 61, 61], [2, 5]),
    ([60, 68, 60, 60, 60, 60, 60, 60], [1, 2]),
])
def test_seams_lose_an_edge_at_every_crossing(strobes, losses):
    lane = closed_loop.EdgeLoss(EchoLane(), seams=[64])
    run_echo(lane, list(range(len(strobes))), strobes)
    assert lane.losses == losses


def test_more_losses_than_held_bits_raise():
    lane = closed_loop.EdgeLoss(EchoLane())
    with pytest.raises(closed_loop.LoopError):
        run_echo(lane, list(range(8)), lose_at={1, 2, 3, 4, 5})
    deeper = closed_loop.EdgeLoss(EchoLane(), depth=2)
    run_echo(deeper, list(range(8)), lose_at={1, 2, 3, 4, 5})
    assert deeper.losses == [1, 2, 3, 4, 5]


@pytest.mark.parametrize("options", [{"seams": [0]}, {"seams": [256]}, {"seams": ["64"]},
                                     {"seams": [True]}, {"depth": 0}, {"depth": 1.5}])
def test_edge_loss_rejects_bad_settings(options):
    with pytest.raises(closed_loop.LoopError):
        closed_loop.EdgeLoss(EchoLane(), **options)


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
