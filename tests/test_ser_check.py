# ------------------------------------------------------------------------------
# test_ser_check.py     tests of the ser8 stream check
# ------------------------------------------------------------------------------
import pathlib
import re

import numpy as np
import pytest

from rotdq import ser_check
from tests import wave_files

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------- synthetic bench output
SUPPLY   = 1.2
SLOT     = 500e-12
STEP     = 2e-12
RAMP     = 20e-12
FIRST    = 10e-9           # start of slot 0, a d0 slot
LEAD     = 12              # slots before the first sent bit
SLOTS    = 160
TX_FIRST = 3.6e-9
HEADER   = ["time"] + ser_check.NAMES


def ramp_wave(time, changes, levels):
    """levels[j] from changes[j] on, with linear ramps centred on each change."""
    points_t, points_v = [time[0]], [levels[0]]
    for change, old, new in zip(changes[1:], levels[:-1], levels[1:]):
        if new != old:
            points_t += [change - RAMP / 2, change + RAMP / 2]
            points_v += [old, new]
    points_t.append(time[-1])
    points_v.append(levels[-1])
    return np.interp(time, points_t, points_v)


def square(time, first_rise, high, period=1e-9):
    """Clock rising at first_rise + n period, high for the given time."""
    changes, levels = [0.0], [0.0]
    t = first_rise
    while t < time[-1]:
        changes += [t, t + high]
        levels += [SUPPLY, 0.0]
        t += period
    return ramp_wave(time, changes, levels)


def output(time, bits, shift):
    """y for the stream; shift[(direction, d0 slot)] moves each edge."""
    levels = [0] * LEAD + bits + [0] * (SLOTS - LEAD - len(bits))
    changes, values = [0.0], [0.0]
    for k in range(1, SLOTS):
        if levels[k] != levels[k - 1]:
            direction = 1 if levels[k] else -1
            changes.append(FIRST + k * SLOT + shift.get((direction, k % 2 == 0), 0.0)
                           + shift.get(k, 0.0))
            values.append(SUPPLY * levels[k])
    return ramp_wave(time, changes, values)


def write_wave(folder, bits=None, shift=None, clock_high=490e-12, drop=None):
    """Bench file for the sent stream; columns as ser8.sp writes them."""
    path = folder / "wave.txt"
    bits = ser_check.stream() if bits is None else bits
    shift = shift or {}
    time = np.arange(0, FIRST + SLOTS * SLOT + 1e-9, STEP)
    columns = {"time": time, "v(vdd)": np.full_like(time, SUPPLY)}
    columns["v(clk)"] = square(time, FIRST - 1.25e-9, clock_high)

    # dqs_t high in d0 slots, which start at FIRST + 2 n SLOT
    columns["v(dqs_t)"] = square(time, FIRST, SLOT)
    columns["v(dqs_c)"] = SUPPLY - square(time, FIRST + 5e-12, SLOT)
    columns["v(y)"] = output(time, bits, shift)

    # word pins 1.0 ns after each tx_clk250 rising edge, every 4 ns
    columns["v(tx_clk250)"] = square(time, TX_FIRST, 2e-9, period=4e-9)
    for bit in range(8):
        changes = [0.0] + [TX_FIRST + 1e-9 + 4e-9 * n for n in range(12)]
        levels = [0.0] + [SUPPLY * ((n + bit) % 2) for n in range(12)]
        columns[f"v(d{bit})"] = ramp_wave(time, changes, levels)

    # ckp rises 100 ps before each d1 slot; d0r, d1r and the 4:2 outputs
    # change 100, 600 and 300 ps after it
    ckp_rise = FIRST + SLOT - 100e-12
    columns["v(xs.xhr.ckp)"] = square(time, ckp_rise, SLOT)
    columns["v(xs.xhr.d0r)"] = square(time, ckp_rise + 100e-12, 1e-9, period=2e-9)
    columns["v(xs.xhr.d1r)"] = square(time, ckp_rise + 600e-12, 1e-9, period=2e-9)
    columns["v(xs.n0246)"] = square(time, ckp_rise + 300e-12, 1e-9, period=2e-9)
    columns["v(xs.n1357)"] = square(time, ckp_rise + 300e-12, 2e-9, period=4e-9)

    names = [name for name in HEADER if name != drop]
    wave_files.save(path, np.column_stack([columns[name] for name in names]), names)
    return path










# ---------------------------------------------------------------- stimulus
def test_stream_order_and_lone_bits():
    bits = ser_check.stream([0b00000001, 0b10100010])
    assert bits[:8] == [1, 0, 0, 0, 0, 0, 0, 0]
    assert bits[8:] == [0, 1, 0, 0, 0, 1, 0, 1]
    assert ser_check.lone_bits(bits) == [9, 13, 14]


def test_words_hold_lone_bits_of_both_kinds_in_both_slots():
    bits = ser_check.stream()
    kinds = {(bits[k], k % 2) for k in ser_check.lone_bits(bits)
             if k >= ser_check.LONE_FROM * 8}
    assert kinds == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_deck_sends_the_checked_words():
    deck = (ROOT / "benches/ser8.sp").read_text()
    for bit in range(8):
        body = re.search(rf"Vw{bit}\s+\S+\s+0\s+PWL\((.*?)\)", deck, re.S).group(1)
        values = body.replace("+", " ").replace("{vdd}", "1").split()
        times = [float(t.rstrip("n")) for t in values[0::2]]
        levels = [float(v) for v in values[1::2]]
        sent = [int(np.interp(4.7 + 4 * n + 2, times, levels) > 0.5)
                for n in range(len(ser_check.WORDS) + 1)]
        assert sent == [(word >> bit) & 1 for word in ser_check.WORDS] + [0]


# ---------------------------------------------------------------- known answers
def test_clean_run(tmp_path):
    figures = ser_check.check(write_wave(tmp_path))
    assert figures["ser8.errors"] == 0
    assert figures["ser8.bits"] == 48
    for name in ("lone_one_low", "lone_one_high", "lone_zero_low", "lone_zero_high"):
        assert figures[f"ser8.{name}_ps"] == pytest.approx(500, abs=1)
    assert figures["ser8.lone_one_difference_ps"] == pytest.approx(0, abs=1)
    assert figures["ser8.hr_d0_margin_ps"] == pytest.approx(400, abs=2)
    assert figures["ser8.hr_d1_margin_ps"] == pytest.approx(400, abs=2)
    assert figures["ser8.hr_setup_ps"] == pytest.approx(700, abs=2)
    assert figures["ser8.hr_hold_ps"] == pytest.approx(300, abs=2)
    assert figures["ser8.dqs_pair_skew_ps"] == pytest.approx(5, abs=1)
    assert figures["ser8.clk_duty_error_ps"] == pytest.approx(10, abs=1)
    assert figures["ser8.word_after_tx250_min_ps"] == pytest.approx(1000, abs=2)


def test_narrow_ones_in_clock_high_slots(tmp_path):
    # A falling edge at the start of a d0 slot 12 ps early shortens every 1
    # in a d1 slot and lengthens every 0 in a d0 slot.
    path = write_wave(tmp_path, shift={(-1, True): -12e-12})
    figures = ser_check.check(path)
    assert figures["ser8.lone_one_high_ps"] == pytest.approx(488, abs=1)
    assert figures["ser8.lone_one_low_ps"] == pytest.approx(500, abs=1)
    assert figures["ser8.lone_zero_low_ps"] == pytest.approx(512, abs=1)
    assert figures["ser8.lone_one_difference_ps"] == pytest.approx(12, abs=1)
    assert figures["ser8.lone_zero_difference_ps"] == pytest.approx(12, abs=1)
    assert figures["ser8.dqs_skew_ps"] == pytest.approx(0, abs=1)


def test_late_data_edges_show_as_strobe_skew(tmp_path):
    # y rising at the start of a d0 slot has the sense of the dqs_t edge there
    path = write_wave(tmp_path, shift={(1, True): 7e-12})
    assert ser_check.check(path)["ser8.dqs_skew_ps"] == pytest.approx(7, abs=1)


@pytest.mark.parametrize("which", ["first", "last"])
def test_one_wide_pulse_sets_the_difference(tmp_path, which):
    bits = ser_check.stream()
    lone = [k for k in ser_check.lone_bits(bits)
            if k >= ser_check.LONE_FROM * 8 and bits[k] == 1 and k % 2 == 1]
    k = lone[0] if which == "first" else lone[-1]
    # the falling edge that ends lone 1 number k comes 9 ps late
    path = write_wave(tmp_path, shift={LEAD + k + 1: 9e-12})
    figures = ser_check.check(path)
    assert figures["ser8.lone_one_difference_ps"] == pytest.approx(9, abs=1)


def test_planted_bit_error(tmp_path):
    bits = ser_check.stream()
    bits[10] ^= 1
    figures = ser_check.check(write_wave(tmp_path, bits=bits))
    assert figures["ser8.errors"] == 1


def test_reversed_words_fail(tmp_path):
    bits = ser_check.stream()
    reversed_bits = [b for w in range(6) for b in bits[8 * w:8 * w + 8][::-1]]
    with pytest.raises(ser_check.CheckError, match="wrong bits"):
        ser_check.check(write_wave(tmp_path, bits=reversed_bits))


def test_margins_from_unequal_lists():
    edges = np.array([1e-9, 2e-9, 3e-9])
    changes = np.array([0.7e-9, 1.05e-9, 2.6e-9])
    assert ser_check.margins_before(changes, edges) == pytest.approx(0.3e-9)
    assert ser_check.margins_after(changes, edges) == pytest.approx(0.05e-9)


def test_worst_difference_either_order():
    assert ser_check.worst_difference([500, 503], [495, 499]) == pytest.approx(8)
    assert ser_check.worst_difference([495, 499], [500, 503]) == pytest.approx(8)


# ---------------------------------------------------------------- bad input must fail
def test_missing_file(tmp_path):
    with pytest.raises(ser_check.CheckError):
        ser_check.check(tmp_path / "absent.txt")
    assert ser_check.main([str(tmp_path / "absent.txt")]) != 0


@pytest.mark.parametrize("column", ["v(dqs_t)", "v(xs.xhr.ckp)", "v(d3)"])
def test_missing_column(tmp_path, column):
    path = write_wave(tmp_path, drop=column)
    assert ser_check.main([str(path)]) != 0


def test_garbled_text(tmp_path):
    path = write_wave(tmp_path)
    wave_files.garble(path, 300, "#")
    assert ser_check.main([str(path)]) != 0


def test_output_that_never_moves(tmp_path):
    path = write_wave(tmp_path)
    with wave_files.rewrite(path, HEADER) as columns:
        columns["v(y)"][:] = 0.0
    with pytest.raises(ser_check.CheckError):
        ser_check.check(path)


def test_strobe_with_wrong_slots(tmp_path):
    path = write_wave(tmp_path)
    with wave_files.rewrite(path, HEADER) as columns:
        columns["v(dqs_t)"][:] = square(columns["time"], FIRST, 350e-12, period=700e-12)
    with pytest.raises(ser_check.CheckError):
        ser_check.check(path)


def test_stream_cut_short(tmp_path):
    path = write_wave(tmp_path)
    data = wave_files.load(path)
    wave_files.save(path, data[data[:, 0] < FIRST + 40 * SLOT], HEADER)
    with pytest.raises(ser_check.CheckError):
        ser_check.check(path)


def test_no_file_named(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ser_check.main([]) != 0


def test_changes_before_the_word_clock_do_not_count(tmp_path):
    # A d1r change just before a ckp rising edge while the divider is still
    # in reset is not a retiming margin.
    path = write_wave(tmp_path)
    with wave_files.rewrite(path, HEADER) as columns:
        time, d1r = columns["time"], columns["v(xs.xhr.d1r)"]
        d1r[(time > 1.95e-9) & (time < 2.5e-9)] = SUPPLY
    assert ser_check.check(path)["ser8.hr_d1_margin_ps"] == pytest.approx(400, abs=2)
