# ------------------------------------------------------------------------------
# test_lane.py     lane bench helpers: stimulus, sampling, alignment, launch
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from rotdq import lane

VDD = 1.2
BYTE = lane.BYTE_PERIOD


def square(time, period, delay, high=VDD):
    """Clock with rising edges at delay + k*period and 20 ps ramps."""
    phase = np.mod(time - delay, period)
    ramp = 20e-12
    level = np.where(phase < period / 2, 1.0, 0.0)
    rising = phase < ramp
    falling = (phase >= period / 2) & (phase < period / 2 + ramp)
    level = np.where(rising, phase / ramp, level)
    level = np.where(falling, 1 - (phase - period / 2) / ramp, level)
    return high * level


def byte_waves(time, values, first_change):
    """q0..q7 holding values[k] from first_change + k*BYTE."""
    index = np.clip(np.floor((time - first_change) / BYTE).astype(int), 0, len(values) - 1)
    words = np.array(values)[index]
    return {f"v(q{bit})": VDD * ((words >> bit) & 1) for bit in range(8)}


# ---------------------------------------------------------------- stimulus

def test_pwl_holds_each_level_from_its_time():
    text = lane.pwl_from_levels([0, 1, 1, 0], [0, 1e-9, 2e-9, 3e-9], 1.2, 50e-12)
    numbers = [float(value) for value in text.split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1.05e-9, 1.2), (3e-9, 1.2), (3.05e-9, 0.0)]


def test_prbs15_is_maximal_and_seeded():
    bits = lane.prbs15(2 * 32767, 0x1ACE)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    assert lane.prbs15(64, 0x1ACE) != lane.prbs15(64, 0x2B0B)


def test_first_clock_edge_follows_release():
    assert lane.first_clock_edge(1.7e-9) == pytest.approx(2.2e-9)
    assert lane.first_clock_edge(2.15e-9) == pytest.approx(3.2e-9)


# ---------------------------------------------------------------- launch window

def launch_waves(edge_delay):
    time = np.arange(0, 40e-9, 5e-12)
    return time, {"v(tx_clk250)": square(time, BYTE, edge_delay)}


def test_launch_inside_window_passes():
    time, waves = launch_waves(2.8e-9)
    lane.check_launch(time, waves, VDD, [2.8e-9 + 1.0e-9 + k * BYTE for k in range(6)])


@pytest.mark.parametrize("after", [0.1e-9, 1.9e-9])
def test_launch_outside_window_fails(after):
    time, waves = launch_waves(2.8e-9)
    with pytest.raises(lane.LaneError, match="safe window"):
        lane.check_launch(time, waves, VDD, [2.8e-9 + after + k * BYTE for k in range(6)])


def test_launch_without_clock_fails():
    time = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(lane.LaneError):
        lane.check_launch(time, {"v(tx_clk250)": np.zeros_like(time)}, VDD, [5e-9])


# ---------------------------------------------------------------- receive bytes

def test_bytes_sampled_at_rising_word_clock():
    time = np.arange(0, 40e-9, 5e-12)
    values = [0x01, 0x80, 0x3C, 0xA5, 0xFF, 0x00, 0x5A, 0xC3, 0x11, 0x22]
    waves = byte_waves(time, values, 1.0e-9)
    waves["v(rx_clk250)"] = square(time, BYTE, 3.0e-9)
    sampled, edges = lane.sample_bytes(time, waves, VDD, 0.0)
    # each edge at 3 + 4k ns sees the byte that changed at 1 + 4k ns
    assert sampled == values[:len(sampled)]
    assert sampled[:2] == [0x01, 0x80]
    assert edges[0] == pytest.approx(3.0e-9 + 10e-12, abs=2e-12)


def test_bytes_without_word_clock_fail():
    time = np.arange(0, 40e-9, 5e-12)
    waves = byte_waves(time, [0x55] * 10, 1.0e-9)
    waves["v(rx_clk250)"] = np.zeros_like(time)
    with pytest.raises(lane.LaneError, match="rx_clk250"):
        lane.sample_bytes(time, waves, VDD, 0.0)


def test_bytes_missing_vector_fails():
    time = np.arange(0, 40e-9, 5e-12)
    waves = {"v(rx_clk250)": square(time, BYTE, 3.0e-9)}
    with pytest.raises(KeyError):
        lane.sample_bytes(time, waves, VDD, 0.0)


# ---------------------------------------------------------------- stream alignment

def stream(count, seed):
    return lane.prbs15(count, seed)


@pytest.mark.parametrize("offset", [37, -20, 0])
def test_alignment_finds_known_offset(offset):
    sent = stream(200, 0x1234)
    lead = stream(max(offset, 0), 0x0F0F)
    seen = lead + sent[max(-offset, 0):] + [1] * 30
    assert lane.align_stream(sent, seen) == offset


def test_alignment_tolerates_a_few_errors():
    sent = stream(200, 0x1234)
    seen = [0] * 12 + sent
    for index in (40, 90, 150):
        seen[index] ^= 1
    assert lane.align_stream(sent, seen) == 12


def test_alignment_picks_the_better_of_two_offsets_in_both_orders():
    sent = stream(160, 0x1234)
    damaged = list(sent)
    for index in range(0, 160, 25):
        damaged[index] ^= 1
    # clean copy first, then a damaged copy, and the reverse
    first = sent + [0] * 9 + damaged
    second = damaged + [0] * 9 + sent
    assert lane.align_stream(sent, first) == 0
    assert lane.align_stream(sent, second) == 169


def test_alignment_of_unrelated_bits_fails():
    with pytest.raises(lane.LaneError, match="no offset"):
        lane.align_stream(stream(200, 0x1234), stream(260, 0x4321))


def test_alignment_of_too_short_a_record_fails():
    with pytest.raises(lane.LaneError):
        lane.align_stream(stream(200, 0x1234), [1, 0, 1])


# ---------------------------------------------------------------- environment

def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(lane.LaneError, match="SIGNOFF_DIR"):
        lane.environment()


def test_environment_with_garbled_supply_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "file"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    monkeypatch.setenv("SIGNOFF_VDDQ", "1.2")
    with pytest.raises(lane.LaneError, match="garbled"):
        lane.environment()
