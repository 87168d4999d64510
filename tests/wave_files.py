# ------------------------------------------------------------------------------
# wave_files.py     bench wave files for the waveform check tests
# ------------------------------------------------------------------------------
"""Write, rewrite and spoil wrdata files as the block benches write them."""

import contextlib

import numpy as np


def save(path, data, names):
    """Write data as wrdata does with wr_singlescale and wr_vecnames."""
    np.savetxt(path, data, header=" ".join(names), comments="")


def load(path):
    return np.loadtxt(path, skiprows=1)


@contextlib.contextmanager
def rewrite(path, names):
    """Columns of a bench file by name, saved back on leaving."""
    data = load(path)
    yield {name: data[:, k] for k, name in enumerate(names)}
    save(path, data, names)


def keep(path, names, header):
    """Rewrite a bench file with only the named columns of header."""
    data = load(path)
    save(path, data[:, [header.index(name) for name in names]], names)


def garble(path, line, mark="x"):
    """Spoil one number of a bench file by putting mark for its first 'e'."""
    lines = path.read_text().splitlines()
    lines[line] = lines[line].replace("e", mark, 1)
    path.write_text("\n".join(lines) + "\n")
