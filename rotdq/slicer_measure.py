# ------------------------------------------------------------------------------
# slicer_measure.py     slicer and offset bench figures from their files
# ------------------------------------------------------------------------------
"""Figures of the slicer benches (benches/slicer.sp, benches/slicer_offset.sp).

The slicer deck writes slicer_wave.txt into its run folder, the transient
of the resolution and held-decision schedules (wrdata with wr_singlescale
and wr_vecnames).  The offset deck writes slicer_offset.txt, one line
"difference decision" for every step of the offset bisection.  Run as a
module after the slicer deck, or with --offset after the offset deck, it
prints the figures as "name = number".  Every function raises MeasureError
on an input it cannot measure, and the module then exits non-zero.
"""
import dataclasses
import math
import pathlib
import sys

import numpy as np

from rotdq import post
from rotdq.measure import MeasureError, crossings, read_wrdata

# ---------------------------------------------------------------- bench constants

PERIOD        = 1e-9       # s, strobe period
FULL_LOW      = 0.1        # of vdd, full logic low at q and qb
FULL_HIGH     = 0.9        # of vdd, full logic high
SMALL_MV      = (2.5, 10.0)    # |overdrive| class of the 5 mV decisions
LARGE_MV      = (25.0, 100.0)  # |overdrive| class of the 50 mV decisions
FULL_MV       = (150.0, 400.0) # |overdrive| class of full-swing data
SETTLE_BEFORE = 50e-12     # s, overdrive averaged over this much before the edge
LATE_WINDOW   = (300e-12, 450e-12)  # s after the edge, input read for a reversal
KICK_AFTER    = 300e-12    # s, kickback window after the edge
BISECTION_MV  = 20.0       # half range of the offset bisection

WAVE_VECTORS = ("v(clk)", "v(q)", "v(qb)", "v(inp)", "v(inn)", "v(vdd)")
SUPPLY_NAMES = ("i(Vvdd)", "i(vvdd)", "vvdd#branch")
PROBE_NAMES  = ("i(Vprobe)", "i(vprobe)", "vprobe#branch")


# ---------------------------------------------------------------- decisions

@dataclasses.dataclass(frozen=True)
class Decision:
    edge:       float    # s, clock crossing of vdd/2
    overdrive:  float    # V, inp - inn just before the edge
    toggles:    bool     # q must change state at this decision
    correct:    bool     # q and qb on the right sides of vdd/2 at the window end
    resolution: float    # s, edge to the later of q and qb at full level
    resolved:   bool     # both at full level, and staying there, before the window end
    reversed:   bool     # the input takes the other sign during the evaluation
    held:       bool     # once decided, q and qb keep their sides until the next edge


def _value_at(time, signal, instant):
    return float(np.interp(instant, time, signal))


def _mean_over(time, signal, start, stop):
    grid = np.linspace(start, stop, 11)
    return float(np.mean(np.interp(grid, time, signal)))


def _settled(time, signal, start, stop, level, above):
    """Last time in [start, stop] at which signal is not yet at level (at or
    above it when above is true, else at or below), interpolated linearly;
    start when it is there throughout, inf when it is not there at stop."""
    mask = (time > start) & (time < stop)
    times = np.concatenate(([start], time[mask], [stop]))
    values = np.interp(times, time, signal)
    there = values >= level if above else values <= level
    if there.all():
        return start
    last = int(np.flatnonzero(~there)[-1])
    if last == times.size - 1:
        return math.inf
    before, after = values[last], values[last + 1]
    return float(times[last] + (level - before) / (after - before)
                 * (times[last + 1] - times[last]))


def _held(time, q, qb, high, vdd, start, stop):
    """True when q and qb, once both on the sides that high gives, stay
    there on every sample from then until stop."""
    mask = (time >= start) & (time <= stop)
    times = np.concatenate(([start], time[mask], [stop]))
    q_high = np.interp(times, time, q) > 0.5 * vdd
    qb_high = np.interp(times, time, qb) > 0.5 * vdd
    right = (q_high == high) & (qb_high != high)
    if not right.any():
        return False
    first = int(np.argmax(right))
    return bool(right[first:].all())


def decisions(time, clock, q, qb, inp, inn, vdd, period=PERIOD):
    """One Decision per rising clock edge that has a whole period after it.

    The window of a decision runs from its edge to half a period later, when
    the comparator precharges and des8 takes q.  q must end that window on
    the side of vdd/2 that the overdrive's sign gives (q high for inp > inn)
    and qb on the other.  The resolution time runs from the edge to the last
    moment at which q or qb lies outside its full logic level (FULL_LOW,
    FULL_HIGH of vdd); a decision not at full level by the window end gets
    the window length and resolved False.

    The input is reversed when inp - inn, averaged over LATE_WINDOW after the
    edge, has the other sign.  Whatever the input does, q and qb must keep
    the sides that they first reach together after the edge through the rest
    of the clock-high phase, des8's capture and the precharge, up to the next
    rising edge (or one period after the edge); held is False otherwise.
    """
    vdd = float(vdd)
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"supply must be positive, got {vdd}")
    all_edges, directions = crossings(time, clock, 0.5 * vdd)
    all_edges = all_edges[directions > 0]
    window = 0.5 * period
    edges = all_edges[(all_edges - period / 4 >= time[0])
                      & (all_edges + period <= time[-1])]
    if edges.size == 0:
        raise MeasureError("no rising clock edge with a whole period in the waveform")

    result = []
    for edge in edges:
        overdrive = _mean_over(time, inp - inn, edge - SETTLE_BEFORE, edge - 5e-12)
        if overdrive == 0:
            raise MeasureError(f"zero overdrive at the edge at {edge * 1e9:.3f} ns")
        high = overdrive > 0
        end = edge + window
        q_end = _value_at(time, q, end)
        qb_end = _value_at(time, qb, end)
        correct = (q_end > 0.5 * vdd) == high and (qb_end > 0.5 * vdd) != high

        q_before = _value_at(time, q, edge)
        toggles = (q_before > 0.5 * vdd) != high

        top, bottom = FULL_HIGH * vdd, FULL_LOW * vdd
        settle = max(_settled(time, q, edge, end, top if high else bottom, high),
                     _settled(time, qb, edge, end, bottom if high else top, not high))
        resolved = correct and math.isfinite(settle)
        resolution = settle - edge if resolved else window

        late = _mean_over(time, inp - inn, edge + LATE_WINDOW[0], edge + LATE_WINDOW[1])
        reversed_input = (late > 0) != high
        later = all_edges[all_edges > edge + 0.5 * window]
        stop = min(float(later[0]), edge + period) if later.size else edge + period
        held = _held(time, q, qb, high, vdd, edge, stop)
        result.append(Decision(edge=float(edge), overdrive=overdrive, toggles=toggles,
                               correct=correct, resolution=resolution,
                               resolved=resolved, reversed=reversed_input,
                               held=held))
    return result


def _in_class(item, sign, bounds_mv):
    low, high = bounds_mv
    return np.sign(item.overdrive) == sign and low <= abs(item.overdrive) * 1e3 <= high


def worst_resolution(items, sign, bounds_mv):
    """Longest resolution time of the toggling decisions on a steady input
    whose overdrive has the given sign and a size within bounds_mv."""
    chosen = [item for item in items if item.toggles and not item.reversed
              and _in_class(item, sign, bounds_mv)]
    if not chosen:
        low, high = bounds_mv
        raise MeasureError(f"no toggling decision on a steady input with sign "
                           f"{sign:+d} and |overdrive| in {low} to {high} mV")
    return max(item.resolution for item in chosen), len(chosen)


def reversed_cases(items):
    """Count of decisions whose input reverses during the evaluation.

    Each class of the held-decision schedule must be present, full swing and
    small overdrive of either sign, so that a schedule without them fails
    instead of passing unseen.
    """
    for bounds in (SMALL_MV, FULL_MV):
        for sign in (+1, -1):
            if not any(item.reversed and _in_class(item, sign, bounds) for item in items):
                low, high = bounds
                raise MeasureError(f"no decision with a reversed input, sign {sign:+d} "
                                   f"and |overdrive| in {low} to {high} mV")
    return sum(item.reversed for item in items)


# ---------------------------------------------------------------- kickback and charge

def kickback(time, signal, edges, after=KICK_AFTER):
    """Largest excursion of signal from its value at each edge, within
    `after` of that edge."""
    worst = 0.0
    for edge in edges:
        start = _value_at(time, signal, edge)
        mask = (time >= edge) & (time <= edge + after)
        if not mask.any():
            raise MeasureError(f"no samples after the edge at {edge * 1e9:.3f} ns")
        worst = max(worst, float(np.max(np.abs(signal[mask] - start))))
    return worst


def charge(time, current, start, stop):
    """Integral of current over [start, stop], trapezoidal on the samples."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"charge window {start:.3e} to {stop:.3e} s lies outside "
                           f"the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, current), grid))


# ---------------------------------------------------------------- offset

def offset(steps, half_range_mv=BISECTION_MV):
    """Trip point of a bisection from its (difference in V, decision) steps.

    The bisection starts on [-half_range, +half_range]; each step tries the
    middle of the bracket, and a decision of 1 (q high) moves the top of the
    bracket there.  The steps must follow that rule exactly, and the trip
    point must lie inside the starting bracket, so both decisions occur.
    """
    if len(steps) < 2:
        raise MeasureError(f"{len(steps)} bisection steps, at least 2 needed")
    low, high = -half_range_mv * 1e-3, half_range_mv * 1e-3
    for number, (difference, decision) in enumerate(steps, start=1):
        if decision not in (0, 1):
            raise MeasureError(f"step {number}: decision {decision!r} is not 0 or 1")
        middle = 0.5 * (low + high)
        if abs(difference - middle) > 1e-5 * abs(middle) + 2e-9:
            raise MeasureError(f"step {number}: difference {difference:.6e} V is not "
                               f"the bracket middle {middle:.6e} V")
        if decision:
            high = middle
        else:
            low = middle
    decided = {decision for _, decision in steps}
    if len(decided) < 2:
        raise MeasureError(f"every step decided {decided.pop()}: the offset lies "
                           f"beyond the bisection range of +-{half_range_mv:g} mV")
    return 0.5 * (low + high)


def read_steps(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    steps = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 2")
        try:
            difference = float(fields[0])
            decision = float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(difference) or decision not in (0.0, 1.0):
            raise MeasureError(f"{path}:{number}: bad step {line.strip()!r}")
        steps.append((difference, int(decision)))
    return steps


# ---------------------------------------------------------------- figures

def _column(columns, names, path):
    for name in names:
        if name in columns:
            return columns[name]
    raise MeasureError(f"{path}: none of the columns {', '.join(names)}")


def figures(folder):
    """Every figure of the bench, as an ordered dict of name to value."""
    folder = pathlib.Path(folder)
    wave_path = folder / "slicer_wave.txt"
    columns = read_wrdata(wave_path, vectors=WAVE_VECTORS)
    time = columns["time"]
    supply_current = _column(columns, SUPPLY_NAMES, wave_path)
    probe_current = _column(columns, PROBE_NAMES, wave_path)
    vdd = float(np.median(columns["v(vdd)"]))

    items = decisions(time, columns["v(clk)"], columns["v(q)"], columns["v(qb)"],
                      columns["v(inp)"], columns["v(inn)"], vdd)
    edges = [item.edge for item in items]
    values = {}
    for name, sign in (("resolve_pos5_ps", +1), ("resolve_neg5_ps", -1)):
        values[name] = worst_resolution(items, sign, SMALL_MV)[0] * 1e12

    # The 50 mV figures only inform; a slicer that missed the decision
    # before one leaves it without a toggle, and the figure is left out.
    for name, sign in (("resolve_pos50_ps", +1), ("resolve_neg50_ps", -1)):
        try:
            values[name] = worst_resolution(items, sign, LARGE_MV)[0] * 1e12
        except MeasureError as error:
            print(f"slicer_measure: {name} left out: {error}", file=sys.stderr)
    values["errors"] = sum(not (item.correct and item.held) for item in items)
    values["changed"] = sum(item.correct and not item.held for item in items)
    values["unresolved"] = sum(not item.resolved for item in items)
    values["decisions"] = len(items)
    values["reversed"] = reversed_cases(items)

    # A reversed input moves both pins by its own step within the window.
    steady = [item.edge for item in items if not item.reversed]
    values["kickback_inp_mv"] = kickback(time, columns["v(inp)"], steady) * 1e3
    values["kickback_inn_mv"] = kickback(time, columns["v(inn)"], steady) * 1e3

    # whole periods between the first and last decision
    start, stop = edges[0] - 0.25 * PERIOD, edges[-1] - 0.25 * PERIOD
    cycles = round((stop - start) / PERIOD)
    if cycles < 1:
        raise MeasureError("fewer than two decisions, no whole period for the energy")
    values["energy_fj"] = -charge(time, supply_current, start, stop) * vdd / cycles * 1e15
    clock = [charge(time, probe_current, edge - 0.2 * PERIOD, edge + 0.3 * PERIOD)
             for edge in edges]
    values["clock_load_ff"] = float(np.mean(clock)) / vdd * 1e15
    return values


def offset_figures(folder):
    """The offset bench's figure, from its bisection file."""
    steps = read_steps(pathlib.Path(folder) / "slicer_offset.txt")
    return {"offset_mv": offset(steps) * 1e3}


def main(argv=None):
    # Without a folder or SIGNOFF_DIR the run folder is the working folder.
    argv = sys.argv[1:] if argv is None else list(argv)
    check = figures
    if argv and argv[0] == "--offset":
        argv, check = argv[1:], offset_figures
    return post.run("slicer_measure", "", check, MeasureError, argv,
                    form=post.six_digits, default=".")


if __name__ == "__main__":
    sys.exit(main())
