# ------------------------------------------------------------------------------
# test_vref.py     known-answer tests of the Vref ladder figures
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from rotdq import vref
from rotdq.measure import MeasureError

NS     = 1e-9
SUPPLY = 1.2
LSB    = SUPPLY / 192
RAMP   = SUPPLY * 7 / 12 + LSB * np.arange(64)


# ---------------------------------------------------------------- files

def write_levels(path, levels, supply=SUPPLY, header=None):
    lines = [header or f"supply_v {supply}"]
    lines += [f"{code} {level:.6g}" for code, level in enumerate(levels)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_levels_round_trip(tmp_path):
    path = write_levels(tmp_path / "levels.txt", RAMP)
    supply, levels = vref.read_levels(path)
    assert supply == SUPPLY
    assert levels == pytest.approx(RAMP, abs=1e-6)


def test_read_levels_takes_codes_in_any_order(tmp_path):
    lines = ["supply_v 1.2"] + [f"{code} {RAMP[code]}" for code in reversed(range(64))]
    (tmp_path / "levels.txt").write_text("\n".join(lines))
    assert vref.read_levels(tmp_path / "levels.txt")[1] == pytest.approx(RAMP)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1],                              "no level for codes \\[63\\]"),
    (lambda lines: lines + ["12 0.8"],                      "code 12 repeats"),
    (lambda lines: lines[:5] + ["4 nan"] + lines[6:],       "not a number"),
    (lambda lines: lines[:5] + ["4 0.7 0.8"] + lines[6:],   "expected 'code level'"),
    (lambda lines: lines + ["64 1.1"],                      "not 0 to 63"),
    (lambda lines: lines[:5] + ["4.5 0.7"] + lines[6:],     "not 0 to 63"),
    (lambda lines: ["supply 1.2"] + lines[1:],              "supply_v"),
    (lambda lines: ["supply_v 0"] + lines[1:],              "not positive"),
    (lambda lines: [],                                      "empty"),
])
def test_read_levels_rejects_garbled_files(tmp_path, edit, message):
    lines = ["supply_v 1.2"] + [f"{code} {RAMP[code]}" for code in range(64)]
    (tmp_path / "levels.txt").write_text("\n".join(edit(lines)))
    with pytest.raises(MeasureError, match=message):
        vref.read_levels(tmp_path / "levels.txt")


def test_read_levels_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        vref.read_levels(tmp_path / "absent.txt")


# ---------------------------------------------------------------- levels

def test_level_figures_of_an_ideal_ramp():
    figures = vref.level_figures(RAMP, SUPPLY)
    assert figures["levels"] == 64
    assert figures["step_max_mv"] == pytest.approx(6.25, abs=1e-9)
    assert figures["lsb_mv"] == pytest.approx(6.25, abs=1e-9)
    assert figures["low_frac"] == pytest.approx(7 / 12)
    assert figures["high_frac"] == pytest.approx(7 / 12 + 63 / 192)


def test_level_figures_scale_with_the_step():
    double = SUPPLY * 0.25 + 2 * LSB * np.arange(64)
    figures = vref.level_figures(double, SUPPLY)
    assert figures["step_max_mv"] == pytest.approx(12.5, abs=1e-9)
    assert figures["high_frac"] - figures["low_frac"] == pytest.approx(126 / 192)


@pytest.mark.parametrize("code", [1, 62])
def test_largest_step_found_early_and_late(code):
    levels = RAMP.copy()
    levels[code:] += 3e-3
    figures = vref.level_figures(levels, SUPPLY)
    assert figures["step_max_mv"] == pytest.approx(9.25, abs=1e-9)
    assert figures["levels"] == 64


@pytest.mark.parametrize("code", [2, 61])
def test_falling_step_loses_a_level_and_counts_as_large(code):
    levels = RAMP.copy()
    levels[code:] -= 14e-3
    figures = vref.level_figures(levels, SUPPLY)
    assert figures["levels"] == 63
    assert figures["step_max_mv"] == pytest.approx(14 - 6.25, abs=1e-9)


def test_flat_step_under_half_a_millivolt_is_no_level():
    levels = RAMP.copy()
    levels[40:] -= LSB - 0.4e-3
    assert vref.level_figures(levels, SUPPLY)["levels"] == 63
    levels = RAMP.copy()
    levels[40:] -= LSB - 0.6e-3
    assert vref.level_figures(levels, SUPPLY)["levels"] == 64


def test_reversed_ramp_has_one_level():
    figures = vref.level_figures(RAMP[::-1], SUPPLY)
    assert figures["levels"] == 1
    assert figures["low_frac"] > figures["high_frac"]


@pytest.mark.parametrize("levels, supply", [
    (RAMP[:63], SUPPLY),
    (np.where(np.arange(64) == 9, np.inf, RAMP), SUPPLY),
    (RAMP, 0.0),
])
def test_level_figures_reject_bad_input(levels, supply):
    with pytest.raises(MeasureError):
        vref.level_figures(levels, supply)


# ---------------------------------------------------------------- settling

def clock(stop, first, period=1 * NS, edge=30e-12, vdd=1.2):
    """Breakpoints of a clock that starts low and first rises at first."""
    times, values = [0.0], [0.0]
    for rise in np.arange(first, stop, period):
        times += [rise, rise + edge, rise + 0.5 * period, rise + 0.5 * period + edge]
        values += [0.0, vdd, vdd, 0.0]
    return np.array(times), np.array(values)


def strobes(stop, step=5e-12):
    """Both slicer clocks as in the vref deck, sampled every step."""
    time = np.arange(0, stop, step)
    strobe = np.interp(time, *clock(stop, 0.5 * NS))
    strobeb = np.interp(time, *clock(stop, 1.0 * NS))
    return time, strobe, strobeb


def test_decision_instants_are_rising_edges_of_both_clocks():
    time, strobe, strobeb = strobes(10 * NS)
    instants = vref.decision_instants(time, strobe, strobeb)
    rising = 0.5 * NS + 15e-12 + NS * np.arange(10)
    falling = 1.0 * NS + 15e-12 + NS * np.arange(9)
    assert instants == pytest.approx(np.sort(np.concatenate([rising, falling])), abs=1e-14)


def test_decision_instants_need_a_switching_clock():
    time, strobe, strobeb = strobes(10 * NS)
    with pytest.raises(MeasureError, match="never switches"):
        vref.decision_instants(time, strobe, np.zeros(time.size))


def exponential(tau, start=10 * NS, stop=150 * NS, before=0.7, after=1.1, spacing=0.5 * NS):
    instants = np.arange(0.25 * NS, stop, spacing)
    values = np.where(instants < start, before,
                      after + (before - after) * np.exp(-(instants - start) / tau))
    return instants, values


@pytest.mark.parametrize("tau", [5 * NS, 10 * NS])
def test_settling_of_an_exponential(tau):
    # |0.4 exp(-t/tau)| falls under 3 mV after tau ln(400/3)
    instants, values = exponential(tau)
    settle = vref.settling_time(instants, values, 10 * NS, 150 * NS, 1.1, 3e-3)
    expected = tau * math.log(0.4 / 3e-3)
    assert expected <= settle <= expected + 0.5 * NS


def test_settling_of_a_falling_step():
    instants, values = exponential(10 * NS, before=1.1, after=0.7)
    settle = vref.settling_time(instants, values, 10 * NS, 150 * NS, 0.7, 3e-3)
    assert settle == pytest.approx(10 * NS * math.log(0.4 / 3e-3), abs=0.5 * NS)


@pytest.mark.parametrize("before, after, band", [(0.7, 1.1, 4e-3), (1.5, 1.1, 2e-3)])
def test_settling_counts_an_offset_from_the_target(before, after, band):
    # 1 mV above the target widens the band to 4 mV from below, narrows it to
    # 2 mV from above
    instants, values = exponential(10 * NS, before=before, after=after)
    settle = vref.settling_time(instants, values + 1e-3, 10 * NS, 150 * NS, after, 3e-3)
    assert settle == pytest.approx(10 * NS * math.log(0.4 / band), abs=0.5 * NS)


@pytest.mark.parametrize("late", [False, True])
def test_settling_keeps_the_last_excursion(late):
    # A glitch outside the band after the edge counts, wherever it lies
    instants, values = exponential(2 * NS)
    glitch = 60 * NS if late else 30 * NS
    values = values + 10e-3 * (np.abs(instants - glitch) < 0.3 * NS)
    settle = vref.settling_time(instants, values, 10 * NS, 150 * NS, 1.1, 3e-3)
    assert settle == pytest.approx(glitch - 10 * NS + 0.5 * NS, abs=0.3 * NS)


def test_settling_within_the_band_at_once():
    instants, values = exponential(1 * NS, before=1.099, after=1.1)
    settle = vref.settling_time(instants, values, 10 * NS, 150 * NS, 1.1, 3e-3)
    assert 0 <= settle <= 0.5 * NS


def test_settling_fails_when_still_moving_at_the_end():
    instants, values = exponential(40 * NS)
    with pytest.raises(MeasureError, match="not settled"):
        vref.settling_time(instants, values, 10 * NS, 150 * NS, 1.1, 3e-3)


def test_settling_fails_off_the_target():
    instants, values = exponential(5 * NS)
    with pytest.raises(MeasureError, match="not settled"):
        vref.settling_time(instants, values, 10 * NS, 150 * NS, 1.105, 3e-3)


def test_settling_fails_without_decisions_at_the_end():
    instants, values = exponential(5 * NS, stop=100 * NS)
    with pytest.raises(MeasureError, match="final span"):
        vref.settling_time(instants, values, 10 * NS, 150 * NS, 1.1, 3e-3)


def test_settling_rejects_bad_input():
    instants, values = exponential(5 * NS)
    with pytest.raises(MeasureError, match="shape"):
        vref.settling_time(instants, values[:-1], 10 * NS, 150 * NS, 1.1, 3e-3)
    with pytest.raises(MeasureError, match="tolerance"):
        vref.settling_time(instants, values, 10 * NS, 150 * NS, 1.1, 0.0)


def test_final_value_is_the_mean_of_the_final_span():
    instants, values = exponential(2 * NS)
    values = values + 1e-3 * (-1.0) ** np.arange(values.size)
    assert vref.final_value(instants, values, 150 * NS) == pytest.approx(1.1, abs=1e-9)
    with pytest.raises(MeasureError, match="final span"):
        vref.final_value(instants, values, 200 * NS)


@pytest.mark.parametrize("offset", [-0.5e-3, 0.5e-3])
def test_final_deviation_is_the_largest_distance_either_side(offset):
    # +-1 mV of ripple about 0.5 mV of offset reaches 1.5 mV on one side only
    instants, values = exponential(2 * NS)
    values = values + offset + 1e-3 * (-1.0) ** np.arange(values.size)
    deviation = vref.final_deviation(instants, values, 150 * NS, 1.1)
    assert deviation == pytest.approx(1.5e-3, abs=1e-9)


@pytest.mark.parametrize("glitch, expected", [(120 * NS, 0.0), (145 * NS, 4e-3)])
def test_final_deviation_sees_the_final_span_only(glitch, expected):
    instants, values = exponential(2 * NS)
    values = values - 4e-3 * (np.abs(instants - glitch) < 0.3 * NS)
    deviation = vref.final_deviation(instants, values, 150 * NS, 1.1)
    assert deviation == pytest.approx(expected, abs=1e-9)


def test_final_deviation_rejects_bad_input():
    instants, values = exponential(2 * NS)
    with pytest.raises(MeasureError, match="final span"):
        vref.final_deviation(instants, values, 200 * NS, 1.1)
    with pytest.raises(MeasureError, match="shape"):
        vref.final_deviation(instants, values[:-1], 150 * NS, 1.1)


# ---------------------------------------------------------------- windows

def test_read_windows(tmp_path):
    (tmp_path / "windows.txt").write_text("full 1e-08 8e-08 0 63 full.txt\n"
                                          "step_up 1e-08 4e-08 31 32 step.txt\n")
    windows = vref.read_windows(tmp_path / "windows.txt")
    assert windows == [vref.Window("full", 10e-9, 80e-9, 0, 63, "full.txt"),
                       vref.Window("step_up", 10e-9, 40e-9, 31, 32, "step.txt")]


@pytest.mark.parametrize("text, message", [
    ("full 1e-08 8e-08 0 63\n",                                 "expected"),
    ("full 8e-08 1e-08 0 63 full.txt\n",                        "empty"),
    ("full 1e-08 8e-08 0 64 full.txt\n",                        "not 0 to 63"),
    ("full 1e-08 8e-08 0 x full.txt\n",                         "not a number"),
    ("full 1e-08 8e-08 0 63 ../full.txt\n",                     "not a file name"),
    ("full 1e-08 2e-08 0 63 a.txt\nfull 3e-08 4e-08 63 0 a.txt\n", "repeats"),
    ("",                                                        "empty"),
])
def test_read_windows_rejects_garbled_files(tmp_path, text, message):
    (tmp_path / "windows.txt").write_text(text)
    with pytest.raises(MeasureError, match=message):
        vref.read_windows(tmp_path / "windows.txt")


# ---------------------------------------------------------------- bench folder

def write_wave(path, changes, stop, tau, kick):
    """Vref moving exponentially to each new code's level, kick above it."""
    time, strobe, strobeb = strobes(stop, step=25e-12)
    level = np.full(time.size, RAMP[changes[0][1]])
    for start, before, after in changes:
        later = time >= start
        level[later] = RAMP[after] + (RAMP[before] - RAMP[after]) \
            * np.exp(-(time[later] - start) / tau)
    rows = ["time v(vref_far) v(strobe) v(strobeb)"]
    rows += [f"{t:.10e} {v + kick:.10e} {a:.10e} {b:.10e}"
             for t, v, a, b in zip(time, level, strobe, strobeb)]
    path.write_text("\n".join(rows) + "\n")


REMAINDER = 6.25 * math.exp(-4)     # mV of a one-code step 4 tau after it


def write_run(folder, tau=5 * NS, kick=1e-3, step_kick=None):
    """A run folder laid out as the vref deck writes it."""
    write_levels(folder / "vref_levels.txt", RAMP)
    (folder / "vref_windows.txt").write_text(
        "full 1e-08 8e-08 0 63 vref_full.txt\n"
        "step_up 1e-08 4e-08 31 32 vref_step.txt\n"
        "step_down 4e-08 7e-08 32 31 vref_step.txt\n")
    write_wave(folder / "vref_full.txt", [(10 * NS, 0, 63)], 80 * NS, tau, kick)
    write_wave(folder / "vref_step.txt", [(10 * NS, 31, 32), (40 * NS, 32, 31)],
               70 * NS, tau, kick if step_kick is None else step_kick)


def test_figures_of_a_run_folder(tmp_path):
    write_run(tmp_path)
    figures = vref.figures(tmp_path)
    assert figures["levels"] == 64
    assert figures["step_max_mv"] == pytest.approx(6.25, abs=1e-3)
    # Vref 1 mV above its DC levels enters the 3.125 mV band once 4.125 mV
    # remain of a rising step and 2.125 mV of a falling one
    assert figures["settle_full_ns"] == pytest.approx(5 * math.log(393.75 / 4.125), abs=0.6)
    assert figures["settle_step_up_ns"] == pytest.approx(5 * math.log(6.25 / 4.125), abs=0.6)
    assert figures["settle_step_down_ns"] == pytest.approx(5 * math.log(6.25 / 2.125), abs=0.6)
    assert figures["settle_step_ns"] == figures["settle_step_down_ns"]
    assert figures["offset_full_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["offset_step_up_mv"] == pytest.approx(1.0, abs=0.1)
    assert figures["offset_step_down_mv"] == pytest.approx(1.0, abs=0.1)
    # The final spans open 20 ns after each one-code step, where 6.25 e^-4 mV
    # of the step remains: below the kick of the rising step, above it of
    # the falling one
    assert figures["deviation_full_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["deviation_step_up_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["deviation_step_down_mv"] == pytest.approx(1 + REMAINDER, abs=0.01)
    assert figures["deviation_mv"] == figures["deviation_step_down_mv"]


@pytest.mark.parametrize("kick, step_kick, worst, expected", [
    (2e-3, -1e-3, "deviation_full_mv",    2.0),
    (1e-3, -2e-3, "deviation_step_up_mv", 2 + REMAINDER),
])
def test_largest_deviation_in_either_order(tmp_path, kick, step_kick, worst, expected):
    write_run(tmp_path, kick=kick, step_kick=step_kick)
    figures = vref.figures(tmp_path)
    assert figures["deviation_mv"] == figures[worst]
    assert figures["deviation_mv"] == pytest.approx(expected, abs=0.01)


def test_slowest_one_code_window_in_either_order(tmp_path):
    # Falling steps above the band take longer: the worse one must be reported
    write_run(tmp_path, kick=-1e-3)
    figures = vref.figures(tmp_path)
    assert figures["settle_step_up_ns"] > figures["settle_step_down_ns"]
    assert figures["settle_step_ns"] == figures["settle_step_up_ns"]


@pytest.mark.parametrize("missing", ["vref_levels.txt", "vref_windows.txt",
                                     "vref_full.txt", "vref_step.txt"])
def test_figures_fail_on_a_missing_file(tmp_path, missing):
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        vref.figures(tmp_path)


def test_figures_need_a_one_code_window(tmp_path):
    write_run(tmp_path)
    (tmp_path / "vref_windows.txt").write_text("full 1e-08 8e-08 0 63 vref_full.txt\n")
    with pytest.raises(MeasureError, match="one-code window"):
        vref.figures(tmp_path)


def test_main_exits_non_zero_on_a_broken_run(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, tau=30 * NS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vref.main() == 1
    assert "not settled" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vref.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["levels"] == "64"
    assert float(printed["low_frac"]) == pytest.approx(7 / 12, abs=1e-5)


def test_main_needs_the_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vref.main() == 1
