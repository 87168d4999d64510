# ------------------------------------------------------------------------------
# measure.py     eye, edge, swing and energy figures from waveforms
# ------------------------------------------------------------------------------
"""Measurements on ngspice transient waveforms.

Units are SI throughout (s, V, A, J).  A phase is a time after the fold
origin t0, which the caller gives as any bit boundary of the waveform, so bit k
occupies [t0 + k*ui, t0 + (k+1)*ui).  Every function raises MeasureError on an
input it cannot measure rather than returning a placeholder.
"""
import dataclasses
import math
import pathlib
import re

import numpy as np


class MeasureError(ValueError):
    """A waveform, bit list or file that cannot give the figure asked for."""


# ---------------------------------------------------------------- inputs

def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def _waveform(time, **signals):
    """Checked time base and signals; a scalar signal becomes a constant."""
    time = _array(time, "time")
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("time must be one-dimensional with at least two samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")

    checked = []
    for name, values in signals.items():
        array = _array(values, name)
        if array.ndim == 0:
            array = np.full(time.shape, float(array))
        if array.shape != time.shape:
            raise MeasureError(f"{name} has shape {array.shape}, time has {time.shape}")
        checked.append(array)
    return time, checked


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be positive and finite, got {value}")
    return value


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} must be finite, got {value}")
    return value


def _bits(bits):
    if bits is None:
        return None
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("bits must be a non-empty one-dimensional sequence")
    if array.dtype == bool:
        return array
    if array.dtype.kind not in "iuf" or not np.all((array == 0) | (array == 1)):
        raise MeasureError("bits must hold only 0 and 1")
    return array == 1


def _wrap(phase, ui):
    """Phase folded into [-ui/2, ui/2)."""
    return (phase + ui / 2) % ui - ui / 2


# ---------------------------------------------------------------- crossings

def crossings(time, signal, level):
    """Times where signal crosses level, and their directions.

    level is a number or a waveform on the same time base (a Vref with ripple
    is compared sample by sample).  Each crossing is found by linear
    interpolation between the two samples that straddle the level.  Returns
    (times in s, directions of +1 rising and -1 falling).
    """
    time, (signal, level) = _waveform(time, signal=signal, level=level)
    difference = signal - level
    above = difference > 0
    index = np.flatnonzero(above[1:] != above[:-1])

    before = difference[index]
    after = difference[index + 1]
    fraction = before / (before - after)
    times = time[index] + fraction * (time[index + 1] - time[index])
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def _folded_crossings(time, signal, level, ui, t0):
    """Crossing offsets about their mean phase, directions and that phase.

    The crossings are folded onto one UI and cut open at the widest empty arc,
    so a cluster that straddles the UI boundary stays in one piece.
    """
    ui = _positive(ui, "ui")
    t0 = _finite(t0, "t0")
    times, directions = crossings(time, signal, level)
    rising = int(np.sum(directions > 0))
    falling = int(np.sum(directions < 0))
    if rising < 2 or falling < 2:
        raise MeasureError(f"too few crossings of the level ({rising} rising, "
                           f"{falling} falling); the level may lie outside the swing")

    phases = np.mod(times - t0, ui)
    ordered = np.sort(phases)
    gaps = np.diff(np.append(ordered, ordered[0] + ui))
    widest = int(np.argmax(gaps))
    start = ordered[(widest + 1) % ordered.size]

    offsets = np.mod(phases - start, ui)
    mean = offsets.mean()
    return offsets - mean, directions, _wrap(start + mean, ui)


# ---------------------------------------------------------------- eye width

@dataclasses.dataclass(frozen=True)
class CrossingSpread:
    spread:  float        # s, peak-to-peak spread of every crossing
    centre:  float        # s, mean crossing phase after t0, in [-ui/2, ui/2)
    ui:      float        # s
    count:   int          # crossings used


def crossing_spread(time, signal, level, ui, t0):
    """Spread and mean phase of every crossing of level, folded onto one UI.

    Rising and falling crossings are pooled.  This finds the bit boundaries
    of a waveform whose bits are not known yet.  It is no eye width, because
    a bit that never reaches the level makes no crossing at all.
    """
    ui = _positive(ui, "ui")
    offsets, directions, centre = _folded_crossings(time, signal, level, ui, t0)
    return CrossingSpread(spread=float(offsets.max() - offsets.min()), centre=float(centre),
                          ui=ui, count=offsets.size)


@dataclasses.dataclass(frozen=True)
class EyeWidth:
    width:  float          # s, widest phase span where every bit is on its side
    start:  float | None   # s, first open phase after t0, None when closed
    stop:   float | None   # s, last open phase after t0, None when closed
    ui:     float          # s
    count:  int            # bits used

    @property
    def width_ui(self):
        return self.width / self.ui

    @property
    def centre(self):
        """Middle of the opening after t0, None when the eye is closed."""
        return None if self.start is None else (self.start + self.stop) / 2


def _intersect(first, second):
    result = []
    for low, high in first:
        for other_low, other_high in second:
            begin, end = max(low, other_low), min(high, other_high)
            if begin < end:
                result.append((begin, end))
    return result


def eye_width(time, signal, level, ui, t0, bits):
    """Horizontal opening of the eye at level, from the bits sent.

    Bit k is expected near [t0 + k*ui, t0 + (k+1)*ui), so t0 must lie within
    half a UI of a true bit boundary.  For every bit whose neighbourhood
    [t0 + (k-1/2)*ui, t0 + (k+3/2)*ui] lies inside the waveform, the phases
    where a 1 lies above level (a 0 below it) are taken from the exact
    crossings, and the width is the widest span open for every bit at once.
    A bit that never reaches its side of the level therefore closes the eye
    (width 0), however few crossings it leaves.
    """
    time, (signal, level) = _waveform(time, signal=signal, level=level)
    ui = _positive(ui, "ui")
    t0 = _finite(t0, "t0")
    bits = _bits(bits)
    if bits is None:
        raise MeasureError("eye_width needs the bits sent")

    first = max(0, math.ceil((time[0] - t0) / ui + 0.5 - 1e-9))
    stop = min(bits.size, math.floor((time[-1] - t0) / ui - 1.5 + 1e-9) + 1)
    used = bits[first:stop] if stop > first else bits[:0]
    if used.size < 2 or used.all() or not used.any():
        raise MeasureError(f"the waveform holds {max(stop - first, 0)} bits with room "
                           f"half a UI either side, and both values are needed")

    times, _ = crossings(time, signal, level)
    difference = signal - level
    open_phases = [(-ui / 2, 3 * ui / 2)]
    for index in range(first, stop):
        begin = t0 + (index - 0.5) * ui
        end = begin + 2 * ui
        low, high = np.searchsorted(times, [begin, end], side="right")
        edges = np.concatenate(([begin], times[low:high], [end])) - (t0 + index * ui)
        above = np.interp(begin, time, difference) > 0
        wanted = bool(bits[index])
        good = []
        for span in zip(edges[:-1], edges[1:]):
            if above == wanted:
                good.append(span)
            above = not above
        open_phases = _intersect(open_phases, good)
        if not open_phases:
            break

    if not open_phases:
        return EyeWidth(width=0.0, start=None, stop=None, ui=ui, count=int(stop - first))
    low, high = max(open_phases, key=lambda span: span[1] - span[0])
    return EyeWidth(width=float(high - low), start=float(low), stop=float(high), ui=ui,
                    count=int(stop - first))


# ---------------------------------------------------------------- sampling phase

@dataclasses.dataclass(frozen=True)
class SamplingOffset:
    offset:     float    # s, circular mean of the instants about centre, in [-ui/2, ui/2)
    spread:     float    # s, peak-to-peak of the instants about that mean
    resultant:  float    # length of the mean phase vector, 1 when all agree
    count:      int


def sampling_offset(instants, centre, ui):
    """Circular mean of sampling instants about an eye centre.

    Each instant is a phase on the UI circle, so instants split across the
    edge of the eye (half a UI from centre) average to that edge, never to
    the middle.  Raises MeasureError when the instants point nowhere (their
    phase vectors cancel).
    """
    ui = _positive(ui, "ui")
    centre = _finite(centre, "centre")
    instants = _array(instants, "instants")
    if instants.ndim != 1 or instants.size == 0:
        raise MeasureError("instants must be a non-empty one-dimensional sequence")

    angles = 2 * np.pi * (instants - centre) / ui
    mean = complex(np.cos(angles).mean(), np.sin(angles).mean())
    resultant = abs(mean)
    if resultant < 1e-3:
        raise MeasureError("the sampling instants spread evenly over the UI, no mean phase")
    offset = _wrap(ui * np.angle(mean) / (2 * np.pi), ui)
    about = _wrap(instants - centre - offset, ui)
    return SamplingOffset(offset=float(offset), spread=float(about.max() - about.min()),
                          resultant=float(resultant), count=int(instants.size))


# ---------------------------------------------------------------- edges

@dataclasses.dataclass(frozen=True)
class EdgeTiming:
    rising:         float    # s, mean rising crossing after the mean crossing
    falling:        float    # s, mean falling crossing after the mean crossing
    skew:           float    # s, rising - falling
    rising_count:   int
    falling_count:  int


def edge_timing(time, signal, level, ui, t0):
    """Mean rising and falling crossing phases at level.

    Both are taken relative to the mean phase of all crossings, so a positive
    skew means rising edges cross the level later than falling ones.
    """
    offsets, directions, _ = _folded_crossings(time, signal, level, ui, t0)
    rising = float(offsets[directions > 0].mean())
    falling = float(offsets[directions < 0].mean())
    return EdgeTiming(rising=rising, falling=falling, skew=rising - falling,
                      rising_count=int(np.sum(directions > 0)),
                      falling_count=int(np.sum(directions < 0)))


@dataclasses.dataclass(frozen=True)
class Transitions:
    rise:           float    # s, mean low-to-high transition time
    fall:           float    # s, mean high-to-low transition time
    rising_count:   int      # complete rising edges measured
    falling_count:  int      # complete falling edges measured


def transition_times(time, signal, low, high, fractions=(0.2, 0.8)):
    """Mean rise and fall times between two fractions of the low-high swing.

    An edge is timed from its crossing of the first fraction to its crossing
    of the second, around each crossing of the mid-level.  An edge counts only
    when both crossings fall between the mid-level crossings on either side of
    it, so a runt pulse that never reaches the far level is left out.
    """
    low, high = _finite(low, "low"), _finite(high, "high")
    if high <= low:
        raise MeasureError(f"high ({high}) must lie above low ({low})")
    lower, upper = sorted(fractions)
    if not 0 < lower < 0.5 < upper < 1:
        raise MeasureError(f"fractions must straddle one half, got {fractions}")

    swing = high - low
    mid_times, mid_directions = crossings(time, signal, low + swing / 2)
    lower_times, lower_directions = crossings(time, signal, low + lower * swing)
    upper_times, upper_directions = crossings(time, signal, low + upper * swing)

    durations = {1: [], -1: []}
    for index, (crossing, direction) in enumerate(zip(mid_times, mid_directions)):
        previous = mid_times[index - 1] if index > 0 else -math.inf
        following = mid_times[index + 1] if index + 1 < mid_times.size else math.inf
        if direction > 0:
            first_times, first_directions = lower_times, lower_directions
            last_times, last_directions = upper_times, upper_directions
        else:
            first_times, first_directions = upper_times, upper_directions
            last_times, last_directions = lower_times, lower_directions

        before = first_times[(first_directions == direction) & (first_times <= crossing)]
        after = last_times[(last_directions == direction) & (last_times >= crossing)]
        if before.size == 0 or after.size == 0:
            continue
        if before[-1] <= previous or after[0] >= following:
            continue
        durations[direction].append(after[0] - before[-1])

    if not durations[1] or not durations[-1]:
        raise MeasureError(f"no complete edge in one direction ({len(durations[1])} "
                           f"rising, {len(durations[-1])} falling)")
    return Transitions(rise=float(np.mean(durations[1])), fall=float(np.mean(durations[-1])),
                       rising_count=len(durations[1]), falling_count=len(durations[-1]))


# ---------------------------------------------------------------- eye height

def _samples(time, signal, level, ui, t0, bits, phases):
    """Samples at each phase of every whole UI, and whether each is high.

    Samples are classified by the transmitted bit of their UI when bits are
    given, otherwise by comparison with the level at the same instant.
    Returns (values, high), each of shape (UIs, phases).
    """
    ui = _positive(ui, "ui")
    t0 = _finite(t0, "t0")
    first = max(0, math.ceil((time[0] - t0) / ui - 1e-9))
    stop = math.floor((time[-1] - t0) / ui + 1e-9)
    if bits is not None:
        stop = min(stop, bits.size)
    if stop - first < 2:
        raise MeasureError(f"the waveform holds {max(stop - first, 0)} whole UIs "
                           f"after t0 with a bit, at least 2 are needed")

    index = np.arange(first, stop)
    instants = t0 + index[:, None] * ui + phases[None, :]
    values = np.interp(instants, time, signal)
    if bits is None:
        high = values > np.interp(instants, time, level)
    else:
        high = np.broadcast_to(bits[index][:, None], values.shape)

    if not np.all(high.any(axis=0) & (~high).any(axis=0)):
        raise MeasureError("a sampling phase has no high or no low sample")
    return values, high


def _openings(values, high):
    return (np.where(high, values, np.inf).min(axis=0)
            - np.where(high, -np.inf, values).max(axis=0))


@dataclasses.dataclass(frozen=True)
class EyeHeight:
    height:          float          # V, best opening over the phase grid
    phase:           float          # s, phase of the best opening after t0
    sampled_height:  float | None   # V, opening at sampling_phase
    sampling_phase:  float | None   # s, given, folded into [0, ui)


def eye_height(time, signal, level, ui, t0, bits=None, sampling_phase=None, points=200):
    """Vertical opening of the folded eye at its best phase.

    At each phase the opening is min(high samples) - max(low samples) over
    every whole UI.  With bits (bit k for the UI starting at t0 + k*ui) a sample
    is high when its bit is 1, so a closed eye gives a negative opening.
    Without bits a sample is high when it lies above level, and the opening
    cannot go below zero.  The best phase is searched on a grid of points
    phases per UI; the opening at sampling_phase is taken at that exact phase.
    """
    time, (signal, level) = _waveform(time, signal=signal, level=level)
    ui = _positive(ui, "ui")
    bits = _bits(bits)
    if int(points) < 2:
        raise MeasureError(f"points must be at least 2, got {points}")

    phases = np.arange(int(points)) * ui / int(points)
    openings = _openings(*_samples(time, signal, level, ui, t0, bits, phases))
    best = int(np.argmax(openings))

    sampled = None
    if sampling_phase is not None:
        sampling_phase = _finite(sampling_phase, "sampling_phase") % ui
        values, high = _samples(time, signal, level, ui, t0, bits, np.array([sampling_phase]))
        sampled = float(_openings(values, high)[0])

    return EyeHeight(height=float(openings[best]), phase=float(phases[best]),
                     sampled_height=sampled, sampling_phase=sampling_phase)


# ---------------------------------------------------------------- swing

@dataclasses.dataclass(frozen=True)
class Swing:
    high:   float    # V, mean of high samples at the eye centre
    low:    float    # V, mean of low samples at the eye centre
    swing:  float    # V, high - low
    phase:  float    # s, eye centre after t0, in [0, ui)


def swing(time, signal, level, ui, t0, bits=None):
    """Mean high level minus mean low level at the eye centre.

    The eye centre is half a UI after the mean crossing phase at level.
    Samples are classified as in eye_height.
    """
    time, (signal, level) = _waveform(time, signal=signal, level=level)
    ui = _positive(ui, "ui")
    centre = _folded_crossings(time, signal, level, ui, t0)[2]
    phase = (centre + ui / 2) % ui

    values, high = _samples(time, signal, level, ui, t0, _bits(bits), np.array([phase]))
    mean_high = float(values[high].mean())
    mean_low = float(values[~high].mean())
    return Swing(high=mean_high, low=mean_low, swing=mean_high - mean_low, phase=phase)


def mid_level(time, signal, ui, t0):
    """Half-way level between the settled high and low of a waveform.

    A first pass at the midpoint of the extremes finds the eye centre, and the
    mean levels there set the result, so overshoot does not move it.
    """
    time, (signal,) = _waveform(time, signal=signal)
    first = (signal.min() + signal.max()) / 2
    levels = swing(time, signal, first, ui, t0)
    return (levels.high + levels.low) / 2


# ---------------------------------------------------------------- energy

def source_energy(time, voltage, current, start, stop):
    """Energy delivered by one source over [start, stop], in J.

    ngspice gives a source's current into its positive terminal, so a source
    that delivers power has a negative current.  The result is
    -integral(v * i dt), positive for a source that delivers power.
    """
    time, (voltage, current) = _waveform(time, voltage=voltage, current=current)
    start, stop = _finite(start, "start"), _finite(stop, "stop")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window [{start}, {stop}] is not inside the waveform "
                           f"[{time[0]}, {time[-1]}]")

    power = voltage * current
    inside = (time > start) & (time < stop)
    instants = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, power)], power[inside],
                              [np.interp(stop, time, power)]))
    return -float(np.trapezoid(samples, instants))


@dataclasses.dataclass(frozen=True)
class Energy:
    total:    float               # J/bit, weighted sum over groups
    groups:   dict[str, float]    # J/bit per group, weighted
    sources:  dict[str, float]    # J/bit per source, unweighted
    bits:     float               # bits sent in the window


def energy_per_bit(time, supplies, weights, start, stop, ui):
    """Energy per bit by source, by group and in total.

    supplies maps each source name to (group, voltage, current), where voltage
    is a number or a waveform and current is the ngspice source current.
    weights maps each group to its weight (1/16 for the strobe path, 0 for a
    bench supply that is reported but not counted).  Bits sent in the window
    are (stop - start) / ui.
    """
    ui = _positive(ui, "ui")
    if not supplies:
        raise MeasureError("no supply source given")
    for group, weight in weights.items():
        try:
            valid = math.isfinite(weight) and weight >= 0
        except TypeError:
            valid = False
        if not valid:
            raise MeasureError(f"group {group} has weight {weight!r}, "
                               f"a finite non-negative number is needed")

    bits = (float(stop) - float(start)) / ui
    sources = {}
    groups = {}
    for name, (group, voltage, current) in supplies.items():
        if group not in weights:
            raise MeasureError(f"source {name} is in group {group}, which has no weight")
        sources[name] = source_energy(time, voltage, current, start, stop) / bits
        groups[group] = groups.get(group, 0.0) + weights[group] * sources[name]

    return Energy(total=sum(groups.values()), groups=groups, sources=sources, bits=bits)


# ---------------------------------------------------------------- wrdata

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


def read_wrdata(path, vectors=(), scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, as a dict from vector name to array, scale first.

    The header must start with scale and name each column once, every row must
    have one field per column, every field must be a plain decimal number, and
    the scale must strictly increase.  Each name in vectors must be present.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    names = lines[0][1].split()
    if re.fullmatch(NUMBER, names[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is {names[0]}, expected {scale}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name repeats (set wr_singlescale)")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    # One pattern a row keeps a long file fast; a failing row is then diagnosed
    row = re.compile(rf"\s*{NUMBER}(?:\s+{NUMBER}){{{len(names) - 1}}}\s*")
    for number, line in lines[1:]:
        if row.fullmatch(line):
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                               f"the header names {len(names)}")
        field = next(field for field in fields if not re.fullmatch(NUMBER, field))
        raise MeasureError(f"{path}:{number}: {field!r} is not a number")

    body = " ".join(line for _, line in lines[1:]).split()
    data = np.array(body, dtype=float).reshape(len(lines) - 1, len(names))
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = lines[int(np.argmax(steps <= 0)) + 2][0]
        raise MeasureError(f"{path}:{number}: {scale} does not increase")

    missing = [name for name in vectors if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column for {', '.join(missing)}")
    return {name: data[:, column] for column, name in enumerate(names)}
