# ------------------------------------------------------------------------------
# post.py     command line of the waveform checks after a deck
# ------------------------------------------------------------------------------
"""Shared main and wave prologue of the post commands that follow a deck.

The input is the first argument, or the check's file in $SIGNOFF_DIR when a
bench's post command runs under signoff; a check that reads a whole run
folder names no file and takes $SIGNOFF_DIR itself. Figures print as
NAME = VALUE in the check's form: tenths (integers whole, the rest to 0.1)
or six_digits (six significant digits).
"""
import os
import pathlib
import sys

import numpy as np

from rotdq import measure

MIN_ROWS     = 100           # least rows of a bench's wrdata file
SUPPLY_RANGE = (0.9, 1.5)    # V, supply median a bench may read
UNNAMED      = (2, "give the waveform file or set SIGNOFF_DIR")


# ---------------------------------------------------------------- figure forms
def tenths(value):
    """Integers whole, the rest to 0.1."""
    return f"{value}" if isinstance(value, int) else f"{value:.1f}"


def six_digits(value):
    """Six significant digits."""
    return f"{value:.6g}"


# ---------------------------------------------------------------- main
def run(name, wave_file, check, error, argv=None, *, form=tenths, default=None,
        unnamed=UNNAMED):
    """Run check on its input and print its figures; exit status.

    The input is argv[0], else wave_file in $SIGNOFF_DIR (the folder itself
    for an empty wave_file), else default. With none of them the message
    and status of unnamed are given. error raised by check prints and
    returns 1.
    """
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR")
    if argv:
        path = pathlib.Path(argv[0])
    elif folder:
        path = pathlib.Path(folder) / wave_file
    elif default is not None:
        path = pathlib.Path(default)
    else:
        status, message = unnamed
        print(f"{name}: {message}", file=sys.stderr)
        return status
    try:
        figures = check(path)
    except error as caught:
        print(f"{name}: {caught}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {form(value)}")
    return 0


# ---------------------------------------------------------------- wave prologue
def prologue(path, names, supply, error):
    """Waves by vector name, time, supply and mid-supply level of one run.

    path is a bench's wrdata file with the given vectors and at least
    MIN_ROWS rows; the supply is the median of its column, which must lie
    in SUPPLY_RANGE. Logic signals cross at the mid-supply level.
    """
    try:
        waves = measure.read_wrdata(path, names)
    except measure.MeasureError as caught:
        raise error(str(caught)) from caught
    if waves["time"].size < MIN_ROWS:
        raise error(f"{path} has only {waves['time'].size} rows")
    volts = float(np.median(waves[supply]))
    low, high = SUPPLY_RANGE
    if not low < volts < high:
        raise error(f"supply column reads {volts:.3f} V")
    return waves, waves["time"], volts, volts / 2


def crossings(time, value, level, error):
    """(times, directions) at which value crosses level."""
    try:
        return measure.crossings(time, value, level)
    except measure.MeasureError as caught:
        raise error(str(caught)) from caught
