# ------------------------------------------------------------------------------
# test_strobe.py     strobe bench measurements on synthetic waveforms
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from rotdq import strobe

VDD = 1.2
STEP = 2e-12
LINE_LAG = 150e-12         # pad crossing to the line input
CODE_LAG = 150e-12         # rising edge of out to a new code on c0..c7
ENTRY_LAG = 100e-12        # line input to the entry node
RAMP = 20e-12
STALE = 37e-12             # extra delay of an edge that leaves through the old entry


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


def synthetic_run(delay_of_code, run=None, release=0.0, drop_out_edge=None,
                  runt_after=None, extra_word_edge=False, stop=None):
    """Waves of a line whose settled delay follows delay_of_code, under the
    bench's state machine: the code moves after each rising edge of out and is
    latched on its falling edge.  After a change that moves the entry, edges
    reaching the line within release of the latch leave through the old entry
    with the old code's delay plus STALE, and dip the old entry node."""
    run = strobe.RUNS[0] if run is None else run
    states = run.states
    stop = run.stop if stop is None else stop
    pad_edges = np.arange(strobe.STROBE_START, stop - 0.3e-9, strobe.PERIOD / 2)

    out_edges, port_changes = [], [(0.0, states[0])]
    latches = [(0.0, states[0], states[0])]       # moment, code, previous code
    dips = {tap: [] for tap in range(32)}
    state = 0
    for index, pad in enumerate(pad_edges):
        line = pad + LINE_LAG
        moment, code, previous = [entry for entry in latches if entry[0] <= line][-1]
        stale = strobe.entry_moves(previous, code) and line < moment + release
        edge = pad + (delay_of_code(previous) + STALE if stale else delay_of_code(code))
        if index % 2 == 0:
            dips[code // 8].append(line + ENTRY_LAG)
            if stale:
                dips[previous // 8].append(line + ENTRY_LAG)
        if out_edges and edge <= out_edges[-1]:
            raise ValueError("synthetic delays must not reorder edges")
        out_edges.append(edge)
        if index % 2 == 0:
            state = min(state + 1, len(states) - 1)
            port_changes.append((edge + CODE_LAG, states[state]))
        else:
            taken = [value for change, value in port_changes if change <= edge][-1]
            if taken != latches[-1][1]:
                latches.append((edge, taken, latches[-1][1]))

    time = np.arange(0.0, stop, STEP)
    pad_wave = ramp_wave(time, pad_edges, False)
    out_list = list(out_edges)
    if drop_out_edge is not None:
        del out_list[drop_out_edge:drop_out_edge + 2]
    if runt_after is not None:
        # a double edge: out returns 50 ps after an edge and follows it again
        runt_at = out_edges[runt_after] + 50e-12
        out_list += [runt_at, runt_at + 50e-12]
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
    for tap, moments in dips.items():
        toggles = sorted(moments + [moment + 0.5e-9 for moment in moments])
        waves[strobe.entry_node(tap)] = ramp_wave(time, toggles, True)
    for bit in range(8):
        moments = [moment for moment, _ in port_changes[1:]]
        levels = [(value >> bit) & 1 for _, value in port_changes]
        toggles = [moment for moment, before, after in zip(moments, levels, levels[1:])
                   if before != after]
        waves[f"v(c{bit})"] = ramp_wave(time, toggles, bool(levels[0]))
    return waves


def both_runs(delay_of_code, extra=0.0, **options):
    """Both runs; extra lengthens them for delays beyond the bench's tails."""
    return {run.name: synthetic_run(delay_of_code, run, stop=run.stop + extra, **options)
            for run in strobe.RUNS}


def linear(code):
    return 500e-12 + 10e-12 * code


# ---------------------------------------------------------------- sequence

def test_runs_cross_every_seam_in_each_direction():
    up, down = (run.codes for run in strobe.RUNS)
    rising, falling = set(zip(up, up[1:])), set(zip(down, down[1:]))
    for tap in range(31):
        assert (8 * tap + 7, 8 * tap + 8) in rising
        assert (8 * tap + 8, 8 * tap + 7) in falling
    for fine in range(7):
        assert (fine, fine + 1) in rising and (fine + 1, fine) in falling
        assert (248 + fine, 249 + fine) in rising and (249 + fine, 248 + fine) in falling
    assert up[0] == 0 and up[-1] == 255 and down[0] == 255 and down[-1] == 0


def test_sequence_moves_the_tap_by_one_at_most():
    for run in strobe.RUNS:
        for before, after in zip(run.codes, run.codes[1:]):
            assert abs(after // 8 - before // 8) <= 1
            if after // 8 != before // 8:
                assert abs(after - before) == 1


def test_codes_are_held():
    states = strobe.expand([7, 8, 15])
    assert states == ([7] * strobe.SETTLE_STATES + [8] * strobe.HOLD_ENTRY
                      + [15] * strobe.HOLD_FINE)
    assert strobe.HOLD_ENTRY >= 2


def test_state_table_holds_each_code():
    table = strobe.state_table([0, 5, 128]).splitlines()
    assert table[1] == "0 0s 0s 0s 0s 0s 0s 0s 0s 0 -> 1"
    assert table[2] == "1 1s 0s 1s 0s 0s 0s 0s 0s 0 -> 2"
    assert table[3] == "2 0s 0s 0s 0s 0s 0s 0s 1s 0 -> 2"


# ---------------------------------------------------------------- figures

@pytest.fixture(scope="module")
def linear_runs():
    return both_runs(linear)


def test_linear_line(linear_runs):
    result, per_run, delays = strobe.analyse(linear_runs, VDD)
    assert result.step_max_ps == pytest.approx(10.0, abs=0.2)
    assert result.seam_step_min_ps == pytest.approx(10.0, abs=0.2)
    assert result.seam_step_max_ps == pytest.approx(10.0, abs=0.2)
    assert result.range_ps == pytest.approx(2550.0, abs=1.0)
    assert result.insertion_ps == pytest.approx(500.0, abs=1.0)
    assert result.fine_ratio_min == pytest.approx(1.0, abs=0.01)
    assert result.fine_ratio_max == pytest.approx(1.0, abs=0.01)
    assert result.monotonic == 1
    assert result.seams == 31
    # 7 fine steps at each end tap in each run, timed on both edges; a seam
    # is timed on the edges that its entry hold keeps after the entry opens
    samples = [sample for run in per_run.values() for sample in run.samples]
    fine = [step for step in strobe.adjacent_steps(samples) if step.low % 8 != 7]
    assert len(fine) == 4 * 14
    assert 4 * 14 + 2 * 31 <= result.steps <= 4 * 45
    assert sum(run.glitches for run in per_run.values()) == 0
    for code in (0, 47, 255):
        assert delays[(code, True)] == pytest.approx(linear(code), abs=0.5e-12)
        assert delays[(code, False)] == pytest.approx(linear(code), abs=0.5e-12)


def test_late_release_is_not_timed():
    # Edges within half a period of a seam step leave through the old entry,
    # and the old entry node dips until about 1.1 periods after the latch.
    runs = both_runs(linear, release=0.5e-9)
    result, per_run, _ = strobe.analyse(runs, VDD)
    assert result.step_max_ps == pytest.approx(10.0, abs=0.2)
    assert result.monotonic == 1
    assert result.seams == 31
    assert result.fine_ratio_max == pytest.approx(1.0, abs=0.01)
    for run in per_run.values():
        assert run.release_max > 0.9e-9
        assert run.release_max < 1.4e-9


def test_release_longer_than_the_hold_is_unsettled():
    run = strobe.RUNS[0]
    waves = synthetic_run(linear, run, release=2.6e-9)
    result = strobe.analyse_run(waves["time"], waves, VDD, run.name)
    assert len(result.unsettled) >= 15
    # no edge that left through the old entry is timed
    for sample in result.samples:
        assert sample.delay == pytest.approx(linear(sample.code), abs=0.5e-12)
    result, per_run, _ = strobe.analyse(both_runs(linear, release=2.6e-9), VDD)
    assert result.seams < 31
    assert all(len(run.unsettled) >= 15 for run in per_run.values())


def test_linear_line_has_every_hold_settled(linear_runs):
    _, per_run, _ = strobe.analyse(linear_runs, VDD)
    assert all(run.unsettled == [] for run in per_run.values())


def test_steps_twice_as_large():
    runs = both_runs(lambda code: 500e-12 + 20e-12 * code, extra=6e-9)
    result, _, _ = strobe.analyse(runs, VDD)
    assert result.step_max_ps == pytest.approx(20.0, abs=0.2)
    assert result.range_ps == pytest.approx(5100.0, abs=1.0)


def test_falling_delay_is_not_monotonic():
    runs = both_runs(lambda code: 3100e-12 - 10e-12 * code, extra=6e-9)
    result, _, _ = strobe.analyse(runs, VDD)
    assert result.monotonic == 0
    assert result.seam_step_min_ps == pytest.approx(-10.0, abs=0.2)
    assert result.range_ps == pytest.approx(-2550.0, abs=1.0)


def samples_of(delay, codes=range(256)):
    return [strobe.Sample(code, True, delay(code), index) for index, code in enumerate(codes)]


@pytest.mark.parametrize("first, second", [(25e-12, -30e-12), (-30e-12, 25e-12)])
def test_worst_step_in_either_order(first, second):
    def delay(code):
        value = 600e-12 + 10e-12 * code
        if code > 100:
            value += first - 10e-12
        if code > 200:
            value += second - 10e-12
        return value
    result = strobe.figures(samples_of(delay))
    assert result.step_max_ps == pytest.approx(30.0, abs=0.01)
    assert result.monotonic == 0


@pytest.mark.parametrize("short, long", [(0.7, 1.3), (1.3, 0.7)])
def test_fine_span_extremes_in_either_order(short, long):
    # fine steps of short and long shares of an 80 ps stage on taps 3 and 20
    def delay(code):
        tap, fine = divmod(code, 8)
        share = {3: short, 20: long}.get(tap, 1.0)
        return 500e-12 + 80e-12 * tap + share * 10e-12 * fine
    result = strobe.figures(samples_of(delay))
    assert result.fine_ratio_min == pytest.approx(0.7, abs=0.001)
    assert result.fine_ratio_max == pytest.approx(1.3, abs=0.001)


def test_short_fine_span_shows_in_the_seams():
    # fine steps of 7 ps on coarse stages of 80 ps: seam 31 ps, span 0.7 stages
    def delay(code):
        return 500e-12 + 80e-12 * (code // 8) + 7e-12 * (code % 8)
    result = strobe.figures(samples_of(delay))
    assert result.seam_step_max_ps == pytest.approx(31.0, abs=0.01)
    assert result.fine_ratio_max == pytest.approx(0.7, abs=0.001)


def test_seams_count_the_run_that_measured_fewest():
    up = [strobe.Sample(code, True, linear(code), index, "up")
          for index, code in enumerate(strobe.sweep_up())]
    down = [strobe.Sample(code, True, linear(code), index, "down")
            for index, code in enumerate(strobe.sweep_down()) if code != 88]
    assert strobe.figures(up + down).seams == 30
    assert strobe.figures(up).seams == 31


def test_steps_only_between_consecutive_holds():
    samples = [strobe.Sample(5, True, 1.00e-9, 0), strobe.Sample(6, True, 1.01e-9, 2),
               strobe.Sample(7, True, 1.02e-9, 3), strobe.Sample(8, False, 1.03e-9, 4)]
    steps = strobe.adjacent_steps(samples)
    assert [(step.low, step.high) for step in steps] == [(6, 7)]
    assert steps[0].step == pytest.approx(10e-12)


def test_release_time():
    time = np.arange(0, 10e-9, 1e-12)
    entry = ramp_wave(time, [1e-9, 1.5e-9, 2e-9, 2.5e-9, 7e-9, 7.5e-9], True)
    assert strobe.release_time(time, entry, 0.9 * VDD, 0.5e-9, 6e-9) == pytest.approx(2.508e-9, abs=2e-12)
    assert strobe.release_time(time, entry, 0.9 * VDD, 3e-9, 6e-9) == pytest.approx(3e-9)


# ---------------------------------------------------------------- glitches

def test_runt_on_out_is_counted():
    runs = both_runs(linear, runt_after=120)
    _, per_run, _ = strobe.analyse(runs, VDD)
    assert per_run["up"].glitches >= 2


def test_edges_before_release_still_count_as_glitches():
    runs = both_runs(linear, release=0.5e-9, runt_after=120)
    _, per_run, _ = strobe.analyse(runs, VDD)
    assert per_run["up"].glitches >= 2


def test_extra_word_clock_edge_is_counted():
    runs = both_runs(linear, extra_word_edge=True)
    _, per_run, _ = strobe.analyse(runs, VDD)
    assert per_run["up"].glitches >= 1 and per_run["down"].glitches >= 1


def test_lost_out_edge_is_a_glitch():
    runs = both_runs(linear, drop_out_edge=101)
    result, per_run, delays = strobe.analyse(runs, VDD)
    assert per_run["up"].glitches >= 2
    assert per_run["up"].unsettled
    assert result.step_max_ps == pytest.approx(10.0, abs=0.2)
    assert delays[(47, True)] == pytest.approx(linear(47), abs=0.5e-12)


def test_delay_jump_without_a_lost_edge_fails():
    # 400 ps more from code 100 on: no whole number of edges explains it
    runs = both_runs(lambda code: linear(code) + (400e-12 if code >= 100 else 0.0), extra=1e-9)
    with pytest.raises(strobe.StrobeError, match="no pairing"):
        strobe.analyse(runs, VDD)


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

def test_missing_waveform_fails(linear_runs):
    broken = {name: dict(waves) for name, waves in linear_runs.items()}
    del broken["down"]["v(rx_clk250)"]
    with pytest.raises(strobe.StrobeError):
        strobe.analyse(broken, VDD)


def test_missing_entry_node_fails(linear_runs):
    broken = {name: dict(waves) for name, waves in linear_runs.items()}
    del broken["up"][strobe.entry_node(12)]
    with pytest.raises(strobe.StrobeError):
        strobe.analyse(broken, VDD)


def test_missing_code_bit_fails(linear_runs):
    broken = {name: dict(waves) for name, waves in linear_runs.items()}
    del broken["up"]["v(c5)"]
    with pytest.raises(strobe.StrobeError):
        strobe.analyse(broken, VDD)


def test_missing_run_fails(linear_runs):
    with pytest.raises(strobe.StrobeError):
        strobe.analyse({"up": linear_runs["up"]}, VDD)
    with pytest.raises(strobe.StrobeError):
        strobe.analyse({}, VDD)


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


# ---------------------------------------------------------------- des8 clock path

DES8 = (strobe.ROOT / "cells/parents/des8.spice").read_text()
CELL_MOS = {"des_buffer": 4, "des_latch": 12, "des_window": 8}


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def loads(text):
    result = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("CG"):
            result[fields[1]] = float(fields[3].rstrip("f"))
    return result


def test_clock_path_keeps_every_clock_device():
    text = strobe.des8_clock(DES8)
    kept = instances(text)
    names = {fields[0] for fields in kept}
    whole = {fields[0] for fields in instances(DES8)}
    latches = {f"X{kind}_{index}" for kind in ("rise", "fall", "word") for index in range(4)}
    assert whole - names == latches
    assert sum(CELL_MOS[fields[-1]] for fields in kept) == 144
    assert sum(CELL_MOS[fields[-1]] for fields in instances(DES8)) == 288
    assert text.splitlines()[0] == ".subckt des8_clock " + " ".join(strobe.CLOCK_PORTS)
    assert sum(1 for line in text.splitlines() if line.startswith("CW")) == 16


def test_clock_path_gate_loads():
    table = loads(strobe.des8_clock(DES8))
    assert table["clear"] == pytest.approx(12 * 3.2)
    assert table["window_word"] == pytest.approx(4 * 1.7)
    assert table["window_word_b"] == pytest.approx(4 * 0.9)
    assert table["rise_in"] == pytest.approx(4 * 2.0)
    assert table["fall_in"] == pytest.approx(4 * 2.0)
    for name in ("m0", "m3", "s0", "s3"):
        assert table[f"window_{name}"] == pytest.approx(1.7)
        assert table[f"window_{name}_b"] == pytest.approx(0.9)
    for output in ("rise_0", "rise_1", "fall_0", "fall_3", "q5", "q7"):
        assert output not in table


def test_clock_path_loads_in_either_order():
    lines = DES8.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt des8"))
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends des8"))
    body = lines[start + 1:end][::-1]
    reversed_text = "\n".join(lines[:start + 1] + body + lines[end:])
    assert loads(strobe.des8_clock(reversed_text)) == loads(strobe.des8_clock(DES8))


def test_clock_path_without_subcircuit_fails():
    with pytest.raises(strobe.StrobeError):
        strobe.des8_clock(DES8.replace(".ends des8", "* end"))
    with pytest.raises(strobe.StrobeError):
        strobe.des8_clock("")


def test_clock_path_with_garbled_latch_fails():
    garbled = DES8.replace("Xrise_2          rise_in       window_m2     window_m2_b   clear q5",
                           "Xrise_2          rise_in       window_m2     window_m2_b   q5")
    assert garbled != DES8
    with pytest.raises(strobe.StrobeError):
        strobe.des8_clock(garbled)


def test_clock_path_latch_feeding_the_clock_fails():
    fed = DES8.replace("Xbuffer_word     count_b_m ", "Xbuffer_word     rise_0    ")
    assert fed != DES8
    with pytest.raises(strobe.StrobeError):
        strobe.des8_clock(fed)


def test_clock_path_without_data_latches_fails():
    lines = [line for line in DES8.splitlines()
             if not (line.split() and strobe.DATA_LATCH.fullmatch(line.split()[0]))]
    with pytest.raises(strobe.StrobeError):
        strobe.des8_clock("\n".join(lines))


def test_clock_path_port_mismatch_fails():
    with pytest.raises(strobe.StrobeError):
        strobe.des8_clock(DES8.replace("rst_n q0 q1", "q0 q1"))


def test_deck_holds_the_clock_path(tmp_path):
    deck = strobe.write_deck(tmp_path, strobe.RUNS[0], "tt", "header.spice", "cells.spice", 1.2, 1.2)
    text = deck.read_text()
    assert not any(line.startswith(".include") and "des8" in line for line in text.splitlines())
    assert ".subckt des8_clock" in text and ".ends des8_clock" in text
    assert "xdes      d_rise d_fall out outb rst_n rx_clk250 vdd vss des8_clock" in text
