# ------------------------------------------------------------------------------
# vref.py     Vref ladder figures from the vref bench
# ------------------------------------------------------------------------------
"""Figures of the vref bench, printed as `name = number`.

benches/vref.sp writes these files into its run folder, which signoff names
in SIGNOFF_DIR:

    vref_levels.txt    "supply_v V", then "code level" for codes 0 to 63
    vref_windows.txt   "name start end before after file", a settling window a line
    (file)             time, v(vref_far), v(strobe), v(strobeb) (wrdata)

Vref is judged where the slicers use it, at the rising edge of each slicer's
clock, against the DC level of the window's last code. settle_step_ns is the
longest of the windows whose names begin with "step". deviation_mv is the
largest distance from that level at any decision in the final span of any
window, the figure that half a step bounds. Every function raises
MeasureError on input it cannot measure.
"""
import dataclasses
import pathlib
import re
import sys

import numpy as np

from rotdq import post
from rotdq.measure import NUMBER, MeasureError, crossings, read_wrdata

CODES        = 64
RISE_MIN_V   = 0.5e-3     # a code is a new level when it rises more than this
FINAL_SPAN_S = 10e-9      # end of a window that sets its final value
FINAL_COUNT  = 8          # least decisions in that span
VREF         = "v(vref_far)"
STROBES      = ("v(strobe)", "v(strobeb)")


# ---------------------------------------------------------------- levels

def _number(text, where):
    if not re.fullmatch(NUMBER, text):
        raise MeasureError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not np.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def _lines(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line
             in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")
    return path, lines


def read_levels(path):
    """Supply voltage and the 64 DC levels, in code order."""
    path, lines = _lines(path)
    number, fields = lines[0]
    if len(fields) != 2 or fields[0] != "supply_v":
        raise MeasureError(f"{path}:{number}: expected 'supply_v VALUE'")
    supply = _number(fields[1], f"{path}:{number}")
    if supply <= 0:
        raise MeasureError(f"{path}:{number}: supply {supply} V is not positive")

    levels = {}
    for number, fields in lines[1:]:
        where = f"{path}:{number}"
        if len(fields) != 2:
            raise MeasureError(f"{where}: expected 'code level'")
        code = _number(fields[0], where)
        if code != int(code) or not 0 <= code < CODES:
            raise MeasureError(f"{where}: code {fields[0]} is not 0 to {CODES - 1}")
        if int(code) in levels:
            raise MeasureError(f"{where}: code {int(code)} repeats")
        levels[int(code)] = _number(fields[1], where)
    if len(levels) != CODES:
        missing = sorted(set(range(CODES)) - set(levels))
        raise MeasureError(f"{path}: no level for codes {missing}")
    return supply, np.array([levels[code] for code in range(CODES)])


def level_figures(levels, supply):
    """Count of rising levels, largest step, end fractions and mean step.

    A code counts as a new level when it lies more than RISE_MIN_V above the
    code below it, so a flat or falling step loses one. The largest step is
    the largest change in either direction.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise MeasureError(f"expected {CODES} finite levels, got shape {levels.shape}")
    if not np.isfinite(supply) or supply <= 0:
        raise MeasureError(f"supply {supply} V is not positive")

    steps = np.diff(levels)
    return {
        "levels":      1 + int(np.sum(steps > RISE_MIN_V)),
        "step_max_mv": 1e3 * float(np.max(np.abs(steps))),
        "low_frac":    float(levels[0] / supply),
        "high_frac":   float(levels[-1] / supply),
        "lsb_mv":      1e3 * float((levels[-1] - levels[0]) / (CODES - 1)),
    }


# ---------------------------------------------------------------- settling

@dataclasses.dataclass(frozen=True)
class Window:
    name:   str
    start:  float     # s, code change at the bit sources
    end:    float     # s, next code change or end of the run
    before: int
    after:  int
    wave:   str       # waveform file in the same folder


def read_windows(path):
    """Settling windows in file order; names must not repeat."""
    path, lines = _lines(path)
    windows = []
    for number, fields in lines:
        where = f"{path}:{number}"
        if len(fields) != 6:
            raise MeasureError(f"{where}: expected 'name start end before after file'")
        name, wave = fields[0], fields[5]
        if "/" in wave:
            raise MeasureError(f"{where}: {wave!r} is not a file name")
        start, end, before, after = (_number(field, where) for field in fields[1:5])
        if not end > start >= 0:
            raise MeasureError(f"{where}: window {start} to {end} s is empty")
        for code in (before, after):
            if code != int(code) or not 0 <= code < CODES:
                raise MeasureError(f"{where}: code {code} is not 0 to {CODES - 1}")
        if any(window.name == name for window in windows):
            raise MeasureError(f"{where}: window {name} repeats")
        windows.append(Window(name, start, end, int(before), int(after), wave))
    return windows


def decision_instants(time, *clocks):
    """Rising crossings of each clock at half its swing, merged in time order."""
    instants = []
    for clock in clocks:
        clock = np.asarray(clock, dtype=float)
        middle = 0.5 * (float(np.min(clock)) + float(np.max(clock)))
        if np.max(clock) - np.min(clock) <= 0:
            raise MeasureError("a clock never switches")
        times, directions = crossings(time, clock, middle)
        if not np.any(directions > 0):
            raise MeasureError("a clock has no rising edge")
        instants.append(times[directions > 0])
    return np.sort(np.concatenate(instants))


def _checked(instants, samples):
    instants = np.asarray(instants, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if instants.shape != samples.shape or instants.ndim != 1:
        raise MeasureError("instants and samples differ in shape")
    return instants, samples


def _final_span(instants, end):
    span = (instants >= end - FINAL_SPAN_S) & (instants < end)
    if np.sum(span) < FINAL_COUNT:
        raise MeasureError(f"window ending at {end:.3e} s holds {int(np.sum(span))} "
                           "decisions in its final span")
    return span


def settling_time(instants, samples, start, end, target, tolerance):
    """Time from start until every later sample before end stays within
    tolerance of target.

    Every sample in the last FINAL_SPAN_S of the window must already lie in
    the band. The time runs to the first sample after the last one outside.
    """
    instants, samples = _checked(instants, samples)
    if not tolerance > 0:
        raise MeasureError(f"tolerance {tolerance} must be positive")
    span = _final_span(instants, end)
    outside = np.abs(samples - target) > tolerance
    if np.any(outside & span):
        raise MeasureError(f"window {start:.3e} to {end:.3e} s: Vref has not "
                           f"settled within {tolerance:.3e} V of {target:.6g} V")

    inside = (instants >= start) & (instants < end)
    times = instants[inside]
    late = outside[inside]
    if not np.any(late):
        return float(times[0] - start)
    return float(times[int(np.flatnonzero(late)[-1]) + 1] - start)


def final_value(instants, samples, end):
    """Mean of the samples in the last FINAL_SPAN_S before end."""
    instants, samples = _checked(instants, samples)
    return float(np.mean(samples[_final_span(instants, end)]))


def final_deviation(instants, samples, end, target):
    """Largest distance from target of the samples in the last FINAL_SPAN_S
    before end."""
    instants, samples = _checked(instants, samples)
    return float(np.max(np.abs(samples[_final_span(instants, end)] - target)))


# ---------------------------------------------------------------- bench

def figures(folder):
    """Every figure of one run folder, as an ordered dict."""
    folder = pathlib.Path(folder)
    supply, levels = read_levels(folder / "vref_levels.txt")
    result = level_figures(levels, supply)
    tolerance = 0.5e-3 * result["lsb_mv"]

    windows = read_windows(folder / "vref_windows.txt")
    sampled = {}
    for window in windows:
        if window.wave not in sampled:
            wave = read_wrdata(folder / window.wave, (VREF,) + STROBES)
            instants = decision_instants(wave["time"], *(wave[name] for name in STROBES))
            sampled[window.wave] = instants, np.interp(instants, wave["time"], wave[VREF])
        instants, samples = sampled[window.wave]
        target = levels[window.after]
        settle = settling_time(instants, samples, window.start, window.end, target,
                               tolerance)
        final = final_value(instants, samples, window.end)
        deviation = final_deviation(instants, samples, window.end, target)
        result[f"settle_{window.name}_ns"] = 1e9 * settle
        result[f"offset_{window.name}_mv"] = 1e3 * (final - target)
        result[f"deviation_{window.name}_mv"] = 1e3 * deviation

    steps = [result[f"settle_{window.name}_ns"] for window in windows
             if window.name.startswith("step")]
    if not steps:
        raise MeasureError("no one-code window (name beginning with 'step')")
    result["settle_step_ns"] = max(steps)
    result["deviation_mv"] = max(result[f"deviation_{window.name}_mv"]
                                 for window in windows)
    return result


def main():
    # The bench names no input on the command line: SIGNOFF_DIR is the run folder.
    return post.run("vref", "", figures, MeasureError, [], form=post.six_digits,
                    unnamed=(1, "SIGNOFF_DIR is not set"))


if __name__ == "__main__":
    sys.exit(main())
