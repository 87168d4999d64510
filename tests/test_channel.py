# ------------------------------------------------------------------------------
# test_channel.py     interposer ladder against the exact line
# ------------------------------------------------------------------------------
"""Run as `.venv/bin/python -m pytest tests/test_channel.py` from the top.

The ladder runs in ngspice; a missing ngspice fails these tests.  The AC grid
is 67 points a decade from 10 MHz to 10 GHz (202 points).
"""
import numpy as np
import pytest
import scipy.linalg
import skrf

from rotdq import channel

# ---------------------------------------------------------------- limits
THRU_LIMIT_DB      = 0.2        # ladder against exact, every AC point
LOSS_TARGET_DB     = 2.0        # victim at 1 GHz
LOSS_LIMIT_DB      = 0.05
FEXT_LIMIT_DB      = 1.0        # at 1 GHz
PULSE_PEAK_LIMIT   = 0.02       # of the exact peak
PULSE_RMS_LIMIT    = 0.01       # of the exact peak
NETLIST_LIMIT_DB   = 0.01       # ngspice ladder against the Python ladder


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    frequency, ladder = channel.ladder_ac(tmp_path_factory.mktemp("ac"))
    return frequency, ladder, channel.exact_responses(frequency)


@pytest.fixture(scope="module")
def pulse(tmp_path_factory):
    time = np.arange(8192) * 1e-12
    start = 200e-12
    ladder = channel.ladder_transient(tmp_path_factory.mktemp("pulse"), "near_v", time,
                                      start, channel.UNIT)
    exact = channel.exact_transient("near_v", time, start, channel.UNIT)
    return time, ladder["far_v"], exact["far_v"]


# ---------------------------------------------------------------- netlist
def test_netlist_is_generated_from_model():
    assert channel.NETLIST.read_text() == channel.netlist()


def test_netlist_holds_one_channel_subcircuit():
    text = channel.NETLIST.read_text().lower()
    assert text.count(".subckt") == 1
    assert ".subckt channel near_a near_v near_b far_a far_v far_b ref\n" in text
    assert ".include" not in text


def test_netlist_dc_resistance():
    resistance = sum(float(line.split()[3]) for line in channel.netlist().splitlines()
                     if line.startswith("Rv") and line.split()[0][2:].isdigit())
    assert resistance == pytest.approx(channel.RESISTANCE_DC * channel.LENGTH, rel=1e-5)
    low_level = 1.2 * (40 + resistance) / (40 + resistance + 60)
    assert 0.61 < low_level < 0.64


# ---------------------------------------------------------------- ladder against exact
def test_thru_follows_exact_line(ac):
    frequency, ladder, exact = ac
    assert len(frequency) == 202
    assert frequency[0] == pytest.approx(1e7) and frequency[-1] == pytest.approx(1e10)
    assert channel.worst_difference_db(ladder["thru"], exact["thru"]) < THRU_LIMIT_DB


def test_loss_at_1ghz(ac):
    frequency, ladder, exact = ac
    assert channel.loss_at(frequency, ladder["thru"], 1e9) == pytest.approx(
        LOSS_TARGET_DB, abs=LOSS_LIMIT_DB)
    assert channel.loss_at(frequency, exact["thru"], 1e9) == pytest.approx(
        LOSS_TARGET_DB, abs=0.01)


@pytest.mark.parametrize("key", ["fext_a", "fext_b", "next_a", "next_b"])
def test_crosstalk_at_1ghz(ac, key):
    frequency, ladder, exact = ac
    difference = channel.loss_at(frequency, ladder[key], 1e9) \
        - channel.loss_at(frequency, exact[key], 1e9)
    assert abs(difference) < FEXT_LIMIT_DB


def test_netlist_matches_python_ladder(ac):
    frequency, ladder, _ = ac
    model = channel.ladder_network(frequency).s
    for key, (output, driven) in channel.AC_RESPONSES.items():
        reference = model[:, channel.PORTS.index(output), channel.PORTS.index(driven)]
        assert channel.worst_difference_db(ladder[key], reference) < NETLIST_LIMIT_DB, key


def test_pulse_follows_exact_line(pulse):
    time, ladder, exact = pulse
    assert 0.3 < np.max(exact) < 0.5
    peak_error, rms_error = channel.pulse_errors(ladder, exact)
    assert peak_error < PULSE_PEAK_LIMIT
    assert rms_error < PULSE_RMS_LIMIT


def test_swapped_ports_are_caught(ac):
    frequency, ladder, exact = ac
    assert channel.worst_difference_db(ladder["return"], exact["thru"]) > THRU_LIMIT_DB
    assert channel.worst_difference_db(ladder["next_a"], exact["fext_a"]) > FEXT_LIMIT_DB
    assert channel.worst_difference_db(ladder["fext_a"], exact["next_a"]) > FEXT_LIMIT_DB


def test_factor_of_two_is_caught(ac):
    frequency, ladder, exact = ac
    assert channel.worst_difference_db(2 * ladder["thru"], exact["thru"]) > THRU_LIMIT_DB
    assert channel.loss_at(frequency, ladder["thru"] / 2, 1e9) == pytest.approx(
        channel.loss_at(frequency, ladder["thru"], 1e9) + 20 * np.log10(2), abs=1e-9)


def test_shifted_pulse_is_caught(pulse):
    time, ladder, exact = pulse
    assert channel.pulse_errors(1.05 * ladder, exact)[0] > PULSE_PEAK_LIMIT
    assert channel.pulse_errors(np.roll(ladder, 30), exact)[1] > PULSE_RMS_LIMIT


# ---------------------------------------------------------------- exact line
def test_distortionless_line_has_closed_form_loss():
    frequency = np.geomspace(1e8, 1e10, 7)
    omega = 2 * np.pi * frequency[:, None, None]
    resistance, inductance, capacitance = 10e3, 0.4e-6, 160e-12
    conductance = resistance * capacitance / inductance
    impedance = (resistance + 1j * omega * inductance) * np.eye(3)
    admittance = (conductance + 1j * omega * capacitance) * np.eye(3)
    y = channel.line_admittance(impedance, admittance, 3e-3)
    s = skrf.network.y2s(y, z0=50.0)

    attenuation = np.sqrt(resistance * conductance)
    assert np.abs(s[:, 4, 1]) == pytest.approx(np.exp(-attenuation * 3e-3), rel=1e-9)
    assert np.all(np.abs(s[:, 1, 1]) < 1e-9)
    assert -channel.decibels(s[:, 4, 1]) == pytest.approx(8.686 * attenuation * 3e-3, rel=1e-3)


def test_single_line_matches_scikit_rf_media():
    frequency = np.geomspace(1e8, 1e10, 9)
    omega = 2 * np.pi * frequency
    series = 8e3 + 1j * omega * 0.3e-6
    shunt = 1j * omega * 120e-12
    y = channel.line_admittance(series[:, None, None] * np.eye(1),
                                shunt[:, None, None] * np.eye(1), 3e-3)
    media = skrf.media.DefinedGammaZ0(skrf.Frequency.from_f(frequency, unit="hz"),
                                      gamma=np.sqrt(series * shunt),
                                      z0=np.sqrt(series / shunt), z0_port=50.0)
    reference = media.line(3e-3, unit="m").s
    assert skrf.network.y2s(y, z0=50.0) == pytest.approx(reference, rel=1e-9, abs=1e-12)


def test_coupled_line_matches_matrix_exponential():
    frequency = np.array([1e8, 1e9, 1e10])
    impedance = channel.series_impedance(frequency)
    admittance = channel.shunt_admittance(frequency)
    y = channel.line_admittance(impedance, admittance, channel.LENGTH)
    for index in range(len(frequency)):
        generator = np.block([[np.zeros((3, 3)), -impedance[index]],
                              [-admittance[index], np.zeros((3, 3))]])
        chain = scipy.linalg.expm(generator * channel.LENGTH)
        near_voltage = np.array([1.0, -0.3, 0.2])
        far_voltage = np.array([0.1, 0.5, -0.4])
        near_current = np.linalg.solve(chain[:3, 3:], far_voltage - chain[:3, :3] @ near_voltage)
        far_current = -(chain[3:, :3] @ near_voltage + chain[3:, 3:] @ near_current)
        currents = y[index] @ np.concatenate([near_voltage, far_voltage])
        assert currents == pytest.approx(np.concatenate([near_current, far_current]), rel=1e-8)


def test_exact_network_is_reciprocal_and_symmetric():
    s = channel.exact_network(np.array([1e9, 5e9])).s
    assert s == pytest.approx(np.swapaxes(s, 1, 2), abs=1e-12)
    assert s[:, 4, 0] == pytest.approx(s[:, 4, 2], abs=1e-12)
    assert np.abs(s[:, 4, 0]) != pytest.approx(np.abs(s[:, 1, 0]), rel=0.5)


def test_skin_resistance_grows_as_root_frequency():
    ratio = channel.skin_factor(1e12).real / channel.skin_factor(1e11).real
    assert ratio == pytest.approx(np.sqrt(10), rel=0.02)
    assert channel.skin_factor(1e6).real == pytest.approx(1.0, abs=1e-6)


def test_branch_fits_follow_their_targets():
    frequency = np.geomspace(*channel.FIT_BAND, 50)
    skin = channel.skin_factor(frequency)
    fitted = channel.fitted_skin_factor(frequency)
    assert np.max(np.abs(fitted - skin) / np.abs(skin)) < 0.01

    frequency = np.geomspace(*channel.DEBYE_BAND, 50)
    permittivity = channel.permittivity_factor(frequency)
    fitted = channel.fitted_permittivity_factor(frequency)
    assert np.max(np.abs(fitted.real / permittivity.real - 1)) < 0.005
    ratio = (fitted.imag / fitted.real) / (permittivity.imag / permittivity.real)
    assert np.all((ratio > 0.7) & (ratio < 1.3))


def test_exact_pulse_settles_and_keeps_area():
    time = np.arange(8192) * 1e-12
    exact = channel.exact_transient("near_v", time, 200e-12, channel.UNIT)["far_v"]
    dc_gain = 50 / (50 + 50 + channel.RESISTANCE_DC * channel.LENGTH)
    assert np.sum(exact) * 1e-12 == pytest.approx(dc_gain * channel.UNIT, rel=1e-3)
    assert np.max(np.abs(exact[-1000:])) < 1e-6


# ---------------------------------------------------------------- measurements
def test_worst_difference_in_either_order():
    reference = np.ones(2)
    response = 10 ** (np.array([0.1, -0.3]) / 20)
    assert channel.worst_difference_db(response, reference) == pytest.approx(0.3)
    assert channel.worst_difference_db(response[::-1], reference) == pytest.approx(0.3)


def test_pulse_errors_known_answer():
    time = np.arange(2000) * 1e-12
    reference = channel.trapezoid(time, 100e-12, 500e-12)
    peak_error, rms_error = channel.pulse_errors(1.02 * reference, reference)
    assert peak_error == pytest.approx(0.02)
    assert rms_error == pytest.approx(0.02 * np.sqrt(np.mean(reference ** 2)))


def test_pulse_peak_in_either_order():
    bipolar = np.array([0.0, 0.5, 0.0, -0.8, 0.0])
    assert channel.pulse_errors(bipolar, bipolar[::-1])[0] == 0.0
    assert channel.pulse_errors(0.5 * bipolar, bipolar)[0] == pytest.approx(0.5)
    assert channel.pulse_errors(0.5 * bipolar[::-1], bipolar)[0] == pytest.approx(0.5)


def test_loss_at_known_answer():
    frequency = np.geomspace(1e7, 1e10, 31)
    response = 10 ** (-(2.0 + frequency / 1e9) / 20)
    assert channel.loss_at(frequency, response, 1e9) == pytest.approx(3.0, abs=1e-3)
    with pytest.raises(ValueError):
        channel.loss_at(frequency, response, 2e10)


def test_crossing_time_known_answer():
    time = np.arange(200) * 1e-12
    ramp = channel.trapezoid(time, 50e-12, 1e-9, edge=60e-12)
    assert channel.crossing_time(time, ramp, 0.5) == pytest.approx(80e-12)
    with pytest.raises(ValueError):
        channel.crossing_time(time, -ramp, 0.5)


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        channel.worst_difference_db(np.ones(3), np.ones(4))
    with pytest.raises(ValueError):
        channel.worst_difference_db(np.array([1.0, np.nan]), np.ones(2))
    with pytest.raises(ValueError):
        channel.pulse_errors(np.ones(3), np.zeros(3))


# ---------------------------------------------------------------- ngspice output
def test_missing_output_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.read_wrdata(tmp_path / "ac.txt", ["v(far)"])


@pytest.mark.parametrize("text", [
    "",
    "frequency v(far) v(far)\n1e7 0.8 0.0\n1e8 0.8\n",
    "frequency v(far) v(far)\n1e7 0.8 0.0\n1e8 0.8 nan\n",
    "frequency v(far) v(far)\n1e7 0.8 0.0\n1e8 0.8 0.x1\n",
    "frequency v(far) v(far)\n1e8 0.8 0.0\n1e7 0.8 0.0\n",
    "frequency v(near) v(near)\n1e7 0.8 0.0\n1e8 0.8 0.0\n",
])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        channel.read_wrdata(path, ["v(far)"])


def test_good_output_reads_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency v(far) v(far)\n1e7 0.8 -0.1\n1e8 0.7 -0.2\n")
    scale, vectors = channel.read_wrdata(path, ["v(far)"])
    assert scale == pytest.approx([1e7, 1e8])
    assert vectors["v(far)"] == pytest.approx([0.8 - 0.1j, 0.7 - 0.2j])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError):
        channel.ladder_ac(tmp_path / "ac")


def test_broken_deck_fails(tmp_path):
    with pytest.raises(RuntimeError):
        channel.run_ngspice("broken\nR1 a 0 bogus\n.control\nset num_threads=1\nop\n.endc\n.end\n",
                            tmp_path)
