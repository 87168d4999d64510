# ------------------------------------------------------------------------------
# test_zq.py     replica model, result parsing and RTL run of the zq bench
# ------------------------------------------------------------------------------
import json
import random
import shutil

import numpy as np
import pytest

from rotdq import zq

VDDQ = 1.2


# ---------------------------------------------------------------- synthetic replicas
# Ideal resistive slices: PU conductance (10 + 0.2 code) mS / 4 from vddq,
# PD conductance (15 + 0.3 code) mS / 6 to vss, each times a scale.

def pull_up(code, scale):
    return scale * (10e-3 + 0.2e-3 * code) / 4


def pull_down(code, scale):
    return scale * (15e-3 + 0.3e-3 * code) / 6


def condition(temperature=27.0, vddq=VDDQ, scale_pu=1.0, scale_pd=1.0, trips=None):
    base_up, base_down = pull_up(0, scale_pu), pull_down(0, scale_pd)
    up_bits = [pull_up(1 << bit, scale_pu) - base_up for bit in range(6)]
    down_bits = [pull_down(1 << bit, scale_pd) - base_down for bit in range(6)]
    half = vddq / 2
    trips = trips or {"pu": {"straight": half, "swapped": half},
                      "pd": {"straight": half, "swapped": half}}
    return {
        "temperature": temperature,
        "vddq": vddq,
        "pu1_base": [base_up * vddq, -base_up],
        "pu1_bits": [[g * vddq, -g] for g in up_bits],
        "mid_base": [base_up * vddq, -(base_up + base_down)],
        "mid_pu_bits": [[g * vddq, -g] for g in up_bits],
        "mid_pd_bits": [[0.0, -g] for g in down_bits],
        "trips": trips,
        "vref": half,
    }


def data(*conditions, noise_mv=0.0):
    first = conditions[0]
    return {"bench_ohm": zq.BENCH_OHM, "noise_mv": noise_mv,
            "nominal": {"temperature": first["temperature"], "vddq": first["vddq"]},
            "conditions": list(conditions)}


def expected_zq(code, scale=1.0):
    conductance = pull_up(code, scale)
    return VDDQ * conductance / (conductance + 1 / zq.BENCH_OHM)


def expected_mid(pu_code, pd_code, scale_pu=1.0, scale_pd=1.0):
    up, down = pull_up(pu_code, scale_pu), pull_down(pd_code, scale_pd)
    return VDDQ * up / (up + down)


# ---------------------------------------------------------------- node voltages
@pytest.mark.parametrize("pu_code, pd_code", [(0, 63), (33, 34), (63, 0), (21, 42)])
def test_nodes_match_resistive_slices(pu_code, pd_code):
    replicas = zq.Replicas(data(condition(scale_pu=0.9, scale_pd=1.1)))
    zq_voltage, mid = replicas.nodes(replicas.conditions[0], pu_code, pd_code)
    assert zq_voltage == pytest.approx(expected_zq(pu_code, 0.9), abs=1e-9)
    assert mid == pytest.approx(expected_mid(pu_code, pd_code, 0.9, 1.1), abs=1e-9)


def test_nodes_rise_with_pull_up_and_fall_with_pull_down():
    replicas = zq.Replicas(data(condition()))
    first = replicas.conditions[0]
    zq_low, mid_low = replicas.nodes(first, 20, 40)
    zq_high, mid_high = replicas.nodes(first, 40, 20)
    assert zq_high > zq_low and mid_high > mid_low


# ---------------------------------------------------------------- decisions
def trip_code(replicas, swap):
    """Lowest pu code at which cmp_pu, inverted back when swapped, says high."""
    for code in range(zq.CODES):
        decision = replicas.compare(code, 32, swap, None)[0]
        if decision ^ swap:
            return code
    return None


def test_straight_and_swapped_are_inverse_without_offset():
    replicas = zq.Replicas(data(condition()))
    for code in range(zq.CODES):
        straight = replicas.compare(code, 32, 0, None)
        swapped = replicas.compare(code, 32, 1, None)
        assert straight == tuple(1 - value for value in swapped)
    # 240 ohm against (10 + 0.2 c) mS / 4 trips between codes 33 and 34
    assert trip_code(replicas, 0) == 34


@pytest.mark.parametrize("offset_mv", [12.0, -12.0])
def test_offset_moves_straight_and_swapped_trips_apart(offset_mv):
    half = VDDQ / 2
    offset = offset_mv * 1e-3
    trips = {"pu": {"straight": half - offset, "swapped": half + offset},
             "pd": {"straight": half, "swapped": half}}
    replicas = zq.Replicas(data(condition(trips=trips)))
    straight, swapped = trip_code(replicas, 0), trip_code(replicas, 1)
    # about 3.7 mV a code at the zq node, so 12 mV is three codes each way
    if offset_mv > 0:
        assert 29 <= straight <= 31 and 37 <= swapped <= 39
    else:
        assert 37 <= straight <= 39 and 29 <= swapped <= 31
    assert abs((straight + swapped) / 2 - 34) <= 0.5


def test_pull_down_decision_follows_midpoint():
    replicas = zq.Replicas(data(condition()))
    # PD weaker than PU slice 2: midpoint above 0.5 VDDQ, cmp_pd high
    assert replicas.compare(40, 20, 0, None)[1] == 1
    assert replicas.compare(20, 50, 0, None)[1] == 0
    assert replicas.compare(40, 20, 1, None)[1] == 0


def test_noise_flips_only_near_the_trip():
    replicas = zq.Replicas(data(condition(), noise_mv=0.5))
    first = replicas.conditions[0]
    near = min(range(zq.CODES), key=lambda code: abs(replicas.margins(first, code, 32, 0)[0]))
    generator = random.Random(5)
    near_values = {replicas.compare(near, 32, 0, generator)[0] for _ in range(400)}
    far_values = {replicas.compare(near + 3, 32, 0, np.random.default_rng(5))[0]
                  for _ in range(400)}
    margin = abs(replicas.margins(first, near, 32, 0)[0]) * VDDQ
    if margin < 0.5e-3:
        assert near_values == {0, 1}
    assert far_values == {1}


# ---------------------------------------------------------------- conditions
def test_temperature_and_vddq_interpolate_between_conditions():
    half = VDDQ / 2
    def trips_at(shift):
        return {"pu": {"straight": half + shift, "swapped": half + shift},
                "pd": {"straight": half, "swapped": half}}
    nominal = condition(27.0, trips=trips_at(0.0))
    cold = condition(0.0, trips=trips_at(-0.010))
    hot = condition(110.0, trips=trips_at(0.020))
    low = condition(27.0, vddq=0.95 * VDDQ)
    high = condition(27.0, vddq=1.05 * VDDQ)
    replicas = zq.Replicas(data(nominal, cold, hot, low, high))
    first = replicas.conditions[0]
    base = np.array(replicas.margins(first, 33, 33, 0))

    at_hot = replicas._interpolated(33, 33, False, 110.0, None)
    at_cold = replicas._interpolated(33, 33, False, 0.0, None)
    halfway = replicas._interpolated(33, 33, False, (27.0 + 110.0) / 2, None)
    assert at_hot[0] == pytest.approx(base[0] - 0.020 / VDDQ, abs=1e-9)
    assert at_cold[0] == pytest.approx(base[0] + 0.010 / VDDQ, abs=1e-9)
    assert halfway[0] == pytest.approx(base[0] - 0.010 / VDDQ, abs=1e-9)
    assert at_hot[1] == pytest.approx(base[1], abs=1e-12)

    # node and trip both scale with VDDQ here, so the margin in VDDQ holds
    assert replicas._interpolated(33, 33, False, None, 1.05 * VDDQ) == \
        pytest.approx(base, abs=1e-9)


def test_missing_sensitivity_raises():
    replicas = zq.Replicas(data(condition()))
    with pytest.raises(zq.ZqError):
        replicas.compare(33, 33, 0, None, temperature=110.0)
    with pytest.raises(zq.ZqError):
        replicas.compare(33, 33, 0, None, vddq=1.1)


@pytest.mark.parametrize("damage", ["no_conditions", "no_trips", "no_bench", "garbled"])
def test_incomplete_data_raises(damage):
    broken = data(condition())
    if damage == "no_conditions":
        broken["conditions"] = []
    elif damage == "no_trips":
        del broken["conditions"][0]["trips"]
    elif damage == "no_bench":
        del broken["bench_ohm"]
    else:
        broken["noise_mv"] = "loud"
    with pytest.raises(zq.ZqError):
        zq.Replicas(broken)


def test_code_outside_range_raises():
    replicas = zq.Replicas(data(condition()))
    with pytest.raises(zq.ZqError):
        replicas.compare(64, 0, 0, None)
    with pytest.raises(zq.ZqError):
        replicas.compare(-1, 0, 0, None)


def test_conditions_nominal_first_without_repeats():
    assert zq.conditions_for(27, 1.2, False) == [(27.0, 1.2)]
    points = zq.conditions_for(110, 1.14, True)
    assert points[0] == (110.0, 1.14)
    assert len(points) == 4 and (0.0, 1.14) in points
    assert any(abs(v - 0.95 * 1.14) < 1e-12 for _, v in points)


# ---------------------------------------------------------------- files and logs
def write_table(path, rows, columns):
    names = ["scale"] + [f"column{index}" for index in range(columns)]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_table_accepts_good_and_rejects_bad(tmp_path):
    good = tmp_path / "good.txt"
    write_table(good, [[0, 1, 2], [1, 3, 4]], 2)
    assert zq.read_table(good, 2).tolist() == [[0, 1, 2], [1, 3, 4]]
    with pytest.raises(zq.ZqError):
        zq.read_table(tmp_path / "missing.txt", 2)
    with pytest.raises(zq.ZqError):
        zq.read_table(good, 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("scale a b\n0 1 2\n1 x 4\n")
    with pytest.raises(zq.ZqError):
        zq.read_table(garbled, 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("scale a b\n")
    with pytest.raises(zq.ZqError):
        zq.read_table(empty, 2)


def test_read_values():
    log = "noise\nzqdata c0_trip = 0.601\nzqdata c0_v0 = 5e-1 \nother = 3\n"
    assert zq.read_values(log, "zqdata") == {"c0_trip": 0.601, "c0_v0": 0.5}
    with pytest.raises(zq.ZqError):
        zq.read_values("zqdata c0_trip = nan?\n", "zqdata")


def test_two_codes_visit_reset_and_code():
    assert zq._two_codes(40) == "32 40 8"
    assert zq._two_codes(20) == "32 20 -12"
    assert zq._two_codes(32) == "32 33 1"


# ---------------------------------------------------------------- characterisation parsing
def synthetic_run(folder, *, trips, scale_pu=1.0, scale_pd=1.0, spoil=None):
    """Tables and log as the characterisation deck writes them, from ideal
    resistive slices; returns the log."""
    half = VDDQ / 2
    voltages = (half - zq.FORCE_STEP, half + zq.FORCE_STEP)

    def row(pu_code, pd_code, voltage):
        pu1 = pull_up(pu_code, scale_pu) * (VDDQ - voltage)
        force = pu1 - voltage / zq.BENCH_OHM
        mid = pull_up(pu_code, scale_pu) * (VDDQ - voltage) - pull_down(pd_code, scale_pd) * voltage
        return [voltage, voltage, force, voltage, mid, half]

    selects = [0] + [1 << bit for bit in range(6)]
    pull_ups = [row(code, 0, voltage) for voltage in voltages for code in selects]
    pull_downs = [row(0, code, voltage) for voltage in voltages for code in selects]
    check = [row(zq.CHECK_CODE, zq.CHECK_CODE, voltage) for voltage in voltages]
    if spoil == "superposition":
        check[1][2] += 0.001 * pull_up(zq.CHECK_CODE, scale_pu) * (VDDQ - voltages[1])
    write_table(folder / "c0_pu.txt", pull_ups, 5)
    write_table(folder / "c0_pd.txt", pull_downs, 5)
    write_table(folder / "c0_check.txt", check, 5)

    lines = ["zqdata c0_v0_pu = 0.59", "zqdata c0_v0_pd = 0.60",
             "zqdata c0_r_pu = 120", "zqdata c0_r_pd = 122"]
    for comparator in ("pu", "pd"):
        for mode in ("straight", "swapped"):
            lines.append(f"zqdata c0_trip_{comparator}_{mode} = {trips[comparator][mode]}")
    cycles = 1 + zq.STRAIGHT_STEPS + zq.SWAPPED_STEPS
    for cycle in range(cycles):
        above = cycle % 2 if spoil != "no_crossing" else 1
        lines.append(f"zqstep c0 {cycle} 0.6 {above} 0.6 {cycle % 2}")
    return "\n".join(lines) + "\n"


def test_parse_condition_rebuilds_slices(tmp_path):
    half = VDDQ / 2
    trips = {"pu": {"straight": half - 0.004, "swapped": half + 0.005},
             "pd": {"straight": half + 0.003, "swapped": half - 0.002}}
    log = synthetic_run(tmp_path, trips=trips, scale_pu=0.85, scale_pd=1.15)
    parsed = zq._parse_condition(tmp_path, log, 0, 27.0, VDDQ)
    assert parsed["trips"] == trips
    replicas = zq.Replicas(data(parsed))
    zq_voltage, mid = replicas.nodes(replicas.conditions[0], 37, 25)
    assert zq_voltage == pytest.approx(expected_zq(37, 0.85), abs=1e-7)
    assert mid == pytest.approx(expected_mid(37, 25, 0.85, 1.15), abs=1e-7)


@pytest.mark.parametrize("spoil", ["superposition", "no_crossing"])
def test_parse_condition_rejects_bad_runs(tmp_path, spoil):
    half = VDDQ / 2
    trips = {name: {"straight": half, "swapped": half} for name in ("pu", "pd")}
    log = synthetic_run(tmp_path, trips=trips, spoil=spoil)
    with pytest.raises(zq.ZqError):
        zq._parse_condition(tmp_path, log, 0, 27.0, VDDQ)


def test_parse_condition_needs_every_trip(tmp_path):
    half = VDDQ / 2
    trips = {name: {"straight": half, "swapped": half} for name in ("pu", "pd")}
    log = synthetic_run(tmp_path, trips=trips)
    log = "\n".join(line for line in log.splitlines() if "trip_pd_swapped" not in line)
    with pytest.raises(zq.ZqError):
        zq._parse_condition(tmp_path, log, 0, 27.0, VDDQ)


# ---------------------------------------------------------------- array measurement
def test_measure_arrays_reads_both_codes(tmp_path, monkeypatch):
    # scale, i(driver pad), i(termination pad), vref, vddq, driver code, termination code
    table = [[32, -0.015, 0.010, 0.6, 1.2, 32, 32],
             [40, -0.016, 0.010, 0.6, 1.2, 40, 32],
             [32, -0.015, 0.011, 0.6, 1.2, 32, 29],
             [40, -0.016, 0.011, 0.6, 1.2, 40, 29]]

    def write(folder, name, deck):
        assert "dc Vdriver_code 32 40 8 Vtermination_code 32 29 -3" in deck
        write_table(folder / "arrays.txt", table, 6)
        return ""

    monkeypatch.setattr(zq, "run_ngspice", write)
    arrays = zq.measure_arrays(tmp_path, "h", "n", 1.2, 1.2, 40, 29)
    assert arrays["ron"] == pytest.approx(0.6 / 0.016)
    assert arrays["ron_untrimmed"] == pytest.approx(0.6 / 0.015)
    assert arrays["rtt"] == pytest.approx(0.6 / 0.011)
    assert arrays["rtt_untrimmed"] == pytest.approx(0.6 / 0.010)
    assert arrays["vref"] == pytest.approx(0.6)


def test_measure_arrays_rejects_missing_code(tmp_path, monkeypatch):
    def write(folder, name, deck):
        table = [[32, -0.015, 0.01, 0.6, 1.2, 32, 32]] * 4
        write_table(folder / "arrays.txt", table, 6)
        return ""

    monkeypatch.setattr(zq, "run_ngspice", write)
    with pytest.raises(zq.ZqError):
        zq.measure_arrays(tmp_path, "h", "n", 1.2, 1.2, 40, 29)


def test_environment_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                 "SIGNOFF_VDDQ", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(zq.ZqError):
        zq.environment()
    for name, value in (("SIGNOFF_DIR", "/tmp"), ("SIGNOFF_HEADER", "h"),
                        ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_VDD", "1.2"),
                        ("SIGNOFF_VDDQ", "one"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    with pytest.raises(zq.ZqError):
        zq.environment()


# ---------------------------------------------------------------- RTL against replicas
@pytest.mark.parametrize("scales", [(1.0, 1.0), (0.82, 1.18), (1.15, 0.85)])
def test_rtl_finds_tabled_codes(tmp_path, scales):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog must be on PATH")
    half = VDDQ / 2
    trips = {"pu": {"straight": half - 0.009, "swapped": half + 0.009},
             "pd": {"straight": half + 0.006, "swapped": half - 0.006}}
    replicas = data(condition(scale_pu=scales[0], scale_pd=scales[1], trips=trips))
    result = zq.run_rtl(replicas, tmp_path, seed=3)
    assert result["timeout"] == 0
    pu_trip = (4 / (zq.BENCH_OHM * scales[0]) - 10e-3) / 0.2e-3
    assert abs(result["odt_code"] - pu_trip) < 1
    pd_trip = (6 * pull_up(result["odt_code"], scales[0]) / scales[1] - 15e-3) / 0.3e-3
    assert abs(result["drv_code"] - pd_trip) < 1
    json.dumps(result)


def test_rtl_times_out_on_an_unreachable_resistor(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog must be on PATH")
    replicas = data(condition())
    replicas["bench_ohm"] = 100.0
    result = zq.run_rtl(replicas, tmp_path, seed=3)
    assert result["timeout"] == 1
    assert (result["odt_code"], result["drv_code"]) == (zq.RESET_CODE, zq.RESET_CODE)


# ---------------------------------------------------------------- search retry
def test_search_retries_once_on_a_stopped_transient(tmp_path, monkeypatch):
    decks = []

    def run(folder, name, deck):
        decks.append(deck)
        if len(decks) == 1:
            raise zq.ZqError("ngspice (zq_characterise): doAnalyses: TRAN:  Timestep too small")
        return "log"

    monkeypatch.setattr(zq, "run_ngspice", run)
    monkeypatch.setattr(zq, "_parse_condition", lambda *arguments: {"parsed": True})
    result = zq.characterise(tmp_path, "h", "n", vdd=1.2, vddq=1.2, temperature=27)
    assert len(decks) == 2
    assert f"option {zq.SEARCH_OPTIONS[0]}" in decks[0]
    assert f"option {zq.SEARCH_OPTIONS[1]}" in decks[1]
    assert result["search_options"] == zq.SEARCH_OPTIONS[1]
    assert result["search_attempts"] == 2


@pytest.mark.parametrize("message, calls", [
    ("ngspice (zq_characterise): doAnalyses: TRAN:  Timestep too small", len(zq.SEARCH_OPTIONS)),
    ("ngspice (zq_characterise): Error: no such vector", 1),
])
def test_search_gives_up(tmp_path, monkeypatch, message, calls):
    decks = []

    def run(folder, name, deck):
        decks.append(deck)
        raise zq.ZqError(message)

    monkeypatch.setattr(zq, "run_ngspice", run)
    with pytest.raises(zq.ZqError):
        zq.characterise(tmp_path, "h", "n", vdd=1.2, vddq=1.2, temperature=27)
    assert len(decks) == calls


# ---------------------------------------------------------------- search tail
@pytest.mark.parametrize("sensitivity", [False, True])
def test_transient_runs_to_its_end_only_before_another_condition(sensitivity):
    conditions = zq.conditions_for(27.0, 1.2, sensitivity)
    deck = zq.characterisation_deck("h", "n", 1.2, 1.2, conditions)
    lines = deck.splitlines()
    tails = [number for number, line in enumerate(lines) if line == "resume"]
    assert len(tails) == len(conditions) - 1
    # each tail run lies after its condition's last trip and before the next sweep
    for index, number in enumerate(tails):
        trip = lines.index(f'echo "zqdata c{index}_trip_pd_swapped = $&trip"')
        sweep = next(n for n, line in enumerate(lines)
                     if line.endswith(f" condition {index + 1}"))
        assert trip < number < sweep
    last = len(conditions) - 1
    trip = lines.index(f'echo "zqdata c{last}_trip_pd_swapped = $&trip"')
    assert lines[trip + 1:] == [".endc", ".end"]


# ---------------------------------------------------------------- bench figures
def bench(monkeypatch, tmp_path, vref=VDDQ / 2, clock=(1.0, 3.0, 4.0, 8.0, 9.5)):
    """main() on stand-in steps: arrays at 40.4 and 59.4 ohm, and a CPU clock
    that reads the given values in turn."""
    readings = iter(clock)
    monkeypatch.setattr(zq, "environment",
                        lambda: (tmp_path, "h", "n", 1.2, VDDQ, 27.0, 1))
    monkeypatch.setattr(zq, "characterise",
                        lambda *arguments, **keywords: dict(data(condition()),
                                                            search_attempts=1))
    monkeypatch.setattr(zq, "run_rtl", lambda *arguments: {
        "drv_code": 35, "odt_code": 30, "timeout": 0, "steps": 40})
    monkeypatch.setattr(zq, "measure_arrays", lambda *arguments: {
        "ron": 40.4, "rtt": 59.4, "ron_untrimmed": 41.0, "rtt_untrimmed": 62.0,
        "vref": vref})
    monkeypatch.setattr(zq.cost, "cpu_seconds", lambda: next(readings))


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_main_prints_errors_and_cost_by_step(monkeypatch, tmp_path, capsys):
    bench(monkeypatch, tmp_path)
    assert zq.main() == 0
    figures = printed(capsys)
    assert figures["ron_error_pct"] == pytest.approx(1.0)
    assert figures["rtt_error_pct"] == pytest.approx(1.0)
    assert (figures["drv_code"], figures["odt_code"]) == (35, 30)
    assert figures["characterise_cpu_s"] == pytest.approx(2.0)
    assert figures["rtl_cpu_s"] == pytest.approx(1.0)
    assert figures["arrays_cpu_s"] == pytest.approx(4.0)
    assert figures["cpu_s"] == pytest.approx(9.5)


def test_main_fails_when_the_decks_draw_different_mismatch(monkeypatch, tmp_path):
    bench(monkeypatch, tmp_path, vref=VDDQ / 2 + 3 * zq.VREF_MATCH)
    with pytest.raises(zq.ZqError, match="mismatch differs"):
        zq.main()
