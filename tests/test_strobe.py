# ------------------------------------------------------------------------------
# test_strobe.py     strobe bench measurements on synthetic waveforms
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from rotdq import strobe

VDD = 1.2
STEP = 1e-12
LINE_LAG = 150e-12         # pad crossing to the line input
CODE_LAG = 150e-12         # rising edge of out to a new code on c0..c7
RAMP = 20e-12


# ---------------------------------------------------------------- synthetic run

def ramp_wave(time, transitions, start_level):
    """Rail-to-rail wave toggling at each transition time with RAMP edges."""
    wave = np.full(time.shape, VDD if start_level else 0.0)
    level = start_level
    for moment in transitions:
        target = 0.0 if level else VDD
        share = np.clip((time - moment) / RAMP + 0.5, 0.0, 1.0)
        wave = np.where(time >= moment - RAMP / 2, wave * (1 - share) + target * share, wave)
        level = not level
    return wave


def synthetic_run(delay_of_code, codes=None, drop_out_edge=None, runt_at=None,
                  extra_word_edge=False):
    """Waves of a line whose delay follows delay_of_code, under the bench's
    code sequence and timing: the code moves after each rising edge of out and
    is latched on its falling edge."""
    codes = strobe.code_sequence() if codes is None else codes
    stop = strobe.STROBE_START + (len(codes) + 3) * strobe.PERIOD
    pad_edges = np.arange(strobe.STROBE_START, stop - 4e-9, strobe.PERIOD / 2)

    out_edges, port_changes = [], [(0.0, codes[0])]
    state = 0
    for index, pad in enumerate(pad_edges):
        line = pad + LINE_LAG
        falls = [edge for number, edge in enumerate(out_edges) if number % 2 == 1 and edge < line]
        code = codes[0]
        if falls:
            last = falls[-1]
            code = [value for moment, value in port_changes if moment <= last][-1]
        edge = pad + delay_of_code(code)
        if out_edges and edge <= out_edges[-1]:
            raise ValueError("synthetic delays must not reorder edges")
        out_edges.append(edge)
        if index % 2 == 0:
            state = min(state + 1, len(codes) - 1)
            port_changes.append((edge + CODE_LAG, codes[state]))

    time = np.arange(0.0, stop, STEP)
    pad_wave = ramp_wave(time, pad_edges, False)
    out_list = list(out_edges)
    if drop_out_edge is not None:
        del out_list[drop_out_edge:drop_out_edge + 2]
    if runt_at is not None:
        out_list += [runt_at, runt_at + 60e-12]
        out_list.sort()
    out_wave = ramp_wave(time, out_list, False)
    rises = np.asarray(out_edges[0::2])
    word = list(rises[1::4])
    word_edges = sorted(word + [moment + 2e-9 for moment in word])
    if extra_word_edge:
        middle = word_edges[20]
        word_edges += [middle + 0.4e-9, middle + 0.45e-9]
        word_edges.sort()
    waves = {
        "time": time,
        "v(inp)": pad_wave,
        "v(inn)": VDD - pad_wave,
        "v(strobe)": ramp_wave(time, pad_edges + LINE_LAG, False),
        "v(out)": out_wave,
        "v(outb)": VDD - out_wave,
        "v(rx_clk250)": ramp_wave(time, word_edges, False),
    }
    for bit in range(8):
        moments = [moment for moment, _ in port_changes[1:]]
        levels = [(value >> bit) & 1 for _, value in port_changes]
        toggles = [moment for moment, before, after in zip(moments, levels, levels[1:])
                   if before != after]
        waves[f"v(c{bit})"] = ramp_wave(time, toggles, bool(levels[0]))
    return time, waves


def linear(code):
    return 500e-12 + 10e-12 * code


# ---------------------------------------------------------------- sequence

def test_sequence_crosses_every_seam_both_ways():
    codes = strobe.code_sequence()
    pairs = set(zip(codes, codes[1:]))
    for tap in range(31):
        assert (8 * tap + 7, 8 * tap + 8) in pairs
        assert (8 * tap + 8, 8 * tap + 7) in pairs
    for fine in range(7):
        assert (fine, fine + 1) in pairs and (fine + 1, fine) in pairs
        assert (248 + fine, 249 + fine) in pairs and (249 + fine, 248 + fine) in pairs


def test_sequence_moves_the_tap_by_one_at_most():
    codes = strobe.code_sequence()
    for before, after in zip(codes, codes[1:]):
        assert abs(after // 8 - before // 8) <= 1
        if after // 8 != before // 8:
            assert abs(after - before) == 1


def test_state_table_holds_each_code():
    table = strobe.state_table([0, 5, 128]).splitlines()
    assert table[1] == "0 0s 0s 0s 0s 0s 0s 0s 0s 0 -> 1"
    assert table[2] == "1 1s 0s 1s 0s 0s 0s 0s 0s 0 -> 2"
    assert table[3] == "2 0s 0s 0s 0s 0s 0s 0s 1s 0 -> 2"


# ---------------------------------------------------------------- figures

@pytest.fixture(scope="module")
def linear_run():
    return synthetic_run(linear)


def test_linear_line(linear_run):
    time, waves = linear_run
    result, glitches, delays = strobe.analyse(time, waves, VDD)
    assert result.step_max_ps == pytest.approx(10.0, abs=0.2)
    assert result.seam_step_min_ps == pytest.approx(10.0, abs=0.2)
    assert result.seam_step_max_ps == pytest.approx(10.0, abs=0.2)
    assert result.range_ps == pytest.approx(2550.0, abs=1.0)
    assert result.insertion_ps == pytest.approx(500.0, abs=1.0)
    assert result.fine_ratio_min == pytest.approx(1.0, abs=0.01)
    assert result.fine_ratio_max == pytest.approx(1.0, abs=0.01)
    assert result.monotonic == 1
    assert result.seams == 31
    assert result.steps >= 2 * (31 + 14) - 4
    assert glitches == 0
    measured = [delays[(47, rising)] for rising in (True, False) if (47, rising) in delays]
    assert measured and all(value == pytest.approx(linear(47), abs=0.5e-12) for value in measured)


def test_steps_twice_as_large():
    time, waves = synthetic_run(lambda code: 500e-12 + 20e-12 * code)
    result, _, _ = strobe.analyse(time, waves, VDD)
    assert result.step_max_ps == pytest.approx(20.0, abs=0.2)
    assert result.range_ps == pytest.approx(5100.0, abs=1.0)


def test_falling_delay_is_not_monotonic():
    time, waves = synthetic_run(lambda code: 3100e-12 - 10e-12 * code)
    result, _, _ = strobe.analyse(time, waves, VDD)
    assert result.monotonic == 0
    assert result.seam_step_min_ps == pytest.approx(-10.0, abs=0.2)
    assert result.range_ps == pytest.approx(-2550.0, abs=1.0)


@pytest.mark.parametrize("first, second", [(25e-12, -30e-12), (-30e-12, 25e-12)])
def test_worst_step_in_either_order(first, second):
    def delay(code):
        value = 600e-12 + 10e-12 * code
        if code > 100:
            value += first - 10e-12
        if code > 200:
            value += second - 10e-12
        return value
    samples = [strobe.Sample(code, True, delay(code), index)
               for index, code in enumerate(range(256))]
    result = strobe.figures(samples)
    assert result.step_max_ps == pytest.approx(30.0, abs=0.01)
    assert result.monotonic == 0


def test_short_fine_span_shows_in_the_seams():
    # fine steps of 7 ps on coarse stages of 80 ps: seam 31 ps, span 0.7 stages
    def delay(code):
        return 500e-12 + 80e-12 * (code // 8) + 7e-12 * (code % 8)
    samples = [strobe.Sample(code, True, delay(code), index)
               for index, code in enumerate(range(256))]
    result = strobe.figures(samples)
    assert result.seam_step_max_ps == pytest.approx(31.0, abs=0.01)
    assert result.fine_ratio_max == pytest.approx(0.7, abs=0.001)


# ---------------------------------------------------------------- glitches

def test_runt_on_out_is_counted():
    time, waves = synthetic_run(linear, runt_at=60.123e-9)
    _, glitches, _ = strobe.analyse(time, waves, VDD)
    assert glitches >= 2


def test_extra_word_clock_edge_is_counted(linear_run):
    time, waves = synthetic_run(linear, extra_word_edge=True)
    _, glitches, _ = strobe.analyse(time, waves, VDD)
    assert glitches >= 1


def test_lost_out_edge_fails():
    time, waves = synthetic_run(linear, drop_out_edge=101)
    with pytest.raises(strobe.StrobeError):
        strobe.analyse(time, waves, VDD)


def test_word_clock_count():
    out = np.arange(0, 40e-9, 1e-9) + 0.3e-9
    word = np.arange(0, 40e-9, 4e-9) + 0.5e-9
    assert strobe.word_clock_errors(out, word) == 0
    assert strobe.word_clock_errors(out, np.delete(word, 4)) == 4
    assert strobe.word_clock_errors(out, np.sort(np.append(word, 18.6e-9))) == 4


def test_runt_count_direct():
    time = np.arange(0, 10e-9, 1e-12)
    moments = [1e-9, 1.5e-9, 2e-9, 2.1e-9, 3e-9, 3.5e-9]
    wave = ramp_wave(time, moments, False)
    assert strobe.runt_count(time, wave, VDD / 2, 0.5e-9) == 1


# ---------------------------------------------------------------- bad input

def test_missing_waveform_fails(linear_run):
    time, waves = linear_run
    broken = dict(waves)
    del broken["v(rx_clk250)"]
    with pytest.raises(strobe.StrobeError):
        strobe.analyse(time, broken, VDD)


def test_missing_code_bit_fails(linear_run):
    time, waves = linear_run
    broken = dict(waves)
    del broken["v(c5)"]
    with pytest.raises(strobe.StrobeError):
        strobe.analyse(time, broken, VDD)


def test_code_bits_must_be_eight():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(strobe.StrobeError):
        strobe.port_codes(time, [time] * 7, 0.6)


def test_no_samples_fails():
    with pytest.raises(strobe.StrobeError):
        strobe.figures([])


def test_missing_code_fails():
    samples = [strobe.Sample(code, True, 1e-9 + code * 1e-11, code) for code in range(200)]
    with pytest.raises(strobe.StrobeError):
        strobe.figures(samples)


def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(strobe.StrobeError):
        strobe.environment()
