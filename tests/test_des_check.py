# ------------------------------------------------------------------------------
# test_des_check.py     tests of the des8 word check
# ------------------------------------------------------------------------------
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rotdq import des_check  # noqa: E402

# ---------------------------------------------------------------- synthetic bench output
PERIOD   = 4e-9
FIRST    = 4.1e-9
RAMP     = 20e-12
STEP     = 5e-12
SUPPLY   = 1.2


def ramp_wave(time, changes, levels):
    """Levels[j] from changes[j] on, with linear ramps centred on each change."""
    points_t, points_v = [time[0]], [levels[0]]
    for change, old, new in zip(changes[1:], levels[:-1], levels[1:]):
        points_t += [change - RAMP / 2, change + RAMP / 2]
        points_v += [old, new]
    points_t.append(time[-1])
    points_v.append(levels[-1])
    return np.interp(time, points_t, points_v)


def write_wave(path, words, setups, supply=SUPPLY):
    """Bench file with word j shown from edge j - setups[j]; q0 is words[j][0]."""
    count = len(words)
    edges = FIRST + PERIOD * np.arange(count)
    time = np.arange(0, edges[-1] + PERIOD, STEP)
    clock_changes, clock_levels = [0.0], [0.0]
    for edge in edges:
        clock_changes += [edge, edge + PERIOD / 2]
        clock_levels += [supply, 0.0]
    clock = ramp_wave(time, clock_changes, clock_levels)
    changes = [0.0] + [edge - setup for edge, setup in zip(edges, setups)]
    columns = [time, np.full_like(time, supply), clock]
    for bit in range(8):
        levels = [0.0] + [supply * word[bit] for word in words]
        columns.append(ramp_wave(time, changes, levels))
    save(path, np.column_stack(columns))
    return path


def save(path, data):
    """Write data as wrdata does with wr_singlescale and wr_vecnames."""
    header = " ".join(["time", "v(vdd)", "v(rx_clk250)"] + [f"v(q{bit})" for bit in range(8)])
    np.savetxt(path, data, header=header, comments="")


def load(path):
    return np.loadtxt(path, skiprows=1)


def stream_words(offset=5, count=12):
    """Two reset words of zeros, then stream words from the given bit."""
    stream = des_check.prbs7(des_check.STREAM_BITS)
    words = [[0] * 8, [0] * 8]
    for k in range(count):
        start = offset + 8 * k
        words.append(stream[start:start + 8])
    return words


# ---------------------------------------------------------------- stimulus
def test_prbs7_known_sequence():
    bits = des_check.prbs7(254)
    assert bits[:16] == [1] * 7 + [0] * 6 + [1, 0, 0]
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def test_deck_sends_the_checked_stream():
    deck = (ROOT / "benches/des8.sp").read_text()
    stream = des_check.prbs7(des_check.STREAM_BITS)

    def source(name, first_change):
        body = re.search(name + r"\s+\S+\s+0\s+PWL\((.*?)\)", deck, re.S).group(1)
        values = body.replace("+", " ").replace("{vdd}", "1").split()
        times = [float(t.rstrip("n")) for t in values[0::2]]
        levels = [float(v) for v in values[1::2]]
        # Level 0.5 ns after each change instant
        return [int(np.interp(first_change + n + 0.5, times, levels) > 0.5)
                for n in range(des_check.STREAM_BITS // 2)]

    assert source("Vrise_source", 1.15) == stream[0::2]
    assert source("Vfall_source", 1.65) == stream[1::2]


# ---------------------------------------------------------------- known answers
def test_clean_run(tmp_path):
    words = stream_words()
    path = write_wave(tmp_path / "wave.txt", words, [1.8e-9] * len(words))
    figures = des_check.check(path)
    assert figures["des8.errors"] == 0
    assert figures["des8.words"] == 12
    assert figures["des8.q_setup_ps"] == pytest.approx(1800, abs=3)
    assert figures["des8.q_hold_ps"] == pytest.approx(2200, abs=3)


def test_other_word_boundary_is_accepted(tmp_path):
    words = stream_words(offset=2)
    path = write_wave(tmp_path / "wave.txt", words, [1.8e-9] * len(words))
    assert des_check.check(path)["des8.errors"] == 0


def test_one_planted_error(tmp_path):
    words = stream_words()
    words[6][3] ^= 1
    path = write_wave(tmp_path / "wave.txt", words, [1.8e-9] * len(words))
    assert des_check.check(path)["des8.errors"] == 1


def test_reversed_bit_order_fails(tmp_path):
    words = [word[::-1] for word in stream_words()]
    path = write_wave(tmp_path / "wave.txt", words, [1.8e-9] * len(words))
    assert des_check.check(path)["des8.errors"] > 10


def test_swapped_halves_fail(tmp_path):
    words = [word[1::2] + word[0::2] for word in stream_words()]
    path = write_wave(tmp_path / "wave.txt", words, [1.8e-9] * len(words))
    assert des_check.check(path)["des8.errors"] > 10


# ---------------------------------------------------------------- worst of the margins
@pytest.mark.parametrize("late", [3, 12])
def test_worst_setup_in_either_order(tmp_path, late):
    words = stream_words()
    setups = [1.8e-9] * len(words)
    setups[late] = 0.6e-9
    path = write_wave(tmp_path / "wave.txt", words, setups)
    figures = des_check.check(path)
    assert figures["des8.q_setup_ps"] == pytest.approx(600, abs=3)
    assert figures["des8.q_hold_ps"] == pytest.approx(2200, abs=3)


@pytest.mark.parametrize("early", [4, 13])
def test_worst_hold_in_either_order(tmp_path, early):
    words = stream_words()
    setups = [1.8e-9] * len(words)
    setups[early] = 3.7e-9
    path = write_wave(tmp_path / "wave.txt", words, setups)
    figures = des_check.check(path)
    assert figures["des8.q_hold_ps"] == pytest.approx(300, abs=3)
    assert figures["des8.q_setup_ps"] == pytest.approx(1800, abs=3)


def test_margins_from_unequal_lists():
    edges = np.array([4e-9, 8e-9, 12e-9])
    changes = [2.5e-9, 5.0e-9, 10.5e-9, 12.2e-9]
    setup, hold = des_check.margins(edges, changes, PERIOD)
    assert setup == pytest.approx(1.5e-9)
    assert hold == pytest.approx(0.2e-9)


# ---------------------------------------------------------------- bad input must fail
def test_missing_file(tmp_path):
    with pytest.raises(des_check.CheckError):
        des_check.check(tmp_path / "absent.txt")
    assert des_check.main([str(tmp_path / "absent.txt")]) != 0


def test_wrong_column_count(tmp_path):
    path = tmp_path / "wave.txt"
    words = stream_words()
    write_wave(path, words, [1.8e-9] * len(words))
    data = load(path)[:, :9]
    header = " ".join(["time", "v(vdd)", "v(rx_clk250)"] + [f"v(q{bit})" for bit in range(6)])
    np.savetxt(path, data, header=header, comments="")
    with pytest.raises(des_check.CheckError):
        des_check.check(path)


def test_garbled_text(tmp_path):
    path = tmp_path / "wave.txt"
    words = stream_words()
    write_wave(path, words, [1.8e-9] * len(words))
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert des_check.main([str(path)]) != 0


def test_file_without_names(tmp_path):
    path = tmp_path / "wave.txt"
    words = stream_words()
    write_wave(path, words, [1.8e-9] * len(words))
    np.savetxt(path, load(path))
    assert des_check.main([str(path)]) != 0


def test_word_clock_that_never_rises(tmp_path):
    words = stream_words()
    path = write_wave(tmp_path / "wave.txt", words, [1.8e-9] * len(words))
    data = load(path)
    data[:, 2] = 0.0
    save(path, data)
    with pytest.raises(des_check.CheckError):
        des_check.check(path)


def test_too_few_words(tmp_path):
    words = stream_words(count=4)
    path = write_wave(tmp_path / "wave.txt", words, [1.8e-9] * len(words))
    with pytest.raises(des_check.CheckError):
        des_check.check(path)


def test_outputs_that_never_change(tmp_path):
    words = [[1, 0, 1, 0, 1, 0, 1, 0]] * 14
    path = write_wave(tmp_path / "wave.txt", words, [1.8e-9] * len(words))
    data = load(path)
    data[:, 3:] = np.where(np.arange(8) % 2 == 0, SUPPLY, 0.0)
    save(path, data)
    with pytest.raises(des_check.CheckError):
        des_check.check(path)


def test_no_file_named(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert des_check.main([]) != 0
