# ------------------------------------------------------------------------------
# strobe.py     strobe path bench: settled code steps across every seam
# ------------------------------------------------------------------------------
"""Strobe path bench of rotdq, run by sign-off once for each corner.

dqs_rx takes the strobe pair from 50 ohm sources and drives dly_line, whose
out and outb clock two slicers and des8's clock path, as in the lane.  A
clocked state machine stands in for the logic: on each rising edge of out it
puts the code of its next state on c0..c7 through kit buffers, and the line
latches that code on the next falling edge of out.

Two transients are run.  The upward one starts at code 0, steps the fine
codes of tap 0, crosses every coarse seam (8t + 7 to 8t + 8, then the fine
jump to 8t + 15) and steps the fine codes of tap 31.  The downward one runs
the same codes in the reverse order from code 255.  A code that moves the
entry is held for HOLD_ENTRY strobe periods and a code that only moves the
fine loads for HOLD_FINE periods.  At the slow corner the old entry lets go
up to 1.1 ns and the new one opens up to 1.3 ns after the latching edge of a
downward seam step, so three periods leave at least one edge of each
direction to time.

Timed edges.  The step, monotonic, seam and fine-span figures describe the
settled delay of each code, so an edge is timed only when it reached the line
input after the code was latched and, where the code moved the entry, after
the old entry was released and the new one had opened.  The old entry is
released when the entry node of its tap (the NAND of its group and position
lines) last falls below RELEASE_LEVEL of the supply, up to about one strobe
period after a seam step at the slow corner; edges before that leave partly
through the old tap.  The new entry has opened when its entry node first
falls below half the supply; at a group boundary at the slow corner that can
come after the old entry has let go.  Every edge is also timed no earlier
than SETTLE_AFTER from the latching edge, since the first edges after a fine
code change still run 20 to 80 ps early at the slow corner, and must reach
the line input GUARD_BEFORE ahead of the next latching edge, so that it has
passed the fine stage and the entry before they move.  Each timed edge gives
the delay from the pad crossing to out.

des8 on the clock path only.  out and outb see only des8's two input clock
buffers, and rx_clk250 comes from its counter latches and word buffer, so
the deck holds des8_clock: des8's own netlist with its eight capture and four
retiming latches taken out.  Every other device stays, the two data buffers
included, so each slicer output keeps its one gate of load.  Each latch taken
out leaves the gate charge of its inputs on the lines it hung on, as plain
capacitors (LATCH_GATE, from the charge a des_latch draws at each pin over a
full swing at the typical corner).  This keeps 144 of des8's 288 MOS.  Over
a whole run at typical the out, outb and rx_clk250 edges moved from those
with the whole des8 by a median of 0.3 ps, within the spread that a 0.05 %
change of the time step limit gives on its own, and every count and figure
of the bench held (rotdq design failures, section 1).  The nine window gates
stay: their input charge as capacitors moved rx_clk250 by up to 7 ps.

The glitch count reads every edge after des8 leaves reset, released or not:
out edges lost or added against the pad, out or outb pulses shorter than
RUNT_FRACTION of a half period, and word clock periods of des8 that do not
hold exactly four rising edges of out.  A
code change that sends a double or missing edge is a fault in operation.
"""
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from rotdq import cost, measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 1e-9

# ---------------------------------------------------------------- run plan
HOLD_ENTRY    = 3          # periods held by a code that moves the entry
HOLD_FINE     = 2          # periods held by a code that moves the fine loads only
SETTLE_STATES = 4          # first code held while the line leaves its operating point
RESET_RELEASE = 3.5e-9     # des8 rst_n, after the strobe has settled
STROBE_START  = 0.2e-9     # first rising transition of the strobe pair
SAMPLE_START  = 2e-9       # earliest line input edge that is timed
MAX_STEP      = 20e-12

# The last code's edges must leave the line before the run ends: twice the
# longest pad-to-out delay of the last code, at the slow corner.
TAIL_UP       = 8e-9
TAIL_DOWN     = 2e-9

# ---------------------------------------------------------------- timing windows
SETTLE_AFTER  = 500e-12    # latching edge of out to the first timed line edge
GUARD_BEFORE  = 200e-12    # last timed line edge to the next latching edge
RELEASE_LEVEL = 0.9        # old entry node above this share of the supply: released

# ---------------------------------------------------------------- des8 clock path
# Gate charge over a full swing of one des_latch input, divided by the supply,
# at the typical corner.  enb is read with en still, its coupling left out.
LATCH_GATE    = {"d": 2.0e-15, "en": 1.7e-15, "enb": 0.9e-15, "clear": 3.2e-15}
LATCH_PORTS   = ("d", "en", "enb", "clear", "q", "qb", "vdd", "vss")
DATA_LATCH    = re.compile(r"x(rise|fall|word)_\d+", re.IGNORECASE)

RUNT_FRACTION = 0.5        # out or outb pulse shorter than this share of a half period
DELAY_JUMP    = 300e-12    # larger change of delay between two edges: lost edge
MAX_SLIP      = 3          # most edges lost or added at one place


class StrobeError(RuntimeError):
    """A run or a waveform that cannot give the strobe figures."""


# ---------------------------------------------------------------- code sequence

def sweep_up():
    """Codes that cross every seam upwards and step the end taps' fine codes."""
    codes = list(range(0, 8))
    for tap in range(1, 31):
        codes += [8 * tap, 8 * tap + 7]
    codes += list(range(248, 256))
    return codes


def sweep_down():
    return sweep_up()[::-1]


def entry_moves(before, after):
    return before // 8 != after // 8


def expand(codes):
    """Code of each state: the first code settles, then every code is held."""
    states = [codes[0]] * SETTLE_STATES
    for before, after in zip(codes, codes[1:]):
        hold = HOLD_ENTRY if entry_moves(before, after) else HOLD_FINE
        states += [after] * hold
    return states


@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    codes: tuple
    tail: float             # s after the last state

    @property
    def states(self):
        return expand(list(self.codes))

    @property
    def stop(self):
        return STROBE_START + (len(self.states) + 1) * PERIOD + self.tail


RUNS = (Run("up", tuple(sweep_up()), TAIL_UP),
        Run("down", tuple(sweep_down()), TAIL_DOWN))


def state_table(codes):
    """d_state table: state k drives code k and moves to k + 1 on each clock."""
    lines = ["* state, c0..c7, input, next state"]
    for index, code in enumerate(codes):
        bits = " ".join(f"{(code >> bit) & 1}s" for bit in range(8))
        following = min(index + 1, len(codes) - 1)
        lines.append(f"{index} {bits} 0 -> {following}")
    return "\n".join(lines) + "\n"


def entry_node(tap):
    return f"v(xline.entry{tap:02d})"


CLOCK_PORTS = ("d_rise", "d_fall", "clk", "clkb", "rst_n", "rx_clk250", "vdd", "vss")


def des8_clock(text):
    """des8_clock subcircuit from the text of des8.spice.

    Every element of des8 stays but the latches named by DATA_LATCH, and each
    of those leaves LATCH_GATE on the lines at its d, en, enb and clear pins,
    unless the line itself is the output of a latch taken out.  Outputs of
    the latches taken out must feed nothing that stays, and the ports left
    must be CLOCK_PORTS.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] == [".subckt", "des8"]]
    ends = [index for index, line in enumerate(lines) if line.split()[:2] == [".ends", "des8"]]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise StrobeError("des8.spice holds no single .subckt des8 ... .ends des8")
    ports = lines[starts[0]].split()[2:]
    kept, removed, loads = [], [], {}
    for line in lines[starts[0] + 1:ends[0]]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            raise StrobeError("continuation lines in des8 are not read")
        if not DATA_LATCH.fullmatch(fields[0]):
            kept.append(fields)
            continue
        if fields[-1] != "des_latch" or len(fields) != len(LATCH_PORTS) + 2:
            raise StrobeError(f"{fields[0]} is not a des_latch instance")
        pins = dict(zip(LATCH_PORTS, fields[1:-1]))
        for pin, charge in LATCH_GATE.items():
            loads[pins[pin]] = loads.get(pins[pin], 0.0) + charge
        removed.append(pins)
    if not removed:
        raise StrobeError("des8 holds no data or word latch to take out")

    outputs = {pins[pin] for pins in removed for pin in ("q", "qb")}
    used = {net for fields in kept for net in fields[1:]}
    fed = sorted(outputs & used)
    if fed:
        raise StrobeError("latches taken out of des8 feed " + ", ".join(fed))
    loads = {net: charge for net, charge in loads.items() if net not in outputs}
    left = tuple(port for port in ports if port not in outputs)
    if left != CLOCK_PORTS:
        raise StrobeError(f"des8 clock path ports {left}, expected {CLOCK_PORTS}")

    body = [f".subckt des8_clock {' '.join(left)}"]
    body += ["  ".join(fields) for fields in kept]
    body.append(f"* gate load of the {len(removed)} latches taken out")
    for number, (net, charge) in enumerate(sorted(loads.items()), start=1):
        body.append(f"CG{number:<3d} {net:14s} vss  {charge * 1e15:.1f}f")
    body.append(".ends des8_clock")
    return "\n".join(body) + "\n"


# ---------------------------------------------------------------- deck

def write_deck(folder, run, corner, header, netlist, vdd, vddq):
    state_file = f"{run.name}.state"
    (folder / state_file).write_text(state_table(run.states))
    nodes = ["inp", "inn", "strobe", "out", "outb", "rx_clk250"] + [f"c{bit}" for bit in range(8)]
    vectors = " ".join([f"v({node})" for node in nodes] + [entry_node(tap) for tap in range(32)])
    low, high = 0.62, vddq
    lines = [
        f"rotdq strobe path, {run.name}ward sweep, corner {corner}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* ---------------------------------------------------------------- des8, clock path only",
        "* des8 without its capture and retiming latches, whose gate load stays as",
        "* capacitors; built by rotdq.strobe from cells/parents/des8.spice.",
        des8_clock((ROOT / "cells/parents/des8.spice").read_text()),
        "* ---------------------------------------------------------------- supplies",
        "vdd       vdd          0            {vdd}",
        "vss       vss          0            0",
        "",
        "* ---------------------------------------------------------------- strobe pair",
        "* 0.62 V to VDDQ from 50 ohm, rising in 85 ps and falling in 32 ps as at",
        "* the far end of the channel; the differential crossings are 500 ps apart.",
        f"vinp      inp_source   0            pulse({low} {high} {STROBE_START:.4e} 85p 32p 415p 1n)",
        f"vinn      inn_source   0            pulse({high} {low} {STROBE_START:.4e} 32p 85p 468p 1n)",
        "rinp      inp_source   inp          50",
        "rinn      inn_source   inn          50",
        "",
        "* ---------------------------------------------------------------- strobe path",
        "xrx       inp inn strobe vdd vss dqs_rx",
        "cwroute   strobe       vss          5f",
        "xline     strobe c0 c1 c2 c3 c4 c5 c6 c7 out outb vdd vss dly_line",
        "",
        "* ---------------------------------------------------------------- slicers and des8",
        "vdata     data         0            0.95",
        "vref      reference    0            0.90",
        "xrise     data reference out  d_rise rise_b vdd vss slicer",
        "xfall     data reference outb d_fall fall_b vdd vss slicer",
        f"vreset    reset_source 0            pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {{vdd}})",
        "xreset    rst_n        reset_source vdd vss sg13g2_buf_2",
        "xdes      d_rise d_fall out outb rst_n rx_clk250 vdd vss des8_clock",
        "cwout     out          vss          10f",
        "cwoutb    outb         vss          10f",
        "",
        "* ---------------------------------------------------------------- code source",
        "* A state machine clocked by out stands in for the logic: it moves to the",
        "* next code on each rising edge of out, and kit buffers give the bits real",
        "* edges about 150 ps later.",
        "aclock    [out]        [out_digital] clock_bridge",
        f".model clock_bridge adc_bridge(in_low={0.3 * vdd:.4f} in_high={0.7 * vdd:.4f} rise_delay=1p fall_delay=1p)",
        "aenable   [ground]     [low_digital] clock_bridge",
        "vground   ground       0            0",
        "acodes    [low_digital] out_digital low_digital [" + " ".join(f"code{bit}" for bit in range(8)) + "] sequencer",
        f".model sequencer d_state(clk_delay=30p reset_delay=30p state_file=\"{state_file}\" reset_state=0)",
        "adrive    [" + " ".join(f"code{bit}" for bit in range(8)) + "] [" + " ".join(f"code{bit}_level" for bit in range(8)) + "] code_bridge",
        f".model code_bridge dac_bridge(out_low=0 out_high={vdd:.4f} t_rise=40p t_fall=40p)",
    ]
    for bit in range(8):
        lines += [
            f"rcode{bit}    code{bit}_level code{bit}_pad 50",
            f"xcode{bit}    c{bit}           code{bit}_pad vdd vss sg13g2_buf_2",
            f"cwcode{bit}   c{bit}           vss           5f",
        ]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option klu",
        f"save {vectors}",
        f"tran 2p {run.stop:.4e} 0 {MAX_STEP:.4e}",
        f"wrdata {run.name}_waves.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / f"{run.name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_file = folder / f"{deck.stem}.log"
    log_file.write_text(log)
    waves = folder / f"{deck.stem}_waves.txt"
    if result.returncode != 0 or "Error" in log or not waves.exists():
        raise StrobeError(f"ngspice failed, see {log_file}")
    return waves


# ---------------------------------------------------------------- analysis

@dataclasses.dataclass(frozen=True)
class Sample:
    """Delay from the pad crossing to out for one edge under one settled code."""
    code: int
    rising: bool
    delay: float        # s
    segment: int        # index of the code's hold in its run
    run: str = "up"


@dataclasses.dataclass(frozen=True)
class Step:
    low: int            # code
    high: int           # low + 1
    rising: bool
    step: float         # delay(high) - delay(low), s
    run: str = "up"


@dataclasses.dataclass(frozen=True)
class Change:
    """One latched code change and the window of its settled edges."""
    code: int
    previous: int
    latched: float      # falling edge of out that latched the code, s
    released: float     # old entry released (latched when the entry stays), s
    entered: float      # new entry first on (latched when the entry stays), s
    next_latched: float


def edges(time, signal, level):
    times, directions = measure.crossings(time, signal, level)
    return times[directions > 0], times[directions < 0]


def port_codes(time, bits, level):
    """Code on c0..c7 at every sample, from the eight bit waveforms."""
    if len(bits) != 8:
        raise StrobeError(f"eight code bits expected, got {len(bits)}")
    code = np.zeros(np.shape(time), dtype=int)
    for bit, wave in enumerate(bits):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != np.shape(time):
            raise StrobeError(f"code bit {bit} has shape {wave.shape}, time has {np.shape(time)}")
        code |= (wave > level).astype(int) << bit
    return code


def latched_codes(time, code, out_falls):
    """Code taken at each falling edge of out, when the line's latches open."""
    index = np.searchsorted(time, out_falls) - 1
    if np.any(index < 0):
        raise StrobeError("an edge of out precedes the waveform")
    return code[index]


def release_time(time, entry, level, start, stop):
    """Last moment in (start, stop) at which the entry node is below level.

    Returns start when the node stays above level over the whole interval.
    """
    inside = np.flatnonzero((time > start) & (time < stop) & (entry < level))
    if inside.size == 0:
        return float(start)
    return float(time[inside[-1]])


def entry_time(time, entry, level, start, stop):
    """First moment in (start, stop) at which the entry node is below level.

    Returns inf when the node never falls below level: the entry never opened.
    """
    inside = np.flatnonzero((time > start) & (time < stop) & (entry < level))
    if inside.size == 0:
        return np.inf
    return float(time[inside[0]])


def changes(time, waves, out_falls, taken, vdd):
    """Code changes of a run, each with the release of its old entry."""
    moments = [index for index in range(1, len(taken)) if taken[index] != taken[index - 1]]
    result = []
    bounds = [out_falls[index] for index in moments] + [np.inf]
    for number, index in enumerate(moments):
        code, previous = int(taken[index]), int(taken[index - 1])
        latched, next_latched = float(out_falls[index]), float(bounds[number + 1])
        released = entered = latched
        if entry_moves(previous, code):
            old, new = entry_node(previous // 8), entry_node(code // 8)
            for name in (old, new):
                if name not in waves:
                    raise StrobeError(f"waveform {name} missing")
            stop = next_latched if np.isfinite(next_latched) else time[-1]
            released = release_time(time, waves[old], RELEASE_LEVEL * vdd, latched, stop)
            entered = entry_time(time, waves[new], vdd / 2, latched, stop)
        result.append(Change(code, previous, latched, released, entered, next_latched))
    return result


def associate(reference, output, first):
    """Pair each output edge with the reference edge that caused it.

    Edges are paired in order.  From reference edge first on, a delay that
    jumps by more than DELAY_JUMP from the one before means that an output
    edge was lost or added; the pairing then moves by the whole number of
    edges (at most MAX_SLIP) that brings the delay back, and each move is
    counted as a slip.  Returns the delay of each reference edge (nan where
    its output edge was lost) and the output edge time of each slip.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if min(reference.size, output.size) < 2:
        raise StrobeError("fewer than two edges to pair")
    delays = np.full(reference.size, np.nan)
    offset, previous, slips = 0, None, []
    for index, moment in enumerate(output):
        position = index + offset
        if position < 0 or position >= reference.size:
            break
        delay = moment - reference[position]
        if previous is not None and position > first and abs(delay - previous) > DELAY_JUMP:
            choices = [shift for shift in range(-MAX_SLIP, MAX_SLIP + 1)
                       if 0 <= position + shift < reference.size]
            shift = min(choices, key=lambda value: abs(moment - reference[position + value] - previous))
            if abs(moment - reference[position + shift] - previous) > DELAY_JUMP:
                at = reference[position] * 1e9
                raise StrobeError(f"delay jumps at {at:.2f} ns and no pairing within "
                                  f"{MAX_SLIP} edges restores it")
            offset += shift
            position += shift
            delay = moment - reference[position]
            slips.append(float(moment))
        if index == 0 and delay <= 0:
            raise StrobeError("the first output edge precedes the first reference edge")
        delays[position] = delay
        previous = delay
    return delays, slips


def settled_samples(line_edges, delays, rising, code_changes, first_code, run, upsets=()):
    """Delays of the edges that reached the line under one settled code.

    line_edges are the edges at the line input, paired one to one with delays.
    Before the first change the run's first code is settled from SAMPLE_START.
    A hold with an upset (a runt or a lost or added edge of out) between its
    latching edge and the next gives no sample: a runt can latch a code that
    the waveform of out no longer shows.
    """
    upsets = np.asarray(upsets, dtype=float)
    windows = []
    first_end = code_changes[0].latched if code_changes else np.inf
    windows.append((first_code, SAMPLE_START, first_end - GUARD_BEFORE, 0, 0.0, first_end))
    for number, change in enumerate(code_changes, start=1):
        start = max(change.latched + SETTLE_AFTER, change.released, change.entered)
        windows.append((change.code, start, change.next_latched - GUARD_BEFORE, number,
                        change.latched, change.next_latched))
    windows = [window[:4] for window in windows
               if not np.any((upsets >= window[4]) & (upsets <= window[5]))]
    samples = []
    for edge, delay in zip(line_edges, delays):
        for code, start, stop, segment in windows:
            if start <= edge <= stop:
                samples.append(Sample(int(code), rising, float(delay), segment, run))
                break
    return samples


def code_delays(samples):
    """Mean delay of each code and edge direction over its samples."""
    table = {}
    for sample in samples:
        table.setdefault((sample.code, sample.rising), []).append(sample.delay)
    return {key: float(np.mean(values)) for key, values in table.items()}


def adjacent_steps(samples):
    """Steps between codes one apart that follow each other in a run.

    The delays of one hold are averaged for each edge direction, and a step
    is taken between consecutive holds of the same run and direction, so each
    step of the sweep is measured where it happened.
    """
    holds = {}
    for sample in samples:
        holds.setdefault((sample.run, sample.rising, sample.segment, sample.code), []).append(sample.delay)
    steps = []
    keys = sorted(holds)
    for before, after in zip(keys, keys[1:]):
        if before[:2] != after[:2] or after[2] != before[2] + 1:
            continue
        if abs(after[3] - before[3]) != 1:
            continue
        low, high = sorted((before, after), key=lambda key: key[3])
        step = float(np.mean(holds[high])) - float(np.mean(holds[low]))
        steps.append(Step(low[3], high[3], before[1], step, before[0]))
    return steps


@dataclasses.dataclass(frozen=True)
class Figures:
    range_ps: float
    step_max_ps: float
    monotonic: int
    steps: int
    seam_step_min_ps: float
    seam_step_max_ps: float
    seams: int          # seams measured in the run that measured fewest
    fine_ratio_min: float
    fine_ratio_max: float
    insertion_ps: float
    dcd_max_ps: float


def figures(samples):
    """Strobe figures from the settled samples of the runs."""
    steps = adjacent_steps(samples)
    if not steps:
        raise StrobeError("no step between adjacent codes was measured")
    delays = code_delays(samples)

    def delay(code):
        values = [delays[(code, rising)] for rising in (True, False) if (code, rising) in delays]
        if not values:
            raise StrobeError(f"code {code} has no settled edge")
        return float(np.mean(values))

    magnitudes = [abs(step.step) for step in steps]
    seams = [step.step for step in steps if step.low % 8 == 7]
    if not seams:
        raise StrobeError("no seam step was measured")

    ratios = []
    for tap in range(31):
        span = (delay(8 * tap + 7) - delay(8 * tap)) * 8 / 7
        stage = delay(8 * tap + 8) - delay(8 * tap)
        if stage == 0:
            raise StrobeError(f"coarse stage {tap} has no delay")
        ratios.append(span / stage)

    dcd = [delays[(code, False)] - delays[(code, True)]
           for code in range(256) if (code, True) in delays and (code, False) in delays]

    return Figures(
        range_ps=(delay(255) - delay(0)) * 1e12,
        step_max_ps=max(magnitudes) * 1e12,
        monotonic=int(all(step.step > 0 for step in steps)),
        steps=len(steps),
        seam_step_min_ps=min(seams) * 1e12,
        seam_step_max_ps=max(seams) * 1e12,
        seams=min(len({step.low for step in steps if step.low % 8 == 7 and step.run == run})
                  for run in {step.run for step in steps}),
        fine_ratio_min=min(ratios),
        fine_ratio_max=max(ratios),
        insertion_ps=delay(0) * 1e12,
        dcd_max_ps=max((abs(value) for value in dcd), default=float("nan")) * 1e12,
    )


def without_runts(time, signal, level, half_period=PERIOD / 2):
    """Rising and falling edges of signal with every runt pulse taken out."""
    times, directions = measure.crossings(time, signal, level)
    keep = np.ones(times.size, dtype=bool)
    index = 0
    while index < times.size - 1:
        if times[index + 1] - times[index] < RUNT_FRACTION * half_period:
            keep[index:index + 2] = False
            index += 2
        else:
            index += 1
    times, directions = times[keep], directions[keep]
    return times[directions > 0], times[directions < 0]


def runt_times(time, signal, level, half_period=PERIOD / 2):
    """Start of every pulse of signal shorter than RUNT_FRACTION of a half period."""
    times, _ = measure.crossings(time, signal, level)
    widths = np.diff(times)
    return times[:-1][widths < RUNT_FRACTION * half_period]


def runt_count(time, signal, level, start, half_period=PERIOD / 2):
    """Pulses of signal after start shorter than RUNT_FRACTION of a half period."""
    times, _ = measure.crossings(time, signal, level)
    times = times[times > start]
    if times.size < 2:
        raise StrobeError("the signal does not toggle after start-up")
    widths = np.diff(times)
    return int(np.count_nonzero(widths < RUNT_FRACTION * half_period))


def word_clock_errors(out_rises, word_rises):
    """Word clock periods that do not hold exactly four rising edges of out."""
    out_rises = np.asarray(out_rises, dtype=float)
    word_rises = np.asarray(word_rises, dtype=float)
    if word_rises.size < 2:
        raise StrobeError("rx_clk250 does not run")
    errors = 0
    for before, after in zip(word_rises, word_rises[1:]):
        count = np.count_nonzero((out_rises > before) & (out_rises <= after))
        errors += abs(count - 4)
    return int(errors)


# ---------------------------------------------------------------- bench

@dataclasses.dataclass(frozen=True)
class RunResult:
    samples: list
    glitches: int
    release_max: float      # s, latest old-entry release after its latching edge
    changes: int
    unsettled: list         # holds without a settled edge


def analyse_run(time, waves, vdd, name="up"):
    """Settled samples, glitch count and entry releases of one transient."""
    half = vdd / 2
    for signal in ("v(inp)", "v(inn)", "v(strobe)", "v(out)", "v(outb)", "v(rx_clk250)"):
        if signal not in waves:
            raise StrobeError(f"waveform {signal} missing")
    pad_rise, pad_fall = edges(time, waves["v(inp)"] - waves["v(inn)"], 0.0)
    line_rise, line_fall = edges(time, waves["v(strobe)"], half)
    out_rise, out_fall = without_runts(time, waves["v(out)"], half)
    word_rise, _ = edges(time, waves["v(rx_clk250)"], half)

    bits = [waves.get(f"v(c{bit})") for bit in range(8)]
    if any(bit is None for bit in bits):
        raise StrobeError("a code bit waveform is missing")
    code = port_codes(time, bits, half)
    taken = latched_codes(time, code, out_fall)
    code_changes = changes(time, waves, out_fall, taken, vdd)

    glitch_start = RESET_RELEASE + 2 * PERIOD
    first = int(np.searchsorted(pad_rise, SAMPLE_START))
    samples, slips = [], []
    runts = np.concatenate([runt_times(time, waves["v(out)"], half),
                            runt_times(time, waves["v(outb)"], half)])
    pairings = [associate(pad, out, first) for pad, out in ((pad_rise, out_rise),
                                                            (pad_fall, out_fall))]
    upsets = np.concatenate([runts] + [np.asarray(moved) for _, moved in pairings])
    for rising, line, (delays, moved) in ((True, line_rise, pairings[0]),
                                          (False, line_fall, pairings[1])):
        count = min(delays.size, line.size)
        timed = np.isfinite(delays[:count])
        samples += settled_samples(line[:count][timed], delays[:count][timed], rising,
                                   code_changes, int(taken[0]), name, upsets)
        slips += [moment for moment in moved if moment > glitch_start]

    timed = {sample.segment for sample in samples}
    unsettled = [segment for segment in range(len(code_changes) + 1) if segment not in timed]

    glitches = (len(slips)
                + runt_count(time, waves["v(out)"], half, glitch_start)
                + runt_count(time, waves["v(outb)"], half, glitch_start)
                + word_clock_errors(out_rise[out_rise > glitch_start],
                                    word_rise[word_rise > glitch_start]))
    releases = [change.released - change.latched for change in code_changes]
    return RunResult(samples, glitches, max(releases, default=0.0), len(code_changes), unsettled)


def analyse(runs, vdd):
    """All strobe figures from the waveforms of the runs, keyed by run name."""
    expected = {run.name for run in RUNS}
    if set(runs) != expected:
        raise StrobeError(f"runs {sorted(runs)} given, {sorted(expected)} expected")
    results = {name: analyse_run(waves["time"], waves, vdd, name) for name, waves in runs.items()}
    samples = [sample for result in results.values() for sample in result.samples]
    return figures(samples), results, code_delays(samples)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VDDQ")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise StrobeError("run by signoff (missing " + ", ".join(missing) + ")")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddq = float(os.environ["SIGNOFF_VDDQ"])
    except ValueError as error:
        raise StrobeError(f"garbled supply setting: {error}") from None
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"], vdd, vddq)


def write_table(folder, delays):
    lines = ["# code  rise_ps  fall_ps   (pad crossing to out, settled edges only)"]
    for code in range(256):
        rise = delays.get((code, True))
        fall = delays.get((code, False))
        if rise is None and fall is None:
            continue
        text = [f"{code:6d}"]
        for value in (rise, fall):
            text.append(f"{value * 1e12:9.2f}" if value is not None else "      nan")
        lines.append(" ".join(text))
    (folder / "delays.txt").write_text("\n".join(lines) + "\n")


def report(name, value):
    print(f"{name} = {value:.6g}")


def main():
    folder, header, netlist, corner, vdd, vddq = environment()
    runs = {}
    for run in RUNS:
        deck = write_deck(folder, run, corner, header, netlist, vdd, vddq)
        runs[run.name] = measure.read_wrdata(run_ngspice(folder, deck))
    result, per_run, delays = analyse(runs, vdd)
    write_table(folder, delays)
    for field in dataclasses.fields(result):
        report(field.name, getattr(result, field.name))
    report("glitches", sum(run.glitches for run in per_run.values()))
    report("unsettled", sum(len(run.unsettled) for run in per_run.values()))
    report("release_max_ps", max(run.release_max for run in per_run.values()) * 1e12)
    report("cpu_s", cost.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StrobeError, measure.MeasureError, ValueError, OSError) as error:
        print(f"strobe: {error}", file=sys.stderr)
        sys.exit(1)
