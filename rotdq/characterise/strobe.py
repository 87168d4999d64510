# ------------------------------------------------------------------------------
# strobe.py           strobe path: code table and insertion at anchor codes
# ------------------------------------------------------------------------------
"""Delay of the strobe path against code, and its absolute timing.

dly_line's coarse chain has a fixed input, so the strobe always runs
through all of it; the code picks a tap (code >> 3) and a fine load behind
the tap select (code & 7), and an 8-bit register clocked on the rising edge
of the line's own out holds the code in effect (held0..2 fine bits, held3..7
tap bits in Gray), cleared to code 0 while rst_n is low.  The delay of code c
is therefore the tap delay of c >> 3 plus the fine step of c & 7, and the
runs are:

    walk       transient: dqs_rx, dly_line, both slicers and des8 on a bench
               strobe while the code walks every tap at fine code 0 and the
               eight fine codes at FINE_TAPS; each pin edge is timed under
               the code read from the held nodes just before it
    insertion  transient: the whole strobe path from the bench clock
               (replicas, drivers, pads, channel, terminations, dqs_rx,
               dly_line, slicers and des8 as in the lane) at the line's
               reset code

The walk gives the code table relative to the strobe node; the insertion
gives the absolute slicer clock instants with des8's own clock tree as the
load.  The chain's input is fixed, so the strobe node's timing does not
depend on the code, and the instant of any code is the insertion's plus
the table's step from the reset code to it.
"""
import dataclasses

import numpy as np

from rotdq.characterise.decks import (CLOCK_DELAY, CharacteriseError, Deck, UI, code_sources,
                                      crossing_list, pwl, run, slot_of, slot_time,
                                      strobe_path, transient, waves)

PERIOD            = 2 * UI
STROBE_SOURCE_OHM = 50
ANCHOR_CODES      = (16, 128, 240)    # codes whose absolute instants the model interpolates
FINE_TAPS         = (0, 15, 31)       # taps whose eight fine codes are walked

# ---------------------------------------------------------------- schedule
WALK_START    = 1.0e-9     # first bench strobe rise
RESET_RELEASE = 0.5e-9     # line and des8 leave reset before the first strobe edge
WALK_LEAD     = 3          # states at code 0 before the walk
WALK_TAIL     = 4          # periods after the last state, for its edges to leave
TAP_HOLD      = 3          # states the code before a retried one is held
CODE_DELAY    = 250e-12    # sequencer state change after the rising edge of out

# ---------------------------------------------------------------- reading edges
# The register clocks on the line's internal out, ahead of the pin by the
# clock drivers, and its held nodes can take 300 ps to settle, so a rising
# pin edge is read from 450 to 120 ps before it.  A falling pin edge leaves
# half a period after a register clock and is read just before it.
# Windows: (start, end) before the pin edge.
HELD_WINDOWS  = {"rise": (0.45e-9, 0.12e-9), "fall": (0.15e-9, 0.03e-9)}
SOLID         = 0.25       # a held node within this share of a rail holds its bit
PAIR_LIMIT    = 0.3e-9     # farthest a pin edge may lie from its expected delay
SPREAD_LIMIT  = 10e-12     # largest spread of one code's delays
FINE_LIMIT    = 1e-12      # a fine code may lie this much below the one before


def walk_codes():
    """Every tap at fine code 0 and every fine code at FINE_TAPS, upwards.

    The walk moves one tap at a time, so one Gray bit changes at each tap
    step, and the delay grows by about a step between neighbours.
    """
    codes = []
    for tap in range(32):
        fines = range(8) if tap in FINE_TAPS else range(1)
        codes += [8 * tap + fine for fine in fines]
    return codes


@dataclasses.dataclass(frozen=True)
class Schedule:
    """Bench strobe rises, the sequencer's codes in order, and the end of a walk."""

    rises:   np.ndarray
    states:  list
    stop:    float


# ---------------------------------------------------------------- quiet edges
# An edge in flight while the held tap bits change comes up to 11 ps early
# or late at odd taps, while a change of the port code or of the held fine
# bits moves it by under 1 ps (schematic, tt, line at 8e82bb7).  The lane
# holds its code for thousands of edges, so a code is timed only by quiet
# edges, whose flight saw the held tap bits stand still (see quiet).  A code
# that moves the tap is held long enough for one at its expected delay, and
# a fine step for one state: EXPECTED_* follow the tt walk, and a code left
# without a quiet edge at another corner is taken again in the retry run.
EXPECTED_FIRST = 0.62e-9    # rising pin delay at code 0
EXPECTED_SLOPE = 8.2e-12    # rising pin delay per code
SETTLE         = 0.45e-9    # register clock to held nodes settled, with margin
QUIET_LEAD     = 0.1e-9     # held tap bits read from this before the node edge


def quiet_hold(code, previous):
    """States to hold code after previous for one quiet edge at the
    expected delay: one where the tap stays."""
    if code >> 3 == previous >> 3:
        return 1
    expected = EXPECTED_FIRST + EXPECTED_SLOPE * code
    return int(np.ceil((expected + SETTLE) / PERIOD))


def walk_schedule(codes, lead=WALK_LEAD, hold=None, tail=WALK_TAIL):
    """Code 0 for lead states, then each code of codes for hold states, or
    for quiet_hold states where hold is None.

    The sequencer moves one state on each rising edge of out, so a state
    lasts one strobe period; the line takes it at the next rising edge and
    times the falling and rising edges after that.  A tap bit of the
    register can take most of a period to settle, and only quiet edges are
    timed (see quiet).
    """
    states = [0] * lead
    for code in codes:
        states += [code] * (quiet_hold(code, states[-1]) if hold is None else hold)
    periods = len(states) + tail
    rises = WALK_START + PERIOD * np.arange(periods)
    return Schedule(rises=rises, states=states, stop=float(rises[-1] + PERIOD))


def state_table(codes):
    """d_state table: state k drives code k and moves to k + 1 on each clock."""
    lines = ["* state, c0..c7, input, next state"]
    for index, code in enumerate(codes):
        bits = " ".join(f"{(code >> bit) & 1}s" for bit in range(8))
        following = min(index + 1, len(codes) - 1)
        lines.append(f"{index} {bits} 0 -> {following}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- deck parts

def bench_strobe(deck, rises, low, high, rise_time, fall_time):
    """Differential bench strobe into the far pads through 50 ohm.

    dqs_t crosses its mid-level rising at each time in rises and falling
    half a cycle later; dqs_c is its complement.  The edges are linear ramps
    of the far-end rise and fall times, between the far-end levels.
    """
    points_t = [(0.0, low)]
    points_c = [(0.0, high)]
    for rise in rises:
        fall = rise + UI
        points_t += [(rise - rise_time / 2, low), (rise + rise_time / 2, high),
                     (fall - fall_time / 2, high), (fall + fall_time / 2, low)]
        points_c += [(rise - fall_time / 2, high), (rise + fall_time / 2, low),
                     (fall - rise_time / 2, low), (fall + rise_time / 2, high)]
    deck.section("bench strobe")
    deck.add(f"vdqs_t       dqs_t_source 0 pwl({pwl(points_t)})",
             f"vdqs_c       dqs_c_source 0 pwl({pwl(points_c)})",
             f"rdqs_t       dqs_t_source dqs_t_far {STROBE_SOURCE_OHM}",
             f"rdqs_c       dqs_c_source dqs_c_far {STROBE_SOURCE_OHM}",
             "xpad_t_far   dqs_t_far vddq 0 pad_esd",
             "xpad_c_far   dqs_c_far vddq 0 pad_esd")


def sequencer(deck, state_file):
    """Strobe code from a state machine clocked by the line's own out.

    The logic's code register stands in as an XSPICE state machine, which
    moves to its next code CODE_DELAY after each rising edge of out, well
    inside the line's setup and hold, and drives the code pins through
    40 ps ramps; kit buffers there cost a tenth of the walk's devices.
    """
    vdd = deck.conditions.vdd
    bits = " ".join(f"code{bit}" for bit in range(8))
    pins = " ".join(f"sc{bit}" for bit in range(8))
    deck.section("strobe code")
    deck.add("aclock       [dqs_d] [out_digital] clock_bridge",
             f".model clock_bridge adc_bridge(in_low={0.3 * vdd:.4f} in_high={0.7 * vdd:.4f} "
             f"rise_delay=1p fall_delay=1p)",
             "vground      ground 0 0",
             "aenable      [ground] [low_digital] clock_bridge",
             f"acodes       [low_digital] out_digital low_digital [{bits}] sequencer",
             f".model sequencer d_state(clk_delay={CODE_DELAY:.3e} reset_delay=30p "
             f"state_file=\"{state_file}\" reset_state=0)",
             f"adrive       [{bits}] [{pins}] code_bridge",
             f".model code_bridge dac_bridge(out_low=0 out_high={vdd:.4f} t_rise=40p t_fall=40p)")


def reset(deck):
    """rst_n of the line and des8: low from the start, released once."""
    vdd = deck.conditions.vdd
    deck.section("reset")
    deck.add(f"vreset       reset_source 0 pwl(0 0 {RESET_RELEASE:.4e} 0 "
             f"{RESET_RELEASE + 50e-12:.4e} {vdd:.4f})",
             "xreset       rst_n reset_source vdd_bench 0 sg13g2_buf_2")


DES8_PIN_LOAD = "20f"      # des8's clock net behind each pin buffer, in the walk


def receiver(deck, des8=True):
    """dqs_rx, dly_line, both slicers on idle data and des8, as in lane_rx.

    Without des8, each strobe phase drives des8's own pin buffer into a
    capacitor in place of the clock tree behind it; the walk times codes
    against each other, and the insertion runs hold the whole of des8.
    """
    deck.add(f"vvref        vref_bench 0 {0.76 * deck.conditions.vddq:.4f}",
             f"vdata        data_idle 0 {0.9 * deck.conditions.vddq:.4f}")
    deck.section("strobe receiver, slicers and des8")
    deck.add("xdqs_rx      dqs_t_far dqs_c_far strobe vdd 0 dqs_rx",
             "xdelay       strobe sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7 rst_n dqs_d dqs_d_b vdd 0 dly_line",
             "xslicer_rise data_idle vref_bench dqs_d d_rise rise_qb vdd 0 slicer",
             "xslicer_fall data_idle vref_bench dqs_d_b d_fall fall_qb vdd 0 slicer")
    if des8:
        deck.add("xdes8        d_rise d_fall dqs_d dqs_d_b rst_n q0 q1 q2 q3 q4 q5 q6 q7 rx_clk250",
                 "+            vdd 0 des8")
    else:
        deck.add("xdes_rise    dqs_d clock_high clock_high_b vdd 0 des_buffer",
                 "xdes_fall    dqs_d_b clock_low clock_low_b vdd 0 des_buffer",
                 f"cdes_rise    clock_high 0 {DES8_PIN_LOAD}",
                 f"cdes_fall    clock_low 0 {DES8_PIN_LOAD}")


HELD_VECTORS = [f"v(xdelay.held{bit})" for bit in range(8)]
WALK_VECTORS = ["v(strobe)", "v(dqs_d)", "v(dqs_d_b)"] + HELD_VECTORS


def walk_deck(folder, header, netlist, conditions, strobe_levels, strobe_edges, codes,
              name="walk", hold=None, schedule=None):
    low, high = strobe_levels
    rise_time, fall_time = strobe_edges
    if schedule is None:
        schedule = walk_schedule(codes, hold=hold)
    (folder / f"{name}.state").write_text(state_table(schedule.states))
    deck = Deck("rotdq model characterisation, strobe walk", header, netlist, conditions)
    deck.supplies("vdd", "vddq", "vdd_bench")
    bench_strobe(deck, schedule.rises, low, high, rise_time, fall_time)
    sequencer(deck, f"{name}.state")
    reset(deck)
    receiver(deck, des8=False)
    return deck.write(folder, name, transient(schedule.stop, WALK_VECTORS, name)), schedule


# ---------------------------------------------------------------- held code

def held_codes(data, vdd, instants):
    """Code in dly_line's register at each instant, or -1 where a held node
    lies between SOLID and 1 - SOLID of the supply.

    held0..2 are the fine bits as they are and held3..7 the tap bits in
    Gray, g(k) = t(k) xor t(k+1), which is undone from bit 7 down.
    """
    levels = []
    for name in HELD_VECTORS:
        if name not in data:
            raise CharacteriseError(f"the run saved no {name}")
        levels.append(np.interp(instants, data["time"], data[name]) / vdd)
    levels = np.array(levels)
    bits = (levels > 0.5).astype(int)
    binary = [None] * 8
    binary[7] = bits[7]
    for bit in range(6, 2, -1):
        binary[bit] = bits[bit] ^ binary[bit + 1]
    for bit in range(3):
        binary[bit] = bits[bit]
    code = sum(value << bit for bit, value in enumerate(binary))
    solid = np.all((levels < SOLID) | (levels > 1 - SOLID), axis=0)
    return np.where(solid, code, -1)


def steady_code(data, vdd, edge, sense="rise"):
    """Code that made a pin edge of the rising (dqs_d) or falling (dqs_d_b)
    slicer: one solid code over its window before the edge, or -1."""
    start, end = HELD_WINDOWS[sense]
    instants = edge - np.linspace(end, start, 9)
    instants = instants[instants >= data["time"][0]]
    codes = held_codes(data, vdd, instants)
    return int(codes[0]) if codes.size and np.all(codes == codes[0]) else -1


def quiet(data, vdd, code, node, edge):
    """Whether the register held the tap bits of code, solid, from
    QUIET_LEAD before the node edge to the pin edge."""
    if node - QUIET_LEAD < data["time"][0]:
        return False
    instants = np.linspace(node - QUIET_LEAD, edge, 4 + int((edge - node) / 50e-12))
    # held3..7 against the Gray tap bits of code
    tap = code >> 3
    gray = tap ^ (tap >> 1)
    for bit in range(3, 8):
        if HELD_VECTORS[bit] not in data:
            raise CharacteriseError(f"the run saved no {HELD_VECTORS[bit]}")
        level = np.interp(instants, data["time"], data[HELD_VECTORS[bit]]) / vdd
        wanted = (gray >> (bit - 3)) & 1
        if np.any(level < 1 - SOLID) if wanted else np.any(level > SOLID):
            return False
    return True


def flights(data, vdd, node_sense, pin, guess=None):
    """Delay of every pin edge from its strobe node edge, under its held code.

    The first pin edge after the first node edge belongs to it: the line
    stood still in reset before the strobe started, and its delay at code 0
    is under a period.  That edge left a line that had stood still, so it
    fixes the whole periods of the delay and is not timed.  Each later pin edge is paired with the node edge one
    expected delay before it: guess(code) where given, else the delay of the
    edge paired last, since the walk moves the delay by about a step at a
    time.  Only quiet edges are returned (see quiet); the others are paired
    to carry the expected delay along.  Returns {code: [delays]}.
    """
    time = data["time"]
    half = vdd / 2
    nodes = crossing_list(time, data["v(strobe)"], half, node_sense)
    pins = crossing_list(time, data[pin], half, "rise")
    if nodes.size < 2 or pins.size < 2:
        raise CharacteriseError("walk: the strobe did not run through the line")
    later = pins[pins > nodes[0]]
    if later.size == 0:
        raise CharacteriseError("walk: no pin edge followed the first strobe edge")
    last = float(later[0] - nodes[0])
    result = {}
    for edge in later[1:]:
        code = steady_code(data, vdd, edge, node_sense)
        if code < 0:
            continue
        expected = guess(code) if guess is not None else last
        node = nodes[np.argmin(np.abs(nodes - (edge - expected)))]
        delay = float(edge - node)
        if abs(delay - expected) > PAIR_LIMIT:
            continue
        if quiet(data, vdd, code, node, edge):
            result.setdefault(code, []).append(delay)
        last = delay
    return result


def median_delays(found, codes, what):
    """Delay of each code, which must be timed: its last edge, the one that
    left the longest after the code took effect, within SPREAD_LIMIT of
    every other edge of the code."""
    missing = sorted(set(codes) - set(found))
    if missing:
        raise CharacteriseError(f"{what}: no settled edge at codes {missing}")
    result = {}
    for code in codes:
        values = found[code]
        if np.ptp(values) > SPREAD_LIMIT:
            raise CharacteriseError(f"{what}: code {code} gave delays that differ by "
                                    f"{np.ptp(values) * 1e12:.1f} ps")
        result[code] = float(values[-1])
    return result


def input_delay(data, vdd, rises, sense):
    """Bench strobe crossing to the strobe node, the median over the run."""
    nodes = crossing_list(data["time"], data["v(strobe)"], vdd / 2, sense)
    bench = np.asarray(rises) + (0.0 if sense == "rise" else UI)
    delays = [node - bench[bench < node][-1] for node in nodes if np.any(bench < node)]
    if not delays:
        raise CharacteriseError("walk: the strobe node never followed the bench strobe")
    return float(np.median(delays))


# ---------------------------------------------------------------- code table

@dataclasses.dataclass(frozen=True)
class StrobeTable:
    """Rising pin delays from the strobe node of the codes walked.

    rise[code] is the rising-edge slicer's clock pin (dqs_d rising) after
    the strobe node's rise.  skew is the falling-edge slicer's pin (dqs_d_b
    rising) after the node's fall, less rise, at code 0, which the line
    holds from reset on; the falling pin is timed at the anchors only,
    because out falls half a period after the register clocks, while the
    held nodes may still move.
    """

    rise:        dict
    skew:        float
    input_rise:  float
    input_fall:  float
    retried:     tuple = ()

    def taps(self):
        return np.array([self.rise[8 * tap] for tap in range(32)])

    def fine(self):
        """Fine steps at each of FINE_TAPS, rows in FINE_TAPS order."""
        return np.array([[self.rise[8 * tap + fine] - self.rise[8 * tap] for fine in range(8)]
                         for tap in FINE_TAPS])

    def table(self):
        """Rising pin delay of all 256 codes: tap delay plus the fine step,
        the fine step interpolated over the taps between FINE_TAPS."""
        taps = self.taps()
        fine = self.fine()
        steps = np.array([[np.interp(tap, FINE_TAPS, fine[:, step]) for step in range(8)]
                          for tap in range(32)])
        return (taps[:, None] + steps).reshape(256)

    def fine_spread(self):
        """Largest spread of one fine step over FINE_TAPS: how well the delay
        splits into a tap delay plus a fine step."""
        return float(np.max(np.ptp(self.fine(), axis=0)))


def strobe_table(data, vdd, rises, retry=None):
    """The code table of one walk run (see StrobeTable), checked.

    retry is the run of the codes the walk left without a settled edge, if
    any (see retry_schedule); its edges are paired by the walk's delays.
    """
    codes = walk_codes()
    found = flights(data, vdd, "rise", "v(dqs_d)")
    if retry is not None:
        for code, values in flights(retry, vdd, "rise", "v(dqs_d)",
                                    guess=interpolated(found)).items():
            found.setdefault(code, []).extend(values)
    rise = median_delays(found, codes, "walk")
    fall = median_delays(flights(data, vdd, "fall", "v(dqs_d_b)"), [0], "walk")
    table = StrobeTable(rise=rise, skew=fall[0] - rise[0],
                        input_rise=input_delay(data, vdd, rises, "rise"),
                        input_fall=input_delay(data, vdd, rises, "fall"))
    if np.any(np.diff(table.taps()) <= 0):
        raise CharacteriseError("walk: a coarse tap does not add delay")
    fine = table.fine()
    if np.any(np.diff(fine, axis=1) < -FINE_LIMIT) or np.any(fine[:, -1] <= 0):
        raise CharacteriseError("walk: a fine code does not add delay")
    return table


RETRY_HOLD = 7              # states a code the walk missed is held in the retry run


def interpolated(found):
    """Expected delay of any code, from the last edge of each code found."""
    known = sorted(found)
    delays = [found[code][-1] for code in known]
    return lambda code: float(np.interp(code, known, delays))


def retry_schedule(missing):
    """Each code the walk missed, after its predecessor in the walk.

    A tap bit of the register that fails to settle at one clock, or a delay
    longer than the walk's hold expected, leaves its code without a quiet
    edge; the retry holds the code for RETRY_HOLD states, enough for a
    quiet edge at a delay of four periods.
    """
    walk = walk_codes()
    states = [0] * WALK_LEAD
    for code in missing:
        states += [walk[walk.index(code) - 1]] * TAP_HOLD + [code] * RETRY_HOLD
    rises = WALK_START + PERIOD * np.arange(len(states) + WALK_TAIL)
    return Schedule(rises=rises, states=states, stop=float(rises[-1] + PERIOD))


def characterise_walk(folder, header, netlist, conditions, strobe_levels, strobe_edges):
    """The walk, then a retry run of the codes it left without a settled edge."""
    deck, schedule = walk_deck(folder, header, netlist, conditions, strobe_levels,
                               strobe_edges, walk_codes())
    run(folder, deck)
    data = waves(folder, "walk", WALK_VECTORS)
    missing = sorted(set(walk_codes()) - set(flights(data, conditions.vdd, "rise", "v(dqs_d)")))
    retry = None
    if missing:
        deck, _ = walk_deck(folder, header, netlist, conditions, strobe_levels, strobe_edges,
                            missing, name="walk_retry", schedule=retry_schedule(missing))
        run(folder, deck)
        retry = waves(folder, "walk_retry", WALK_VECTORS)
    table = strobe_table(data, conditions.vdd, schedule.rises, retry)
    return dataclasses.replace(table, retried=tuple(missing))


# ---------------------------------------------------------------- insertion on the whole path

INSERTION_CODE    = 0        # the line's reset code, held from the operating point on
INSERTION_CYCLES  = 4        # strobe cycles before the timed edges
INSERTION_ENTRY   = 1.5e-9   # bench clock to the strobe node, with room to spare
INSERTION_TAIL    = 0.4e-9   # beyond the expected pin edge
INSERTION_LIMIT   = 30e-12   # farthest the whole path's rising pin delay may lie from the walk's
INSERTION_VECTORS = ["v(dqs_t_near)", "v(dqs_c_near)", "v(dqs_t_far)", "v(dqs_c_far)",
                     "v(strobe)", "v(dqs_d)", "v(dqs_d_b)"] + HELD_VECTORS


def insertion_stop(pin_delay):
    """End of an insertion run whose node-to-pin delay is about pin_delay."""
    return CLOCK_DELAY + INSERTION_ENTRY + INSERTION_CYCLES * PERIOD + pin_delay + INSERTION_TAIL


def insertion_deck(folder, header, netlist, conditions, driver, termination, stop,
                   name="insertion"):
    """The whole strobe path from the bench clock to the slicer clock pins.

    Replicas, drivers, pads, strobe channel, terminations, dqs_rx, dly_line,
    both slicers and des8 as in the lane, at the line's reset code.  The
    chain has a fixed input, so the strobe node's timing is the same at
    every code, and the walk places every code against this one.  Another
    code here would cost the strobe path's transmit side and channel for
    every period the register takes to reach it.
    """
    deck = Deck("rotdq model characterisation, strobe insertion", header, netlist, conditions,
                parents=("des8",))
    deck.supplies("vdd", "vddq", "vdd_bench", "vddq_bench")
    deck.clock()
    strobe_path(deck, driver, termination)
    deck.section("strobe code")
    deck.add(*code_sources("sc", INSERTION_CODE, 8, conditions.vdd))
    reset(deck)
    receiver(deck)
    return deck.write(folder, name, transient(stop, INSERTION_VECTORS, name))


def insertion(data, vdd, code, pin_rise, pin_fall):
    """Slot start to each slicer clock pin at one code.

    Each pin edge made under the code is paired with the strobe node edge
    one expected pin delay (pin_rise or pin_fall) before it, and that with
    the near-end pads' differential crossing before it, which trails its
    slot by less than a cycle.  The rising pin delay must lie within
    INSERTION_LIMIT of the walk's.  The latest such edge of each kind is
    used.  Returns {"rise": slot to dqs_d rising, "fall": odd slot to
    dqs_d_b rising, "node_rise", "node_fall": slot to strobe node, "pin_rise",
    "pin_fall": strobe node to pin, "pad_rise", "pad_fall": slot to the far
    pads' differential crossing}.
    """
    time = data["time"]
    half = vdd / 2
    difference = data["v(dqs_t_near)"] - data["v(dqs_c_near)"]
    far_difference = data["v(dqs_t_far)"] - data["v(dqs_c_far)"]
    result = {}
    for sense, pin, expected in (("rise", "v(dqs_d)", pin_rise), ("fall", "v(dqs_d_b)", pin_fall)):
        near = crossing_list(time, difference, 0.0, sense)
        far = crossing_list(time, far_difference, 0.0, sense)
        nodes = crossing_list(time, data["v(strobe)"], half, sense)
        pins = crossing_list(time, data[pin], half, "rise")
        if near.size < 3 or nodes.size < 3:
            raise CharacteriseError("insertion: the strobe did not reach the line")
        for edge in pins[::-1]:
            if steady_code(data, vdd, edge, sense) != code:
                continue
            node = nodes[np.argmin(np.abs(nodes - (edge - expected)))]
            launches = near[near < node]
            arrivals = far[far < node]
            if abs(edge - node - expected) > PAIR_LIMIT or launches.size == 0 \
                    or arrivals.size == 0:
                continue
            if sense == "rise" and abs(edge - node - expected) > INSERTION_LIMIT:
                raise CharacteriseError(f"insertion: the rising pin delay at code {code} is "
                                        f"{(edge - node - expected) * 1e12:.1f} ps from the walk's")
            # dqs_t rises in even slots; its pad crossing trails the slot by under a cycle
            slot = slot_of(launches[-1])
            if (slot % 2 == 0) != (sense == "rise"):
                slot -= 1
            result[sense] = float(edge - slot_time(slot))
            result[f"node_{sense}"] = float(node - slot_time(slot))
            result[f"pin_{sense}"] = float(edge - node)
            result[f"pad_{sense}"] = float(arrivals[-1] - slot_time(slot))
            break
        else:
            raise CharacteriseError(f"insertion: no {sense} pin edge made under code {code}")
    return result


def characterise_insertion(folder, header, netlist, conditions, driver, termination, table):
    """Slot to slicer clock pins at the reset code (see insertion)."""
    code = INSERTION_CODE
    stop = insertion_stop(table.rise[code] + max(table.skew, 0.0))
    run(folder, insertion_deck(folder, header, netlist, conditions, driver, termination, stop))
    return insertion(waves(folder, "insertion", INSERTION_VECTORS), conditions.vdd, code,
                     table.rise[code], table.rise[code] + table.skew)


# ---------------------------------------------------------------- drift of the strobe path

DRIFT_HOLD = TAP_HOLD       # states the drift code is held after the lead at code 0


def drift_delays(folder, header, netlist, conditions, strobe_levels, strobe_edges, code,
                 corner, name="drift_strobe"):
    """Bench strobe to strobe node, and node to rising pin at code 0 and at code.

    Code 0 is timed in the lead, where the line holds it from reset on.  A
    supply or temperature step scales the whole line alike, so the delay at
    code 0 against the corner's scales the corner's delay at code as the
    guess that pairs its edges across the jump.  Returns {0: delay, code:
    delay, "input": bench strobe to node}.
    """
    deck, schedule = walk_deck(folder, header, netlist, conditions, strobe_levels,
                               strobe_edges, [code], name=name, hold=DRIFT_HOLD)
    run(folder, deck)
    data = waves(folder, name, WALK_VECTORS)
    vdd = conditions.vdd
    first = median_delays(flights(data, vdd, "rise", "v(dqs_d)"), [0], name)[0]
    scale = first / corner[0]
    found = flights(data, vdd, "rise", "v(dqs_d)", guess=lambda held: scale * corner[held]
                    if held in corner else first)
    result = median_delays(found, [0, code], name)
    result["input"] = input_delay(data, vdd, schedule.rises, "rise")
    return result
