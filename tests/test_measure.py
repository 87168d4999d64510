# ------------------------------------------------------------------------------
# test_measure.py     known-answer tests of the waveform measurements
# ------------------------------------------------------------------------------
import shutil
import subprocess

import numpy as np
import pytest

from rotdq.measure import (MeasureError, crossing_spread, crossings, edge_timing,
                           energy_per_bit, eye_height, eye_width, mid_level, read_wrdata,
                           sampling_offset, source_energy, swing, transition_times)

PS   = 1e-12
PJ   = 1e-12
UI   = 500 * PS
LOW  = 0.62
HIGH = 1.20
VREF = (LOW + HIGH) / 2


# ---------------------------------------------------------------- signals

def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def nrz(bits, rise, fall, jitter=None, highs=None, lows=None, edge=None):
    """Breakpoints of an NRZ waveform with linear edges.

    Bit k's edge starts at k*UI + jitter[k] and lasts rise or fall.  With
    per-bit levels every boundary gets an edge of the given length, so the
    flat part of each bit holds exactly that bit's level.
    """
    jitter = np.zeros(len(bits)) if jitter is None else jitter
    highs = np.full(len(bits), HIGH) if highs is None else highs
    lows = np.full(len(bits), LOW) if lows is None else lows
    levels = np.where(bits == 1, highs, lows)

    times, values = [0.0], [levels[0]]
    for k in range(1, len(bits)):
        if levels[k] == levels[k - 1]:
            continue
        start = k * UI + jitter[k]
        duration = edge if edge else (rise if levels[k] > levels[k - 1] else fall)
        times += [start, start + duration]
        values += [levels[k - 1], levels[k]]
    times.append(len(bits) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def ngspice_run(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


RC_DECK = """\
rc step and a resistive load for the wrdata reader
vsupply supply 0 dc 1.2
rload   supply 0 1k
vstep   in 0 pulse(0 1.2 1n 1p 1p 10n 20n)
rseries in out 1k
cload   out 0 1p
.control
set num_threads=1
{singlescale}
set wr_vecnames
tran 1p 6n 0 5p
wrdata rc.txt v(out) v(supply) i(vsupply)
.endc
.end
"""


# ---------------------------------------------------------------- eye width

@pytest.fixture(scope="module")
def jittered():
    """PRBS7 with 60 ps edges and 40 ps peak-to-peak edge jitter."""
    bits = prbs7(254)
    jitter = np.random.default_rng(7).uniform(-20 * PS, 20 * PS, bits.size)
    rising = [k for k in range(1, bits.size) if bits[k] > bits[k - 1]]
    falling = [k for k in range(1, bits.size) if bits[k] < bits[k - 1]]
    jitter[rising[10]] = 20 * PS
    jitter[falling[10]] = -20 * PS
    return bits, jitter, *nrz(bits, 60 * PS, 60 * PS, jitter)


def test_eye_width_jitter_and_edge_spread(jittered):
    # At 70 % of the swing rising edges cross 0.7 tr in, falling 0.3 tr
    bits, jitter, time, signal = jittered
    level = LOW + 0.7 * (HIGH - LOW)
    eye = eye_width(time, signal, level, UI, 0.0, bits)
    assert eye.width / PS == pytest.approx(500 - 40 - 0.4 * 60, abs=0.01)
    assert eye.width_ui == pytest.approx(0.872, abs=1e-3)
    assert eye.start / PS == pytest.approx(20 + 42, abs=0.01)
    assert eye.stop / PS == pytest.approx(500 - 20 + 18, abs=0.01)
    spread = crossing_spread(time, signal, level, UI, 0.0)
    assert spread.spread / PS == pytest.approx(40 + 0.4 * 60, abs=0.01)


@pytest.mark.parametrize("shift", [30 * PS, 200 * PS, -200 * PS])
def test_eye_width_with_t0_off_the_boundary(jittered, shift):
    bits, jitter, time, signal = jittered
    direct = eye_width(time, signal, VREF, UI, 0.0, bits)
    moved = eye_width(time, signal, VREF, UI, shift, bits)
    assert direct.width / PS == pytest.approx(500 - 40, abs=0.01)
    assert moved.width / PS == pytest.approx(direct.width / PS, abs=1e-3)

    # Mid-level crossings sit 30 ps after each edge start, so the centre
    # lies half a UI after the middle of the crossing spread
    assert direct.centre / PS == pytest.approx(30 + 250, abs=0.01)
    assert moved.centre / PS == pytest.approx(30 + 250 - shift / PS, abs=0.01)


def test_crossing_spread_wraps_across_the_ui_boundary(jittered):
    bits, jitter, time, signal = jittered
    direct = crossing_spread(time, signal, VREF, UI, 0.0)
    wrapped = crossing_spread(time, signal, VREF, UI, 30 * PS)
    assert direct.spread / PS == pytest.approx(40, abs=0.01)
    assert wrapped.spread / PS == pytest.approx(40, abs=0.01)

    edges = [k for k in range(1, bits.size) if bits[k] != bits[k - 1]]
    mean = np.mean(jitter[edges]) + 30 * PS
    assert direct.centre / PS == pytest.approx(mean / PS, abs=1e-3)
    assert wrapped.centre / PS == pytest.approx(mean / PS - 30, abs=1e-3)


def test_eye_width_takes_a_vref_waveform(jittered):
    bits, jitter, breakpoints, values = jittered
    time = np.arange(0, breakpoints[-1], 1 * PS)
    signal = np.interp(time, breakpoints, values)
    flat = eye_width(time, signal, VREF, UI, 0.0, bits)
    assert flat.width / PS == pytest.approx(500 - 40, abs=0.1)

    # Kickback ripple at mid-bit leaves the crossings where they were
    kickback = VREF + 5e-3 * (np.abs(np.mod(time, UI) - 0.6 * UI) < 0.1 * UI)
    assert eye_width(time, signal, kickback, UI, 0.0, bits).width / PS \
        == pytest.approx(flat.width / PS, abs=1e-3)

    # Vref 10 % of the swing higher delays rising crossings 6 ps, advances falling
    raised = np.full(time.size, VREF + 0.1 * (HIGH - LOW))
    assert eye_width(time, signal, raised, UI, 0.0, bits).width / PS \
        == pytest.approx(500 - 40 - 12, abs=0.1)


def lone(bits, value, which):
    """Index of the which-th bit equal to value with both neighbours unequal."""
    found = [k for k in range(2, bits.size - 2)
             if bits[k] == value and bits[k - 1] != value and bits[k + 1] != value]
    return found[which]


def test_eye_width_closed_by_bits_that_never_cross():
    # A lone 1 that stops at 0.80 V and a lone 0 lifted to 0.85 V, Vref 0.91 V
    bits = prbs7(254)
    highs = np.full(bits.size, HIGH)
    lows = np.full(bits.size, LOW)
    highs[lone(bits, 1, 3)] = 0.80
    lows[lone(bits, 0, 3)] = 0.85
    time, signal = nrz(bits, 0, 0, highs=highs, lows=lows, edge=50 * PS)
    assert VREF == pytest.approx(0.91)

    eye = eye_width(time, signal, VREF, UI, 0.0, bits)
    assert eye.width == 0
    assert eye.start is None and eye.centre is None

    # The crossings alone still look open
    assert crossing_spread(time, signal, VREF, UI, 0.0).spread < 0.1 * UI


@pytest.mark.parametrize("order", [0, 1])
def test_eye_width_narrowed_by_a_weak_lone_one_in_both_orders(order):
    # A lone 1 at 0.95 V crosses 0.91 V 43.94 ps into its UI and 6.06 ps
    # after its end; a lone 0 at 0.70 V crosses 17.24 ps in and 32.76 after
    bits = prbs7(254)
    highs = np.full(bits.size, HIGH)
    lows = np.full(bits.size, LOW)
    weak_one, weak_zero = (lone(bits, 1, 2), lone(bits, 0, 6)) if order == 0 \
        else (lone(bits, 1, 6), lone(bits, 0, 2))
    highs[weak_one] = 0.95
    lows[weak_zero] = 0.70
    time, signal = nrz(bits, 0, 0, highs=highs, lows=lows, edge=50 * PS)

    eye = eye_width(time, signal, VREF, UI, 0.0, bits)
    rise = 50 * (VREF - LOW) / (0.95 - LOW)
    fall = 50 * (0.95 - VREF) / (0.95 - LOW)
    assert eye.start / PS == pytest.approx(rise, abs=1e-6)
    assert eye.stop / PS == pytest.approx(500 + fall, abs=1e-6)
    assert eye.width / PS == pytest.approx(500 + fall - rise, abs=1e-6)
    assert 460 < eye.width / PS < 465


def test_eye_width_of_inverted_bits_is_zero(jittered):
    bits, jitter, time, signal = jittered
    assert eye_width(time, signal, VREF, UI, 0.0, 1 - bits).width == 0


def test_eye_width_counts_only_bits_with_room(jittered):
    bits, jitter, time, signal = jittered
    eye = eye_width(time, signal, VREF, UI, 0.0, bits)
    # half a UI before the first bit and 1.5 UI after the last
    assert eye.count == bits.size - 2


# ---------------------------------------------------------------- sampling offset

@pytest.mark.parametrize("offsets, expected", [
    ([10, 20, 30], 20),
    ([-30, -20, -10], -20),
    ([120, 100], 110),
])
def test_sampling_offset_mean_inside_the_eye(offsets, expected):
    centre = 3.7e-9
    instants = centre + np.array(offsets) * PS + UI * np.arange(len(offsets)) * 2
    for order in (instants, instants[::-1]):
        result = sampling_offset(order, centre, UI)
        assert result.offset / PS == pytest.approx(expected, abs=1e-6)
        assert result.count == len(offsets)


def test_sampling_offset_straddling_half_a_ui():
    # A clock on the crossing: split between +240..+249 and -249..-240 ps
    centre = 2.0e-9
    offsets = np.array([240, 249, -249, -240, 245, -245]) * PS
    instants = centre + offsets + UI * np.array([0, 4, 7, 9, 12, 20])
    for order in (instants, instants[::-1]):
        result = sampling_offset(order, centre, UI)
        assert abs(result.offset) / PS == pytest.approx(250, abs=1e-6)
        assert result.spread / PS == pytest.approx(20, abs=1e-6)
        assert result.resultant > 0.98


def test_sampling_offset_just_past_half_a_ui_is_negative():
    centre = 0.0
    instants = np.array([255, 265]) * PS
    assert sampling_offset(instants, centre, UI).offset / PS == pytest.approx(-240, abs=1e-6)


def test_crossings_interpolate_and_give_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    times, directions = crossings(time, [0.0, 1.0, 1.0, -1.0], 0.25)
    assert times == pytest.approx([0.25, 2.375])
    assert list(directions) == [1, -1]


# ---------------------------------------------------------------- edges

@pytest.mark.parametrize("rise, fall", [(85 * PS, 30 * PS), (30 * PS, 85 * PS)])
def test_edge_skew_and_transition_times(rise, fall):
    bits = prbs7(254)
    time, signal = nrz(bits, rise, fall)
    edges = edge_timing(time, signal, VREF, UI, 0.0)
    assert edges.skew / PS == pytest.approx((rise - fall) / 2 / PS, abs=0.01)
    assert np.sign(edges.rising) == np.sign(rise - fall)
    assert np.sign(edges.falling) == -np.sign(rise - fall)
    weighted = edges.rising_count * edges.rising + edges.falling_count * edges.falling
    assert weighted / PS == pytest.approx(0, abs=1e-3)

    transitions = transition_times(time, signal, LOW, HIGH)
    assert transitions.rise / PS == pytest.approx(0.6 * rise / PS, abs=0.01)
    assert transitions.fall / PS == pytest.approx(0.6 * fall / PS, abs=0.01)
    assert transitions.rising_count == edges.rising_count
    assert transitions.falling_count == edges.falling_count


def test_transition_times_leave_out_a_runt():
    bits = np.array([0, 1, 0, 0, 1, 1, 0, 0, 1, 0, 0, 0] * 4)
    time, signal = nrz(bits, 50 * PS, 50 * PS)
    runt = (time > 8 * UI) & (time <= 9 * UI) & (signal > LOW)
    signal = np.where(runt, LOW + 0.6 * (HIGH - LOW), signal)
    transitions = transition_times(time, signal, LOW, HIGH)
    assert transitions.rise / PS == pytest.approx(30, abs=0.01)
    assert transitions.fall / PS == pytest.approx(30, abs=0.01)
    assert transitions.rising_count == np.sum(np.diff(bits) > 0) - 1
    assert transitions.falling_count == np.sum(np.diff(bits) < 0) - 1


# ---------------------------------------------------------------- eye height

@pytest.fixture(scope="module")
def levels():
    """PRBS7 whose high bits droop by up to 60 mV and low bits lift by 40."""
    bits = prbs7(254)
    rng = np.random.default_rng(11)
    highs = HIGH - 60e-3 * rng.uniform(0, 1, bits.size)
    lows = LOW + 40e-3 * rng.uniform(0, 1, bits.size)
    highs[np.flatnonzero(bits == 1)[5]] = HIGH - 60e-3
    lows[np.flatnonzero(bits == 0)[5]] = LOW + 40e-3
    return bits, highs, lows, *nrz(bits, 0, 0, highs=highs, lows=lows, edge=50 * PS)


@pytest.mark.parametrize("given", [True, False])
def test_eye_height_known_opening(levels, given):
    bits, highs, lows, time, signal = levels
    eye = eye_height(time, signal, VREF, UI, 0.0, bits if given else None,
                     sampling_phase=25 * PS)
    assert eye.height == pytest.approx(0.48, abs=1e-9)
    assert not 0 < eye.phase / PS < 49.9

    # Half-way through each edge a bit sits midway from the previous level
    values = np.where(bits == 1, highs, lows)
    midway = np.concatenate(([values[0]], (values[1:] + values[:-1]) / 2))
    high = bits == 1 if given else midway > VREF
    assert eye.sampled_height == pytest.approx(midway[high].min() - midway[~high].max(),
                                               abs=1e-9)
    assert eye.sampling_phase / PS == pytest.approx(25)


@pytest.mark.parametrize("early, late", [(100e-3, 50e-3), (50e-3, 100e-3)])
def test_eye_height_picks_the_wider_phase(early, late):
    # One high bit droops early in its UI and one low bit lifts late
    bits = prbs7(254)
    time = np.arange(0, bits.size * UI, 1 * PS)
    index = np.minimum((time / UI).astype(int), bits.size - 1)
    phase = time - index * UI
    signal = np.where(bits[index] == 1, HIGH, LOW)
    droop = index == np.flatnonzero(bits == 1)[3]
    lift = index == np.flatnonzero(bits == 0)[3]
    # Split half-way between samples so no grid phase straddles it
    split = 250.5 * PS
    signal = signal - early * (droop & (phase < split)) + late * (lift & (phase >= split))

    eye = eye_height(time, signal, VREF, UI, 0.0, bits, sampling_phase=0.1 * UI)
    assert eye.height == pytest.approx(HIGH - LOW - min(early, late), abs=1e-9)
    assert (eye.phase > split) == (late < early)
    assert eye.sampled_height == pytest.approx(HIGH - LOW - early, abs=1e-9)


def test_eye_height_goes_negative_on_inverted_bits(levels):
    bits, highs, lows, time, signal = levels
    eye = eye_height(time, signal, VREF, UI, 0.0, 1 - bits)
    assert eye.height < -0.4


# ---------------------------------------------------------------- swing

def test_swing_means_at_eye_centre(levels):
    bits, highs, lows, time, signal = levels
    levels_found = swing(time, signal, VREF, UI, 0.0, bits)
    assert levels_found.high == pytest.approx(highs[bits == 1].mean(), abs=1e-9)
    assert levels_found.low == pytest.approx(lows[bits == 0].mean(), abs=1e-9)
    assert levels_found.swing == pytest.approx(levels_found.high - levels_found.low)
    assert 0.3 * UI < levels_found.phase < 0.7 * UI


def test_mid_level_ignores_overshoot():
    # 100 mV for 20 ps after each rising edge
    bits = prbs7(254)
    breakpoints, values = nrz(bits, 40 * PS, 40 * PS)
    time = np.arange(0, breakpoints[-1], 1 * PS)
    signal = np.interp(time, breakpoints, values)
    index = np.minimum((time / UI).astype(int), bits.size - 1)
    phase = time - index * UI
    rose = (bits[index] == 1) & (bits[index - 1] == 0) & (index > 0)
    overshoot = signal + 0.1 * (rose & (phase > 45 * PS) & (phase < 65 * PS))
    assert overshoot.max() == pytest.approx(HIGH + 0.1)
    assert mid_level(time, overshoot, UI, 0.0) == pytest.approx(VREF, abs=1e-9)


# ---------------------------------------------------------------- energy

def test_energy_sign_and_group_weight():
    time = np.linspace(0, 20e-9, 401)
    delivered = np.full(time.size, -2e-3)
    supplies = {
        "vddq_tx":   ("driver", 1.2, delivered),
        "vdd_dqs":   ("strobe", 1.2, delivered),
        "vdd_sink":  ("driver", 1.2, -0.5 * delivered),
        "vddq_aggr": ("bench", 1.2, 10 * delivered),
    }
    weights = {"driver": 1.0, "strobe": 1 / 16, "bench": 0.0}
    energy = energy_per_bit(time, supplies, weights, 5e-9, 15e-9, UI)

    assert energy.bits == pytest.approx(20)
    assert energy.sources["vddq_tx"] / PJ == pytest.approx(1.2)
    assert energy.sources["vdd_sink"] / PJ == pytest.approx(-0.6)
    assert energy.sources["vddq_aggr"] / PJ == pytest.approx(12)
    assert energy.groups["strobe"] / PJ == pytest.approx(0.075)
    assert energy.groups["bench"] == 0
    assert energy.total / PJ == pytest.approx(1.2 - 0.6 + 0.075)


def test_energy_window_interpolates_between_samples():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    current = np.array([0.0, -1e-3, -1e-3, 0.0])
    energy = source_energy(time, 1.0, current, 0.5e-9, 2.5e-9)
    assert energy / PJ == pytest.approx(1e-3 * 1.75e-9 / PJ)


@pytest.mark.parametrize("weights, window", [
    ({"driver": 1.0}, (0, 30e-9)),
    ({"driver": 1.0}, (10e-9, 10e-9)),
    ({"core": 1.0}, (0, 10e-9)),
    ({"driver": -1.0}, (0, 10e-9)),
    ({"driver": float("nan")}, (0, 10e-9)),
])
def test_energy_rejects_bad_input(weights, window):
    time = np.linspace(0, 20e-9, 11)
    supplies = {"vddq_tx": ("driver", 1.2, np.full(time.size, -1e-3))}
    with pytest.raises(MeasureError):
        energy_per_bit(time, supplies, weights, *window, UI)


# ---------------------------------------------------------------- wrdata

def test_wrdata_from_ngspice(tmp_path):
    ngspice_run(tmp_path, RC_DECK.format(singlescale="set wr_singlescale"))
    waves = read_wrdata(tmp_path / "rc.txt", ["v(out)", "i(vsupply)"])
    assert list(waves) == ["time", "v(out)", "v(supply)", "i(vsupply)"]
    assert waves["time"][-1] == pytest.approx(6e-9)

    # RC of 1 ns from a 1 ps step starting at 1 ns
    time, out = waves["time"], waves["v(out)"]
    late = time > 1.1e-9
    expected = 1.2 * (1 - np.exp(-(time[late] - 1.0005e-9) / 1e-9))
    assert np.max(np.abs(out[late] - expected)) < 2e-3
    times, directions = crossings(time, out, 0.6)
    assert list(directions) == [1]
    assert times[0] / PS == pytest.approx(1000.5 + np.log(2) * 1000, abs=1)

    # 1.44 mW into 1 kohm for half a nanosecond a bit
    assert np.all(waves["i(vsupply)"] < 0)
    delivered = source_energy(time, waves["v(supply)"], waves["i(vsupply)"], 1e-9, 5e-9)
    assert delivered / 8 / PJ == pytest.approx(0.72, rel=1e-6)


def test_wrdata_without_single_scale_fails(tmp_path):
    ngspice_run(tmp_path, RC_DECK.format(singlescale=""))
    with pytest.raises(MeasureError, match="wr_singlescale"):
        read_wrdata(tmp_path / "rc.txt")


HEADER = " time            v(out)          i(vsupply)\n"
ROW    = " {:.8e}  6.00000000e-01  -1.20000000e-03\n"


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (HEADER, "fewer than two rows"),
    (HEADER + ROW.format(0) + ROW.format(1e-12)[:30] + "\n", "fields"),
    (HEADER + ROW.format(0) + ROW.format(1e-12).replace("6.0", "6,0"), "not a number"),
    (HEADER + ROW.format(0) + ROW.format(1e-12).replace("6.00000000e-01", "nan"),
     "not a number"),
    (HEADER + ROW.format(0) + ROW.format(0), "does not increase"),
    (HEADER + ROW.format(2e-12) + ROW.format(1e-12), "does not increase"),
    (ROW.format(0) + ROW.format(1e-12), "no header"),
    (" frequency  v(out)  i(vsupply)\n" + ROW.format(0) + ROW.format(1e-12), "expected time"),
])
def test_wrdata_rejects_bad_files(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_wrdata_rejects_missing_file_and_vector(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")
    path = tmp_path / "good.txt"
    path.write_text(HEADER + ROW.format(0) + ROW.format(1e-12))
    assert read_wrdata(path)["i(vsupply)"] == pytest.approx([-1.2e-3, -1.2e-3])
    with pytest.raises(MeasureError, match="v\\(dq_far\\)"):
        read_wrdata(path, ["v(dq_far)"])


# ---------------------------------------------------------------- bad waveforms

BAD_INPUTS = {
    "flat signal":         lambda t, v, b: crossing_spread(t, np.full(t.size, HIGH),
                                                           VREF, UI, 0),
    "level above swing":   lambda t, v, b: crossing_spread(t, v, HIGH + 0.1, UI, 0),
    "short signal":        lambda t, v, b: eye_width(t, v[:-1], VREF, UI, 0, b),
    "nan sample":          lambda t, v, b: eye_width(t, np.where(t > 5e-9, np.nan, v),
                                                     VREF, UI, 0, b),
    "time reversed":       lambda t, v, b: eye_width(t[::-1], v, VREF, UI, 0, b),
    "zero ui":             lambda t, v, b: eye_width(t, v, VREF, 0.0, 0, b),
    "nan t0":              lambda t, v, b: eye_width(t, v, VREF, UI, float("nan"), b),
    "text level":          lambda t, v, b: eye_width(t, v, "vref", UI, 0, b),
    "no bits":             lambda t, v, b: eye_width(t, v, VREF, UI, 0, None),
    "width bit of 2":      lambda t, v, b: eye_width(t, v, VREF, UI, 0, b * 2),
    "width all ones":      lambda t, v, b: eye_width(t, v, VREF, UI, 0, np.ones(b.size)),
    "width two bits":      lambda t, v, b: eye_width(t, v, VREF, UI, 0, b[:2]),
    "width t0 past end":   lambda t, v, b: eye_width(t, v, VREF, UI, 300 * UI, b),
    "no instants":         lambda t, v, b: sampling_offset([], 0.0, UI),
    "nan instant":         lambda t, v, b: sampling_offset([0.0, float("nan")], 0.0, UI),
    "even instants":       lambda t, v, b: sampling_offset([0.0, UI / 2], 0.0, UI),
    "offset zero ui":      lambda t, v, b: sampling_offset([0.0], 0.0, 0.0),
    "bit of 2":            lambda t, v, b: eye_height(t, v, VREF, UI, 0, b * 2),
    "all ones":            lambda t, v, b: eye_height(t, v, VREF, UI, 0, np.ones(b.size)),
    "one bit":             lambda t, v, b: eye_height(t, v, VREF, UI, 0, b[:1]),
    "t0 past the end":     lambda t, v, b: eye_height(t, v, VREF, UI, 300 * UI, b),
    "nan sampling phase":  lambda t, v, b: eye_height(t, v, VREF, UI, 0, b,
                                                      sampling_phase=float("nan")),
    "few points":          lambda t, v, b: eye_height(t, v, VREF, UI, 0, b, points=1),
    "low above high":      lambda t, v, b: transition_times(t, v, HIGH, LOW),
    "no edges":            lambda t, v, b: transition_times(t, np.full(t.size, LOW), LOW, HIGH),
}


@pytest.mark.parametrize("case", BAD_INPUTS)
def test_bad_waveform_input_raises(jittered, case):
    bits, jitter, time, signal = jittered
    with pytest.raises(MeasureError):
        BAD_INPUTS[case](time, signal, bits)
