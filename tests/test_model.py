# ------------------------------------------------------------------------------
# test_model.py     bit-by-bit model: known answers and bad inputs
# ------------------------------------------------------------------------------
import copy
import json
import math
import random

import numpy as np
import pytest

from rotdq import model
from tests import synthetic_parameters as synthetic

UI = model.UI
Q = model.Q_TARGET
SIGMA_N = model.NOISE_MV * 1e-3
SIGMA_J = model.JITTER_PS * 1e-12

# supply sensitivity of the ramp eyes: 2 ns/V at code 64, 4 ns/V at code 192
SENSITIVITY = {"strobe_codes": [64, 192], "sample_s": [-3e-9, -5e-9], "data_s": -1e-9}
HALF_JITTER = 20e-3 * 2e-9 / 2           # half of 40 ps p-p at code 64
OFFSET = 3 * math.sqrt(2) * 4e-3 / 2      # 8.49 mV either side of Vref


def parameters(**options):
    return model.Parameters(synthetic.parameters("tt", **options))


def quiet(data):
    """No coupling from either aggressor."""
    for aggressor in data["crosstalk"].values():
        for response in aggressor.values():
            response["values"] = [0.0] * len(response["values"])
    return data


def ramp_parameters(ramp=100e-12, start=200e-12, sample=None, sample_fall=None, vref=None,
                    sensitivity=None):
    """Ideal linear edges of equal length, no coupling, a known supply sensitivity.

    The eye is open from the common crossing at start + ramp / 2 for one UI,
    so its horizontal opening is exactly one UI at mid-swing.
    """
    data = quiet(synthetic.parameters("tt"))
    data["sensitivity"]["vddq"].update(SENSITIVITY if sensitivity is None else sensitivity)
    time = synthetic.STEP * np.arange(synthetic.LENGTH)
    edge = np.clip((time - start) / ramp, 0.0, 1.0)
    for name in ("rise_even", "rise_odd", "fall_even", "fall_odd"):
        data["edges"][name] = synthetic.response(edge)
    data["slicer"] = {"offset_rise_v": 0.0, "offset_fall_v": 0.0}
    centre = start + ramp / 2 + UI / 2
    sample = centre if sample is None else sample
    sample_fall = sample if sample_fall is None else sample_fall
    delay = np.array(data["strobe"]["delay"])
    data["strobe"]["anchor_rise"] = [float(delay[c]) for c in data["strobe"]["anchor_codes"]]
    data["strobe"]["anchor_fall"] = [float(delay[c]) for c in data["strobe"]["anchor_codes"]]
    shift_rise = sample - delay[64]
    shift_fall = sample_fall - delay[64]
    data["strobe"]["delay"] = [float(value + shift_rise) for value in delay]
    data["strobe"]["anchor_rise"] = [value + shift_rise for value in data["strobe"]["anchor_rise"]]
    data["strobe"]["anchor_fall"] = [value + shift_fall for value in data["strobe"]["anchor_fall"]]
    params = model.Parameters(data)
    high, low = params.levels(32, 32)
    middle = (high + low) / 2
    table = np.array(data["vref"]["volts"])
    table = table - table[32] + (middle if vref is None else vref)
    data["vref"]["volts"] = [float(value) for value in table]
    return model.Parameters(data)


CODES = model.Codes(driver=32, termination=32, vref=32, strobe=64)


# ---------------------------------------------------------------- codes

def test_codes_reject_out_of_range_and_non_integers():
    with pytest.raises(ValueError):
        model.Codes(64, 32, 32, 100)
    with pytest.raises(ValueError):
        model.Codes(32, 32, 32, 256)
    with pytest.raises(ValueError):
        model.Codes(32, 32, -1, 100)
    with pytest.raises(ValueError):
        model.Codes(32.0, 32, 32, 100)
    with pytest.raises(ValueError):
        model.Codes(True, 32, 32, 100)


# ---------------------------------------------------------------- edges

def test_lone_edge_returns_the_characterised_edge():
    params = parameters()
    bits = [0] * 10 + [1] * 10
    wave = model.waveform(params, bits, model.Codes(32, 32, 32, 100), aggressors=False,
                          step=2e-12)
    high, low = params.levels(32, 32)
    launch = int(round(10 * UI / 2e-12))
    seen = (wave.signal[launch:launch + 1500] - low) / (high - low)
    np.testing.assert_allclose(seen, params.rise[0].values[:seen.size], atol=1e-9)


def test_lone_edge_of_odd_slot_uses_the_odd_response():
    params = parameters()
    bits = [1] * 11 + [0] * 9
    wave = model.waveform(params, bits, model.Codes(32, 32, 32, 100), aggressors=False,
                          step=2e-12)
    high, low = params.levels(32, 32)
    launch = int(round(11 * UI / 2e-12))
    fallen = (high - wave.signal[launch:launch + 900]) / (high - low)
    np.testing.assert_allclose(fallen, params.fall[1].values[:900], atol=1e-9)
    assert not np.allclose(params.fall[1].values[:900], params.fall[0].values[:900])


def test_pulse_is_the_superposition_of_its_two_edges():
    params = parameters()
    bits = [0] * 8 + [1] + [0] * 11
    wave = model.waveform(params, bits, model.Codes(32, 32, 32, 100), aggressors=False,
                          step=2e-12)
    high, low = params.levels(32, 32)
    time = wave.time
    expected = low + (high - low) * (params.rise[0].at(time - 8 * UI, 0.0, 1.0)
                                     - params.fall[1].at(time - 9 * UI, 0.0, 1.0))
    np.testing.assert_allclose(wave.signal, expected, atol=1e-9)
    # a lone 1 of 500 ps with 60 ps and 22 ps time constants reaches near the high level
    assert wave.signal.max() > low + 0.9 * (high - low)


def test_levels_follow_the_divider():
    params = parameters()
    high, low = params.levels(32, 32)
    pull_down = params.driver_ohm[32] + params.line_ohm
    assert low == pytest.approx(1.2 * pull_down / (pull_down + params.termination_ohm[32]))
    assert high == pytest.approx(1.2 - 0.002)
    # a stronger pull-down lowers the low level, a stronger termination raises it
    assert params.levels(40, 32)[1] < low < params.levels(32, 40)[1]


def test_coupling_adds_both_aggressors():
    params = parameters()
    codes = model.Codes(32, 32, 32, 100)
    bits = [1] * 30
    pattern_a = [0] * 10 + [1] * 20
    pattern_b = [0] * 30
    wave = model.waveform(params, bits, codes, aggressor_bits=[pattern_a, pattern_b],
                          aggressor_offset=0.0, step=2e-12)
    alone = model.waveform(params, bits, codes, aggressors=False, step=2e-12)
    coupled = wave.signal - alone.signal
    peak = params.crosstalk[("a", "rise", "high")].values.max()
    assert coupled.max() == pytest.approx(peak, rel=1e-6)
    assert np.argmax(coupled) * 2e-12 >= 10 * UI


# ---------------------------------------------------------------- sampling instants

def anchored(offsets_rise, offsets_fall):
    data = synthetic.parameters("tt")
    delay = np.array(data["strobe"]["delay"])
    codes = data["strobe"]["anchor_codes"]
    data["strobe"]["anchor_rise"] = [float(delay[c] + o) for c, o in zip(codes, offsets_rise)]
    data["strobe"]["anchor_fall"] = [float(delay[c] + o) for c, o in zip(codes, offsets_fall)]
    return model.Parameters(data), delay


def test_sampling_instant_interpolates_between_anchors_up_and_down():
    params, delay = anchored([10e-12, 30e-12, 20e-12], [40e-12, 10e-12, 25e-12])
    # rising offsets climb then fall, falling offsets fall then climb
    rise, fall = params.sampling_instants(72)
    assert rise - delay[72] == pytest.approx(20e-12)
    assert fall - delay[72] == pytest.approx(25e-12)
    rise, fall = params.sampling_instants(184)
    assert rise - delay[184] == pytest.approx(25e-12)
    assert fall - delay[184] == pytest.approx(17.5e-12)


def test_sampling_instant_holds_the_end_anchors_outside_them():
    params, delay = anchored([10e-12, 30e-12, 20e-12], [40e-12, 10e-12, 25e-12])
    assert params.sampling_instants(0)[0] - delay[0] == pytest.approx(10e-12)
    assert params.sampling_instants(255)[1] - delay[255] == pytest.approx(25e-12)


def test_sampling_instant_at_an_anchor_is_the_anchor():
    params, delay = anchored([10e-12, 30e-12, 20e-12], [40e-12, 10e-12, 25e-12])
    assert params.sampling_instants(128)[0] == pytest.approx(delay[128] + 30e-12)


def test_drift_moves_the_sampling_instant_by_its_sensitivity():
    params = parameters()
    base = params.sampling_instants(16)[0]
    hot = params.sampling_instants(16, temperature=params.temperature + 50)[0]
    slope = params.sensitivity["temperature"]["sample"][0]
    assert hot - base == pytest.approx(50 * slope)
    assert slope > 0


# ---------------------------------------------------------------- supply jitter and offsets

def test_supply_jitter_is_the_noise_times_the_untracked_sensitivity():
    params = ramp_parameters()
    # sample shift less data shift: -3 + 1 ns/V at code 64, -5 + 1 at 192
    assert params.supply_sensitivity(64) == pytest.approx(-2e-9)
    assert params.supply_sensitivity(128) == pytest.approx(-3e-9)
    assert params.supply_sensitivity(192) == pytest.approx(-4e-9)
    assert params.supply_jitter(64) == pytest.approx(40e-12)
    assert params.supply_jitter(192) == pytest.approx(80e-12)


def test_supply_sensitivity_goes_on_along_the_line_beyond_its_codes():
    params = ramp_parameters()
    assert params.supply_jitter(0) == pytest.approx(20e-12)
    assert params.supply_jitter(255) == pytest.approx(20e-3 * (3e-9 + 191 * 2e-9 / 128 - 1e-9))


def test_supply_jitter_vanishes_where_strobe_and_data_shift_alike():
    params = ramp_parameters(sensitivity={"sample_s": [-1e-9, -1e-9], "data_s": -1e-9})
    assert params.supply_jitter(64) == 0.0
    margins = model.margins(params, CODES)
    jittered = model.margins(ramp_parameters(), CODES)
    assert margins.supply_jitter_ps == 0.0
    assert (margins.timing_left_ui - jittered.timing_left_ui) * UI == pytest.approx(
        HALF_JITTER, abs=0.5e-12)
    assert (margins.timing_right_ui - jittered.timing_right_ui) * UI == pytest.approx(
        HALF_JITTER, abs=0.5e-12)


@pytest.mark.parametrize("side", [1, -1])
def test_voltage_margin_takes_the_worse_end_of_the_supply_window(side):
    # 10 ps inside the flat top, so the window's 20 ps reach 10 ps down the edge
    start, ramp = 200e-12, 100e-12
    sample = start + ramp + 10e-12 if side == 1 else start + UI - 10e-12
    params = ramp_parameters(sample=sample)
    high, low = params.levels(32, 32)
    swing = high - low
    margins = model.margins(params, CODES)
    slope = swing / ramp
    depth = swing * (HALF_JITTER - 10e-12) / ramp
    expected = swing / 2 - depth - OFFSET - Q * math.hypot(SIGMA_N, slope * SIGMA_J)
    assert margins.voltage_high_mv * 1e-3 == pytest.approx(expected, abs=0.2e-3)
    assert margins.voltage_low_mv * 1e-3 == pytest.approx(expected, abs=0.2e-3)


def test_stated_offsets_put_three_sigma_of_the_difference_about_vref():
    rise, fall = model.stated_offsets()
    assert rise == pytest.approx(OFFSET)
    assert fall == pytest.approx(-OFFSET)
    assert (rise - fall) * 1e3 == pytest.approx(16.97, abs=0.01)
    assert model.stated_offsets(2.0)[0] == pytest.approx(OFFSET / 2)


def test_the_nominal_offset_sample_is_kept_but_not_applied():
    data = synthetic.parameters("tt")
    data["slicer"] = {"offset_rise_v": 0.03, "offset_fall_v": -0.02}
    params = model.Parameters(data)
    assert params.nominal_offset == (0.03, -0.02)
    assert params.offset == pytest.approx(model.stated_offsets())
    state = model.operating_state(params, CODES)
    vref = params.vref(CODES.vref)
    assert state.threshold == pytest.approx((vref + OFFSET, vref - OFFSET))


@pytest.mark.parametrize("order", [1, -1])
def test_margins_take_the_worse_slicer_offset_in_either_order(order):
    params = ramp_parameters()
    high, low = params.levels(32, 32)
    small, large = 0.004, 0.010
    params.offset = (small, -large) if order == 1 else (-large, small)
    margins = model.margins(params, CODES)
    raised, lowered = (margins.rise, margins.fall) if order == 1 else (margins.fall, margins.rise)
    half = (high - low) / 2 - Q * SIGMA_N
    assert margins.voltage_high_mv == raised.voltage_high_mv
    assert margins.voltage_low_mv == lowered.voltage_low_mv
    assert margins.voltage_high_mv * 1e-3 == pytest.approx(half - small, abs=1e-5)
    assert margins.voltage_low_mv * 1e-3 == pytest.approx(half - large, abs=1e-5)


# ---------------------------------------------------------------- margins

def test_margins_of_an_ideal_eye_sampled_at_its_centre():
    params = ramp_parameters()
    margins = model.margins(params, CODES)
    high, low = params.levels(32, 32)
    slope = (high - low) / 100e-12
    timing = UI / 2 - HALF_JITTER - Q * math.hypot(SIGMA_J, SIGMA_N / slope)
    voltage = (high - low) / 2 - OFFSET - Q * SIGMA_N
    assert margins.timing_left_ui == pytest.approx(timing / UI, abs=2e-3)
    assert margins.timing_right_ui == pytest.approx(timing / UI, abs=2e-3)
    assert margins.voltage_high_mv == pytest.approx(voltage * 1e3, rel=1e-3)
    assert margins.voltage_low_mv == pytest.approx(voltage * 1e3, rel=1e-3)
    assert margins.noise_mv == 3.0 and margins.jitter_ps == 3.0
    assert margins.supply_noise_mv == 20.0 and margins.offset_sigma_mv == 4.0
    assert margins.supply_jitter_ps == pytest.approx(40.0)


@pytest.mark.parametrize("shift", [60e-12, -60e-12])
def test_margins_follow_an_offset_sampling_point_in_both_directions(shift):
    centre = 200e-12 + 50e-12 + UI / 2
    params = ramp_parameters(sample=centre + shift)
    margins = model.margins(params, CODES)
    high, low = params.levels(32, 32)
    slope = (high - low) / 100e-12
    spread = HALF_JITTER + Q * math.hypot(SIGMA_J, SIGMA_N / slope)
    assert margins.timing_left_ui * UI == pytest.approx(UI / 2 + shift - spread, abs=1e-12)
    assert margins.timing_right_ui * UI == pytest.approx(UI / 2 - shift - spread, abs=1e-12)


@pytest.mark.parametrize("shift", [0.05, -0.05])
def test_margins_follow_an_offset_threshold_in_both_directions(shift):
    probe = ramp_parameters()
    high, low = probe.levels(32, 32)
    params = ramp_parameters(vref=(high + low) / 2 + shift)
    margins = model.margins(params, CODES)
    half = (high - low) / 2
    assert margins.voltage_high_mv * 1e-3 == pytest.approx(
        half - shift - OFFSET - Q * SIGMA_N, abs=1e-5)
    assert margins.voltage_low_mv * 1e-3 == pytest.approx(
        half + shift - OFFSET - Q * SIGMA_N, abs=1e-5)


@pytest.mark.parametrize("nearest", ["earlier", "later"])
def test_margins_outside_the_eye_are_the_distance_to_it(nearest):
    # Vref at 90 % of the swing: each eye is open from 90 ps after its
    # bit starts to 10 ps after the next one starts, so 80 ps are closed
    probe = ramp_parameters()
    high, low = probe.levels(32, 32)
    start, ramp, outside = 200e-12, 100e-12, 25e-12
    gap = (start + UI + 0.1 * ramp, start + UI + 0.9 * ramp)
    sample = gap[0] + outside if nearest == "earlier" else gap[1] - outside
    params = ramp_parameters(sample=sample, vref=low + 0.9 * (high - low))
    margins = model.margins(params, CODES)
    # the rising-edge slicer's offset widens the closed gap at both ends
    widened = OFFSET / (high - low) * ramp
    expected = -outside - widened - HALF_JITTER - Q * SIGMA_J
    assert margins.timing_left_ui * UI == pytest.approx(expected, abs=1e-12)
    assert margins.timing_right_ui * UI == pytest.approx(expected, abs=1e-12)


def test_margins_with_no_open_phase_are_one_ui_less_the_jitter_tail():
    probe = ramp_parameters()
    high, _ = probe.levels(32, 32)
    params = ramp_parameters(vref=high + 0.05)
    margins = model.margins(params, CODES)
    assert margins.timing_ui * UI == pytest.approx(-UI - HALF_JITTER - Q * SIGMA_J, abs=1e-12)
    assert margins.voltage_mv < 0


@pytest.mark.parametrize("order", [1, -1])
def test_margins_take_the_worse_slicer_in_either_order(order):
    centre = 200e-12 + 50e-12 + UI / 2
    params = ramp_parameters(sample=centre + order * 80e-12, sample_fall=centre - order * 40e-12)
    margins = model.margins(params, CODES)
    late, early = (margins.rise, margins.fall) if order == 1 else (margins.fall, margins.rise)
    assert late.timing_right_ui < early.timing_right_ui
    assert early.timing_left_ui < late.timing_left_ui
    assert margins.timing_right_ui == late.timing_right_ui
    assert margins.timing_left_ui == early.timing_left_ui


def test_crosstalk_bound_closes_the_eye_by_the_coupled_peaks():
    quiet_params = ramp_parameters()
    data = copy.deepcopy(quiet_params.data)
    for aggressor in ("a", "b"):
        data["crosstalk"][aggressor]["fall_high"] = synthetic.response(
            synthetic.pulse(0.3e-9, 30e-12, -0.02))
        data["crosstalk"][aggressor]["rise_low"] = synthetic.response(
            synthetic.pulse(0.3e-9, 30e-12, 0.01))
    coupled = model.Parameters(data)
    before = model.margins(quiet_params, CODES)
    after = model.margins(coupled, CODES)
    assert before.voltage_high_mv - after.voltage_high_mv == pytest.approx(40.0, abs=0.1)
    assert before.voltage_low_mv - after.voltage_low_mv == pytest.approx(20.0, abs=0.1)


def test_a_closed_eye_gives_negative_margins():
    probe = ramp_parameters()
    high, low = probe.levels(32, 32)
    params = ramp_parameters(vref=high + 0.05)
    margins = model.margins(params, CODES)
    assert margins.voltage_high_mv < 0
    assert margins.timing_ui < 0


# ---------------------------------------------------------------- closed-loop lane

def run_lane(params, codes, count=300, **options):
    lane = model.Lane(params, **options)
    rng = random.Random(7)
    sent = [rng.randrange(256) for _ in range(count)]
    received = [lane.cycle(byte, codes) for byte in sent]
    tx = np.array([(byte >> bit) & 1 for byte in sent for bit in range(8)])
    rx = np.array([(byte >> bit) & 1 for byte in received for bit in range(8)])
    return tx, rx


def best_lag(tx, rx):
    errors = []
    for lag in range(64):
        errors.append(int(np.sum(tx[100:len(tx) - 100] != rx[100 + lag:len(tx) - 100 + lag])))
    return int(np.argmin(errors)), min(errors)


def test_lane_returns_the_sent_bits_at_a_fixed_latency():
    params = parameters()
    centre = max(range(0, 256, 4), key=lambda code: model.margins(
        params, model.Codes(32, 32, 32, code)).timing_ui)
    tx, rx = run_lane(params, model.Codes(32, 32, 32, centre))
    lag, errors = best_lag(tx, rx)
    assert errors == 0
    tx3, rx3 = run_lane(params, model.Codes(32, 32, 32, centre), latency_bits=3)
    assert best_lag(tx3, rx3) == (lag + 3, 0)


def test_lane_decisions_equal_the_waveform_at_the_sampling_instants():
    params = parameters()
    codes = model.Codes(20, 40, 50, 60)
    lane = model.Lane(params, noise=False)
    rng = random.Random(3)
    sent = [rng.randrange(256) for _ in range(120)]
    received = [lane.cycle(byte, codes) for byte in sent]
    wire = np.array([0] * model.TX_PIPE_BITS + [(b >> i) & 1 for b in sent for i in range(8)],
                    dtype=np.int8)
    state = model.operating_state(params, codes)
    patterns = [(model.prbs15_period(seed), 0, "wrap") for seed in model.AGGRESSOR_SEEDS]
    mismatches = 0
    for cycle in range(3, 120):
        group = cycle - model.RX_LAG_CYCLES
        slots = np.arange(8 * group - 1, 8 * group + 7)
        instants = slots * UI + np.where(slots & 1, state.sample[1], state.sample[0])
        signal = model.slicer_input(state, wire, 0, patterns, model.AGGRESSOR_OFFSET, instants)
        threshold = np.where(slots & 1, state.threshold[1], state.threshold[0])
        expected = sum(int(bit) << k for k, bit in enumerate(signal > threshold))
        mismatches += received[cycle] != expected
    assert mismatches == 0


def test_lane_is_repeatable_with_a_seed_and_noisy_at_the_threshold():
    params = ramp_parameters()
    high, low = params.levels(32, 32)
    codes = CODES
    first = run_lane(params, codes, count=50, seed=5)[1]
    again = run_lane(params, codes, count=50, seed=5)[1]
    assert np.array_equal(first, again)
    # sampled on the crossing, the decisions follow the noise, not the data
    crossing = ramp_parameters(sample=200e-12 + 50e-12)
    tx, rx = run_lane(crossing, codes, count=200, seed=5)
    lag, errors = best_lag(tx, rx)
    assert errors > 100


def test_lane_errs_where_the_supply_window_reaches_an_edge():
    # 20 ps after the crossing, 6 sigma of random jitter: 80 ps p-p reach 20 ps past it
    crossing = 200e-12 + 50e-12
    still = {"sample_s": [-1e-9, -1e-9], "data_s": -1e-9}
    wide = {"sample_s": [-5e-9, -7e-9], "data_s": -1e-9}
    tx, rx = run_lane(ramp_parameters(sample=crossing + 20e-12, sensitivity=still), CODES)
    lag, errors = best_lag(tx, rx)
    assert errors == 0

    # every transition is decided as the bit before it, at the same latency
    tx, jittered = run_lane(ramp_parameters(sample=crossing + 20e-12, sensitivity=wide), CODES)
    sent = tx[100:len(tx) - 100]
    wrong = sent != jittered[100 + lag:len(tx) - 100 + lag]
    changed = sent != tx[99:len(tx) - 101]
    assert np.array_equal(wrong, changed)
    assert changed.sum() > 500

    # at the eye's centre the same window costs nothing
    tx, rx = run_lane(ramp_parameters(sensitivity=wide), CODES)
    assert best_lag(tx, rx)[1] == 0


def test_noise_free_lane_leaves_out_the_supply_window():
    wide = {"sample_s": [-5e-9, -7e-9], "data_s": -1e-9}
    params = ramp_parameters(sample=200e-12 + 50e-12 + 20e-12, sensitivity=wide)
    tx, rx = run_lane(params, CODES, noise=False)
    assert best_lag(tx, rx)[1] == 0


def test_lane_rejects_bad_arguments():
    params = parameters()
    lane = model.Lane(params)
    with pytest.raises(model.ModelError):
        lane.cycle(256, CODES)
    with pytest.raises(model.ModelError):
        lane.cycle(3, (32, 32, 32, 64))
    with pytest.raises(model.ModelError):
        model.Lane(params, latency_bits=-1)
    with pytest.raises(model.ModelError):
        model.Lane(params).zq_compare(32, 32, 0)


def test_aggressor_pattern_is_the_lane_benchs_prbs15():
    bits = model.prbs15(2 * model.PRBS15_PERIOD, 0x1ACE)
    assert np.array_equal(bits[:model.PRBS15_PERIOD], bits[model.PRBS15_PERIOD:])
    assert int(bits[:model.PRBS15_PERIOD].sum()) == 16384
    state = 0x1ACE
    first = []
    for _ in range(20):
        new = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | new) & 0x7FFF
        first.append(new)
    assert list(bits[:20]) == first


# ---------------------------------------------------------------- parameter files

def test_parameter_file_round_trip(tmp_path):
    params = parameters()
    path = tmp_path / "model.json"
    params.save(path)
    again = model.Parameters.load(path)
    assert again.levels(30, 35) == params.levels(30, 35)
    assert again.synthetic


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="no such parameter file"):
        model.Parameters.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"format": "rotdq.model/1", "levels": [1, 2')
    with pytest.raises(model.ParameterError, match="not a JSON file"):
        model.Parameters.load(path)


@pytest.mark.parametrize("damage", [
    lambda data: data.pop("levels"),
    lambda data: data["levels"].update(driver_ohm=data["levels"]["driver_ohm"][:63]),
    lambda data: data["vref"].update(volts=["high"] * 64),
    lambda data: data["strobe"].update(delay=[float("nan")] * 256),
    lambda data: data.update(format="rotdq.model/0"),
    lambda data: data["edges"]["rise_even"].update(values=[0.5] * 100),
    lambda data: data["strobe"].update(anchor_codes=[128, 24, 232]),
    lambda data: data.update(generated_by=""),
    lambda data: data["sensitivity"]["vddq"].pop("data_s"),
    lambda data: data["sensitivity"]["vddq"].pop("sample_s"),
    lambda data: data["sensitivity"]["vddq"].pop("strobe_codes"),
    lambda data: data["sensitivity"]["vddq"].update(strobe_codes=[128, 128]),
    lambda data: data["sensitivity"]["vddq"].update(sample_s=[-1e-9, "fast"]),
    lambda data: data["slicer"].pop("offset_fall_v"),
])
def test_incomplete_parameter_file_fails(tmp_path, damage):
    data = synthetic.parameters("tt")
    damage(data)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.Parameters.load(path)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_committed_parameter_sets_load(corner):
    params = model.Parameters.load(f"tests/cases/model_{corner}.json")
    assert params.corner == corner
    assert params.data["generated_by"] in ("make model-cases", "python -m tests.synthetic_parameters")
