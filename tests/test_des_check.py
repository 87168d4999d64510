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
from tests import wave_files  # noqa: E402

# ---------------------------------------------------------------- synthetic bench output
PERIOD   = 4e-9
FIRST    = 4.1e-9
RAMP     = 20e-12
STEP     = 5e-12
SUPPLY   = 1.2
STROBE   = 1e-9

# Strobe pins and slicer inputs: clk rises at n ns, clkb at n + 0.5 ns, and
# each slicer input toggles SETTLE after its own strobe edge.  window_mk
# closes CLOSE_M after each clk falling edge n + 0.5 with n = k mod 4, and
# window_sk CLOSE_S after each clk rising edge n + 1 with n = k mod 4.
SETTLE   = 150e-12
CLOSE_M  = 140e-12
CLOSE_S  = 130e-12
WINDOW   = 500e-12
SETUP    = 1.8e-9          # q change before each rx_clk250 rising edge

# window_word is high over [2.1, 3.1) ns of each word period.  Every enb is
# the complement of its en, LAG later, so each opening is fully on for
# WINDOW - LAG - RAMP x 0.8 (1000 ps for window_word).
WORD_OPEN = 2.1e-9
LAG       = 30e-12
FULLY_ON  = WINDOW - LAG - 0.8 * RAMP


def ramp_wave(time, changes, levels):
    """Levels[j] from changes[j] on, with linear ramps centred on each change."""
    points_t, points_v = [time[0]], [levels[0]]
    for change, old, new in zip(changes[1:], levels[:-1], levels[1:]):
        points_t += [change - RAMP / 2, change + RAMP / 2]
        points_v += [old, new]
    points_t.append(time[-1])
    points_v.append(levels[-1])
    return np.interp(time, points_t, points_v)


def toggle(time, changes, supply):
    """Wave that starts low and toggles at each change."""
    changes = [0.0] + list(changes)
    levels = [supply * (j % 2) for j in range(len(changes))]
    return ramp_wave(time, changes, levels)


def pulses(time, closings, supply):
    """Wave high for WINDOW before each closing, low elsewhere."""
    changes = []
    for closing in closings:
        changes += [closing - WINDOW, closing]
    return toggle(time, changes, supply)


def complement(time, wave, supply, lag=LAG):
    """supply - wave, lag later."""
    return supply - np.interp(time - lag, time, wave)


def timing_columns(time, supply, settle=None, close_m=None, close_s=None,
                   runt=None, short=None, word=None):
    """Strobe, slicer input and enable columns in the bench's order.

    settle maps a strobe cycle n to the settling time of both inputs in that
    cycle; close_m and close_s map (k, n) to a window's closing delay.  runt
    scales the en peak of window_m2 in one cycle, as (cycle, fraction); short
    ends its opening early in one cycle, as (cycle, time); word replaces the
    window_word column.
    """
    settle = settle or {}
    close_m = close_m or {}
    close_s = close_s or {}
    cycles = range(int(time[-1] / STROBE) - 1)
    clk = toggle(time, [n * STROBE + half for n in cycles for half in (0, STROBE / 2)], supply)
    clkb = supply - clk
    rise = toggle(time, [n * STROBE + settle.get(n, SETTLE) for n in cycles], supply)
    fall = toggle(time, [n * STROBE + STROBE / 2 + settle.get(n, SETTLE) for n in cycles], supply)
    windows = []
    for k in range(4):
        closings = [n * STROBE + STROBE / 2 + close_m.get((k, n), CLOSE_M)
                    for n in cycles if n % 4 == k]
        windows.append(pulses(time, closings, supply))
    for k in range(4):
        closings = [n * STROBE + STROBE + close_s.get((k, n), CLOSE_S)
                    for n in cycles if n % 4 == k]
        windows.append(pulses(time, closings, supply))
    if runt is not None:
        cycle, fraction = runt
        near = np.abs(time - (cycle * STROBE + STROBE / 2)) < STROBE / 2
        windows[2] = np.where(near, windows[2] * fraction, windows[2])
    if short is not None:
        cycle, cut = short
        closing = cycle * STROBE + STROBE / 2 + CLOSE_M
        windows[2] = np.where((time > closing - cut) & (time < closing + RAMP),
                              0.0, windows[2])
    if word is None:
        starts = np.arange(WORD_OPEN, time[-1] - 2 * STROBE, 4 * STROBE)
        word = toggle(time, [t for start in starts for t in (start, start + 2 * WINDOW)], supply)
    windows.append(word)
    windows += [complement(time, window, supply) for window in windows]
    return [clk, clkb, rise, fall], windows


def write_wave(folder, words, setups=None, supply=SUPPLY, **timing):
    """Bench file with word j shown from edge j - setups[j]; q0 is words[j][0].

    Every setup is SETUP unless setups gives them.
    """
    path = folder / "wave.txt"
    count = len(words)
    setups = [SETUP] * count if setups is None else setups
    edges = FIRST + PERIOD * np.arange(count)
    time = np.arange(0, edges[-1] + PERIOD, STEP)
    clock_changes, clock_levels = [0.0], [0.0]
    for edge in edges:
        clock_changes += [edge, edge + PERIOD / 2]
        clock_levels += [supply, 0.0]
    clock = ramp_wave(time, clock_changes, clock_levels)
    changes = [0.0] + [edge - setup for edge, setup in zip(edges, setups)]
    strobes, windows = timing_columns(time, supply, **timing)
    columns = [time, np.full_like(time, supply)] + strobes + [clock]
    for bit in range(8):
        levels = [0.0] + [supply * word[bit] for word in words]
        columns.append(ramp_wave(time, changes, levels))
    wave_files.save(path, np.column_stack(columns + windows), HEADER)
    return path


HEADER = (["time", "v(vdd)", "v(clk)", "v(clkb)", "v(d_rise)", "v(d_fall)", "v(rx_clk250)"]
          + [f"v(q{bit})" for bit in range(8)]
          + [f"v(xdut.window_m{k})" for k in range(4)]
          + [f"v(xdut.window_s{k})" for k in range(4)]
          + ["v(xdut.window_word)"]
          + [f"v(xdut.window_m{k}_b)" for k in range(4)]
          + [f"v(xdut.window_s{k}_b)" for k in range(4)]
          + ["v(xdut.window_word_b)"])
QUERY = HEADER.index("v(q0)")










def without(name):
    """Every column name but one."""
    return [other for other in HEADER if other != name]




def stream_words(offset=5, count=12):
    """Two reset words of zeros, then stream words from the given bit."""
    stream = des_check.prbs7(des_check.STREAM_BITS)
    words = [[0] * 8, [0] * 8]
    for k in range(count):
        start = offset + 8 * k
        words.append(stream[start:start + 8])
    return words


def clean(folder, **timing):
    """Bench file of the stream words with every setup SETUP."""
    return write_wave(folder, stream_words(), **timing)


# ---------------------------------------------------------------- stimulus
def test_prbs7_known_sequence():
    bits = des_check.prbs7(254)
    assert bits[:16] == [1] * 7 + [0] * 6 + [1, 0, 0]
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64


def deck_source(deck, name):
    """(times in ns, levels 0 or 1) of a PWL source of the des8 deck."""
    body = re.search(name + r"\s+\S+\s+0\s+PWL\((.*?)\)", deck, re.S).group(1)
    values = body.replace("+", " ").replace("{vdd}", "1").split()
    times = [float(t.rstrip("n")) for t in values[0::2]]
    levels = [float(v) for v in values[1::2]]
    return np.array(times), np.array(levels)


@pytest.mark.parametrize("name, crossing, late", [("Vrise_source", 1.025, 0),
                                                   ("Vfall_source", 1.525, 1)])
def test_deck_sends_the_checked_stream(name, crossing, late):
    deck = (ROOT / "benches/des8.sp").read_text()
    stream = des_check.prbs7(des_check.STREAM_BITS)
    expected = stream[0::2] if late == 0 else stream[1::2]
    times, levels = deck_source(deck, name)

    # Level 0.6 ns after each strobe crossing, past the latest settling
    bits = [int(np.interp(crossing + n + 0.6, times, levels) > 0.5)
            for n in range(len(expected))]
    assert bits == expected

    # Every change is a 50 ps ramp centred 200 ps after its crossing for
    # every third bit and 100 ps after it for the others
    ramps = [(start, end) for start, end, low, high
             in zip(times[:-1], times[1:], levels[:-1], levels[1:]) if low != high]
    assert len(ramps) == sum(a != b for a, b in zip([0] + expected[:-1], expected))
    for start, end in ramps:
        assert end - start == pytest.approx(0.05)
        n = round((start + end) / 2 - crossing - 0.15)
        settle = 0.2 if n % 3 == late else 0.1
        assert (start + end) / 2 == pytest.approx(crossing + n + settle)


# ---------------------------------------------------------------- known answers
def test_clean_run(tmp_path):
    figures = des_check.check(clean(tmp_path))
    assert figures["des8.errors"] == 0
    assert figures["des8.words"] == 12
    assert figures["des8.q_setup_ps"] == pytest.approx(1800, abs=3)
    assert figures["des8.q_hold_ps"] == pytest.approx(2200, abs=3)
    assert figures["des8.capture_setup_ps"] == pytest.approx(480, abs=3)
    assert figures["des8.capture_hold_ps"] == pytest.approx(510, abs=3)
    assert figures["des8.settle_min_ps"] == pytest.approx(150, abs=3)
    assert figures["des8.settle_max_ps"] == pytest.approx(150, abs=3)
    assert figures["des8.window_open_ps"] == pytest.approx(FULLY_ON * 1e12, abs=3)


def test_other_word_boundary_is_accepted(tmp_path):
    path = write_wave(tmp_path, stream_words(offset=2))
    assert des_check.check(path)["des8.errors"] == 0


def test_one_planted_error(tmp_path):
    words = stream_words()
    words[6][3] ^= 1
    path = write_wave(tmp_path, words)
    assert des_check.check(path)["des8.errors"] == 1


def test_reversed_bit_order_fails(tmp_path):
    path = write_wave(tmp_path, [word[::-1] for word in stream_words()])
    assert des_check.check(path)["des8.errors"] > 10


def test_swapped_halves_fail(tmp_path):
    path = write_wave(tmp_path, [word[1::2] + word[0::2] for word in stream_words()])
    assert des_check.check(path)["des8.errors"] > 10


# ---------------------------------------------------------------- worst of the margins
@pytest.mark.parametrize("late", [3, 12])
def test_worst_setup_in_either_order(tmp_path, late):
    words = stream_words()
    setups = [SETUP] * len(words)
    setups[late] = 0.6e-9
    path = write_wave(tmp_path, words, setups)
    figures = des_check.check(path)
    assert figures["des8.q_setup_ps"] == pytest.approx(600, abs=3)
    assert figures["des8.q_hold_ps"] == pytest.approx(2200, abs=3)


@pytest.mark.parametrize("early", [4, 13])
def test_worst_hold_in_either_order(tmp_path, early):
    words = stream_words()
    setups = [SETUP] * len(words)
    setups[early] = 3.7e-9
    path = write_wave(tmp_path, words, setups)
    figures = des_check.check(path)
    assert figures["des8.q_hold_ps"] == pytest.approx(300, abs=3)
    assert figures["des8.q_setup_ps"] == pytest.approx(1800, abs=3)


def test_margins_from_unequal_lists():
    edges = np.array([4e-9, 8e-9, 12e-9])
    changes = [2.5e-9, 5.0e-9, 10.5e-9, 12.2e-9]
    setup, hold = des_check.margins(edges, changes, PERIOD)
    assert setup == pytest.approx(1.5e-9)
    assert hold == pytest.approx(0.2e-9)


# ---------------------------------------------------------------- worst of the capture timing
@pytest.mark.parametrize("cycle", [10, 30])
def test_late_window_sets_hold(tmp_path, cycle):
    figures = des_check.check(clean(tmp_path, close_m={(cycle % 4, cycle): 300e-12}))
    assert figures["des8.capture_hold_ps"] == pytest.approx(350, abs=3)
    assert figures["des8.capture_setup_ps"] == pytest.approx(480, abs=3)


@pytest.mark.parametrize("cycle", [13, 33])
def test_early_window_sets_setup(tmp_path, cycle):
    figures = des_check.check(clean(tmp_path, close_s={(cycle % 4, cycle): -100e-12}))
    assert figures["des8.capture_setup_ps"] == pytest.approx(250, abs=3)
    assert figures["des8.capture_hold_ps"] == pytest.approx(510, abs=3)


@pytest.mark.parametrize("late, early", [(12, 40), (40, 12)])
def test_settle_range_either_order(tmp_path, late, early):
    figures = des_check.check(clean(tmp_path, settle={late: 300e-12, early: 50e-12}))
    assert figures["des8.settle_max_ps"] == pytest.approx(300, abs=3)
    assert figures["des8.settle_min_ps"] == pytest.approx(50, abs=3)


def test_capture_margins_from_unequal_lists():
    closings = [1.6e-9, 2.7e-9]
    changes = [1.2e-9, 1.9e-9, 2.1e-9, 2.75e-9]
    setup, hold = des_check.capture_margins(closings, changes)
    assert setup == pytest.approx(0.4e-9)
    assert hold == pytest.approx(0.05e-9)


# ---------------------------------------------------------------- enable pairs fully on
@pytest.mark.parametrize("cycle", [14, 42])
def test_runt_enable_reads_zero(tmp_path, cycle):
    figures = des_check.check(clean(tmp_path, runt=(cycle, 0.8)))
    assert figures["des8.window_open_ps"] == pytest.approx(0, abs=1)
    assert figures["des8.errors"] == 0


@pytest.mark.parametrize("cycle", [14, 42])
def test_short_enable_sets_the_least(tmp_path, cycle):
    figures = des_check.check(clean(tmp_path, short=(cycle, 200e-12)))
    assert figures["des8.window_open_ps"] == pytest.approx(FULLY_ON * 1e12 - 200 + 8, abs=4)


def test_late_complement_shortens_the_opening(tmp_path):
    time = np.arange(0, 20e-9, STEP)
    en = pulses(time, [3.5e-9, 7.5e-9, 11.5e-9, 15.5e-9], SUPPLY)
    early = des_check.open_times(time, en, complement(time, en, SUPPLY, 30e-12),
                                 SUPPLY, 2e-9, 18e-9)
    late = des_check.open_times(time, en, complement(time, en, SUPPLY, 130e-12),
                                SUPPLY, 2e-9, 18e-9)
    assert early == pytest.approx([FULLY_ON] * 4, abs=3e-12)
    assert late == pytest.approx([FULLY_ON - 100e-12] * 4, abs=3e-12)


def test_missing_openings_read_zero(tmp_path):
    time = np.arange(0, 20e-9, STEP)
    en = pulses(time, [3.5e-9, 11.5e-9], SUPPLY)
    times = des_check.open_times(time, en, complement(time, en, SUPPLY),
                                 SUPPLY, 2e-9, 18e-9)
    assert sorted(times)[:2] == [0.0, 0.0]
    assert len(times) == 4


def test_word_window_that_never_opens(tmp_path):
    path = clean(tmp_path)
    with wave_files.rewrite(path, HEADER) as columns:
        columns["v(xdut.window_word)"][:] = 0.0
    assert des_check.check(path)["des8.window_open_ps"] == 0


def test_missing_complement_column(tmp_path):
    path = clean(tmp_path)
    wave_files.keep(path, without("v(xdut.window_word_b)"), HEADER)
    assert des_check.main([str(path)]) != 0


# ---------------------------------------------------------------- bad input must fail
def test_missing_file(tmp_path):
    with pytest.raises(des_check.CheckError):
        des_check.check(tmp_path / "absent.txt")
    assert des_check.main([str(tmp_path / "absent.txt")]) != 0


def test_wrong_column_count(tmp_path):
    path = clean(tmp_path)
    wave_files.keep(path, HEADER[:QUERY + 6], HEADER)
    with pytest.raises(des_check.CheckError):
        des_check.check(path)


def test_garbled_text(tmp_path):
    path = clean(tmp_path)
    wave_files.garble(path, 200)
    assert des_check.main([str(path)]) != 0


def test_file_without_names(tmp_path):
    path = clean(tmp_path)
    np.savetxt(path, wave_files.load(path))
    assert des_check.main([str(path)]) != 0


def test_word_clock_that_never_rises(tmp_path):
    path = clean(tmp_path)
    with wave_files.rewrite(path, HEADER) as columns:
        columns["v(rx_clk250)"][:] = 0.0
    with pytest.raises(des_check.CheckError):
        des_check.check(path)


def test_too_few_words(tmp_path):
    path = write_wave(tmp_path, stream_words(count=4))
    with pytest.raises(des_check.CheckError):
        des_check.check(path)


def test_outputs_that_never_change(tmp_path):
    path = write_wave(tmp_path, [[1, 0, 1, 0, 1, 0, 1, 0]] * 14)
    with wave_files.rewrite(path, HEADER) as columns:
        for bit in range(8):
            columns[f"v(q{bit})"][:] = SUPPLY if bit % 2 == 0 else 0.0
    with pytest.raises(des_check.CheckError):
        des_check.check(path)


def test_window_that_never_closes(tmp_path):
    path = clean(tmp_path)
    with wave_files.rewrite(path, HEADER) as columns:
        for k in range(4):
            columns[f"v(xdut.window_s{k})"][:] = 0.0
    with pytest.raises(des_check.CheckError):
        des_check.check(path)


def test_missing_window_column(tmp_path):
    path = clean(tmp_path)
    wave_files.keep(path, without("v(xdut.window_m2)"), HEADER)
    assert des_check.main([str(path)]) != 0


def test_slicer_input_that_never_changes(tmp_path):
    path = clean(tmp_path)
    with wave_files.rewrite(path, HEADER) as columns:
        columns["v(d_fall)"][:] = SUPPLY
    with pytest.raises(des_check.CheckError):
        des_check.check(path)


def test_no_file_named(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert des_check.main([]) != 0
