# ------------------------------------------------------------------------------
# test_lane.py     lane bench helpers: stimulus, deck, cost, words, eye
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess

import numpy as np
import pytest

from rotdq import lane, model, rtl_words, training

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
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(lane.LaneError, match="garbled"):
        lane.environment()


def test_environment_without_temperature_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "file"))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VDDQ", "1.2")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(lane.LaneError, match="SIGNOFF_TEMP"):
        lane.environment()


# ---------------------------------------------------------------- codes

FLAGS = ("zq_timeout", "zq_limit", "scan_no_open", "scan_limit", "ui_default",
         "fine_missing", "align_limit", "align_lost", "recentre_limit",
         "pass_skipped", "pass_overrun", "move_limit", "zq_skipped")


def trained(codes, raised=(), reached=True):
    """A Trained result as training.train returns it."""
    flags = {name: name in raised for name in FLAGS}
    flags["trained"] = reached
    return training.Trained(codes=codes, flags=flags, slip=0, scan=[], trace=[],
                            result={}, train_us=12.0)


@pytest.mark.parametrize("field, value", [
    ("driver", 64), ("termination", -1), ("vref", 1.5), ("strobe", 256), ("strobe", True),
])
def test_codes_out_of_range_fail(field, value):
    class Codes:
        driver, termination, vref, strobe = 33, 33, 32, 42
    setattr(Codes, field, value)
    with pytest.raises(lane.LaneError, match=field):
        lane.check_codes(Codes())


def test_codes_without_a_field_fail():
    class Partial:
        driver, termination, vref = 1, 2, 3
    with pytest.raises(lane.LaneError, match="strobe"):
        lane.check_codes(Partial())


def test_trained_codes_reach_the_deck_bit_0_first(tmp_path):
    found = trained(model.Codes(driver=0b000011, termination=0b100000, vref=0b010101,
                                strobe=0b10000110))
    codes = lane.trained_codes(found)
    deck = lane.write_deck(tmp_path, "tt", "header.spice", "cells.spice", codes,
                           [0x00, 0xFF], [4e-9, 8e-9], 20e-9, VDD, VDD).read_text()
    levels = {}
    for line in deck.splitlines():
        name = line.split()[0] if line.strip() else ""
        if re.fullmatch(r"v(zc|tc|vc|sc)\d", name):
            levels[name[1:]] = int(float(line.split()[-1]) == VDD)
    expected = {"zc": 0b000011, "tc": 0b100000, "vc": 0b010101, "sc": 0b10000110}
    for prefix, value in expected.items():
        width = 8 if prefix == "sc" else 6
        bits = [levels[f"{prefix}{bit}"] for bit in range(width)]
        assert bits == [(value >> bit) & 1 for bit in range(width)], prefix
    # One bit moved: the strobe code's bit 0 is low, bit 1 and bit 2 high
    assert (levels["sc0"], levels["sc1"], levels["sc2"], levels["sc7"]) == (0, 1, 1, 1)


@pytest.mark.parametrize("flag", ["scan_no_open", "zq_timeout", "ui_default", "zq_skipped"])
def test_training_with_a_flag_raised_fails(flag):
    with pytest.raises(lane.LaneError, match=flag):
        lane.trained_codes(trained(model.Codes(33, 33, 32, 42), raised=(flag,)))


def test_training_that_never_reaches_normal_operation_fails():
    with pytest.raises(lane.LaneError, match="normal operation"):
        lane.trained_codes(trained(model.Codes(33, 33, 32, 42), reached=False))


def test_bench_without_an_open_point_stops_before_the_lane(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt zq_cal pu0 vss\n.ends zq_cal\n")
    monkeypatch.setattr(lane.characterise, "characterise", lambda *args, **kwargs: {})
    monkeypatch.setattr(lane.model, "Parameters", lambda data: "parameters")
    monkeypatch.setattr(lane.training, "train", lambda parameters, **kwargs: trained(
        model.Codes(33, 33, 32, 42), raised=("scan_no_open",)))

    def no_lane(*args, **kwargs):
        raise AssertionError("the lane ran without trained codes")
    monkeypatch.setattr(lane, "simulate", no_lane)
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "header.spice"),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VDDQ", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    with pytest.raises(lane.LaneError, match="scan_no_open"):
        lane.main()


# ---------------------------------------------------------------- deck

def deck_text(tmp_path, aggressors=True):
    codes = model.Codes(driver=0b100001, termination=2, vref=63, strobe=0b10000001)
    deck = lane.write_deck(tmp_path, "tt", "header.spice", "cells.spice", codes,
                           [0x00, 0xFF, 0x0F], [4e-9, 8e-9, 12e-9], 20e-9, VDD, VDD,
                           aggressors)
    return deck.read_text()


def test_deck_codes_and_accounting(tmp_path):
    text = deck_text(tmp_path)
    for name, level in [("vzc0", VDD), ("vzc1", 0), ("vzc5", VDD), ("vtc1", VDD),
                        ("vtc0", 0), ("vvc5", VDD), ("vsc0", VDD), ("vsc6", 0), ("vsc7", VDD)]:
        assert f"\n{name:<9} " in text
        line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
        assert float(line.split()[-1]) == level, line
    assert "set num_threads=1" in text
    control = text[text.index(".control"):]
    assert control.index("tran ") < control.index("rusage all") < control.index("wrdata")
    assert "inventory" in control


def test_deck_aggressors_on_and_off(tmp_path):
    busy = deck_text(tmp_path, aggressors=True)
    quiet = deck_text(tmp_path, aggressors=False)
    for name in ("a", "b"):
        busy_line = next(l for l in busy.splitlines() if l.startswith(f"vaggr_{name}"))
        quiet_line = next(l for l in quiet.splitlines() if l.startswith(f"vaggr_{name}"))
        assert "pwl(" in busy_line
        assert quiet_line.split()[-1] == "{vddq}"
    assert busy.count("rterm_") == quiet.count("rterm_") == 2


def test_aggressor_edges_every_ui():
    times = lane.aggressor_times(10e-9)
    assert times[0] == lane.AGGRESSOR_START
    assert np.allclose(np.diff(times), lane.UI)
    assert times[-1] >= 10e-9


@pytest.mark.parametrize("setting, expected", [(None, True), ("on", True), ("off", False)])
def test_aggressor_setting(monkeypatch, setting, expected):
    if setting is None:
        monkeypatch.delenv("ROTDQ_AGGRESSORS", raising=False)
    else:
        monkeypatch.setenv("ROTDQ_AGGRESSORS", setting)
    assert lane.aggressors_on() is expected


def test_aggressor_setting_garbled_fails(monkeypatch):
    monkeypatch.setenv("ROTDQ_AGGRESSORS", "quiet")
    with pytest.raises(lane.LaneError, match="ROTDQ_AGGRESSORS"):
        lane.aggressors_on()


# ---------------------------------------------------------------- cost

ACCOUNTING_DECK = """\
accounting of a small deck with one kit-free inverter pair
vsupply supply 0 dc 1.2
vin in 0 pulse(0 1.2 1n 50p 50p 2n 4n)
rload in out 1k
cload out 0 10f
.control
set num_threads=1
option noacct
tran 1p 8n 0 10p
rusage all
inventory
.endc
.end
"""


def test_cost_from_ngspice_accounting(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "deck.sp").write_text(ACCOUNTING_DECK)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    log = result.stdout + result.stderr
    # The deck has no kit device, so the inventory lists none
    with pytest.raises(lane.LaneError, match="mos_count"):
        lane.read_cost(log)
    total = int(re.search(r"^Total iterations = (\d+)", log, re.MULTILINE).group(1))
    counted = log + "PSP103VA: 12\nr3_cmc: 3\n"
    found = lane.read_cost(counted)
    assert (found.mos_count, found.resistor_count) == (12, 3)
    assert found.newton_iterations == total
    assert 0 < found.transient_iterations <= found.newton_iterations
    assert found.timepoints >= 800
    assert found.analysis_s >= 0


LOG = """\
Total iterations = 13032
Transient iterations = 11117
Accepted timepoints = 2744
Rejected timepoints = 184
Total analysis time (seconds) = 469.242
Matrix load time = 426.09
PSP103VA: 2719
r3_cmc: 229
"""


def test_cost_known_log():
    found = lane.read_cost(LOG)
    assert found == lane.Cost(mos_count=2719, resistor_count=229, newton_iterations=13032,
                              transient_iterations=11117, timepoints=2744, rejected=184,
                              analysis_s=469.242, load_s=426.09)


@pytest.mark.parametrize("damage", [
    lambda log: log.replace("PSP103VA: 2719\n", ""),
    lambda log: log.replace("Total iterations = 13032", "Total iterations = lots"),
    lambda log: log + "Total iterations = 20\n",
    lambda log: log.replace("= 469.242", "= 4.6.9"),
    lambda log: "",
])
def test_cost_garbled_log_fails(damage):
    with pytest.raises(lane.LaneError):
        lane.read_cost(damage(LOG))


# ---------------------------------------------------------------- eye of a known waveform

def nrz_wave(bits, t0, rise, fall, low=0.62, high=1.2, step=1e-12, highs=None):
    """NRZ with linear edges starting at each bit boundary t0 + k*UI.

    highs, if given, holds each bit's own high level.
    """
    time = np.arange(0, t0 + (len(bits) + 1) * lane.UI, step)
    index = np.clip(np.floor((time - t0) / lane.UI).astype(int), 0, len(bits) - 1)
    phase = time - t0 - index * lane.UI
    bits = np.array(bits)
    highs = np.full(bits.size, high) if highs is None else np.asarray(highs)
    levels = np.where(bits == 1, highs, low)
    now = bits[index]
    before = np.concatenate(([bits[0]], bits[:-1]))[index]
    level = levels[index]
    previous = np.concatenate(([levels[0]], levels[:-1]))[index]
    duration = np.where(now > before, rise, fall)
    ramp = (phase < duration) & (now != before)
    fraction = np.clip(phase / duration, 0, 1)
    level = np.where(ramp, previous + (level - previous) * fraction, level)
    return time, level


def test_known_bits_and_eye_of_a_skewed_nrz():
    # Rising edges of 100 ps and falling of 40 ps cross the mid level 50 and
    # 20 ps in, so the eye is 470 ps wide and centred 285 ps into each bit
    sent = lane.prbs15(300, 0x1234)
    t0 = 3.1e-9
    time, signal = nrz_wave(sent, t0, 100e-12, 40e-12)
    window = time > 20e-9
    level = 0.91
    bits, start = lane.known_bits(time[window], signal[window], level, sent, 0.0)
    first = round((start - t0) / lane.UI)
    assert start == pytest.approx(t0 + first * lane.UI, abs=40e-12)
    assert bits == sent[first:first + len(bits)]
    assert len(bits) > 200

    found = lane.eye(time[window], signal[window], level, bits, start)
    assert found.width == pytest.approx(470 / 500, abs=2e-3)
    assert found.height == pytest.approx(0.58, abs=1e-6)
    phase = (found.centre - t0) % lane.UI
    assert phase == pytest.approx(285e-12, abs=1e-12)


def test_eye_of_a_bit_stuck_below_vref_is_closed():
    sent = lane.prbs15(300, 0x1234)
    t0 = 3.1e-9
    lone = next(k for k in range(150, 290)
                if sent[k] == 1 and sent[k - 1] == 0 and sent[k + 1] == 0)
    highs = np.full(len(sent), 1.2)
    highs[lone] = 0.80
    time, signal = nrz_wave(sent, t0, 60e-12, 60e-12, highs=highs)
    assert signal.max() == pytest.approx(1.2)
    window = time > 20e-9
    bits, start = lane.known_bits(time[window], signal[window], 0.91, sent, 0.0)
    found = lane.eye(time[window], signal[window], 0.91, bits, start)
    assert found.width == 0
    assert np.isnan(found.centre)
    # The vertical opening ignores the level: 0.80 V over the 0.62 V lows
    assert found.height == pytest.approx(0.18, abs=1e-9)


def test_agreement_in_percent_both_ways():
    transistor = lane.Eye(height=0.50, width=0.80, centre=0.0, t0=0.0, bits=[])
    high = lane.Eye(height=0.60, width=0.70, centre=0.0, t0=0.0, bits=[])
    low = lane.Eye(height=0.40, width=0.90, centre=0.0, t0=0.0, bits=[])
    assert lane.agreement(high, transistor) == pytest.approx((20.0, -12.5))
    assert lane.agreement(low, transistor) == pytest.approx((-20.0, 12.5))
    assert lane.agreement(transistor, high) == pytest.approx((-100 / 6, 100 / 7))


def test_agreement_of_a_model_twice_or_half_the_transistor():
    transistor = lane.Eye(height=0.30, width=0.50, centre=0.0, t0=0.0, bits=[])
    double = lane.Eye(height=0.60, width=1.00, centre=0.0, t0=0.0, bits=[])
    half = lane.Eye(height=0.15, width=0.25, centre=0.0, t0=0.0, bits=[])
    assert lane.agreement(double, transistor) == pytest.approx((100.0, 100.0))
    assert lane.agreement(half, transistor) == pytest.approx((-50.0, -50.0))
    assert lane.agreement(transistor, transistor) == (0.0, 0.0)


def test_agreement_with_a_closed_transistor_eye_fails():
    closed = lane.Eye(height=0.5, width=0.0, centre=float("nan"), t0=0.0, bits=[])
    with pytest.raises(lane.LaneError, match="width"):
        lane.agreement(closed, closed)


# ---------------------------------------------------------------- whole analysis

RX_EDGE = 3.03e-9      # first rx_clk250 rise of the synthetic run
RX_OFFSET = 23         # sent bit i is received bit i + 23
SAMPLE_LATE = 10e-12   # strobe edges after the eye centre


def synthetic_run(damage=None):
    """Waveforms of a lane that carries the planned stream without fault.

    Bit i of the sent stream starts at the slicer input at T0 + i*UI with
    rising edges of 100 ps and falling of 40 ps, so the eye is 470 ps wide,
    580 mV high and centred 285 ps into each bit.
    """
    tx, byte_times, tstop = lane.run_plan()
    step = 2e-12
    time = np.arange(0, tstop, step)
    stream = lane.serial_stream(tx.bytes8)
    stream = stream + [stream[-8 + k % 8] for k in range(200)]
    t0 = byte_times[0] + 5e-9
    waves = {"time": time}
    _, far = nrz_wave(stream, t0, 100e-12, 40e-12, step=step)
    waves["v(dq_far)"] = np.interp(time, np.arange(far.size) * step, far)
    waves["v(dq_near)"] = np.interp(time + 45e-12, np.arange(far.size) * step, far)
    waves["v(vref)"] = np.full(time.size, 0.91)

    # Clocks: tx_clk250 rises 0.76 ns before each word change
    waves["v(tx_clk250)"] = square(time, BYTE, byte_times[0] - 0.76e-9)
    waves["v(rx_clk250)"] = square(time, BYTE, RX_EDGE)
    centre = t0 + 285e-12
    waves["v(dqs_d)"] = square(time, 2 * lane.UI, centre + SAMPLE_LATE)
    waves["v(dqs_d_b)"] = square(time, 2 * lane.UI, centre + lane.UI + SAMPLE_LATE)

    # Received bytes: rx byte j holds received bits 8j..8j+7 at edge j
    received = [0] * RX_OFFSET + stream
    if damage:
        received = damage(received)
    values = rtl_words.bytes_from_bits(received[:len(received) // 8 * 8])
    waves.update(byte_waves(time, values, RX_EDGE - 2e-9))

    # Supplies: 3 mA from the termination, 1 mA from the strobe receiver
    currents = {"vodt": -3e-3, "vdqsrx": -1e-3, "vbenchq": -20e-3}
    for source, node, _, _ in lane.SUPPLIES:
        waves[f"v({node})"] = np.full(time.size, VDD)
        waves[f"i({source})"] = np.full(time.size, currents.get(source, 0.0))
    cost = lane.Cost(mos_count=2719, resistor_count=229, newton_iterations=1000,
                     transient_iterations=900, timepoints=300, rejected=3,
                     analysis_s=12.5, load_s=10.0)
    return lane.Run(tx=tx, codes=model.Codes(33, 33, 32, 42), byte_times=byte_times, waves=waves,
                    cost=cost, aggressors=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def test_analysis_of_a_clean_synthetic_run(tmp_path, capsys):
    lane.analyse(tmp_path, "tt", VDD, synthetic_run())
    found = figures(capsys.readouterr().out)
    assert (found["errors"], found["bits"], found["aligned"]) == (0, 128, 1)
    assert found["words_missing"] == found["words_extra"] == 0
    assert found["eye_width_ui"] == pytest.approx(0.94, abs=1e-3)
    assert found["eye_height_mv"] == pytest.approx(580, abs=0.5)
    # square() crosses half-way up its 20 ps ramp
    assert found["sample_rise_offset_ps"] == pytest.approx(SAMPLE_LATE * 1e12 + 10, abs=0.5)
    assert found["sample_fall_offset_ps"] == pytest.approx(SAMPLE_LATE * 1e12 + 10, abs=0.5)
    assert found["cross_skew_ps"] == pytest.approx(30, abs=1)
    assert found["tx_eye_width_ui"] == pytest.approx(0.94, abs=1e-3)
    # 3.6 mW and 1.2 mW / 16 over 0.5 ns a bit; the bench supply is not counted
    assert found["energy_pj_per_bit"] == pytest.approx(1.8 + 0.6 / 16, abs=1e-6)
    assert found["energy_vbenchq_pj"] == pytest.approx(12, abs=1e-6)
    assert (found["code_driver"], found["code_strobe"]) == (33, 42)
    assert (found["mos_count"], found["newton_iterations"]) == (2719, 1000)
    assert (tmp_path / "eye.png").exists()


def test_analysis_counts_a_wrong_bit(tmp_path, capsys):
    tx, _, _ = lane.run_plan()
    data_start = tx.word_cycles[len(tx.words16) - len(tx.data_words)] * 8

    def flip(received):
        received = list(received)
        received[RX_OFFSET + data_start + 21] ^= 1
        return received

    lane.analyse(tmp_path, "tt", VDD, synthetic_run(flip))
    found = figures(capsys.readouterr().out)
    assert (found["errors"], found["bits"]) == (1, 128)


def test_analysis_counts_a_lost_word(tmp_path, capsys):
    tx, _, _ = lane.run_plan()
    data_start = tx.word_cycles[len(tx.words16) - len(tx.data_words)] * 8

    def drop(received):
        start = RX_OFFSET + data_start + 3 * 16
        return received[:start] + received[start + 16:]

    lane.analyse(tmp_path, "tt", VDD, synthetic_run(drop))
    found = figures(capsys.readouterr().out)
    assert found["errors"] >= 16
    assert found["words_missing"] >= 1


def test_analysis_without_word_clock_fails(tmp_path):
    run = synthetic_run()
    run.waves["v(rx_clk250)"] = np.zeros_like(run.waves["time"])
    with pytest.raises(lane.LaneError, match="rx_clk250"):
        lane.analyse(tmp_path, "tt", VDD, run)
    assert not (tmp_path / "eye.png").exists()


# ---------------------------------------------------------------- model eye

MODEL_CASE = "tests/cases/model_tt.json"


def test_first_word_slot_from_the_ser8_timing():
    # Bench clock edge behind tx_clk250 at 2.2 ns is slot 3; d0 leaves 4.5 cycles on
    assert lane.first_clock_edge(lane.RESET_RELEASE) == pytest.approx(2.2e-9)
    assert lane.first_slot(0) == 12
    assert lane.first_slot(3) == 36
    assert lane.SLOT_ZERO == pytest.approx(0.73e-9)


def test_line_bits_follow_the_words_and_repeat_the_last():
    tx, _, tstop = lane.run_plan()
    bits, first = lane.line_bits(tx, tstop)
    assert first == lane.first_slot(tx.byte_cycles[0])
    assert bits[:8 * len(tx.bytes8)] == lane.serial_stream(tx.bytes8)
    tail = bits[8 * len(tx.bytes8):]
    assert len(tail) >= 8
    assert tail == [(tx.bytes8[-1] >> (k % 8)) & 1 for k in range(len(tail))]
    assert lane.SLOT_ZERO + (first + len(bits) - 1) * lane.UI >= tstop


def test_model_aggressors_change_where_the_deck_changes_them():
    first = 12
    patterns, offset = lane.model_aggressors(first, 100)
    deck_times = lane.aggressor_times(100e-9)
    assert offset == pytest.approx(0.47e-9)
    origin = lane.SLOT_ZERO + first * lane.UI
    skip = deck_times.index(min(deck_times, key=lambda t: abs(t - origin - offset)))
    assert skip == 14
    for i in (0, 1, 57):
        assert origin + i * lane.UI + offset == pytest.approx(deck_times[i + skip])
    for pattern, seed in zip(patterns, lane.AGGRESSOR_SEEDS):
        assert pattern == lane.prbs15(skip + 100, seed)[skip:]
    with pytest.raises(lane.LaneError, match="precedes"):
        lane.model_aggressors(-20, 10)


@pytest.fixture(scope="module")
def model_run():
    parameters = model.Parameters.load(MODEL_CASE)
    tx, byte_times, tstop = lane.run_plan()
    start = byte_times[0] + 4 * BYTE
    codes = model.Codes(33, 33, 32, 42)
    busy = lane.model_eye(parameters, codes, tx, start, tstop, aggressors=True)
    quiet = lane.model_eye(parameters, codes, tx, start, tstop, aggressors=False)
    return parameters, busy, quiet


def test_model_eye_is_open_and_its_instants_are_the_models(model_run):
    parameters, busy, _ = model_run
    assert 0.2 < busy.eye.height < 0.6
    assert 0.5 < busy.eye.width < 1.0
    assert len(busy.eye.bits) > 150
    rise, fall = parameters.sampling_instants(42)
    assert (busy.sample_rise, busy.sample_fall) == (rise, fall)
    assert abs(busy.rise_offset.offset) < lane.UI / 2
    assert busy.rise_offset.spread < 1e-12


def test_model_eye_closes_under_crosstalk(model_run):
    _, busy, quiet = model_run
    assert quiet.eye.height > busy.eye.height
    assert quiet.eye.width >= busy.eye.width


def test_model_comparison_prints_both_errors_and_instants(model_run, capsys):
    parameters, busy, _ = model_run
    tx, byte_times, tstop = lane.run_plan()
    start = byte_times[0] + 4 * BYTE
    time = np.arange(0, tstop, 2e-12)
    rise_at = lane.SLOT_ZERO + busy.sample_rise + 20e-12
    strobe = {"rise": rise_at + 2 * lane.UI * np.arange(60, 90),
              "fall": rise_at + lane.UI + 2 * lane.UI * np.arange(60, 90)}
    half = lane.Eye(height=busy.eye.height / 2, width=busy.eye.width * 2 / 3,
                    centre=0.0, t0=0.0, bits=[])
    run = lane.Run(tx=tx, codes=model.Codes(33, 33, 32, 42), byte_times=byte_times,
                   waves={"time": time}, cost=None, aggressors=True)
    with_apertures(parameters, rise=-10e-12, fall=15e-12)
    lane.compare_model(parameters, run, {"eye": half, "start": start, "strobe": strobe})
    found = figures(capsys.readouterr().out)
    assert found["height_error_pct"] == pytest.approx(100, abs=1e-3)
    assert found["height_error_signed_pct"] == pytest.approx(100, abs=1e-3)
    assert found["width_error_signed_pct"] == pytest.approx(50, abs=1e-3)
    # The transistor clock 20 ps after the model's decision, rising slicer first
    assert found["sample_rise_against_model_ps"] == pytest.approx(20, abs=0.01)
    assert found["sample_fall_against_model_ps"] == pytest.approx(
        20 + (busy.sample_rise - busy.sample_fall) * 1e12, abs=0.01)
    assert found["model_sample_rise_instant_ps"] == pytest.approx(
        (busy.sample_rise % (2 * lane.UI)) * 1e12, abs=0.01)
    # Clock pins: the model's pin is its instant less the aperture
    step = (parameters.strobe_delay[47] - parameters.strobe_delay[40]) / 7 * 1e12
    assert found["fine_step_ps"] == pytest.approx(step, abs=0.01)
    assert found["instant_rise_ps"] == pytest.approx(10, abs=0.01)
    assert found["instant_excess_rise_ps"] == pytest.approx(10 - step, abs=0.01)
    fall = 20 + (busy.sample_rise - busy.sample_fall) * 1e12 + 15
    assert found["instant_fall_ps"] == pytest.approx(fall, abs=0.01)
    assert found["instant_excess_fall_ps"] == pytest.approx(abs(fall) - step, abs=0.01)


def with_apertures(parameters, rise, fall):
    parameters.data["slicer"]["aperture_rise_s"] = rise
    parameters.data["slicer"]["aperture_fall_s"] = fall


def test_model_comparison_without_apertures_fails(capsys):
    parameters = model.Parameters.load(MODEL_CASE)
    parameters.data["slicer"].pop("aperture_rise_s", None)
    tx, byte_times, tstop = lane.run_plan()
    start = byte_times[0] + 4 * BYTE
    eye = lane.Eye(height=0.3, width=0.8, centre=0.0, t0=0.0, bits=[])
    strobe = {"rise": np.array([60e-9]), "fall": np.array([60.5e-9])}
    run = lane.Run(tx=tx, codes=model.Codes(33, 33, 32, 42), byte_times=byte_times,
                   waves={"time": np.arange(0, tstop, 2e-12)}, cost=None, aggressors=True)
    with pytest.raises(lane.LaneError, match="aperture_rise_s"):
        lane.compare_model(parameters, run, {"eye": eye, "start": start, "strobe": strobe})


def pad_waves(delay_rise, delay_fall, count=20):
    """Strobe pair at the pads from 5 ns, slicer clocks delay_rise and delay_fall later."""
    time = np.arange(0, 5e-9 + count * 2 * lane.UI + 4e-9, 1e-12)
    rises = 5e-9 + 2 * lane.UI * np.arange(count)

    def pulses(edges):
        level = np.zeros(time.size)
        for edge in edges:
            level += np.clip((time - edge) / 20e-12 + 0.5, 0, 1) - \
                np.clip((time - edge - lane.UI) / 20e-12 + 0.5, 0, 1)
        return VDD * level
    pad = pulses(rises)
    return {"time": time, "v(xlane.dqs_t_far)": 0.6 + 0.5 * pad / VDD,
            "v(xlane.dqs_c_far)": 1.1 - 0.5 * pad / VDD,
            "v(dqs_d)": pulses(rises + delay_rise),
            "v(dqs_d_b)": pulses(rises + lane.UI + delay_fall)}


def test_untracked_delays_pair_each_pad_crossing_beyond_a_period():
    waves = pad_waves(1480e-12, 1510e-12)
    found = lane.untracked_delays(waves["time"], waves, VDD, 6e-9,
                                  {"rise": 1400e-12, "fall": 1600e-12})
    assert found["rise"] == pytest.approx(1480e-12, abs=0.5e-12)
    assert found["fall"] == pytest.approx(1510e-12, abs=0.5e-12)


def test_untracked_delays_fail_without_the_pads_or_far_from_the_expected_delay():
    waves = pad_waves(1480e-12, 1510e-12)
    with pytest.raises(lane.LaneError, match="far"):
        lane.untracked_delays(waves["time"], {k: v for k, v in waves.items()
                                              if k != "v(xlane.dqs_c_far)"}, VDD, 6e-9,
                              {"rise": 1400e-12, "fall": 1600e-12})
    with pytest.raises(lane.LaneError, match="no rise"):
        lane.untracked_delays(waves["time"], waves, VDD, 6e-9,
                              {"rise": 1000e-12, "fall": 1510e-12})


def test_model_comparison_of_a_larger_transistor_eye_is_negative(model_run, capsys):
    parameters, busy, _ = model_run
    tx, byte_times, tstop = lane.run_plan()
    start = byte_times[0] + 4 * BYTE
    double = lane.Eye(height=busy.eye.height * 2, width=busy.eye.width * 1.25,
                      centre=0.0, t0=0.0, bits=[])
    strobe = {"rise": np.array([60e-9]), "fall": np.array([60.5e-9])}
    run = lane.Run(tx=tx, codes=model.Codes(33, 33, 32, 42), byte_times=byte_times,
                   waves={"time": np.arange(0, tstop, 2e-12)}, cost=None, aggressors=True)
    lane.compare_model(parameters, run, {"eye": double, "start": start, "strobe": strobe})
    found = figures(capsys.readouterr().out)
    assert found["height_error_pct"] == pytest.approx(50, abs=1e-3)
    assert found["height_error_signed_pct"] == pytest.approx(-50, abs=1e-3)
    assert found["width_error_pct"] == pytest.approx(20, abs=1e-3)
    assert found["width_error_signed_pct"] == pytest.approx(-20, abs=1e-3)
