# ------------------------------------------------------------------------------
# post.py     command line of the waveform checks after a deck
# ------------------------------------------------------------------------------
"""Shared main of the post commands that read a deck's waveform file.

The waveform file is the first argument, or WAVE_FILE in $SIGNOFF_DIR when a
bench's post command runs under signoff. Figures print as NAME = VALUE,
integers whole and the rest to 0.1.
"""
import os
import pathlib
import sys


def run(name, wave_file, check, error, argv=None):
    """Run check on the waveform file and print its figures; exit status."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = pathlib.Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / wave_file
    else:
        print(f"{name}: give the waveform file or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = check(path)
    except error as caught:
        print(f"{name}: {caught}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        if isinstance(value, int):
            print(f"{figure} = {value}")
        else:
            print(f"{figure} = {value:.1f}")
    return 0
