# ------------------------------------------------------------------------------
# test_characterise.py     data path characterisation on known waveforms
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from rotdq import characterise
from rotdq.characterise import decks, drift, levels, link, slicer

UI = decks.UI
STEP = 1e-12
VDD = 1.2


def square(time, edges, width, rise=20e-12, high=VDD):
    """Pulses rising (ramp centre) at each edge and falling width later."""
    level = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - edge) / rise + 0.5, 0.0, 1.0)
        down = np.clip((time - edge - width) / rise + 0.5, 0.0, 1.0)
        level += up - down
    return high * level


def test_hrmux_inputs_put_each_bit_in_its_slot():
    bits = [0, 0, 1, 0, 1, 1, 0, 1]
    times, d0, d1 = decks.hrmux_inputs(bits)
    assert d0 == [1, 1, 0]
    assert d1 == [0, 1, 1]
    assert times[1] == pytest.approx(decks.T_REF + 2 * UI)


def test_level_pwl_holds_each_level_from_its_time():
    text = decks.level_pwl([0, 1, 1, 0], [0, 1e-9, 2e-9, 3e-9], 1.2, 50e-12)
    numbers = [float(value) for value in text.split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1.05e-9, 1.2), (3e-9, 1.2), (3.05e-9, 0.0)]


def test_printed_reads_every_value_and_fails_on_a_garbled_one():
    log = "a.b = 1.5\nother\na.b = -2e-3\n"
    assert decks.printed(log, "a.b") == [1.5, -0.002]
    with pytest.raises(decks.CharacteriseError):
        decks.printed("a.b = nan?\n", "a.b")


def test_resistances_split_the_divider_and_fail_on_missing_points():
    log = "p.near = 0.4\np.far = 0.65\np.current = -0.01\n"
    pull_down, line, termination = levels.resistances(log, "p", 1.2)
    assert (pull_down[0], line[0], termination[0]) == pytest.approx((40.0, 25.0, 55.0))
    with pytest.raises(decks.CharacteriseError):
        levels.resistances("p.near = 0.4\np.far = 0.65\n", "p", 1.2)
    with pytest.raises(decks.CharacteriseError):
        levels.resistances("p.near = 0.4\np.far = 0.65\np.current = 0.01\n", "p", 1.2)


def edge_wave(slot, low, high, tau, delay=300e-12, settle=True):
    time = np.arange(0, decks.slot_time(slot) + 4e-9, STEP)
    x = np.clip((time - decks.slot_time(slot) - delay) / tau, 0.0, None)
    shape = 1 - (1 + x) * np.exp(-x) if settle else np.clip(x / 60, 0, 1)
    return time, low + (high - low) * shape


def test_edge_response_normalises_a_known_edge():
    time, wave = edge_wave(10, 0.62, 1.2, 60e-12)
    normal, before, after = link.edge_response(time, wave, 10, "rise")
    assert before == pytest.approx(0.62) and after == pytest.approx(1.2, abs=1e-4)
    expected = 1 - (1 + 1.678) * np.exp(-1.678)
    assert link.crossing_time(normal) == pytest.approx(300e-12 + 1.678 * 60e-12, abs=0.5e-12)
    assert expected == pytest.approx(0.5, abs=1e-3)


def test_edge_response_rejects_the_wrong_sense_and_an_unsettled_edge():
    time, wave = edge_wave(10, 1.2, 0.62, 30e-12)
    with pytest.raises(decks.CharacteriseError):
        link.edge_response(time, wave, 10, "rise")
    time, wave = edge_wave(10, 0.62, 1.2, 60e-12, settle=False)
    with pytest.raises(decks.CharacteriseError):
        link.edge_response(time, wave, 10, "rise")


def test_coupled_response_must_die_away():
    time = np.arange(0, decks.slot_time(40), STEP)
    pulse = 0.02 * np.exp(-np.clip(time - decks.slot_time(30), 0, None) / 50e-12) * \
        (time > decks.slot_time(30))
    coupled = link.coupled_response(time, 1.2 + pulse, 30)
    assert coupled.max() == pytest.approx(0.02, rel=0.05)
    assert coupled[0] == 0 and coupled[-1] == 0
    slow = 0.02 * (time > decks.slot_time(30))
    with pytest.raises(decks.CharacteriseError):
        link.coupled_response(time, 1.2 + slow, 30)


def data_waves(rise=120e-12, fall=70e-12):
    """1010 data crossing Vref rise after each even slot start and fall after each odd one."""
    stop = decks.slot_time(drift.DRIFT_SLOTS)
    time = np.arange(0, stop, STEP)
    level = np.zeros_like(time)
    for slot in range(drift.DRIFT_SLOTS):
        crossing = decks.slot_time(slot) + (rise if slot % 2 == 0 else fall)
        step = np.clip((time - crossing) / 40e-12 + 0.5, 0.0, 1.0)
        level += step if slot % 2 == 0 else -step
    return {"time": time, "v(far)": 0.6 + 0.6 * level, "v(vref)": np.full(time.size, 0.9)}


def test_drift_crossings_find_each_parity():
    result = drift.drift_crossings(data_waves())
    assert result["data_rise"] == pytest.approx(120e-12, abs=1e-12)
    assert result["data_fall"] == pytest.approx(70e-12, abs=1e-12)
    swapped = drift.drift_crossings(data_waves(rise=70e-12, fall=120e-12))
    assert swapped["data_rise"] == pytest.approx(70e-12, abs=1e-12)
    assert swapped["data_fall"] == pytest.approx(120e-12, abs=1e-12)


def test_drift_crossings_fail_without_data():
    data = data_waves()
    data["v(far)"] = np.full(data["time"].size, 0.6)
    with pytest.raises(decks.CharacteriseError, match="does not cross"):
        drift.drift_crossings(data)


CONDITIONS = decks.Conditions(1.2, 1.2, 27.0)


def slicer_log(**values):
    figures = {"vref": 0.912, "offset_rise": -2.5e-3, "offset_fall": 1.5e-3,
               "aperture_rise": 289e-12, "aperture_fall": 299e-12}
    figures.update(values)
    return "\n".join(f"slicer.{name} = {value}" for name, value in figures.items()
                     if value is not None) + "\n"


def test_slicer_deck_steps_the_data_by_the_given_overdrive(tmp_path):
    for step in (0.288, 0.1):
        path = slicer.slicer_deck(tmp_path, "header.spice", "cells.spice", CONDITIONS, 0.9,
                              197e-12, 66e-12, step)
        line = next(line for line in path.read_text().splitlines() if line.startswith("bdata"))
        assert f"* {step:.4f} *" in line
    text = path.read_text()
    # bench Vref at the given level, not the ladder
    assert "vvref        vref_source 0 0.90000" in text
    assert "vref_dac" not in text
    assert f"let low_aperture_rise = {slicer.APERTURE_RANGE[0]}" in text
    assert f"let high_aperture_fall = {slicer.APERTURE_RANGE[1]}" in text


def test_slicer_figures_are_read_as_printed(tmp_path, monkeypatch):
    monkeypatch.setattr(slicer, "run", lambda folder, deck: slicer_log())
    result = slicer.characterise_slicer(tmp_path, "h", "n", CONDITIONS, 0.9, 197e-12, 66e-12, 0.288)
    assert result["offset_rise"] == pytest.approx(-2.5e-3)
    assert result["offset_fall"] == pytest.approx(1.5e-3)
    assert result["aperture_rise"] == pytest.approx(289e-12)
    assert result["aperture_fall"] == pytest.approx(299e-12)


@pytest.mark.parametrize("name", ["aperture_rise", "aperture_fall", "offset_rise"])
@pytest.mark.parametrize("end", [0, 1])
def test_slicer_search_at_either_end_of_its_span_fails(tmp_path, monkeypatch, name, end):
    low, high = slicer.APERTURE_RANGE if name.startswith("aperture") else slicer.OFFSET_RANGE
    step = (high - low) / 2 ** (slicer.BISECTION_STEPS + 1)
    value = low + step if end == 0 else high - step
    monkeypatch.setattr(slicer, "run", lambda folder, deck: slicer_log(**{name: value}))
    with pytest.raises(decks.CharacteriseError, match="end of its search span"):
        slicer.characterise_slicer(tmp_path, "h", "n", CONDITIONS, 0.9, 197e-12, 66e-12, 0.288)


@pytest.mark.parametrize("log", [slicer_log(aperture_fall=None),
                                 slicer_log() + "slicer.offset_fall = 2e-3\n",
                                 slicer_log().replace("0.912", "0.9x2")])
def test_slicer_log_missing_repeated_or_garbled_fails(tmp_path, monkeypatch, log):
    monkeypatch.setattr(slicer, "run", lambda folder, deck: log)
    with pytest.raises(decks.CharacteriseError):
        slicer.characterise_slicer(tmp_path, "h", "n", CONDITIONS, 0.9, 197e-12, 66e-12, 0.288)


def test_wrap_folds_into_half_a_cycle_either_side():
    assert decks.wrap(0.6e-9) == pytest.approx(-0.4e-9)
    assert decks.wrap(-0.6e-9) == pytest.approx(0.4e-9)
    assert decks.wrap(0.2e-9) == pytest.approx(0.2e-9)


def test_zq_characteriser_needs_zq_cal_among_the_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt zq_cal pu0 pu1\n.ends\n")
    assert characterise.zq_characteriser(cells).__name__ == "rotdq.zq"
    cells.write_text(".subckt slicer inp inn clk q qb vdd vss\n.ends\n")
    with pytest.raises(decks.CharacteriseError, match="zq_cal"):
        characterise.zq_characteriser(cells)
    with pytest.raises(decks.CharacteriseError, match="cannot read"):
        characterise.zq_characteriser(tmp_path / "absent.spice")


# ---------------------------------------------------------------- accounting

ACCOUNTING_LOG = "Total iterations = 1234\n  PSP103VA: 565\n"


def test_accounting_reads_the_mos_and_newton_counts():
    assert decks.accounting(ACCOUNTING_LOG, "walk.sp") == {"mos": 565, "newton": 1234}


@pytest.mark.parametrize("log", ["Total iterations = 1234\n",
                                 ACCOUNTING_LOG + "Total iterations = 99\n",
                                 ACCOUNTING_LOG.replace("565", "5x5")])
def test_accounting_missing_repeated_or_garbled_fails(log):
    with pytest.raises(decks.CharacteriseError, match="accounting"):
        decks.accounting(log, "walk.sp")
