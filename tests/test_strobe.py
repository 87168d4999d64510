# ------------------------------------------------------------------------------
# test_strobe.py     strobe bench measurements on synthetic waveforms
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from rotdq import strobe

VDD = 1.2
STEP = 2e-12
CODE_LAG = 150e-12         # rising edge of out to a new code on c0..c7
HELD_LAG = 120e-12         # rising edge of out to a new code in the line's register
MUX_LAG = 150e-12          # an edge takes the code in effect this long before out
RAMP = 20e-12


# ---------------------------------------------------------------- synthetic run

def ramp_wave(time, transitions, start_level):
    """Rail-to-rail wave toggling at each transition time with RAMP edges."""
    transitions = np.sort(np.asarray(transitions, dtype=float))
    if np.any(np.diff(transitions) <= RAMP):
        raise ValueError("synthetic transitions closer than one ramp")
    levels = (np.arange(transitions.size + 1) + int(start_level)) % 2 * VDD
    corners = np.ravel(np.column_stack([transitions - RAMP / 2, transitions + RAMP / 2]))
    values = np.ravel(np.column_stack([levels[:-1], levels[1:]]))
    if corners.size == 0:
        return np.full(time.shape, levels[0])
    return np.interp(time, corners, values)


def bit_waves(time, changes, levels_of):
    """Waveforms of eight bits following a list of (moment, code) changes."""
    waves = []
    for bit in range(8):
        levels = [levels_of(code)[bit] for _, code in changes]
        toggles = [moment for (moment, _), before, after
                   in zip(changes[1:], levels, levels[1:]) if before != after]
        waves.append(ramp_wave(time, toggles, bool(levels[0])))
    return waves


def port_levels(code):
    return [(code >> bit) & 1 for bit in range(8)]


def synthetic_run(delay_of_code, states=None, held_lag=HELD_LAG, held_order=range(8),
                  drop_out_edge=None, runt_after=None, extra_word_edge=False, stop=None):
    """Waves of a line whose settled delay follows delay_of_code, under the
    bench's code source: the sequencer moves on each falling edge of out after
    reset, the flops take its code on each rising edge of out and drive it
    CODE_LAG later, and the line's register takes the port code on each rising
    edge of out and holds it held_lag later.  An edge leaves with the delay of
    the code held MUX_LAG before it leaves.  held_order gives the held node
    that carries each register bit."""
    states = strobe.sweep() if states is None else states
    stop = strobe.run_stop(states) if stop is None else stop
    pad_edges = np.arange(strobe.STROBE_START, stop - 0.3e-9, strobe.PERIOD / 2)

    out_edges, port_changes, held_changes = [], [(0.0, 0)], [(0.0, 0)]
    state = 0
    for index, pad in enumerate(pad_edges):
        guess = pad + delay_of_code(held_changes[-1][1]) - MUX_LAG
        code = [value for moment, value in held_changes if moment <= guess][-1]
        edge = pad + delay_of_code(code)
        if out_edges and edge <= out_edges[-1]:
            raise ValueError("synthetic delays must not reorder edges")
        out_edges.append(edge)
        if edge < strobe.RESET_RELEASE + 50e-12:
            continue
        if index % 2 == 0:
            taken = [value for moment, value in port_changes if moment <= edge][-1]
            if taken != held_changes[-1][1]:
                held_changes.append((edge + held_lag, taken))
            if states[state] != port_changes[-1][1]:
                port_changes.append((edge + CODE_LAG, states[state]))
        else:
            state = min(state + 1, len(states) - 1)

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
        middle = word_edges[200]
        word_edges += [middle + 0.4e-9, middle + 0.45e-9]
        word_edges.sort()
    waves = {
        "time": time,
        "v(inp)": pad_wave,
        "v(inn)": VDD - pad_wave,
        "v(out)": out_wave,
        "v(outb)": VDD - out_wave,
        "v(rx_clk250)": ramp_wave(time, word_edges, False),
    }
    for bit, wave in enumerate(bit_waves(time, port_changes, port_levels)):
        waves[f"v(c{bit})"] = wave
    held = bit_waves(time, held_changes, strobe.held_levels)
    for bit, node in enumerate(held_order):
        waves[strobe.held_node(node)] = held[bit]
    return waves


def linear(code):
    return 500e-12 + 10e-12 * code


# ---------------------------------------------------------------- sequence

def test_sweep_steps_every_code_up_and_down():
    codes = strobe.sweep()
    moves = set(zip(codes, codes[1:]))
    for code in range(255):
        assert (code, code + 1) in moves and (code + 1, code) in moves
    assert all(abs(after - before) <= 1 for before, after in zip(codes, codes[1:]))
    assert codes[0] == 0 and codes[-1] == 0 and max(codes) == 255


def test_sweep_holds_one_cycle_between_the_ends():
    codes = strobe.sweep()
    assert codes.count(0) == strobe.LEAD_STATES + strobe.TAIL_STATES
    assert codes.count(255) == strobe.TURN_STATES
    assert all(codes.count(code) == 2 for code in range(1, 255))
    assert len(strobe.holds(codes)) == 511


def test_state_table_holds_each_code():
    table = strobe.state_table([0, 5, 128]).splitlines()
    assert table[1] == "0 0s 0s 0s 0s 0s 0s 0s 0s 0 -> 1"
    assert table[2] == "1 1s 0s 1s 0s 0s 0s 0s 0s 0 -> 2"
    assert table[3] == "2 0s 0s 0s 0s 0s 0s 0s 1s 0 -> 2"


# ---------------------------------------------------------------- held code

def test_gray_decode_of_known_codes():
    # tap 22 is Gray 11101, fine 5 is binary 101
    assert strobe.held_levels(8 * 22 + 5) == [1, 0, 1, 1, 0, 1, 1, 1]
    assert strobe.held_levels(8) == [0, 0, 0, 1, 0, 0, 0, 0]
    assert strobe.held_levels(16) == [0, 0, 0, 1, 1, 0, 0, 0]
    assert list(strobe.gray_to_binary([0, 1, 3, 2, 6, 29, 16])) == [0, 1, 2, 3, 4, 22, 31]


def held_waves(codes, order=range(8)):
    time = np.arange(len(codes), dtype=float)
    levels = [strobe.held_levels(code) for code in codes]
    bits = [None] * 8
    for bit, node in enumerate(order):
        bits[node] = np.array([VDD * level[bit] for level in levels])
    return time, bits


def test_held_codes_read_every_code():
    time, bits = held_waves(range(256))
    assert list(strobe.held_codes(time, bits, VDD / 2)) == list(range(256))


def test_held_codes_with_a_swapped_bit_order_differ():
    order = [0, 1, 2, 4, 3, 5, 6, 7]
    time, bits = held_waves(range(256), order)
    assert list(strobe.held_codes(time, bits, VDD / 2)) != list(range(256))
    order = [1, 0, 2, 3, 4, 5, 6, 7]
    time, bits = held_waves(range(256), order)
    assert list(strobe.held_codes(time, bits, VDD / 2)) != list(range(256))


def test_one_gray_bit_moves_at_each_seam():
    for tap in range(31):
        before = strobe.held_levels(8 * tap + 7)[3:]
        after = strobe.held_levels(8 * tap + 8)[3:]
        assert sum(a != b for a, b in zip(before, after)) == 1


def test_held_bits_must_be_eight():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(strobe.StrobeError):
        strobe.held_codes(time, [time] * 7, 0.6)
    with pytest.raises(strobe.StrobeError):
        strobe.port_codes(time, [time] * 9, 0.6)


# ---------------------------------------------------------------- figures

@pytest.fixture(scope="module")
def linear_run():
    return synthetic_run(linear)


def test_linear_line(linear_run):
    result, run, delays = strobe.analyse(linear_run, VDD)
    assert result.step_max_ps == pytest.approx(10.0, abs=0.2)
    assert result.seam_step_min_ps == pytest.approx(10.0, abs=0.2)
    assert result.seam_step_max_ps == pytest.approx(10.0, abs=0.2)
    assert result.range_ps == pytest.approx(2550.0, abs=1.0)
    assert result.insertion_ps == pytest.approx(500.0, abs=1.0)
    assert result.fine_ratio_min == pytest.approx(1.0, abs=0.01)
    assert result.fine_ratio_max == pytest.approx(1.0, abs=0.01)
    assert result.direction_spread_ps == pytest.approx(0.0, abs=0.5)
    assert result.monotonic == 1
    assert result.seams == 31
    # 255 steps up and 255 down, each timed on both edges
    assert result.steps == 4 * 255
    assert run.glitches == 0
    assert run.disagreements == 0
    assert run.unsettled == []
    assert run.holds == 511
    for code in (0, 47, 255):
        assert delays[(code, True)] == pytest.approx(linear(code), abs=0.5e-12)
        assert delays[(code, False)] == pytest.approx(linear(code), abs=0.5e-12)


def test_late_register_times_the_rising_edges_only():
    # the register moves 400 ps after out rises: the falling edge 100 ps later
    # is not timed, the rising edge that clocks the next code is
    waves = synthetic_run(linear, held_lag=400e-12)
    result, run, delays = strobe.analyse(waves, VDD)
    assert run.unsettled == [] and run.disagreements == 0
    assert result.step_max_ps == pytest.approx(10.0, abs=0.2)
    assert result.seams == 31
    assert result.steps == 2 * 255
    assert (47, False) not in delays and (47, True) in delays


def test_swapped_held_bits_are_not_timed():
    waves = synthetic_run(linear, held_order=[0, 1, 2, 4, 3, 5, 6, 7])
    run = strobe.analyse_run(waves["time"], waves, VDD)
    assert run.disagreements > 100
    assert len(run.unsettled) > 100
    for sample in run.samples:
        assert sample.delay == pytest.approx(linear(sample.code), abs=0.5e-12)


def test_short_run_leaves_holds_unsettled():
    states = strobe.sweep()
    waves = synthetic_run(linear, stop=strobe.run_stop(states) - 100e-9)
    run = strobe.analyse_run(waves["time"], waves, VDD, states)
    assert 95 <= len(run.unsettled) <= 105
    assert run.unsettled[-1] == run.holds - 1


def test_steps_twice_as_large():
    waves = synthetic_run(lambda code: 500e-12 + 20e-12 * code)
    result, _, _ = strobe.analyse(waves, VDD)
    assert result.step_max_ps == pytest.approx(20.0, abs=0.2)
    assert result.range_ps == pytest.approx(5100.0, abs=1.0)


def test_falling_delay_is_not_monotonic():
    waves = synthetic_run(lambda code: 3100e-12 - 10e-12 * code)
    result, _, _ = strobe.analyse(waves, VDD)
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


def test_seams_count_the_direction_that_measured_fewest():
    codes = strobe.holds(strobe.sweep())
    walk = samples_of(linear, codes)
    assert strobe.figures(walk).seams == 31
    down_88 = codes.index(88, codes.index(255))
    assert strobe.figures(walk[:down_88] + walk[down_88 + 1:]).seams == 30
    up_88 = codes.index(88)
    assert strobe.figures(walk[:up_88] + walk[up_88 + 1:]).seams == 30
    assert strobe.figures(walk[:codes.index(255) + 1]).seams == 0


@pytest.mark.parametrize("up, down", [(4e-12, 0.0), (0.0, 4e-12)])
def test_direction_spread_in_either_order(up, down):
    codes = strobe.holds(strobe.sweep())
    turn = codes.index(255)

    def delay(index, code):
        extra = (up if index <= turn else down) if code == 100 else 0.0
        return linear(code) + extra
    samples = [strobe.Sample(code, True, delay(index, code), index)
               for index, code in enumerate(codes)]
    assert strobe.figures(samples).direction_spread_ps == pytest.approx(4.0, abs=0.01)


def test_steps_only_between_consecutive_holds():
    samples = [strobe.Sample(5, True, 1.00e-9, 0), strobe.Sample(6, True, 1.01e-9, 2),
               strobe.Sample(7, True, 1.02e-9, 3), strobe.Sample(8, False, 1.03e-9, 4)]
    steps = strobe.adjacent_steps(samples)
    assert [(step.low, step.high, step.direction) for step in steps] == [(6, 7, "up")]
    assert steps[0].step == pytest.approx(10e-12)
    down = [strobe.Sample(7, True, 1.02e-9, 0), strobe.Sample(6, True, 1.01e-9, 1)]
    assert [(step.low, step.direction) for step in strobe.adjacent_steps(down)] == [(6, "down")]


# ---------------------------------------------------------------- glitches

def test_runt_on_out_is_counted():
    waves = synthetic_run(linear, runt_after=300)
    _, run, _ = strobe.analyse(waves, VDD)
    assert run.glitches >= 2


def test_extra_word_clock_edge_is_counted():
    waves = synthetic_run(linear, extra_word_edge=True)
    _, run, _ = strobe.analyse(waves, VDD)
    assert run.glitches >= 1


def test_lost_out_edge_is_a_glitch():
    waves = synthetic_run(linear, drop_out_edge=301)
    result, run, delays = strobe.analyse(waves, VDD)
    assert run.glitches >= 2
    assert result.step_max_ps == pytest.approx(10.0, abs=0.2)
    assert delays[(47, True)] == pytest.approx(linear(47), abs=0.5e-12)


def test_delay_jump_without_a_lost_edge_is_a_glitch():
    # 400 ps more from code 100 on: no whole number of edges explains it
    waves = synthetic_run(lambda code: linear(code) + (400e-12 if code >= 100 else 0.0))
    run = strobe.analyse_run(waves["time"], waves, VDD)
    assert run.glitches >= 2
    # the walk up is timed on both sides of the jump
    up = [sample for sample in run.samples if 10 < sample.segment < 250]
    assert {sample.code for sample in up} >= {47, 147}
    for sample in up:
        expected = linear(sample.code) + (400e-12 if sample.code >= 100 else 0.0)
        assert sample.delay == pytest.approx(expected, abs=0.5e-12)


def test_output_before_its_reference_fails():
    reference = np.arange(10) * 1e-9
    with pytest.raises(strobe.StrobeError, match="precedes"):
        strobe.associate(reference, reference - 0.1e-9, 0)
    with pytest.raises(strobe.StrobeError):
        strobe.associate(reference[:1], reference[:1] + 0.1e-9, 0)


def test_word_clock_count():
    out = np.arange(0, 40e-9, 1e-9) + 0.3e-9
    word = np.arange(0, 40e-9, 4e-9) + 0.5e-9
    assert strobe.word_clock_errors(out, word) == 0
    assert strobe.word_clock_errors(out, np.delete(word, 4)) == 4
    assert strobe.word_clock_errors(out, np.sort(np.append(word, 18.6e-9))) == 4
    assert strobe.word_clock_errors(np.delete(out, 17), word) == 1
    with pytest.raises(strobe.StrobeError):
        strobe.word_clock_errors(out, word[:1])


def test_runt_count_direct():
    time = np.arange(0, 10e-9, 1e-12)
    moments = [1e-9, 1.5e-9, 2e-9, 2.1e-9, 3e-9, 3.5e-9]
    wave = ramp_wave(time, moments, False)
    assert strobe.runt_count(time, wave, VDD / 2, 0.5e-9) == 1


# ---------------------------------------------------------------- code in effect

def test_edge_codes_read_both_ways():
    time = np.arange(0, 4e-9, 1e-12)
    port = np.where(time > 1.15e-9, 9, 8)
    held = np.where(time > 2.12e-9, 9, 8)
    rises = np.array([1e-9, 2e-9, 3e-9])
    moments = [0.5e-9, 1.5e-9, 2.5e-9, 3e-9, 3.5e-9]
    codes = strobe.edge_codes(time, port, held, [2.12e-9], rises, moments)
    assert codes[0] is None
    assert [(code.held, code.port) for code in codes[1:]] == [(8, 8), (9, 9), (9, 9), (9, 9)]
    assert [code.settled for code in codes[1:]] == [True, True, True, True]
    assert [code.segment for code in codes[1:]] == [0, 1, 1, 1]
    late = strobe.edge_codes(time, port, held, [2.12e-9], rises, [2.3e-9])[0]
    assert late.settled is False


# ---------------------------------------------------------------- bad input

def test_missing_waveform_fails(linear_run):
    for name in ("v(rx_clk250)", "v(inp)", "v(out)", "v(c5)", strobe.held_node(6), "time"):
        broken = dict(linear_run)
        del broken[name]
        with pytest.raises(strobe.StrobeError):
            strobe.analyse(broken, VDD)


def test_garbled_waveform_fails(linear_run):
    broken = dict(linear_run)
    broken[strobe.held_node(2)] = broken[strobe.held_node(2)][:-5]
    with pytest.raises(strobe.StrobeError):
        strobe.analyse(broken, VDD)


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


# ---------------------------------------------------------------- cost and netlist

LOG = """
Total iterations = 123456
Transient iterations = 120000
Accepted timepoints = 45678
Rejected timepoints = 12
   PSP103VA: 812
"""


def test_read_cost():
    assert strobe.read_cost(LOG) == {"newton_iterations": 123456, "timepoints": 45678,
                                     "mos_count": 812}


def test_read_cost_missing_or_repeated_fails():
    with pytest.raises(strobe.StrobeError):
        strobe.read_cost(LOG.replace("Total iterations", "Total"))
    with pytest.raises(strobe.StrobeError):
        strobe.read_cost(LOG + "Accepted timepoints = 3\n")
    with pytest.raises(strobe.StrobeError):
        strobe.read_cost("")


NETLIST = """* cells
.subckt stage in out vdd vss
XMP out in vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN out in vss vss sg13_lv_nmos w=0.5u
+ l=0.13u
.ends
.subckt dly_line in c0 c1 c2 c3 c4 c5 c6 c7 rst_n out outb vdd vss
Xone in mid vdd vss stage
Xtwo mid out vdd vss stage
XMN_load out c0 vss vss sg13_lv_nmos w=1u l=0.13u
XR_load out vss vss rppd w=1u l=2u
.ends
.subckt other a b
XMN a b b b sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_mos_count_through_subcircuits():
    assert strobe.mos_count(NETLIST) == 5
    assert strobe.mos_count(NETLIST, "stage") == 2


def test_mos_count_from_included_files(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "top.spice").write_text(".include cells.spice\n")
    assert strobe.mos_count(strobe.netlist_text(tmp_path / "top.spice")) == 5


def test_mos_count_bad_netlist_fails(tmp_path):
    with pytest.raises(strobe.StrobeError):
        strobe.mos_count(NETLIST.replace(".subckt stage", ".subckt stages"))
    with pytest.raises(strobe.StrobeError):
        strobe.mos_count(NETLIST.replace("XMN_load out c0 vss vss sg13_lv_nmos",
                                         "XMN_load out c0 vss vss resistor"))
    with pytest.raises(strobe.StrobeError):
        strobe.mos_count("")
    with pytest.raises(strobe.StrobeError):
        strobe.netlist_text(tmp_path / "missing.spice")


# ---------------------------------------------------------------- deck

def test_deck_clocks_the_code_flops_from_out(tmp_path):
    deck = strobe.write_deck(tmp_path, "tt", "header.spice", "cells.spice", 1.2, 1.2)
    lines = deck.read_text().splitlines()
    flops = [line.split() for line in lines if line.startswith("xflop")]
    assert len(flops) == 8
    for bit, fields in enumerate(flops):
        assert fields[1:] == [f"c{bit}", f"c{bit}_b", "code_clock", f"next{bit}_pad",
                              "rst_n", "vdd", "vss", "sg13g2_dfrbp_1"]
    assert "xclock    code_clock   out          vdd vss sg13g2_buf_2" in lines
    assert "xline     strobe c0 c1 c2 c3 c4 c5 c6 c7 rst_n out outb vdd vss dly_line" in lines
    saved = next(line for line in lines if line.startswith("save "))
    assert all(strobe.held_node(bit) in saved for bit in range(8))
    assert "rusage all" in lines
    table = (tmp_path / "sweep.state").read_text().splitlines()
    assert len(table) == len(strobe.sweep()) + 1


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
    deck = strobe.write_deck(tmp_path, "tt", "header.spice", "cells.spice", 1.2, 1.2)
    text = deck.read_text()
    assert not any(line.startswith(".include") and "des8" in line for line in text.splitlines())
    assert ".subckt des8_clock" in text and ".ends des8_clock" in text
    assert "xdes      d_rise d_fall out outb rst_n rx_clk250 vdd vss des8_clock" in text
