# ------------------------------------------------------------------------------
# test_characterise.py     characterisation measurements on known waveforms
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from rotdq import characterise as ch

UI = ch.UI
STEP = 1e-12
VDD = 1.2


def square(time, edges, width, rise=20e-12, high=VDD):
    """Pulses rising (ramp centre) at each edge and falling width later."""
    level = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise + 0.5, 0.0, 1.0)
        down = np.clip((time - edge - width) / rise + 0.5, 0.0, 1.0)
        level += up - down
    return high * level


def code_waves(time, runs):
    """sc0..sc7 holding each (code, start) from its start."""
    codes = np.zeros(time.size, dtype=int)
    for code, start in runs:
        codes[time >= start] = code
    return {f"v(sc{bit})": VDD * ((codes >> bit) & 1) for bit in range(8)}


def latch_waves(time, runs):
    """dly_line's latch nodes holding each (code, pass) from its pass, c3 to c6 in Gray."""
    codes = np.zeros(time.size, dtype=int)
    for code, start in runs:
        codes[time >= start] = code
    stored = codes ^ ((codes >> 1) & 0b01111000)
    return {f"v(xdelay.store{bit})": VDD * ((stored >> bit) & 1) for bit in range(8)}


# ---------------------------------------------------------------- stimulus

def test_hrmux_inputs_put_each_bit_in_its_slot():
    bits = [0, 0, 1, 0, 1, 1, 0, 1]
    times, d0, d1 = ch.hrmux_inputs(bits)
    assert d0 == [1, 1, 0]
    assert d1 == [0, 1, 1]
    assert times[1] == pytest.approx(ch.T_REF + 2 * UI)


def test_level_pwl_holds_each_level_from_its_time():
    text = ch.level_pwl([0, 1, 1, 0], [0, 1e-9, 2e-9, 3e-9], 1.2, 50e-12)
    numbers = [float(value) for value in text.split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1.05e-9, 1.2), (3e-9, 1.2), (3.05e-9, 0.0)]


def test_printed_reads_every_value_and_fails_on_a_garbled_one():
    log = "a.b = 1.5\nother\na.b = -2e-3\n"
    assert ch.printed(log, "a.b") == [1.5, -0.002]
    with pytest.raises(ch.CharacteriseError):
        ch.printed("a.b = nan?\n", "a.b")


def test_resistances_split_the_divider_and_fail_on_missing_points():
    log = "p.near = 0.4\np.far = 0.65\np.current = -0.01\n"
    pull_down, line, termination = ch.resistances(log, "p", 1.2)
    assert (pull_down[0], line[0], termination[0]) == pytest.approx((40.0, 25.0, 55.0))
    with pytest.raises(ch.CharacteriseError):
        ch.resistances("p.near = 0.4\np.far = 0.65\n", "p", 1.2)
    with pytest.raises(ch.CharacteriseError):
        ch.resistances("p.near = 0.4\np.far = 0.65\np.current = 0.01\n", "p", 1.2)


# ---------------------------------------------------------------- edges

def edge_wave(slot, low, high, tau, delay=300e-12, settle=True):
    time = np.arange(0, ch.slot_time(slot) + 4e-9, STEP)
    x = np.clip((time - ch.slot_time(slot) - delay) / tau, 0.0, None)
    shape = 1 - (1 + x) * np.exp(-x) if settle else np.clip(x / 60, 0, 1)
    return time, low + (high - low) * shape


def test_edge_response_normalises_a_known_edge():
    time, wave = edge_wave(10, 0.62, 1.2, 60e-12)
    normal, before, after = ch.edge_response(time, wave, 10, "rise")
    assert before == pytest.approx(0.62) and after == pytest.approx(1.2, abs=1e-4)
    expected = 1 - (1 + 1.678) * np.exp(-1.678)
    assert ch.crossing_time(normal) == pytest.approx(300e-12 + 1.678 * 60e-12, abs=0.5e-12)
    assert expected == pytest.approx(0.5, abs=1e-3)


def test_edge_response_rejects_the_wrong_sense_and_an_unsettled_edge():
    time, wave = edge_wave(10, 1.2, 0.62, 30e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.edge_response(time, wave, 10, "rise")
    time, wave = edge_wave(10, 0.62, 1.2, 60e-12, settle=False)
    with pytest.raises(ch.CharacteriseError):
        ch.edge_response(time, wave, 10, "rise")


def test_coupled_response_must_die_away():
    time = np.arange(0, ch.slot_time(40), STEP)
    pulse = 0.02 * np.exp(-np.clip(time - ch.slot_time(30), 0, None) / 50e-12) * \
        (time > ch.slot_time(30))
    coupled = ch.coupled_response(time, 1.2 + pulse, 30)
    assert coupled.max() == pytest.approx(0.02, rel=0.05)
    assert coupled[0] == 0 and coupled[-1] == 0
    slow = 0.02 * (time > ch.slot_time(30))
    with pytest.raises(ch.CharacteriseError):
        ch.coupled_response(time, 1.2 + slow, 30)


def test_pattern_crossings_of_linear_edges():
    count = 1400
    time = ch.RESPONSE_STEP * np.arange(count)
    ramp = np.clip((time - 200e-12) / 100e-12, 0, 1)
    edges = {name: ramp for name in ("rise_even", "rise_odd", "fall_even", "fall_odd")}
    crossings = ch.pattern_crossings(edges, 0.6, 1.2, 0.9)
    assert crossings["rise"] == pytest.approx(250e-12, abs=1e-12)
    assert crossings["fall"] == pytest.approx(250e-12, abs=1e-12)
    # a threshold at a quarter of the swing: rising later is wrong, earlier is right
    crossings = ch.pattern_crossings(edges, 0.6, 1.2, 0.75)
    assert crossings["rise"] == pytest.approx(225e-12, abs=1e-12)
    assert crossings["fall"] == pytest.approx(275e-12, abs=1e-12)


# ---------------------------------------------------------------- strobe insertion

def test_insertion_finds_the_slot_behind_a_late_pad_crossing():
    time = np.arange(0, 12e-9, STEP)
    even = [ch.slot_time(2 * k) for k in range(6)]
    near_t = square(time, [e + 620e-12 for e in even], UI)
    near_c = VDD - near_t
    node = square(time, [e + 840e-12 for e in even], UI + 8e-12)
    pins_rise = square(time, [e + 840e-12 + 725e-12 for e in even], UI)
    pins_fall = square(time, [e + 848e-12 + UI + 727e-12 for e in even], UI)
    data = {"time": time, "v(dqs_t_near)": near_t, "v(dqs_c_near)": near_c,
            "v(strobe)": node, "v(dqs_d)": pins_rise, "v(dqs_d_b)": pins_fall}
    result = ch.insertion(data, VDD)
    assert result["rise"] == pytest.approx(840e-12, abs=1e-12)
    assert result["fall"] == pytest.approx(848e-12, abs=1e-12)
    assert result["pin_rise"] == pytest.approx(725e-12, abs=1e-12)
    assert result["pin_fall"] == pytest.approx(727e-12, abs=1e-12)


# ---------------------------------------------------------------- strobe stepping

def true_delay(code):
    tap, fine = divmod(code, 8)
    return 700e-12 + 63e-12 * tap + 8e-12 * fine + 1e-12 * (tap % 3)


RELEASE = 300e-12      # the old entry lets go this long after a code passes the latch


def stepping_waves(delay=true_delay, drop=None, schedule=None, first_node=None, stop=None):
    """Node, pins and pin codes of the walk as the deck would give them.

    Each code reaches the pins 50 ps after its time in the schedule; the
    line's latches pass it at once while out is low and when out falls
    otherwise.  A strobe edge leaves at the delay of the code it entered
    with, and of the old code within RELEASE of the pass.  An edge that
    would leave before one still in the line blocks it, as an entry moved
    downstream cuts off the edges upstream of it.
    """
    import heapq

    codes, times = schedule or ch.step_schedule()
    period = 2 * UI
    stop = stop or ch.STEP_START + (len(codes) + ch.STEP_TAIL) * period
    time = np.arange(0, stop, STEP)
    first_node = ch.STEP_START + 150e-12 if first_node is None else first_node
    nodes = first_node + period * np.arange(int((stop - first_node) / period) + 1)

    events = [(node, 1, "node", None) for node in nodes]
    events += [(change + 50e-12, 0, "arrive", code) for code, change in zip(codes, times)]
    heapq.heapify(events)
    runs, pins, blocked = [], [], set()
    latched, previous, passed = codes[0], codes[0], -1.0
    passes = [(codes[0], 0.0)]
    flying = []
    while events:
        when, _, kind, code = heapq.heappop(events)
        if kind == "node":
            entered = latched if when - passed >= RELEASE else previous
            leaving = when + delay(entered)
            flying = [pin for pin in flying if pin > when]
            blocked.update(pin for pin in flying if pin >= leaving)
            if leaving < stop - 1e-9:
                flying.append(leaving)
                heapq.heappush(events, (leaving, 2, "pin", None))
        elif kind == "pin":
            if when not in blocked:
                pins.append(when)
        elif kind == "arrive":
            runs.append((code, when if when > 50e-12 else 0.0))
            high = [pin for pin in pins if pin <= when < pin + UI]
            heapq.heappush(events, (high[-1] + UI if high else when, 0, "latch", code))
        elif code != latched:
            previous, latched, passed = latched, code, when
            passes.append((code, when))
    if drop is not None:
        passes = [(code, start) for code, start in passes if code != drop]
    data = {"time": time, "v(strobe)": square(time, nodes, UI),
            "v(dqs_d)": square(time, pins, UI),
            "v(dqs_d_b)": square(time, [pin + UI for pin in pins], UI)}
    data.update(latch_waves(time, passes))
    return data


def test_stepping_table_recovers_every_walked_delay():
    table = ch.StrobeTable(stepping_waves(), VDD, ch.walk_codes())
    for code in ch.walk_codes() + [0]:
        assert table.rise[code] == pytest.approx(true_delay(code), abs=0.5e-12)
    full = table.table()
    # tap plus fine: fine steps measured on the last tap apply to every tap
    assert full[100] == pytest.approx(true_delay(96) + true_delay(252) - true_delay(248), abs=1e-12)
    assert full[255] == pytest.approx(true_delay(255), abs=0.5e-12)


def test_stepping_table_unwraps_delays_beyond_a_cycle():
    table = ch.StrobeTable(stepping_waves(lambda code: true_delay(code) + 1e-9), VDD,
                           ch.walk_codes())
    assert table.rise[240] == pytest.approx(true_delay(240) + 1e-9, abs=0.5e-12)
    assert table.rise[0] == pytest.approx(true_delay(0) + 1e-9, abs=0.5e-12)


def test_stepping_table_takes_code_0_from_settled_edges():
    data = stepping_waves()
    time = data["time"]
    first = ch.crossing_list(time, data["v(dqs_d)"], VDD / 2, "rise")[0]
    # the first edge out of a line that stood still leaves 12 ps late
    late = time + 12e-12
    data["v(dqs_d)"] = np.where(time < first + 200e-12,
                                np.interp(time, late, data["v(dqs_d)"]), data["v(dqs_d)"])
    table = ch.StrobeTable(data, VDD, ch.walk_codes())
    assert table.rise[0] == pytest.approx(true_delay(0), abs=0.5e-12)


def test_entry_flights_take_no_edge_of_the_old_entry():
    data = stepping_waves()
    flights, lost = ch.entry_flights(data, VDD, true_delay(0))
    assert lost <= 1
    for code, values in flights.items():
        assert np.allclose(values, true_delay(code), atol=0.5e-12), code


def test_stepping_table_without_the_entry_guard_fails(monkeypatch):
    monkeypatch.setattr(ch, "ENTRY_GUARD", 0.0)
    with pytest.raises(ch.CharacteriseError, match="differ by over 2 ps"):
        ch.StrobeTable(stepping_waves(), VDD, ch.walk_codes())


def held_waves(delay, code, input_delay=150e-12, first_late=12e-12, stop=None):
    """A drift strobe run: the code held throughout, the first edge late."""
    period = 2 * UI
    stop = stop or ch.held_stop(delay)
    time = np.arange(0, stop, STEP)
    nodes = ch.DRIFT_START + input_delay + period * np.arange(int(stop / period) + 1)
    pins = nodes + delay
    pins[0] += first_late
    return {"time": time, "v(strobe)": square(time, nodes, UI),
            "v(dqs_d)": square(time, pins[pins < stop - 30e-12], UI)}


def data_waves(rise=120e-12, fall=70e-12):
    """1010 data crossing Vref rise after each even slot start and fall after each odd one."""
    stop = ch.slot_time(ch.DRIFT_SLOTS)
    time = np.arange(0, stop, STEP)
    level = np.zeros_like(time)
    for slot in range(ch.DRIFT_SLOTS):
        crossing = ch.slot_time(slot) + (rise if slot % 2 == 0 else fall)
        step = np.clip((time - crossing) / 40e-12 + 0.5, 0.0, 1.0)
        level += step if slot % 2 == 0 else -step
    return {"time": time, "v(far)": 0.6 + 0.6 * level, "v(vref)": np.full(time.size, 0.9)}


CORNER_DELAY = {code: true_delay(code) + 1.2e-9 * (code > 100) for code in ch.DRIFT_CODES}


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_drift_delays_follow_a_scaled_line(scale):
    strobe = {code: held_waves(scale * CORNER_DELAY[code], code,
                               stop=ch.held_stop(CORNER_DELAY[code]))
              for code in ch.DRIFT_CODES}
    result = ch.drift_delays(strobe, VDD, CORNER_DELAY)
    for code in ch.DRIFT_CODES:
        assert result[code] == pytest.approx(scale * CORNER_DELAY[code], abs=0.5e-12)
    assert result["input"] == pytest.approx(150e-12, abs=1e-12)


def test_drift_crossings_find_each_parity():
    result = ch.drift_crossings(data_waves())
    assert result["data_rise"] == pytest.approx(120e-12, abs=1e-12)
    assert result["data_fall"] == pytest.approx(70e-12, abs=1e-12)
    swapped = ch.drift_crossings(data_waves(rise=70e-12, fall=120e-12))
    assert swapped["data_rise"] == pytest.approx(70e-12, abs=1e-12)
    assert swapped["data_fall"] == pytest.approx(120e-12, abs=1e-12)


def test_drift_crossings_fail_without_data():
    data = data_waves()
    data["v(far)"] = np.full(data["time"].size, 0.6)
    with pytest.raises(ch.CharacteriseError, match="does not cross"):
        ch.drift_crossings(data)


def test_drift_delays_fail_without_a_settled_edge_of_each_code():
    long = ch.DRIFT_CODES[1]
    # a line 40 % slower than the corner's leaves one edge after the first
    # within the run at the long code
    strobe = {code: held_waves(1.4 * CORNER_DELAY[code], code,
                               stop=ch.held_stop(CORNER_DELAY[code]))
              for code in ch.DRIFT_CODES}
    with pytest.raises(ch.CharacteriseError, match=f"no settled pin edge at code {long}"):
        ch.drift_delays(strobe, VDD, CORNER_DELAY)


def test_drift_delays_fail_on_edges_that_differ():
    strobe = {code: held_waves(CORNER_DELAY[code], code, stop=ch.held_stop(CORNER_DELAY[code]))
              for code in ch.DRIFT_CODES}
    short = ch.DRIFT_CODES[0]
    time = strobe[short]["time"]
    pins = ch.crossing_list(time, strobe[short]["v(dqs_d)"], VDD / 2, "rise")
    pins[-1] += 3e-12
    strobe[short]["v(dqs_d)"] = square(time, pins, UI)
    with pytest.raises(ch.CharacteriseError, match=f"code {short} gave delays that differ"):
        ch.drift_delays(strobe, VDD, CORNER_DELAY)


def test_drift_delays_fail_on_a_first_edge_far_from_the_scaled_corner():
    strobe = {code: held_waves(CORNER_DELAY[code], code, stop=ch.held_stop(CORNER_DELAY[code]))
              for code in ch.DRIFT_CODES}
    long = ch.DRIFT_CODES[1]
    # the long code's edges leave a whole cycle early: a pairing with the wrong pin
    strobe[long] = held_waves(CORNER_DELAY[long] - 2 * UI, long,
                              stop=ch.held_stop(CORNER_DELAY[long]))
    with pytest.raises(ch.CharacteriseError, match="first edge at code"):
        ch.drift_delays(strobe, VDD, CORNER_DELAY)


def test_latched_code_undoes_the_gray_bits():
    time = np.arange(0, 6e-9, STEP)
    data = {"time": time}
    data.update(latch_waves(time, [(0, 0.0), (232, 1.5e-9), (240, 3.2e-9), (117, 4.4e-9)]))
    codes = ch.solid_codes(data, VDD, np.array([1.0e-9, 2.0e-9, 4.0e-9, 5.0e-9]))
    assert list(codes) == [0, 232, 240, 117]
    stored = latch_waves(time, [(232, 0.0)])
    # 232 is c7 c6 c5 c3 high: Gray g7 g4 g3 high, g6 g5 low
    assert [int(stored[f"v(xdelay.store{bit})"][0] > 0.6) for bit in range(8)] == \
        [0, 0, 0, 1, 1, 0, 0, 1]
    # a latch node half way gives no code
    data["v(xdelay.store5)"] = np.full(time.size, 0.5 * VDD)
    assert list(ch.solid_codes(data, VDD, np.array([2.0e-9]))) == [-1]


def test_latched_code_fails_without_the_latch_nodes():
    time = np.arange(0, 2e-9, STEP)
    data = {"time": time}
    data.update(code_waves(time, [(0, 0.0), (5, 1.2e-9)]))
    with pytest.raises(ch.CharacteriseError, match="saved no v\\(xdelay.store0\\)"):
        ch.solid_codes(data, VDD, np.array([1e-9]))


def test_stepping_table_fails_on_a_missing_code():
    with pytest.raises(ch.CharacteriseError, match="no settled edge"):
        ch.StrobeTable(stepping_waves(drop=128), VDD, ch.walk_codes())


def test_stepping_table_fails_when_a_tap_adds_no_delay():
    def flat(code):
        return true_delay(code) - (65e-12 if code == 128 else 0.0)
    with pytest.raises(ch.CharacteriseError, match="does not add delay"):
        ch.StrobeTable(stepping_waves(flat), VDD, ch.walk_codes())


# ---------------------------------------------------------------- slicer offset and aperture

CONDITIONS = ch.Conditions(1.2, 1.2, 27.0)


def slicer_log(**values):
    figures = {"vref": 0.912, "offset_rise": -2.5e-3, "offset_fall": 1.5e-3,
               "aperture_rise": 289e-12, "aperture_fall": 299e-12}
    figures.update(values)
    return "\n".join(f"slicer.{name} = {value}" for name, value in figures.items()
                     if value is not None) + "\n"


def test_slicer_deck_steps_the_data_by_the_given_overdrive(tmp_path):
    for step in (0.288, 0.1):
        path = ch.slicer_deck(tmp_path, "header.spice", "cells.spice", CONDITIONS, 0.9,
                              197e-12, 66e-12, step)
        line = next(line for line in path.read_text().splitlines() if line.startswith("bdata"))
        assert f"* {step:.4f} *" in line
    text = path.read_text()
    # bench Vref at the given level, not the ladder
    assert "vvref        vref_source 0 0.90000" in text
    assert "vref_dac" not in text
    assert f"let low_aperture_rise = {ch.APERTURE_RANGE[0]}" in text
    assert f"let high_aperture_fall = {ch.APERTURE_RANGE[1]}" in text


def test_slicer_figures_are_read_as_printed(tmp_path, monkeypatch):
    monkeypatch.setattr(ch, "run", lambda folder, deck: slicer_log())
    result = ch.characterise_slicer(tmp_path, "h", "n", CONDITIONS, 0.9, 197e-12, 66e-12, 0.288)
    assert result["offset_rise"] == pytest.approx(-2.5e-3)
    assert result["offset_fall"] == pytest.approx(1.5e-3)
    assert result["aperture_rise"] == pytest.approx(289e-12)
    assert result["aperture_fall"] == pytest.approx(299e-12)


@pytest.mark.parametrize("name", ["aperture_rise", "aperture_fall", "offset_rise"])
@pytest.mark.parametrize("end", [0, 1])
def test_slicer_search_at_either_end_of_its_span_fails(tmp_path, monkeypatch, name, end):
    low, high = ch.APERTURE_RANGE if name.startswith("aperture") else ch.OFFSET_RANGE
    step = (high - low) / 2 ** (ch.BISECTION_STEPS + 1)
    value = low + step if end == 0 else high - step
    monkeypatch.setattr(ch, "run", lambda folder, deck: slicer_log(**{name: value}))
    with pytest.raises(ch.CharacteriseError, match="end of its search span"):
        ch.characterise_slicer(tmp_path, "h", "n", CONDITIONS, 0.9, 197e-12, 66e-12, 0.288)


@pytest.mark.parametrize("log", [slicer_log(aperture_fall=None),
                                 slicer_log() + "slicer.offset_fall = 2e-3\n",
                                 slicer_log().replace("0.912", "0.9x2")])
def test_slicer_log_missing_repeated_or_garbled_fails(tmp_path, monkeypatch, log):
    monkeypatch.setattr(ch, "run", lambda folder, deck: log)
    with pytest.raises(ch.CharacteriseError):
        ch.characterise_slicer(tmp_path, "h", "n", CONDITIONS, 0.9, 197e-12, 66e-12, 0.288)


# ---------------------------------------------------------------- decision instants

def sampling_waves(aperture_rise, aperture_fall, offsets, code=24, pin_delay=900e-12):
    """One code held.  Each cycle the data rises across Vref offsets[k] after
    its rising node edge and falls across it offsets[k] after the falling
    one; each slicer keeps the new value when the crossing came before its
    decision instant."""
    period = 2 * UI
    nodes = 3e-9 + period * np.arange(len(offsets))
    time = np.arange(0, nodes[-1] + 3e-9, STEP)
    pins = nodes + pin_delay
    data_wave = np.full(time.size, 0.6)
    rise_q = np.zeros(time.size)
    fall_q = np.full(time.size, VDD)
    for node, pin, offset in zip(nodes, pins, offsets):
        up, down = node + offset, node + UI + offset
        data_wave = np.where(time >= up - 100e-12, 0.6 + 0.6 * (time - up + 100e-12) / 200e-12,
                             data_wave)
        data_wave = np.where(time >= up + 100e-12, 1.2, data_wave)
        data_wave = np.where(time >= down - 100e-12, 1.2 - 0.6 * (time - down + 100e-12) / 200e-12,
                             data_wave)
        data_wave = np.where(time >= down + 100e-12, 0.6, data_wave)
        window = (time >= pin + 100e-12) & (time < pin + period)
        rise_q = np.where(window, VDD if offset < aperture_rise else 0.0, rise_q)
        window = (time >= pin + UI + 100e-12) & (time < pin + UI + period)
        fall_q = np.where(window, 0.0 if offset < aperture_fall else VDD, fall_q)
    data = {"time": time, "v(strobe)": square(time, nodes, UI),
            "v(dqs_d)": square(time, pins, UI), "v(dqs_d_b)": square(time, pins + UI, UI),
            "v(far)": data_wave, "v(vref)": np.full(time.size, 0.9),
            "v(rise_q)": rise_q, "v(fall_q)": fall_q}
    data.update(latch_waves(time, [(code, 0.0)]))
    return data


OFFSETS = 900e-12 + np.array([0, 4, 8, 12, 16, 20, 8, 12]) * 1e-12
NEAR = {"rise": 10e-12, "fall": 10e-12}      # expected instants after the pin edge


@pytest.mark.parametrize("apertures", [(905e-12, 915e-12), (915e-12, 905e-12)])
def test_decision_instants_bracket_each_slicer_in_either_order(apertures):
    data = sampling_waves(*apertures, OFFSETS)
    result = ch.decision_instants(data, VDD, {24: 900e-12}, 0.0, {"rise": 0.0, "fall": 0.0}, (24,),
                                  NEAR)
    for slicer, aperture in zip(("rise", "fall"), apertures):
        middle, width, delay = result[(slicer, 24)]
        assert delay == pytest.approx(900e-12, abs=0.5e-12)
        assert abs(middle + delay - aperture) <= width / 2
        assert width == pytest.approx(4e-12, abs=0.5e-12)


def test_decision_instants_pair_crossings_with_a_late_expected_instant():
    late = OFFSETS + 290e-12
    data = sampling_waves(1195e-12, 1205e-12, late)
    result = ch.decision_instants(data, VDD, {24: 900e-12}, 0.0, {"rise": 0.0, "fall": 0.0},
                                  (24,), {"rise": 300e-12, "fall": 300e-12})
    assert result[("rise", 24)][0] == pytest.approx(296e-12, abs=2e-12)
    assert result[("fall", 24)][0] == pytest.approx(306e-12, abs=2e-12)
    # expected at the pin, the crossings lie 290 ps away and say nothing
    with pytest.raises(ch.CharacteriseError, match="no settled pin edge"):
        ch.decision_instants(data, VDD, {24: 900e-12}, 0.0, {"rise": 0.0, "fall": 0.0},
                             (24,), {"rise": 0.0, "fall": 0.0})


def test_decision_instants_fail_when_the_slide_misses():
    data = sampling_waves(990e-12, 905e-12, OFFSETS)
    with pytest.raises(ch.CharacteriseError, match="did not cross"):
        ch.decision_instants(data, VDD, {24: 900e-12}, 0.0, {"rise": 0.0, "fall": 0.0}, (24,),
                                  NEAR)


def test_decision_instants_fail_on_a_pin_delay_off_the_stepping_run():
    data = sampling_waves(905e-12, 905e-12, OFFSETS)
    with pytest.raises(ch.CharacteriseError, match="stepping run"):
        ch.decision_instants(data, VDD, {24: 860e-12}, 0.0, {"rise": 0.0, "fall": 0.0}, (24,),
                                  NEAR)


def test_threshold_fit_allows_one_upset_decision_and_no_more():
    points = [(8e-12, True), (12e-12, True), (16e-12, True), (20e-12, False), (24e-12, False),
              (28e-12, False)]
    assert ch.threshold_fit(points) == pytest.approx((18e-12, 4e-12))
    upset = points + [(26e-12, True)]
    assert ch.threshold_fit(upset) == pytest.approx((18e-12, 4e-12))
    twice = upset + [(10e-12, False)]
    assert ch.threshold_fit(twice) is None
    # a decision that goes both ways about the instant widens the gap over both
    mixed = points + [(17e-12, False), (19e-12, True)]
    assert ch.threshold_fit(mixed) == pytest.approx((18e-12, 4e-12))
    early = points + [(17e-12, False)]
    assert ch.threshold_fit(early) == pytest.approx((16.5e-12, 1e-12))
    assert ch.threshold_fit([(8e-12, True), (12e-12, True)]) is None


def test_wrap_folds_into_half_a_cycle_either_side():
    assert ch.wrap(0.6e-9) == pytest.approx(-0.4e-9)
    assert ch.wrap(-0.6e-9) == pytest.approx(0.4e-9)
    assert ch.wrap(0.2e-9) == pytest.approx(0.2e-9)


# ---------------------------------------------------------------- far-end data source

def link_far_end(low=0.62, high=1.2, ohm=50.0, supply=1.2, termination=60.0, rise=100e-12,
                 fall=40e-12):
    """Far-end voltage and channel current of a link run with linear edges at
    the first two victim transitions, the current that of a termination."""
    stop = ch.slot_time(ch.VICTIM_EDGES[2][0])
    time = np.arange(0, stop, STEP)
    (rise_slot, _), (fall_slot, _) = ch.VICTIM_EDGES[:2]
    up = np.clip((time - ch.slot_time(rise_slot) - 300e-12) / rise, 0.0, 1.0)
    down = np.clip((time - ch.slot_time(fall_slot) - 300e-12) / fall, 0.0, 1.0)
    far = low + (high - low) * (up - down)
    current = -(supply - far) / termination
    return time, far, current


def test_far_end_source_opens_the_far_end_behind_its_resistance():
    time, far, current = link_far_end()
    source = ch.far_end_source(time, far, current, 50.0)
    assert source["ohm"] == 50.0
    # open circuit: v(far) plus 50 ohm times the channel's current into far
    assert source["low"] == pytest.approx(0.62 - 50.0 * (1.2 - 0.62) / 60.0, abs=1e-4)
    assert source["high"] == pytest.approx(1.2, abs=1e-4)
    # each normalised edge keeps its own length, rise and fall not swapped
    rise = ch.crossing_time(source["rise"], 0.9) - ch.crossing_time(source["rise"], 0.1)
    fall = ch.crossing_time(source["fall"], 0.9) - ch.crossing_time(source["fall"], 0.1)
    assert rise == pytest.approx(80e-12, abs=3e-12)
    assert fall == pytest.approx(32e-12, abs=3e-12)
    assert ch.crossing_time(source["rise"]) == pytest.approx(350e-12, abs=2e-12)


def test_far_end_source_fails_on_a_garbled_link_run():
    time, far, current = link_far_end()
    with pytest.raises(ch.CharacteriseError):
        ch.far_end_source(time, 1.82 - far, current, 50.0)
    with pytest.raises(ch.CharacteriseError, match="ohm"):
        ch.far_end_source(time, far, current, 0.0)
    with pytest.raises(ch.CharacteriseError, match="runs past the end"):
        ch.far_end_source(time[:1000], far[:1000], current[:1000], 50.0)


def ramp_source(rise=100e-12, fall=40e-12, delay=300e-12):
    length = int(round(ch.EDGE_WINDOW / ch.RESPONSE_STEP)) + 1
    response_time = ch.RESPONSE_STEP * np.arange(length)
    return {"rise": np.clip((response_time - delay) / rise, 0.0, 1.0),
            "fall": np.clip((response_time - delay) / fall, 0.0, 1.0),
            "low": 0.2, "high": 1.2, "ohm": 50.0}


@pytest.mark.parametrize("first", [0, 1])
def test_replay_wave_puts_each_edge_behind_its_clock_edge(first):
    source = ramp_source()
    # a falling clock edge launches the rise and a rising one the fall
    edges = [(0.2e-9, 1), (1.0e-9, 0), (1.6e-9, 1), (2.4e-9, 0), (3.3e-9, 1)]
    if first == 0:
        edges = edges[1:]
    grid, wave = ch.replay_wave(source, edges, 6e-9)
    rises = ch.crossing_list(grid, wave, 0.7, "rise")
    falls = ch.crossing_list(grid, wave, 0.7, "fall")
    assert np.allclose(rises, [1.35e-9, 2.75e-9], atol=0.5e-12)
    assert np.allclose(falls, [1.92e-9, 3.62e-9], atol=0.5e-12)
    assert wave[0] == pytest.approx(0.2)
    # a rising clock edge while the data is low changes nothing
    _, again = ch.replay_wave(source, [(0.2e-9, 1), (0.5e-9, 1)], 2e-9)
    assert np.allclose(again, 0.2)


def test_replay_wave_fails_on_responses_that_leave_the_levels():
    source = ramp_source()
    source["rise"] = 2 * source["rise"]
    with pytest.raises(ch.CharacteriseError, match="left its levels"):
        ch.replay_wave(source, [(1.0e-9, 0)], 3e-9)


def test_decimate_keeps_the_corners_and_the_tolerance():
    time = np.arange(0, 1e-9, 1e-12)
    wave = np.interp(time, [0, 300e-12, 400e-12, 1e-9], [0.2, 0.2, 1.2, 1.2])
    corners, values = ch.decimate(time, wave)
    assert np.allclose(corners, [0, 300e-12, 400e-12, time[-1]])
    curve = 0.7 + 0.5 * np.sin(time * 2e10)
    corners, values = ch.decimate(time, curve, 1e-3)
    assert len(corners) < time.size / 5
    assert np.max(np.abs(np.interp(time, corners, values) - curve)) <= 1e-3 + 1e-12
    with pytest.raises(ch.CharacteriseError):
        ch.decimate(time[:1], curve[:1])


def test_replayed_data_writes_the_source_behind_its_resistance(tmp_path):
    source = ramp_source()
    conditions = ch.Conditions(1.2, 1.2, 27.0)
    deck = ch.Deck("replay", "header.spice", "cells.spice", conditions)
    edges = [(0.2e-9, 1), (1.0e-9, 0), (1.6e-9, 1)]
    ch.replayed_data(deck, 33, 0.7, source, edges, 3e-9)
    text = "\n".join(deck.lines)
    assert "rdata_open   data_open far 50.0000" in text
    assert "xtermination vddq tc0 tc1 tc2 tc3 tc4 tc5 far vddq 0 odt_array" in text
    assert "vtc0" in text and "vzc0" not in text
    # the pwl of time follows the replayed wave
    first = next(index for index, line in enumerate(deck.lines) if "pwl(time," in line)
    body = []
    for line in deck.lines[first + 1:]:
        if not line.startswith("+ "):
            break
        body.append(line[2:].rstrip(",)"))
    numbers = [float(value) for value in ", ".join(body).split(",")]
    corners, values = np.array(numbers[0::2]), np.array(numbers[1::2])
    grid, wave = ch.replay_wave(source, edges, 3e-9)
    assert np.max(np.abs(np.interp(grid, corners, values) - wave)) <= ch.SOURCE_TOLERANCE + 2e-6
    assert not any(line.startswith("vdata_open") for line in deck.lines)


# ---------------------------------------------------------------- slide schedule

def first_slide(slide, code):
    """Index of the strobe cycle of code's first slide offset."""
    for index, (held, offset) in enumerate(slide.offsets):
        if held == code and offset == ch.SLIDE_OFFSETS[0]:
            return index
    raise AssertionError(f"no slide at code {code}")


@pytest.mark.parametrize("scale", [1.0, 1.4])
def test_slide_schedule_keeps_a_50_percent_strobe_and_a_sane_data_clock(scale):
    base = {24: 1.16e-9, 128: 1.98e-9, 232: 2.8e-9}
    prediction = ch.Prediction(rise={c: scale * v for c, v in base.items()},
                               fall={c: scale * v + 5e-12 for c, v in base.items()},
                               crossing_rise=0.75e-9, crossing_fall=0.61e-9)
    slide = ch.slide_schedule(prediction)
    rises, edges, codes, changes = slide.rises, slide.edges, slide.codes, slide.changes
    assert np.allclose(np.diff(rises), 2 * UI)
    assert slide.stop == pytest.approx(rises[-1])
    times = np.array([time for time, _ in edges])
    levels = [level for _, level in edges]
    assert np.all(np.diff(times) >= ch.CLOCK_GAP - 1e-15)
    assert all(a != b for a, b in zip(levels, levels[1:]))
    assert codes == [0] + list(ch.ANCHOR_CODES)
    # each slide cycle's falling clock edge puts the rising data crossing on
    # the rising slicer's instant plus the offset, whole cycles apart
    falls = times[1:][np.array(levels[1:]) == 0]
    code = ch.ANCHOR_CODES[0]
    first = first_slide(slide, code)
    lands = falls + prediction.crossing_rise - rises[:falls.size] - prediction.rise[code]
    assert np.allclose(np.mod(lands[first:first + len(ch.SLIDE_OFFSETS)] + UI, 2 * UI) - UI,
                       ch.SLIDE_OFFSETS, atol=1e-15)
    # every anchor slides over every offset once
    for anchor in ch.ANCHOR_CODES:
        slid = [offset for held, offset in slide.offsets if held == anchor and offset != 0.0]
        assert len(slid) == len(ch.SLIDE_OFFSETS) - 1
    # a code reaches the line only after the last slide edge of the one before
    # has entered it, its falling edge too, and the pass guard is over
    last = rises[first + len(ch.SLIDE_OFFSETS) - 1]
    assert changes[2] >= last + UI + ch.PASS_GUARD
    # and the run lasts SLIDE_TAIL cycles beyond the last slide edge
    final = rises[len(slide.offsets) - 1]
    assert slide.stop == pytest.approx(final + ch.SLIDE_TAIL * 2 * UI)


# ---------------------------------------------------------------- settled edges and held codes

def halfway(data, code):
    """The walk with code's latch node c7 half way through the whole hold."""
    time = data["time"]
    codes, times = ch.step_schedule()
    start = times[codes.index(code)]
    end = times[codes.index(code - 8)]
    node = "v(xdelay.store7)"
    data[node] = np.where((time > start) & (time < end + 0.6e-9), 0.5 * VDD, data[node])
    return data


def test_entry_flights_leave_out_edges_under_a_half_way_latch_node():
    data = halfway(stepping_waves(), 128)
    flights, _ = ch.entry_flights(data, VDD, true_delay(0))
    assert 128 not in flights
    assert 136 in flights and 120 in flights
    missing = ch.unsettled_codes(data, VDD, ch.walk_codes())
    assert list(missing) == [128]
    # the estimate lies between its neighbours' delays
    assert true_delay(120) < missing[128] < true_delay(136)
    with pytest.raises(ch.CharacteriseError, match=r"no settled edge at codes \[128\]"):
        ch.StrobeTable(data, VDD, ch.walk_codes())


def test_stepping_table_takes_a_held_code_for_one_the_walk_missed():
    data = halfway(stepping_waves(), 128)
    held = {128: [true_delay(128)]}
    table = ch.StrobeTable(data, VDD, ch.walk_codes(), held)
    assert table.rise[128] == pytest.approx(true_delay(128), abs=0.5e-12)
    # two held edges 3 ps apart fail
    with pytest.raises(ch.CharacteriseError, match="code 128 gave delays that differ"):
        ch.StrobeTable(data, VDD, ch.walk_codes(), {128: [true_delay(128), true_delay(128) + 3e-12]})


def test_held_flights_time_every_edge_after_the_first():
    code = 232
    delay = 2.6e-9
    entry, flights = ch.held_flights(held_waves(delay, code, stop=ch.held_stop(delay)), VDD,
                                     code, None)
    assert entry == pytest.approx(150e-12, abs=1e-12)
    assert len(flights) == ch.DRIFT_EDGES - 1
    assert np.allclose(flights, delay, atol=0.5e-12)
    # a line that runs no edge fails
    quiet = held_waves(delay, code, stop=ch.held_stop(delay))
    quiet["v(strobe)"] = np.zeros(quiet["time"].size)
    with pytest.raises(ch.CharacteriseError, match="did not run"):
        ch.held_flights(quiet, VDD, code, None)


def test_held_stop_leaves_room_for_every_edge():
    delay = 3.0e-9
    stop = ch.held_stop(delay, edges=2, margin=1.1)
    assert stop == pytest.approx(ch.DRIFT_START + 2 * UI + ch.HELD_EXIT + 1.1 * delay)
    assert ch.held_stop(delay) > stop


@pytest.mark.parametrize("scale", [1.0, 1.15])
def test_held_stop_times_every_edge_of_a_slower_line_with_a_late_entry(scale):
    delay = 3.0e-9
    stop = ch.held_stop(delay)
    data = held_waves(scale * delay, 232, input_delay=0.3e-9, stop=stop)
    _, flights = ch.held_flights(data, VDD, 232, None)
    assert len(flights) == ch.DRIFT_EDGES - 1
    # a line a quarter slower loses its last edge, and the drift check fails
    slow = {code: held_waves(1.25 * delay, code, input_delay=0.3e-9, stop=stop)
            for code in ch.DRIFT_CODES}
    with pytest.raises(ch.CharacteriseError, match="no settled pin edge"):
        ch.drift_delays(slow, VDD, {code: delay for code in ch.DRIFT_CODES})


@pytest.mark.parametrize("entry", [0.15e-9, 0.4e-9])
def test_slide_waits_for_a_later_code_to_latch(entry):
    base = {24: 1.16e-9, 128: 1.98e-9, 232: 2.8e-9}
    prediction = ch.Prediction(rise=base, fall=base, crossing_rise=0.75e-9,
                               crossing_fall=0.61e-9, entry=entry, entry_fall=entry + 20e-12)
    slide = ch.slide_schedule(prediction)
    slides = len(ch.SLIDE_OFFSETS)
    for anchor, change in zip(ch.ANCHOR_CODES[1:], slide.changes[2:]):
        first = first_slide(slide, anchor)
        nodes = slide.rises[first:first + slides] + entry
        # every slide edge of the anchor enters at least LATCH_SETTLE after its change
        assert np.all(nodes >= change + ch.LATCH_SETTLE - 1e-15)
        # and the slide starts in the first cycle that allows it
        assert nodes[0] - 2 * UI < change + ch.LATCH_SETTLE
        # the cycles between the code change and the slide hold offset 0
        held = [offset for code, offset in slide.offsets[:first] if code == anchor]
        assert held and all(offset == 0.0 for offset in held)
    # the previous code's last falling edge enters before the change and its guard
    for anchor, change in zip(ch.ANCHOR_CODES[:-1], slide.changes[2:]):
        last = slide.rises[first_slide(slide, anchor) + slides - 1]
        assert last + UI + entry + 20e-12 + ch.PASS_GUARD <= change


def test_zq_characteriser_needs_zq_cal_among_the_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt zq_cal pu0 pu1\n.ends\n")
    assert ch.zq_characteriser(cells).__name__ == "rotdq.zq"
    cells.write_text(".subckt slicer inp inn clk q qb vdd vss\n.ends\n")
    with pytest.raises(ch.CharacteriseError, match="zq_cal"):
        ch.zq_characteriser(cells)
    with pytest.raises(ch.CharacteriseError, match="cannot read"):
        ch.zq_characteriser(tmp_path / "absent.spice")
