# ------------------------------------------------------------------------------
# test_logic.py     lane logic closed around the bit-by-bit model
# ------------------------------------------------------------------------------
import copy
import json
import os
import pathlib
import random

import cocotb
from cocotb.triggers import Timer

from rotdq import closed_loop, cost, model, scan_map, training
from rotdq.closed_loop import (ALIGN_LIMIT, ALIGN_LOSSES, ENABLE_ALIGN, ENABLE_ALL,
                               ENABLE_PERIODIC_ZQ, ENABLE_RECENTRE, ENABLE_SCAN, ENABLE_ZQ,
                               RECENTRE, RECENTRE_LIMIT, RECENTRE_MOVES, SCAN_LIMIT, ZQ_LIMIT,
                               ClosedLoop, EdgeLoss, SharedLane)

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "slow", "fast")
PHASES_PS = (0.0, 125.0, 250.0, 375.0)

SEED = 7
ZQ_STEP_LIMIT = 128
ZQ_SAMPLES = 15
ZQ_OFFSET_SIGMA_V = 4e-3    # the plan's offset target of the StrongARM comparators
SHORT_LIMIT = 20_000        # core cycles for a training without the scan
ALIGN_WORDS = 160           # core words compared after each alignment
LATENCIES = range(32)
# The drift case runs a fifth of the specification's 10^6 bits and a fifth of
# its ramps, so the drift between bursts is the same.
DRIFT_BITS = 200_000
DRIFT_SHARE = DRIFT_BITS / 1_000_000
DRIFT_TEMPERATURE = (0.0, 110.0 * DRIFT_SHARE)
DRIFT_VDDQ = (1.2, 1.2 * (1 - 0.05 * DRIFT_SHARE))
# The full-drift case runs the specification's whole ramps over its 10^6 bits,
# as the model bench does; fewer bits would sweep faster than that run.
FULL_DRIFT_BITS = 1_000_000
FULL_DRIFT_TEMPERATURE = (0.0, 110.0)
FULL_DRIFT_VDDQ = (1.2, 1.2 * (1 - 0.05))
DRIFT_MARGIN_UI = 0.2       # the specification's drift margin
# An edge is lost once this many words reached the core, inside the second
# data run, and realignment must bring words back within the limit.
LOSS_WORDS = 1600
REALIGN_LIMIT = 40_000      # core cycles
IMBALANCE_UI = 0.1          # trained point against the model's margins
IMBALANCE_MV = 40.0

_parameters = {}
_trained = {}


# ---------------------------------------------------------------- helpers
def parameters(corner):
    if corner not in _parameters:
        _parameters[corner] = model.Parameters.load(CASES / f"model_{corner}.json")
    return _parameters[corner]


def enables(corner):
    """Every phase, less ZQ where the parameters hold no ZQ characterisation.

    The ZQ cases still use the model's comparators and fail without one.
    """
    if parameters(corner).zq:
        return ENABLE_ALL
    return ENABLE_ALL & ~(ENABLE_ZQ | ENABLE_PERIODIC_ZQ)


def record(case, **figures):
    """Append a case's figures to the bench's results file."""
    path = os.environ.get("ROTDQ_LOGIC_RESULTS")
    if path:
        with open(path, "a") as results:
            results.write(json.dumps(dict(case=case, **figures)) + "\n")


async def started(dut, corner="tt", edge_loss=False, **options):
    lane = SharedLane(parameters(corner), seed=SEED, **options)
    if edge_loss:
        lane = EdgeLoss(lane)
    loop = ClosedLoop(dut, lane)
    unknown = await loop.start()
    return loop, unknown


async def trained(dut, corner, phase_ps=0.0):
    """A closed loop trained from reset, and its results and map."""
    loop, _ = await started(dut, corner, strobe_phase_ps=phase_ps)
    result = await loop.train(enables=enables(corner))
    result["map"] = await loop.read_map()
    loop.check()
    _trained[(corner, phase_ps)] = result
    return loop, result


async def trained_point(dut, corner, phase_ps):
    """A closed loop at the trained point of an earlier scan, or a new scan."""
    result = _trained.get((corner, phase_ps))
    if result is None:
        return await trained(dut, corner, phase_ps)
    loop, _ = await started(dut, corner, strobe_phase_ps=phase_ps)
    scan = result["scan"]
    await loop.train(enables=enables(corner) & (ENABLE_ZQ | ENABLE_ALIGN), limit=SHORT_LIMIT,
                     preset=(scan["vref"], result["codes"]["strobe"], scan["distance"]))
    return loop, result


def majority(compare, pu_code, pd_code, swap, which):
    votes = sum(compare(pu_code, pd_code, swap)[which] for _ in range(ZQ_SAMPLES))
    return votes * 2 > ZQ_SAMPLES


def trip(compare, which, swap, pu_code=32):
    """Code at which a comparator's majority decision turns, straight or swapped."""
    decisions = []
    for code in range(64):
        pu, pd = (code, 32) if which == 0 else (pu_code, code)
        decisions.append(majority(compare, pu, pd, swap, which) != bool(swap))
    turns = [code for code in range(1, 64) if decisions[code] != decisions[code - 1]]
    assert turns, f"comparator {which} never turns"
    return turns[0]


def expected_codes(corner, pu_code):
    """Termination and driver codes from the model's own comparators.

    A loop that dithers between the codes either side of a turn averages to
    half a code below the first code past it.
    """
    reference = model.Lane(parameters(corner), seed=SEED + 100)
    compare = reference.zq_compare
    termination = (trip(compare, 0, 0) + trip(compare, 0, 1)) / 2 - 0.5
    driver = (trip(compare, 1, 0, pu_code) + trip(compare, 1, 1, pu_code)) / 2 - 0.5
    return termination, driver


def streamer(loop, words):
    """Phase hook that starts the core's stream when normal operation begins."""
    def start(phase):
        if phase == closed_loop.PHASE_NORMAL:
            loop.start_stream(lambda: words.getrandbits(16))
    return start


async def stream_words(loop, count, limit):
    """Wait until count words reached the core; returns the stream."""
    for _ in range(limit // 64):
        await Timer(64 * closed_loop.CORE_PERIOD_PS, unit="ps")
        loop.check()
        if len(loop.stream.received) >= count:
            return loop.stream
    raise AssertionError(f"{len(loop.stream.received)} of {count} words reached the core")


# ---------------------------------------------------------------- reset
@cocotb.test()
async def reset_outputs_known(dut):
    """Every output bit is 0 or 1 after reset, with the reset codes applied."""
    loop, unknown = await started(dut)
    record("reset", unknown_bits=unknown)
    assert unknown == 0, f"{unknown} output bits unknown after reset"
    codes = loop.codes()
    assert codes == closed_loop.RESET_CODES
    status = await loop.status()
    assert status["phase"] == 0 and not any(status["flags"].values())
    loop.stop()


# ---------------------------------------------------------------- ZQ
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def zq_converges(dut, corner):
    """ZQ ends on the model's trip codes at each corner, with no flag."""
    loop, _ = await started(dut, corner)
    result = await loop.train(enables=ENABLE_ZQ, limit=SHORT_LIMIT)
    loop.stop()
    flags = result["status"]["flags"]
    assert not flags["zq_timeout"] and not flags["zq_limit"]
    codes = result["codes"]
    termination, driver = expected_codes(corner, codes["termination"])
    record("zq_converges", corner=corner, termination=codes["termination"],
           driver=codes["driver"], expected_termination=termination, expected_driver=driver)
    assert abs(codes["termination"] - termination) <= 1.0, (codes, termination)
    assert abs(codes["driver"] - driver) <= 1.0, (codes, driver)


def offset_comparator(lane, offset_v):
    """The lane's ZQ comparators with offset_v more input offset.

    The offset lowers the straight trip and raises the swapped one, as the
    swap switches exchange the comparator's inputs.
    """
    from rotdq import zq
    replicas = zq.Replicas(copy.deepcopy(lane.parameters.zq))
    for condition in replicas.conditions:
        for comparator in ("pu", "pd"):
            condition["trips"][comparator]["straight"] -= offset_v
            condition["trips"][comparator]["swapped"] += offset_v

    def compare(pu_code, pd_code, swap):
        return replicas.compare(pu_code, pd_code, swap, lane.random, lane.temperature, lane.vddq)
    return compare


# Calibration tracks from the codes it holds, so each order starts the
# second offset from the first one's result.
@cocotb.test()
@cocotb.parametrize(order=[(3, -3), (-3, 3)])
async def zq_comparator_offset(dut, order):
    """Offsets of plus and minus 3 sigma in either order leave the codes within a code."""
    loop, _ = await started(dut)
    straight_shift = []
    results = []
    for sigmas in order:
        compare = offset_comparator(loop.lane, sigmas * ZQ_OFFSET_SIGMA_V)
        loop.comparator = compare
        result = await loop.train(enables=ENABLE_ZQ, limit=SHORT_LIMIT)
        assert not result["status"]["flags"]["zq_timeout"]
        results.append(result["codes"])
        straight_shift.append(trip(compare, 0, 0) - trip(loop.lane.zq_compare, 0, 0))
    loop.stop()
    termination, driver = expected_codes("tt", results[-1]["termination"])
    record("zq_comparator_offset", order=order, codes=results, straight_shift=straight_shift,
           expected_termination=termination, expected_driver=driver)

    # the offset moves a straight trip by codes, the mean by at most one
    assert min(abs(shift) for shift in straight_shift) >= 2, straight_shift
    for codes in results:
        assert abs(codes["termination"] - termination) <= 1.0, (codes, termination)
        assert abs(codes["driver"] - driver) <= 1.0, (codes, driver)


# A comparator that never toggles must end each phase after STEP_LIMIT
# decisions, so a time-out counter that never advances fails here.
@cocotb.test()
@cocotb.parametrize(level=[0, 1])
async def zq_stuck_comparator(dut, level):
    """A stuck comparator raises the ZQ time-out within its count and keeps the reset codes."""
    loop, _ = await started(dut)
    loop.comparator = lambda pu_code, pd_code, swap: (level, level)
    result = await loop.train(enables=ENABLE_ZQ, limit=SHORT_LIMIT)
    loop.stop()
    flags = result["status"]["flags"]
    steps = loop.comparator_steps
    record("zq_stuck", level=level, steps=steps, flags=flags)
    assert flags["zq_timeout"], "no ZQ time-out"
    assert not flags["zq_limit"], "the trainer's limit ended ZQ, not the step count"
    assert steps <= ZQ_STEP_LIMIT + 1, f"time-out after {steps} decisions"
    assert result["codes"]["driver"] == 32 and result["codes"]["termination"] == 32
    assert result["status"]["phase"] == closed_loop.PHASE_NORMAL


# ---------------------------------------------------------------- scan
@cocotb.test()
@cocotb.parametrize(corner=CORNERS)
async def scan_and_centre(dut, corner):
    """The scan centres on the largest open rectangle, as the reference finds it."""
    loop, result = await trained(dut, corner)
    loop.stop()
    flags = result["status"]["flags"]
    assert result["status"]["trained"], flags
    assert not any(flags[name] for name in ("scan_no_open", "scan_limit", "ui_default",
                                            "fine_missing", "align_limit", "move_limit"))

    # the logic's choice against the reference on the same map
    reference = scan_map.centre(result["map"])
    scan = result["scan"]
    assert reference is not None
    assert (scan["vref"], scan["strobe"], scan["distance"]) == \
        (reference.vref, reference.strobe, reference.distance), (scan, reference)
    eye = scan_map.coarse(result["map"])
    assert (scan["left_window"], scan["right_window"], scan["codes_per_ui"]) == \
        (eye.left_window, eye.right_window, eye.codes_per_ui)

    # the trained point against the model's margins
    codes = model.Codes(**result["codes"])
    margins = model.margins(parameters(corner), codes)
    record("scan_and_centre", corner=corner, codes=result["codes"], scan=scan,
           timing_left_ui=margins.timing_left_ui, timing_right_ui=margins.timing_right_ui,
           voltage_high_mv=margins.voltage_high_mv, voltage_low_mv=margins.voltage_low_mv)
    assert margins.timing_ui > 0 and margins.voltage_mv > 0, margins
    assert abs(margins.timing_left_ui - margins.timing_right_ui) <= IMBALANCE_UI, margins
    assert abs(margins.voltage_high_mv - margins.voltage_low_mv) <= IMBALANCE_MV, margins


# At 0 C the crossings of the lowest Vref codes fall between the coarse
# samples on the typical parameter set, as at the start of the drift run.
@cocotb.test()
async def scan_at_the_cold_end(dut):
    """At 0 C the scan measures the codes per UI and centres as the reference does."""
    corner = "tt"
    loop, _ = await started(dut, corner)
    loop.lane.set_conditions(temperature=DRIFT_TEMPERATURE[0], vddq=DRIFT_VDDQ[0])
    result = await loop.train(enables=enables(corner))
    rows = await loop.read_map()
    loop.stop()
    flags = result["status"]["flags"]
    assert result["status"]["trained"], flags
    assert not any(flags[name] for name in ("scan_no_open", "scan_limit", "ui_default",
                                            "fine_missing"))

    reference = scan_map.centre(rows)
    eye = scan_map.coarse(rows)
    scan = result["scan"]
    assert (scan["vref"], scan["strobe"], scan["codes_per_ui"]) == \
        (reference.vref, reference.strobe, eye.codes_per_ui), (scan, reference, eye)

    codes = model.Codes(**result["codes"])
    margins = model.margins(parameters(corner), codes, temperature=DRIFT_TEMPERATURE[0],
                            vddq=DRIFT_VDDQ[0])
    record("scan_at_the_cold_end", codes=result["codes"], scan=scan,
           timing_left_ui=margins.timing_left_ui, timing_right_ui=margins.timing_right_ui,
           voltage_high_mv=margins.voltage_high_mv, voltage_low_mv=margins.voltage_low_mv)
    assert abs(margins.timing_left_ui - margins.timing_right_ui) <= IMBALANCE_UI, margins
    assert abs(margins.voltage_high_mv - margins.voltage_low_mv) <= IMBALANCE_MV, margins


@cocotb.test()
async def scan_without_open_point(dut):
    """A receiver that sees no eye raises the flag, keeps the reset codes and goes on."""
    loop, _ = await started(dut)
    noise = random.Random(SEED)
    loop.rx_override = lambda byte: noise.getrandbits(8)
    result = await loop.train(enables=enables("tt"))
    loop.stop()
    flags = result["status"]["flags"]
    record("scan_without_open_point", flags=flags, codes=result["codes"])
    assert flags["scan_no_open"] and flags["align_limit"]
    assert not flags["scan_limit"]
    codes = result["codes"]
    assert (codes["vref"], codes["strobe"]) == (32, 128)
    assert result["status"]["phase"] == closed_loop.PHASE_NORMAL
    phases = {phase for _, phase, _ in loop.trace}
    assert 4 not in phases, "the fine scan ran without an open point"


# ---------------------------------------------------------------- alignment
@cocotb.test()
@cocotb.parametrize(phase_ps=PHASES_PS)
async def alignment_at_every_slip(dut, phase_ps):
    """One scan a strobe phase, then alignment from the trained point at 32 latencies."""
    loop, result = await trained_point(dut, "tt", phase_ps)
    scan = result["scan"]
    slips = []
    for latency in LATENCIES:
        loop.lane = SharedLane(parameters("tt"), seed=SEED + latency, latency_bits=latency,
                               strobe_phase_ps=phase_ps)

        # The core streams from the entry into normal operation, as a core
        # that waits for the link would; words in flight when the lane
        # changed are lost by design.
        words = random.Random(latency)
        loop.on_phase = streamer(loop, words)
        aligned = await loop.train(enables=ENABLE_ALIGN, limit=SHORT_LIMIT,
                                   preset=(scan["vref"], result["codes"]["strobe"],
                                           scan["distance"]))
        loop.on_phase = None
        assert aligned["status"]["trained"], (latency, aligned["status"])
        stream = await stream_words(loop, ALIGN_WORDS, SHORT_LIMIT)
        assert stream.received[:ALIGN_WORDS] == stream.sent[:ALIGN_WORDS], \
            f"words differ at latency {latency}"
        slips.append(aligned["status"]["slip"])
        loop.stop_stream()
    loop.stop()
    record("alignment_at_every_slip", phase_ps=phase_ps, slips=slips)
    assert sorted(set(slips)) == list(range(16)), slips


# ---------------------------------------------------------------- re-centring
@cocotb.test()
async def recentring_under_drift(dut):
    """The centre follows a drift ramp while the core streams without pause."""
    corner = "tt"
    start_v, end_v = DRIFT_VDDQ
    loop, _ = await started(dut, corner)
    loop.lane.set_conditions(temperature=DRIFT_TEMPERATURE[0], vddq=start_v)
    loop.on_phase = streamer(loop, random.Random(SEED))
    result = await loop.train(enables=enables(corner))
    assert result["status"]["trained"]
    settings = {"bits": DRIFT_BITS, "seed": SEED, "temperature": DRIFT_TEMPERATURE,
                "vddq_start": start_v, "vddq_end": end_v,
                "data_words": 1024, "idle_words": 32}
    records, errors, bits = await closed_loop.stream_under_drift(loop, settings)
    loop.stop()
    passes = (await loop.read(RECENTRE)) >> 16
    moves = await loop.read(RECENTRE_MOVES)
    status = await loop.status()
    flags = status["flags"]

    # margins about the point the logic holds at the end of the ramp
    final = loop.codes()
    margins = model.margins(parameters(corner), final, temperature=DRIFT_TEMPERATURE[1],
                            vddq=end_v)
    record("recentring_under_drift", bits=bits, errors=errors, passes=passes, moves=moves,
           trained=result["codes"], final=final.__dict__, flags=flags,
           timing_left_ui=margins.timing_left_ui, timing_right_ui=margins.timing_right_ui)
    assert bits >= DRIFT_BITS and errors == 0, (bits, errors)
    assert passes >= len(records) - 2, (passes, len(records))
    assert moves >= 1, "the centre never moved under the ramp"
    assert not any(flags[name] for name in ("pass_skipped", "pass_overrun", "recentre_limit",
                                            "align_lost", "zq_timeout", "zq_limit"))
    assert margins.timing_ui >= 0.2, margins


@cocotb.test()
async def recentring_under_full_drift(dut):
    """The centre follows the full ramps over 10^6 bits while the core streams."""
    corner = "tt"
    start_cpu = cost.cpu_seconds()
    start_v, end_v = FULL_DRIFT_VDDQ
    loop, _ = await started(dut, corner)
    loop.lane.set_conditions(temperature=FULL_DRIFT_TEMPERATURE[0], vddq=start_v)
    loop.on_phase = streamer(loop, random.Random(SEED))
    result = await loop.train(enables=enables(corner))
    assert result["status"]["trained"], result["status"]
    settings = {"bits": FULL_DRIFT_BITS, "seed": SEED, "temperature": FULL_DRIFT_TEMPERATURE,
                "vddq_start": start_v, "vddq_end": end_v,
                "data_words": training.DATA_WORDS, "idle_words": training.IDLE_WORDS}
    records, errors, bits = await closed_loop.stream_under_drift(loop, settings)
    loop.stop()
    passes = (await loop.read(RECENTRE)) >> 16
    moves = await loop.read(RECENTRE_MOVES)
    flags = (await loop.status())["flags"]

    # margins about the point the logic holds at the end of the ramps
    final = loop.codes()
    margins = model.margins(parameters(corner), final, temperature=FULL_DRIFT_TEMPERATURE[1],
                            vddq=end_v)
    strobes = [entry["codes"][3] for entry in records]
    record("recentring_under_full_drift", bits=bits, errors=errors, passes=passes,
           steps=len(records), moves=moves, trained=result["codes"], final=final.__dict__,
           strobe_low=min(strobes), strobe_high=max(strobes), flags=flags,
           timing_left_ui=margins.timing_left_ui, timing_right_ui=margins.timing_right_ui,
           voltage_high_mv=margins.voltage_high_mv, voltage_low_mv=margins.voltage_low_mv,
           cpu_s=cost.cpu_seconds() - start_cpu)

    # words that never reached the core count 16 errors each
    assert bits >= FULL_DRIFT_BITS and errors == 0, (bits, errors)
    assert passes >= len(records) - 2, (passes, len(records))
    assert moves >= 1, "the centre never moved under the ramps"
    assert not any(flags.values()), flags
    assert margins.timing_ui >= DRIFT_MARGIN_UI, margins


# ---------------------------------------------------------------- lost strobe edge
# In the data run the misframed words reach the core until the start word
# after the next burst fails to match; in a burst, while the re-centring
# probe walks the code, the start word that follows fails at once.
@cocotb.test()
@cocotb.parametrize(moment=("data", "burst"))
async def strobe_edge_lost(dut, moment):
    """One strobe edge lost in normal operation: flagged, realigned, no misframed word good."""
    corner = "tt"
    loop, _ = await started(dut, corner, edge_loss=True)
    loop.on_phase = streamer(loop, random.Random(SEED))
    cached = _trained.get((corner, 0.0))
    if cached is None:
        result = await loop.train(enables=enables(corner))
    else:
        scan = cached["scan"]
        result = await loop.train(enables=enables(corner) & ~ENABLE_SCAN, limit=SHORT_LIMIT,
                                  preset=(scan["vref"], cached["codes"]["strobe"],
                                          scan["distance"]))
    assert result["status"]["trained"], result["status"]
    slip = result["status"]["slip"]

    # the edge is lost once, at the moment asked for
    marks = {"lost": None, "strobe": loop.codes().strobe, "normal": None}

    def lose(closed):
        strobe = closed.codes().strobe
        walking = abs(strobe - marks["strobe"]) >= 2
        marks["strobe"] = strobe
        if marks["lost"] is not None or len(closed.stream.received) < LOSS_WORDS:
            return
        if moment == "data" or walking:
            closed.lane.lose_edge()
            marks["lost"] = closed.core_cycles

    def normal(phase):
        if phase == closed_loop.PHASE_NORMAL and marks["lost"] is not None:
            marks["normal"] = loop.core_cycles

    loop.on_phase = normal
    loop.cycle_hook = lose
    for _ in range(REALIGN_LIMIT // 64):
        await Timer(64 * closed_loop.CORE_PERIOD_PS, unit="ps")
        loop.check()
        if marks["normal"] is not None and \
                sum(cycle > marks["normal"] for cycle in loop.stream.cycles) >= ALIGN_WORDS:
            break
    loop.cycle_hook = None
    loop.on_phase = None
    loop.stop_stream()
    status = await loop.status()
    losses = await loop.read(ALIGN_LOSSES)
    loop.stop()

    stream = loop.stream
    good, skipped = closed_loop.stream_runs(stream.sent, stream.received)
    bad = [cycle for cycle, flag in zip(stream.cycles, good) if not flag]
    after = [flag for cycle, flag in zip(stream.cycles, good)
             if marks["normal"] is not None and cycle > marks["normal"]]
    flags = status["flags"]
    record("strobe_edge_lost", moment=moment, lost_cycle=marks["lost"],
           normal_cycle=marks["normal"], edge_losses=loop.lane.losses, align_losses=losses,
           slip_before=slip, slip_after=status["slip"], words=len(good),
           bad_words=len(bad), good_after=sum(after), skipped=skipped, flags=flags)

    assert len(loop.lane.losses) == 1, loop.lane.losses
    assert marks["normal"] is not None, "normal operation not entered again"
    assert flags["align_lost"] and losses == 1, (flags, losses)
    assert status["trained"] and status["phase"] == closed_loop.PHASE_NORMAL, status
    assert not any(flags[name] for name in ("align_limit", "move_limit", "recentre_limit",
                                            "pass_overrun", "pass_skipped", "zq_timeout",
                                            "zq_limit")), flags

    # two bits fewer in the stream: the word starts two bits earlier
    assert status["slip"] == (slip - 2) % 16, (slip, status["slip"])

    # Every misframed word that reached the core is bad, none after the
    # realignment is, and the misframed run ends within one burst period.
    assert all(marks["lost"] <= cycle < marks["normal"] for cycle in bad), bad[:4]
    assert all(after) and len(after) >= ALIGN_WORDS, (sum(after), len(after))
    assert len(bad) <= training.DATA_WORDS + training.IDLE_WORDS, len(bad)
    if moment == "data":
        assert bad, "no misframed word reached the core"
        misframed = [flag for cycle, flag in zip(stream.cycles, good)
                     if bad[0] <= cycle < marks["normal"]]
        assert not any(misframed), "a word between misframed words counted as good"


# ---------------------------------------------------------------- time-outs
@cocotb.test()
async def every_phase_times_out(dut):
    """Each phase ends at its own limit with its flag, and the run goes on."""
    loop, _ = await started(dut)
    loop.comparator = lambda pu_code, pd_code, swap: (0, 0)
    await loop.write(ZQ_LIMIT, 40)
    await loop.write(SCAN_LIMIT, 3000)
    await loop.write(ALIGN_LIMIT, 8)
    result = await loop.train(enables=ENABLE_ALL, limit=SHORT_LIMIT)
    flags = result["status"]["flags"]
    record("every_phase_times_out", flags=flags, codes=result["codes"])
    assert flags["zq_limit"] and flags["scan_limit"] and flags["align_limit"], flags
    assert not flags["scan_no_open"] and not flags["zq_timeout"]
    assert (result["codes"]["vref"], result["codes"]["strobe"]) == (32, 128)
    assert result["status"]["phase"] == closed_loop.PHASE_NORMAL

    # re-centring reports once a burst period, so a shorter limit must trip
    await loop.write(ALIGN_LIMIT, 4096)
    await loop.write(RECENTRE_LIMIT, 300)
    result = await loop.train(enables=ENABLE_ALIGN | ENABLE_RECENTRE, limit=SHORT_LIMIT,
                              preset=(30, 118, 20))
    await Timer(1200 * closed_loop.CORE_PERIOD_PS, unit="ps")
    flags = (await loop.status())["flags"]
    loop.stop()
    assert result["status"]["trained"]
    assert flags["recentre_limit"] and not flags["align_limit"], flags


# ---------------------------------------------------------------- strobe seams
@cocotb.test()
async def strobe_across_every_seam(dut):
    """The strobe code walks 0 to 255 and back, one code a dqs_d cycle."""
    loop, _ = await started(dut)
    for target in (0, 255, 0):
        await loop.train(enables=0, preset=(32, target, 0), limit=SHORT_LIMIT)
        assert loop.codes().strobe == target
    loop.stop()
    changes = int(dut.strobe_changes.value)
    jumps = int(dut.strobe_jumps.value)
    up = int(dut.seams_up.value)
    down = int(dut.seams_down.value)
    record("strobe_across_every_seam", changes=changes, jumps=jumps)
    assert jumps == 0, f"{jumps} code changes larger than one code"
    assert changes == 128 + 255 + 255, changes
    assert up == down == (1 << 31) - 1, (hex(up), hex(down))
