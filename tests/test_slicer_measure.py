# ------------------------------------------------------------------------------
# test_slicer_measure.py     known-answer tests of the slicer bench figures
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from rotdq.measure import MeasureError
from rotdq.slicer_measure import (charge, decisions, figures, kickback, main, offset,
                                  offset_figures, read_steps, reversed_cases,
                                  worst_resolution)

PS     = 1e-12
NS     = 1e-9
VDD    = 1.2
VREF   = 0.9
EDGE0  = 0.55 * NS
STEP   = 0.5 * PS


# ---------------------------------------------------------------- signals

def ramp_points(start_level, end_level, settle, ramp=20 * PS):
    """Breakpoints of a linear ramp that reaches its full logic level (10 %
    or 90 % of VDD) exactly at settle."""
    full = 0.9 * VDD if end_level > start_level else 0.1 * VDD
    share = (full - start_level) / (end_level - start_level)
    begin = settle - share * ramp
    return [(begin, start_level), (begin + ramp, end_level)]


def waveform(overdrives_mv, q_delays_ps, qb_delays_ps, q_ramp=20 * PS, q_stop=None,
             reversals_mv=None, flips_ps=None):
    """Time base, clock, q, qb, inp and inn for one decision per nanosecond.

    Decision k is taken at EDGE0 + k ns; q and qb reach full level
    q_delays_ps[k] and qb_delays_ps[k] after it.  q_stop, when given, is
    where a rising q stalls instead of reaching VDD.  reversals_mv[k], when
    not None, is the input from 250 ps after edge k until the next decision's
    input arrives, 300 ps before its edge.  flips_ps[k], when given, swaps q
    and qb that long after edge k, as a slicer that loses its decision.
    """
    count = len(overdrives_mv)
    reversals_mv = reversals_mv or [None] * count
    flips_ps = flips_ps or {}
    time = np.arange(0, EDGE0 + count * NS + 0.1 * NS, STEP)

    clock_points = [(0, 0.0)]
    for k in range(count):
        edge = EDGE0 + k * NS
        clock_points += [(edge - 10 * PS, 0.0), (edge + 10 * PS, VDD),
                         (edge + 0.5 * NS - 10 * PS, VDD), (edge + 0.5 * NS + 10 * PS, 0.0)]
    clock = np.interp(time, *zip(*clock_points))

    difference_points = [(0, overdrives_mv[0] * 1e-3)]
    level_mv = overdrives_mv[0]
    for k in range(count):
        edge = EDGE0 + k * NS
        if k > 0:
            change = edge - 0.3 * NS
            difference_points += [(change, level_mv * 1e-3),
                                  (change + 20 * PS, overdrives_mv[k] * 1e-3)]
            level_mv = overdrives_mv[k]
        if reversals_mv[k] is not None:
            change = edge + 0.24 * NS
            difference_points += [(change, level_mv * 1e-3),
                                  (change + 20 * PS, reversals_mv[k] * 1e-3)]
            level_mv = reversals_mv[k]
    inn = np.full(time.shape, VREF)
    inp = VREF + np.interp(time, *zip(*difference_points))

    q_points, qb_points = [(0, 0.0)], [(0, VDD)]
    level = 0
    for k, overdrive in enumerate(overdrives_mv):
        target = 1 if overdrive > 0 else 0
        edge = EDGE0 + k * NS
        if target != level:
            high = q_stop if (q_stop is not None and target) else VDD
            q_points += ramp_points(level * VDD, high if target else 0.0,
                                    edge + q_delays_ps[k] * PS, q_ramp)
            qb_points += ramp_points((1 - level) * VDD, (1 - target) * VDD,
                                     edge + qb_delays_ps[k] * PS)
            level = target
        if k in flips_ps:
            flip = edge + flips_ps[k] * PS
            q_points += ramp_points(level * VDD, (1 - level) * VDD, flip)
            qb_points += ramp_points((1 - level) * VDD, level * VDD, flip)
            level = 1 - level
    q = np.interp(time, *zip(*q_points))
    qb = np.interp(time, *zip(*qb_points))
    return time, clock, q, qb, inp, inn


FULL     = 276      # mV, 0.23 VDDQ
SCHEDULE = [50, -5, 5, -5, 5, -50, 5, -5, 50, -50]
Q_DELAY  = [90, 130, 100, 125, 110, 85, 140, 120, 80, 95]
QB_DELAY = [95, 115, 120, 110, 105, 90, 105, 135, 85, 90]

# held-decision schedule of the deck: A at the edge, B from mid-evaluation
HOLD_A   = [-FULL, 5, FULL, -5, FULL, -FULL]
HOLD_B   = [5, -FULL, -5, FULL, -FULL, FULL]
HOLD_Q   = [85, 160, 85, 150, 90, 85]
HOLD_QB  = [90, 155, 90, 140, 85, 90]

BENCH_A  = SCHEDULE + HOLD_A
BENCH_B  = [None] * len(SCHEDULE) + HOLD_B
BENCH_Q  = Q_DELAY + HOLD_Q
BENCH_QB = QB_DELAY + HOLD_QB


# ---------------------------------------------------------------- decisions

def test_resolution_known_answer():
    items = decisions(*waveform(SCHEDULE, Q_DELAY, QB_DELAY), VDD)
    assert len(items) == len(SCHEDULE)
    assert all(item.correct and item.resolved for item in items)
    for item, q, qb in zip(items[1:], Q_DELAY[1:], QB_DELAY[1:]):
        assert item.resolution == pytest.approx(max(q, qb) * PS, abs=0.6 * PS)
    assert worst_resolution(items, +1, (2.5, 10))[0] == pytest.approx(140 * PS, abs=0.6 * PS)
    assert worst_resolution(items, -1, (2.5, 10))[0] == pytest.approx(135 * PS, abs=0.6 * PS)
    assert worst_resolution(items, -1, (25, 100))[0] == pytest.approx(95 * PS, abs=0.6 * PS)


def test_overdrive_sign_and_size():
    items = decisions(*waveform(SCHEDULE, Q_DELAY, QB_DELAY), VDD)
    for item, mv in zip(items, SCHEDULE):
        assert item.overdrive == pytest.approx(mv * 1e-3, abs=1e-6)


def test_worst_in_both_orders():
    first = [50, -5, 5, -5, 5]
    forward = decisions(*waveform(first, [90, 100, 90, 140, 90], [90] * 5), VDD)
    reverse = decisions(*waveform(first, [90, 140, 90, 100, 90], [90] * 5), VDD)
    assert worst_resolution(forward, -1, (2.5, 10))[0] == pytest.approx(140 * PS, abs=0.6 * PS)
    assert worst_resolution(reverse, -1, (2.5, 10))[0] == pytest.approx(140 * PS, abs=0.6 * PS)


def test_full_level_not_half_swing():
    # a 100 ps ramp reaches 90 % 40 ps after it crosses 50 %
    slow = decisions(*waveform([50, -5, 5], [90, 90, 150], [90, 90, 90], q_ramp=100 * PS), VDD)
    assert slow[2].resolution == pytest.approx(150 * PS, abs=0.6 * PS)


def test_swapped_outputs_fail():
    time, clock, q, qb, inp, inn = waveform(SCHEDULE, Q_DELAY, QB_DELAY)
    items = decisions(time, clock, qb, q, inp, inn, VDD)
    assert not any(item.correct for item in items)
    assert all(item.resolution == pytest.approx(0.5 * NS) for item in items)


def test_swapped_inputs_fail():
    time, clock, q, qb, inp, inn = waveform(SCHEDULE, Q_DELAY, QB_DELAY)
    items = decisions(time, clock, q, qb, inn, inp, VDD)
    assert not any(item.correct for item in items)


def test_stalled_output_is_unresolved():
    items = decisions(*waveform([-50, 5], [90, 100], [90, 100], q_stop=0.85 * VDD), VDD)
    assert items[1].correct and not items[1].resolved
    assert items[1].resolution == pytest.approx(0.5 * NS)


def test_no_edge_fails():
    time = np.arange(0, 2 * NS, STEP)
    flat = np.zeros(time.shape)
    with pytest.raises(MeasureError):
        decisions(time, flat, flat, flat + VDD, flat + 1.0, flat + VREF, VDD)


def test_missing_class_fails():
    items = decisions(*waveform([50, -50, 50], [90] * 3, [90] * 3), VDD)
    with pytest.raises(MeasureError):
        worst_resolution(items, +1, (2.5, 10))


# ---------------------------------------------------------------- held decisions

def hold_items(flips_ps=None):
    return decisions(*waveform(HOLD_A, HOLD_Q, HOLD_QB, reversals_mv=HOLD_B,
                               flips_ps=flips_ps), VDD)


def test_reversed_input_held():
    items = hold_items()
    assert len(items) == len(HOLD_A)
    assert all(item.reversed for item in items)
    assert all(item.correct and item.held for item in items)
    assert reversed_cases(items) == len(HOLD_A)


def test_steady_input_not_reversed():
    items = decisions(*waveform(SCHEDULE, Q_DELAY, QB_DELAY), VDD)
    assert not any(item.reversed for item in items)
    assert all(item.held for item in items)


@pytest.mark.parametrize("decision", [0, 1, 3, 4])
def test_decision_lost_in_clock_high(decision):
    # a swap 400 ps after the edge: wrong at the window end, lost either sign
    items = hold_items({decision: 400})
    assert not items[decision].correct
    assert not items[decision].held
    others = [item for number, item in enumerate(items) if number != decision]
    assert all(item.held for item in others)


@pytest.mark.parametrize("decision", [0, 1, 3, 4])
def test_decision_lost_in_precharge(decision):
    # a swap 700 ps after the edge is right at the window end but not at des8
    items = hold_items({decision: 700})
    assert items[decision].correct
    assert not items[decision].held


@pytest.mark.parametrize("flip, held", [(950, False), (1050, True)])
def test_hold_ends_at_the_next_edge(flip, held):
    # decision 1 (+FS, q high) before -FS at decision 2: a fall of q 50 ps
    # before edge 2 loses decision 1, one 50 ps after it is decision 2's own
    items = decisions(*waveform([FULL, FULL, -FULL], [90] * 3, [90] * 3,
                                reversals_mv=[-FULL, -FULL, FULL], flips_ps={1: flip}), VDD)
    assert items[0].held
    assert items[1].held is held
    assert items[2].correct and items[2].held


def test_reversed_decisions_leave_the_resolution_figures():
    items = decisions(*waveform(BENCH_A, BENCH_Q, BENCH_QB, reversals_mv=BENCH_B), VDD)
    assert worst_resolution(items, +1, (2.5, 10))[0] == pytest.approx(140 * PS, abs=0.6 * PS)
    assert worst_resolution(items, -1, (2.5, 10))[0] == pytest.approx(135 * PS, abs=0.6 * PS)


def test_reversed_only_small_class_fails():
    items = hold_items()
    with pytest.raises(MeasureError):
        worst_resolution(items, +1, (2.5, 10))


def test_missing_reversed_class_fails():
    with pytest.raises(MeasureError):
        reversed_cases(decisions(*waveform(SCHEDULE, Q_DELAY, QB_DELAY), VDD))
    # full swing only: the small-overdrive cases are missing
    items = decisions(*waveform([FULL, -FULL, FULL], [90] * 3, [90] * 3,
                                reversals_mv=[-FULL, FULL, -FULL]), VDD)
    with pytest.raises(MeasureError):
        reversed_cases(items)


# ---------------------------------------------------------------- kickback and charge

def test_kickback_known_answer():
    time = np.arange(0, 2 * NS, STEP)
    signal = np.full(time.shape, VREF)
    bump = (time > 1.05 * NS) & (time < 1.1 * NS)
    signal[bump] -= 2e-3
    assert kickback(time, signal, [1.0 * NS]) == pytest.approx(2e-3)
    assert kickback(time, signal, [0.5 * NS]) == pytest.approx(0.0)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_kickback_worst_in_both_orders(first, second):
    time = np.arange(0, 3 * NS, STEP)
    signal = np.full(time.shape, VREF)
    signal[(time > 0.55 * NS) & (time < 0.6 * NS)] += first
    signal[(time > 1.55 * NS) & (time < 1.6 * NS)] -= second
    assert kickback(time, signal, [0.5 * NS, 1.5 * NS]) == pytest.approx(3e-3)


def test_charge_known_answer():
    time = np.arange(0, 3 * NS, STEP)
    current = np.where((time >= 1 * NS) & (time < 2 * NS), 1e-3, 0.0)
    assert charge(time, current, 0.5 * NS, 2.5 * NS) == pytest.approx(1e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        charge(time, current, 0.5 * NS, 5 * NS)


# ---------------------------------------------------------------- offset

def bisection(trip, steps=9, half_range=20e-3):
    low, high, result = -half_range, half_range, []
    for _ in range(steps):
        middle = 0.5 * (low + high)
        decision = int(middle > trip)
        result.append((middle, decision))
        if decision:
            high = middle
        else:
            low = middle
    return result


@pytest.mark.parametrize("trip", [3.3e-3, -7.9e-3, 0.0004])
def test_offset_known_answer(trip):
    assert offset(bisection(trip)) == pytest.approx(trip, abs=40e-3 / 2 ** 10)


def test_offset_rejects_a_step_off_the_middle():
    steps = bisection(3.3e-3)
    steps[4] = (steps[4][0] + 1e-4, steps[4][1])
    with pytest.raises(MeasureError):
        offset(steps)


def test_offset_rejects_a_trip_outside_the_range():
    with pytest.raises(MeasureError):
        offset(bisection(25e-3))
    with pytest.raises(MeasureError):
        offset(bisection(-25e-3))


def test_read_steps(tmp_path):
    path = tmp_path / "slicer_offset.txt"
    path.write_text("0 1\n-0.01 0\n-5E-03 1\n")
    assert read_steps(path) == [(0.0, 1), (-0.01, 0), (-0.005, 1)]
    path.write_text("0 1\n-0.01 maybe\n")
    with pytest.raises(MeasureError):
        read_steps(path)
    path.write_text("0 1 2\n")
    with pytest.raises(MeasureError):
        read_steps(path)
    with pytest.raises(MeasureError):
        read_steps(tmp_path / "absent.txt")


def write_offset(folder, trip):
    (folder / "slicer_offset.txt").write_text(
        "\n".join(f"{difference:.6g} {decision}" for difference, decision in bisection(trip)))


@pytest.mark.parametrize("trip_mv", [2.0, -2.0, 11.3])
def test_offset_figures_known_answer(tmp_path, trip_mv):
    write_offset(tmp_path, trip_mv * 1e-3)
    assert offset_figures(tmp_path)["offset_mv"] == pytest.approx(trip_mv, abs=0.05)


def test_offset_main_prints_the_figure(tmp_path, capsys):
    write_offset(tmp_path, -3.1e-3)
    assert main(["--offset", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    name, value = lines[0].split(" = ")
    assert name == "offset_mv"
    assert float(value) == pytest.approx(-3.1, abs=0.05)


def test_offset_main_fails_on_a_missing_file(tmp_path, capsys):
    assert main(["--offset", str(tmp_path)]) == 1
    assert "slicer_offset.txt" in capsys.readouterr().err


def test_offset_main_fails_on_a_garbled_step(tmp_path):
    write_offset(tmp_path, 1e-3)
    path = tmp_path / "slicer_offset.txt"
    lines = path.read_text().splitlines()
    lines[3] = lines[3].split()[0] + " maybe"
    path.write_text("\n".join(lines))
    assert main(["--offset", str(tmp_path)]) == 1


def test_offset_main_fails_on_a_short_bisection(tmp_path):
    (tmp_path / "slicer_offset.txt").write_text("0 1\n")
    assert main(["--offset", str(tmp_path)]) == 1


# ---------------------------------------------------------------- whole bench

def write_bench(folder, q_delays=BENCH_Q, flips_ps=None):
    time, clock, q, qb, inp, inn = waveform(BENCH_A, q_delays, BENCH_QB,
                                            reversals_mv=BENCH_B, flips_ps=flips_ps)
    supply = np.full(time.shape, -1e-3)
    probe = np.zeros(time.shape)
    names = ["time", "v(clk)", "v(q)", "v(qb)", "v(inp)", "v(inn)", "i(Vvdd)",
             "i(Vprobe)", "v(vdd)"]
    columns = [time, clock, q, qb, inp, inn, supply, probe, np.full(time.shape, VDD)]
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns))
    (folder / "slicer_wave.txt").write_text(" ".join(names) + "\n" + rows + "\n")


def test_figures_known_answer(tmp_path):
    write_bench(tmp_path)
    values = figures(tmp_path)
    assert values["resolve_pos5_ps"] == pytest.approx(140, abs=0.6)
    assert values["resolve_neg5_ps"] == pytest.approx(135, abs=0.6)
    assert values["errors"] == 0
    assert values["changed"] == 0
    assert values["unresolved"] == 0
    assert values["decisions"] == len(BENCH_A)
    assert values["reversed"] == len(HOLD_A)
    assert values["kickback_inp_mv"] == pytest.approx(0, abs=1e-9)
    assert values["energy_fj"] == pytest.approx(1e-3 * 1e-9 * VDD * 1e15, rel=1e-3)
    assert "offset_mv" not in values


@pytest.mark.parametrize("flips", [{11: 400}, {14: 700}, {11: 700, 15: 400}])
def test_figures_count_lost_decisions(tmp_path, flips):
    write_bench(tmp_path, flips_ps=flips)
    values = figures(tmp_path)
    assert values["errors"] == len(flips)
    assert values["changed"] == sum(delay > 500 for delay in flips.values())


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "slicer_wave.txt" in capsys.readouterr().err


def test_main_fails_on_a_garbled_wave(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "slicer_wave.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert main([str(tmp_path)]) == 1


def test_main_fails_on_a_stuck_output(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "slicer_wave.txt"
    lines = path.read_text().splitlines()
    names = lines[0].split()
    q, qb = names.index("v(q)"), names.index("v(qb)")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[q], fields[qb] = f"{VDD:.12e}", "0"
        rows.append(" ".join(fields))
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    assert main([str(tmp_path)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    write_bench(tmp_path)
    assert main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "resolve_pos5_ps = 140" in out
    assert "offset_mv" not in out
