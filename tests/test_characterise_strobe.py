# ------------------------------------------------------------------------------
# test_characterise_strobe.py     strobe path characterisation on known waveforms
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from rotdq.characterise import decks, strobe

UI = decks.UI
PERIOD = 2 * UI
STEP = 1e-12
VDD = 1.2
INPUT = 150e-12          # bench strobe to strobe node
SKEW = 20e-12            # falling pin after rising, at every code
FINE = np.array([0, 6, 12, 18, 24, 30, 36, 42]) * 1e-12


def square(time, edges, width, rise=20e-12, high=VDD):
    """Pulses rising (ramp centre) at each edge and falling width later."""
    level = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise + 0.5, 0.0, 1.0)
        down = np.clip((time - edge - width) / rise + 0.5, 0.0, 1.0)
        level += up - down
    return high * level


def staircase(tap_step=40e-12, fine=FINE, scale_last=1.0):
    """Delay of every code: taps 40 ps apart from 520 ps, plus a fine step
    that grows by scale_last from tap 0 to tap 31."""
    def delay(code):
        tap, step = code >> 3, code & 7
        grow = 1 + (scale_last - 1) * tap / 31
        return 520e-12 + tap_step * tap + 0.2e-12 * tap ** 2 + grow * fine[step]
    return delay


def held_levels(codes):
    """held0..7 levels for codes: fine bits binary, tap bits in Gray."""
    codes = np.asarray(codes)
    tap = codes >> 3
    stored = (codes & 7) | ((tap ^ (tap >> 1)) << 3)
    return {f"v(xdelay.held{bit})": VDD * ((stored >> bit) & 1) for bit in range(8)}


def walk_waves(delay, states, skew=SKEW, start=strobe.WALK_START, disturbed=0.0):
    """A walk run: node edge k leaves at the code of state k - 1 (code 0
    first), and the register takes each code 100 ps after the pin edge
    before the edge it makes, so a falling edge leaves at the code taken
    at the rising pin edge before it.  A rising pin edge whose flight
    holds a change of the held tap bits comes disturbed later than its
    delay."""
    count = len(states) + strobe.WALK_TAIL
    rises = start + PERIOD * np.arange(count)
    nodes = rises + INPUT
    codes = [0] + [states[min(k - 1, len(states) - 1)] for k in range(1, count)]
    pins = np.array([node + delay(code) for node, code in zip(nodes, codes)])
    changes = [pins[k - 1] + 100e-12 for k in range(1, count)
               if codes[k] >> 3 != codes[k - 1] >> 3]
    pins = np.array([pin + (disturbed if any(node < change < pin for change in changes) else 0.0)
                     for node, pin in zip(nodes, pins)])
    falls = np.array([node + UI + delay(code) + skew
                      for node, code in zip(nodes, codes[1:] + codes[-1:])])
    time = np.arange(0, rises[-1] + PERIOD + 3e-9, STEP)
    held = np.zeros(time.size, dtype=int)
    for k in range(1, count):
        held[time >= pins[k - 1] + 100e-12] = codes[k]
    data = {"time": time, "v(strobe)": square(time, nodes, UI),
            "v(dqs_d)": square(time, pins, UI),
            "v(dqs_d_b)": square(time, falls, UI)}
    data.update(held_levels(held))
    return data, rises


# ---------------------------------------------------------------- walk and table

def test_walk_schedule_holds_a_tap_step_longer_the_longer_its_delay():
    schedule = strobe.walk_schedule([1, 2, 8, 16, 17])
    lead = [0] * strobe.WALK_LEAD
    assert schedule.states == lead + [1, 2] + [8] * 2 + [16] * 2 + [17]
    assert [strobe.quiet_hold(code, code - 8) for code in (8, 120, 248)] == [2, 3, 4]
    assert strobe.quiet_hold(249, 248) == 1
    assert len(schedule.rises) == len(schedule.states) + strobe.WALK_TAIL


def test_walk_codes_step_one_tap_at_a_time_with_every_fine_code_at_three_taps():
    codes = strobe.walk_codes()
    assert codes == sorted(codes) and len(codes) == 32 + 7 * len(strobe.FINE_TAPS)
    assert all(((b >> 3) - (a >> 3)) in (0, 1) for a, b in zip(codes, codes[1:]))
    for tap in strobe.FINE_TAPS:
        assert all(8 * tap + fine in codes for fine in range(8))


def test_held_codes_undo_the_gray_tap_bits_and_flag_a_half_way_node():
    time = np.array([0.0, 1.0])
    data = {"time": time, **held_levels([0b10110101, 0b10110101])}
    assert list(strobe.held_codes(data, VDD, time)) == [0b10110101] * 2
    data["v(xdelay.held4)"] = np.array([0.5 * VDD, 0.0])
    assert list(strobe.held_codes(data, VDD, time))[0] == -1


def test_held_codes_fail_without_the_held_nodes():
    data = {"time": np.array([0.0, 1.0])}
    with pytest.raises(decks.CharacteriseError, match="held0"):
        strobe.held_codes(data, VDD, np.array([0.5]))


def test_a_known_staircase_gives_the_256_code_table():
    delay = staircase()
    schedule = strobe.walk_schedule(strobe.walk_codes())
    data, rises = walk_waves(delay, schedule.states)
    table = strobe.strobe_table(data, VDD, rises)
    expected = np.array([delay(code) for code in range(256)])
    assert table.table() == pytest.approx(expected, abs=0.5e-12)
    assert table.skew == pytest.approx(SKEW, abs=0.5e-12)
    assert table.input_rise == pytest.approx(INPUT, abs=0.5e-12)
    assert table.fine_spread() == pytest.approx(0.0, abs=0.5e-12)


@pytest.mark.parametrize("disturbed", [-12e-12, 12e-12])
def test_an_edge_in_flight_while_the_register_changes_is_not_timed(disturbed):
    delay = staircase(tap_step=60e-12)
    schedule = strobe.walk_schedule(strobe.walk_codes())
    data, rises = walk_waves(delay, schedule.states, disturbed=disturbed)
    table = strobe.strobe_table(data, VDD, rises)
    expected = np.array([delay(code) for code in range(256)])
    assert table.table() == pytest.approx(expected, abs=0.5e-12)


def test_fine_steps_are_interpolated_between_the_fine_taps():
    delay = staircase(scale_last=1.2)
    schedule = strobe.walk_schedule(strobe.walk_codes())
    data, rises = walk_waves(delay, schedule.states)
    table = strobe.strobe_table(data, VDD, rises)
    # the fine step grows linearly with the tap, so interpolation is exact
    assert table.table()[8 * 7 + 5] == pytest.approx(delay(8 * 7 + 5), abs=0.5e-12)
    assert table.fine_spread() == pytest.approx(0.2 * FINE[-1], abs=0.5e-12)


def test_delays_beyond_a_period_are_unwrapped():
    delay = staircase(tap_step=60e-12)
    schedule = strobe.walk_schedule(strobe.walk_codes())
    data, rises = walk_waves(delay, schedule.states)
    table = strobe.strobe_table(data, VDD, rises)
    assert table.rise[248] == pytest.approx(delay(248), abs=0.5e-12)
    assert table.rise[248] > 2 * PERIOD


def test_swapped_taps_fail():
    plain = staircase()

    def swapped(code):
        tap = code >> 3
        if tap in (10, 11):
            code = ((21 - tap) << 3) | (code & 7)
        return plain(code)
    schedule = strobe.walk_schedule(strobe.walk_codes())
    data, rises = walk_waves(swapped, schedule.states)
    with pytest.raises(decks.CharacteriseError, match="coarse tap"):
        strobe.strobe_table(data, VDD, rises)


def test_swapped_fine_codes_fail():
    delay = staircase(fine=FINE[[0, 1, 2, 4, 3, 5, 6, 7]])
    schedule = strobe.walk_schedule(strobe.walk_codes())
    data, rises = walk_waves(delay, schedule.states)
    with pytest.raises(decks.CharacteriseError, match="fine code"):
        strobe.strobe_table(data, VDD, rises)


def test_a_walk_with_a_missing_or_stuck_waveform_fails():
    delay = staircase()
    schedule = strobe.walk_schedule(strobe.walk_codes())
    data, rises = walk_waves(delay, schedule.states)
    flat = dict(data, **{"v(dqs_d)": np.zeros(data["time"].size)})
    with pytest.raises(decks.CharacteriseError):
        strobe.strobe_table(flat, VDD, rises)
    half = dict(data, **{"v(xdelay.held5)": np.full(data["time"].size, 0.5 * VDD)})
    with pytest.raises(decks.CharacteriseError, match="no settled edge"):
        strobe.strobe_table(half, VDD, rises)
    missing = {name: value for name, value in data.items() if name != "v(xdelay.held7)"}
    with pytest.raises(decks.CharacteriseError, match="held7"):
        strobe.strobe_table(missing, VDD, rises)


def test_a_code_that_never_takes_effect_fails():
    delay = staircase()
    states = [code if code != 128 else 127 for code in strobe.walk_schedule(strobe.walk_codes()).states]
    data, rises = walk_waves(delay, states)
    with pytest.raises(decks.CharacteriseError, match=r"codes \[128\]"):
        strobe.strobe_table(data, VDD, rises)


# ---------------------------------------------------------------- insertion

def insertion_waves(node=840e-12, pin=730e-12, skew=SKEW, code=0, cycles=6):
    time = np.arange(0, decks.slot_time(2 * cycles) + 3e-9, STEP)
    even = np.array([decks.slot_time(2 * k) for k in range(cycles)])
    near_t = square(time, even + 620e-12, UI)
    far_t = square(time, even + 720e-12, UI)
    nodes = even + node
    data = {"time": time, "v(dqs_t_near)": near_t, "v(dqs_c_near)": VDD - near_t,
            "v(dqs_t_far)": far_t, "v(dqs_c_far)": VDD - far_t,
            "v(strobe)": square(time, nodes, UI),
            "v(dqs_d)": square(time, nodes + pin, UI),
            "v(dqs_d_b)": square(time, nodes + UI + pin + skew, UI)}
    data.update(held_levels(np.full(time.size, code)))
    return data


def test_insertion_times_each_slicer_pin_from_its_slot():
    result = strobe.insertion(insertion_waves(), VDD, 0, 730e-12, 750e-12)
    assert result["rise"] == pytest.approx(840e-12 + 730e-12, abs=0.5e-12)
    assert result["fall"] == pytest.approx(840e-12 + 750e-12, abs=0.5e-12)
    assert result["node_rise"] == pytest.approx(840e-12, abs=0.5e-12)
    assert result["pad_rise"] == pytest.approx(720e-12, abs=0.5e-12)
    assert result["pad_fall"] == pytest.approx(720e-12, abs=0.5e-12)


def test_insertion_finds_the_slot_behind_a_pin_beyond_a_period():
    result = strobe.insertion(insertion_waves(pin=1630e-12), VDD, 0, 1630e-12, 1650e-12)
    assert result["rise"] == pytest.approx(840e-12 + 1630e-12, abs=0.5e-12)


def test_insertion_fails_off_the_walk_or_under_another_code():
    with pytest.raises(decks.CharacteriseError, match="from the walk"):
        strobe.insertion(insertion_waves(pin=770e-12), VDD, 0, 730e-12, 750e-12)
    with pytest.raises(decks.CharacteriseError, match="no rise pin edge"):
        strobe.insertion(insertion_waves(code=8), VDD, 0, 730e-12, 750e-12)
    data = insertion_waves()
    data["v(strobe)"] = np.zeros(data["time"].size)
    with pytest.raises(decks.CharacteriseError):
        strobe.insertion(data, VDD, 0, 730e-12, 750e-12)


# ---------------------------------------------------------------- drift

@pytest.mark.parametrize("scale", [0.9, 1.15])
def test_drift_delays_pair_the_jump_with_a_scaled_table(tmp_path, monkeypatch, scale):
    corner = staircase(tap_step=60e-12)
    code = 240
    schedule = strobe.walk_schedule([code], hold=strobe.DRIFT_HOLD)
    assert len(schedule.states) == strobe.WALK_LEAD + strobe.DRIFT_HOLD
    data, _ = walk_waves(lambda held: scale * corner(held), schedule.states)
    monkeypatch.setattr(strobe, "run", lambda folder, deck: "")
    monkeypatch.setattr(strobe, "waves", lambda folder, name, vectors: data)
    result = strobe.drift_delays(tmp_path, "h", "n", decks.Conditions(1.2, 1.2, 27.0),
                                 (0.62, 1.2), (100e-12, 40e-12), code,
                                 {0: corner(0), code: corner(code)})
    assert result[0] == pytest.approx(scale * corner(0), abs=0.5e-12)
    assert result[code] == pytest.approx(scale * corner(code), abs=0.5e-12)
    assert result["input"] == pytest.approx(INPUT, abs=0.5e-12)


def test_walk_deck_runs_the_sequencer_on_out_and_holds_the_reset(tmp_path):
    path, schedule = strobe.walk_deck(tmp_path, "h", "n", decks.Conditions(1.2, 1.2, 27.0),
                                      (0.62, 1.2), (100e-12, 40e-12), [8, 16])
    text = path.read_text()
    assert "aclock       [dqs_d] [out_digital] clock_bridge" in text
    assert "rst_n dqs_d dqs_d_b vdd 0 dly_line" in text
    assert "set num_threads=1" in text and "rusage all" in text
    states = (tmp_path / "walk.state").read_text().splitlines()[1:]
    assert len(states) == strobe.WALK_LEAD + 4 == len(schedule.states)
    assert states[strobe.WALK_LEAD].split()[:9] == ["3", "0s", "0s", "0s", "1s", "0s", "0s",
                                                    "0s", "0s"]


def test_a_code_the_walk_missed_is_taken_from_the_retry_run():
    delay = staircase()
    walked = strobe.walk_schedule(strobe.walk_codes()).states
    data, rises = walk_waves(delay, [code if code != 128 else 127 for code in walked])
    retry, _ = walk_waves(delay, strobe.retry_schedule([128]).states)
    table = strobe.strobe_table(data, VDD, rises, retry)
    assert table.rise[128] == pytest.approx(delay(128), abs=0.5e-12)
    assert strobe.retry_schedule([128]).states[strobe.WALK_LEAD:] == \
        [127] * strobe.TAP_HOLD + [128] * strobe.RETRY_HOLD
