# ------------------------------------------------------------------------------
# strobe.py     strobe path bench: every code step up and down
# ------------------------------------------------------------------------------
"""Strobe path bench of rotdq, run by sign-off once for each corner.

dqs_rx takes the strobe pair from 50 ohm sources and drives dly_line, whose
out and outb clock two slicers and des8's clock path, as in the lane.  The
code reaches c0..c7 as strobe_step delivers it in the lane: from eight kit
flops (sg13g2_dfrbp_1) clocked by out through a kit buffer and cleared by
the line's own rst_n.  A clocked state machine stands in for the logic's
next-code arithmetic: it moves on each falling edge of out and sets the flops'
D inputs half a strobe period before the rising edge that takes them, so D
never moves near a clock edge.

One transient walks the whole range at the logic's fastest rate, one code a
strobe cycle: code 0 for LEAD_STATES cycles after reset, every code up to
255, which is held TURN_STATES cycles as strobe_step holds a code while it
turns (MOVE, HOLD, LOAD), every code down to 0, and code 0 for TAIL_STATES
cycles.  Every one-code step, every seam included, is thus taken once in
each direction, with no hold longer than the logic would make.

Code in effect.  dly_line registers its code on the rising edge of its own
out, so each out edge is assigned a code in two ways, which must agree: the
code held in the line's register (held0..2 binary fine bits, held3..7 the
Gray tap), read READ_LEAD before the edge, and the code on c0..c7 at the
rising edge of out that last clocked the register.  An edge whose two codes
differ is counted as a disagreement and not timed.

Timed edges.  The step, monotonic, seam and fine-span figures describe the
settled delay of each code.  An edge is timed when the held register last
changed at least SETTLE_BEFORE ahead of it, which leaves the tap select and
the fine loads time to move before the edge passes them: the rising edge of
out that clocks the next code is always timed, the falling edge half a
period after the register moved only where the register is fast enough.
Edges within one strobe period of a runt or of a lost or added out edge are
not timed.  Each timed edge gives the delay from the pad crossing to out.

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

The glitch count reads every edge after des8 leaves reset, timed or not:
out edges lost or added against the pad, out or outb pulses shorter than
RUNT_FRACTION of a half period, and word clock periods of des8 that do not
hold exactly four rising edges of out.  A code change that sends a double or
missing edge is a fault in operation.
"""
import dataclasses
import difflib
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
LEAD_STATES   = 4          # cycles of code 0 after reset, before the walk up
TURN_STATES   = 3          # cycles of code 255 at the turn
TAIL_STATES   = 3          # cycles of code 0 at the end
RESET_RELEASE = 3.5e-9     # rst_n of the line, the code flops and des8
STROBE_START  = 0.2e-9     # first rising transition of the strobe pair
SAMPLE_START  = 2e-9       # earliest out edge that is timed
TAIL_TIME     = 1e-9       # after the last state, for its edges to leave the line
MAX_STEP      = 20e-12
TRUNCATION    = 7          # trtol of the transient, XSPICE devices present

# ---------------------------------------------------------------- code in effect
READ_LEAD     = 30e-12     # held code read this long before each out edge
SETTLE_BEFORE = 300e-12    # last change of the held code to the first timed edge

# ---------------------------------------------------------------- des8 clock path
# Gate charge over a full swing of one des_latch input, divided by the supply,
# at the typical corner.  enb is read with en still, its coupling left out.
LATCH_GATE    = {"d": 2.0e-15, "en": 1.7e-15, "enb": 0.9e-15, "clear": 3.2e-15}
LATCH_PORTS   = ("d", "en", "enb", "clear", "q", "qb", "vdd", "vss")
DATA_LATCH    = re.compile(r"x(rise|fall|word)_\d+", re.IGNORECASE)

RUNT_FRACTION = 0.5        # out or outb pulse shorter than this share of a half period
DELAY_JUMP    = 300e-12    # larger change of delay between two edges: lost edge
MAX_SLIP      = 3          # most edges lost or added at one place
UPSET_GUARD   = PERIOD     # edges this near a runt or a slip are not timed

# ---------------------------------------------------------------- netlist
MOS_MODEL     = re.compile(r"sg13_(lv|hv)_(n|p)mos", re.IGNORECASE)
PASSIVE_MODEL = re.compile(r"rppd|rsil|rhigh|cap_cmim|cap_rfcmim|dantenna|dpantenna", re.IGNORECASE)


class StrobeError(RuntimeError):
    """A run or a waveform that cannot give the strobe figures."""


# ---------------------------------------------------------------- code sequence

def sweep():
    """Code of each strobe cycle after reset: up through every code and down."""
    return ([0] * LEAD_STATES + list(range(1, 255)) + [255] * TURN_STATES
            + list(range(254, 0, -1)) + [0] * TAIL_STATES)


def holds(codes):
    """Codes of a sequence with repeats merged: the holds it makes."""
    return [code for index, code in enumerate(codes) if index == 0 or code != codes[index - 1]]


def run_stop(states):
    """End of the transient: the last state is in effect two cycles after it is set."""
    return RESET_RELEASE + (len(states) + 2) * PERIOD + TAIL_TIME


def state_table(codes):
    """d_state table: state k drives code k and moves to k + 1 on each clock."""
    lines = ["* state, c0..c7, input, next state"]
    for index, code in enumerate(codes):
        bits = " ".join(f"{(code >> bit) & 1}s" for bit in range(8))
        following = min(index + 1, len(codes) - 1)
        lines.append(f"{index} {bits} 0 -> {following}")
    return "\n".join(lines) + "\n"


def held_node(bit):
    return f"v(xline.held{bit})"


# ---------------------------------------------------------------- held code

def gray_to_binary(gray):
    """Binary value of a Gray code word (array or integer)."""
    value = np.asarray(gray, dtype=int).copy()
    shift = value >> 1
    while np.any(shift):
        value ^= shift
        shift >>= 1
    return value


def binary_to_gray(value):
    value = np.asarray(value, dtype=int)
    return value ^ (value >> 1)


def held_levels(code):
    """Levels of held0..held7 that hold code: fine bits binary, tap in Gray."""
    tap, fine = divmod(int(code), 8)
    gray = int(binary_to_gray(tap))
    return [(fine >> bit) & 1 for bit in range(3)] + [(gray >> bit) & 1 for bit in range(5)]


def bit_word(time, bits, level):
    """Integer word at every sample from the bit waveforms, bit 0 first."""
    word = np.zeros(np.shape(time), dtype=int)
    for bit, wave in enumerate(bits):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != np.shape(time):
            raise StrobeError(f"bit {bit} has shape {wave.shape}, time has {np.shape(time)}")
        word |= (wave > level).astype(int) << bit
    return word


def port_codes(time, bits, level):
    """Code on c0..c7 at every sample, from the eight bit waveforms."""
    if len(bits) != 8:
        raise StrobeError(f"eight code bits expected, got {len(bits)}")
    return bit_word(time, bits, level)


def held_codes(time, bits, level):
    """Code in the line's register at every sample, from held0..held7."""
    if len(bits) != 8:
        raise StrobeError(f"eight held bits expected, got {len(bits)}")
    word = bit_word(time, bits, level)
    return (gray_to_binary(word >> 3) << 3) | (word & 7)


def value_before(time, values, moments):
    """values at the last sample before each moment."""
    index = np.searchsorted(time, moments) - 1
    if np.any(index < 0):
        raise StrobeError("an edge of out precedes the waveform")
    return values[index]


# ---------------------------------------------------------------- des8_clock subcircuit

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

def write_deck(folder, corner, header, netlist, vdd, vddq, states=None):
    states = sweep() if states is None else states
    (folder / "sweep.state").write_text(state_table(states))
    nodes = ["inp", "inn", "strobe", "out", "outb", "rx_clk250", "rst_n"]
    nodes += [f"c{bit}" for bit in range(8)]
    vectors = " ".join([f"v({node})" for node in nodes] + [held_node(bit) for bit in range(8)])
    digital = " ".join(f"next{bit}" for bit in range(8))
    levels = " ".join(f"next{bit}_level" for bit in range(8))
    low, high = 0.62, vddq
    lines = [
        f"rotdq strobe path, every code up and down, corner {corner}",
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
        "xline     strobe c0 c1 c2 c3 c4 c5 c6 c7 rst_n out outb vdd vss dly_line",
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
        "* ---------------------------------------------------------------- code register",
        "* Eight kit flops clocked by out through a kit buffer and cleared by rst_n,",
        "* as strobe_step's code register in the lane.",
        "xclock    code_clock   out          vdd vss sg13g2_buf_2",
        "cwclock   code_clock   vss          10f",
    ]
    for bit in range(8):
        lines += [
            f"xflop{bit}    c{bit} c{bit}_b code_clock next{bit}_pad rst_n vdd vss sg13g2_dfrbp_1",
            f"cwcode{bit}   c{bit}           vss          5f",
        ]
    lines += [
        "",
        "* ---------------------------------------------------------------- next code",
        "* A state machine stands in for the logic's next-code arithmetic.  It moves",
        "* on each falling edge of out, half a period before the flops take its code,",
        "* and is held in its first state while rst_n is low.",
        "aclock    [outb rst_n] [sequence_clock run_digital] level_bridge",
        f".model level_bridge adc_bridge(in_low={0.3 * vdd:.4f} in_high={0.7 * vdd:.4f} rise_delay=1p fall_delay=1p)",
        "areset    run_digital  sequence_reset invert",
        ".model invert d_inverter(rise_delay=1p fall_delay=1p)",
        "aground   [ground]     [low_digital] level_bridge",
        "vground   ground       0            0",
        f"asequence [low_digital] sequence_clock sequence_reset [{digital}] sequencer",
        ".model sequencer d_state(clk_delay=30p reset_delay=30p state_file=\"sweep.state\" reset_state=0)",
        f"adrive    [{digital}] [{levels}] code_bridge",
        f".model code_bridge dac_bridge(out_low=0 out_high={vdd:.4f} t_rise=40p t_fall=40p)",
    ]
    lines.append("* 200 ohm keeps the bridges' ideal sources off the flops' D gates.")
    for bit in range(8):
        lines.append(f"rnext{bit}    next{bit}_level next{bit}_pad 200")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "* XSPICE devices cut trtol to 1 unless xtrtol is set; 7 is ngspice's own",
        "* default, as in the lane deck, and takes about 1.6 times fewer CPU seconds.",
        f"set xtrtol={TRUNCATION}",
        "option noacct klu",
        f"save {vectors}",
        f"tran 2p {run_stop(states):.4e} 0 {MAX_STEP:.4e}",
        "rusage all",
        "inventory",
        f"wrdata sweep_waves.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / "sweep.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_file = folder / f"{deck.stem}.log"
    log_file.write_text(log)
    waves = folder / f"{deck.stem}_waves.txt"
    if result.returncode != 0 or not waves.exists():
        raise StrobeError(f"ngspice failed, see {log_file}")
    for line in log.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered \
                or "timestep too small" in lowered:
            raise StrobeError(f"ngspice: {line.strip()}, see {log_file}")
    return waves, log


# ---------------------------------------------------------------- cost

ACCOUNTING = {
    "newton_iterations": r"^Total iterations = (\d+)\s*$",
    "timepoints":        r"^Accepted timepoints = (\d+)\s*$",
    "mos_count":         r"^\s*PSP103VA:\s*(\d+)\s*$",
}


def read_cost(log):
    """Newton iterations, accepted time points and MOS instances of a run."""
    values = {}
    for name, pattern in ACCOUNTING.items():
        found = re.findall(pattern, log, flags=re.MULTILINE)
        if len(found) != 1:
            raise StrobeError(f"ngspice accounting: {len(found)} lines for {name}, one expected")
        values[name] = int(found[0])
    return values


def netlist_text(path, seen=None):
    """Text of a netlist with its .include files read in place."""
    path = pathlib.Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise StrobeError(f"{path} includes itself")
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StrobeError(f"netlist {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in (".include", ".inc"):
            name = fields[1].strip("'\"")
            lines.append(netlist_text(path.parent / os.path.expandvars(name), seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def subcircuits(text):
    """Instance lines of each subcircuit, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    result, name = {}, None
    for line in joined:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise StrobeError(f"subcircuit {fields[1]} opens inside {name}")
            name = fields[1].lower()
            result[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None and keyword[0] in "xm":
            result[name].append([field for field in fields if "=" not in field])
    return result


def mos_count(text, cell="dly_line"):
    """MOS instances in one subcircuit, through every subcircuit it instances."""
    cells = subcircuits(text)

    def count(name, depth):
        if name not in cells:
            raise StrobeError(f"subcircuit {name} not in the netlist")
        if depth > 20:
            raise StrobeError(f"subcircuit {name} nests too deep")
        total = 0
        for fields in cells[name]:
            model = fields[-1].lower()
            if MOS_MODEL.fullmatch(model):
                total += 1
            elif PASSIVE_MODEL.fullmatch(model):
                continue
            elif fields[0][0].lower() == "x":
                total += count(model, depth + 1)
            else:
                raise StrobeError(f"{fields[0]} in {name}: no MOS model {model}")
        return total

    return count(cell.lower(), 0)


# ---------------------------------------------------------------- analysis

@dataclasses.dataclass(frozen=True)
class Sample:
    """Delay from the pad crossing to out for one edge under one settled code."""
    code: int
    rising: bool
    delay: float        # s
    segment: int        # index of the code's hold in the run


@dataclasses.dataclass(frozen=True)
class Step:
    low: int            # code
    high: int           # low + 1
    rising: bool
    step: float         # delay(high) - delay(low), s
    direction: str      # "up" or "down": the way the code moved


@dataclasses.dataclass(frozen=True)
class EdgeCode:
    """Code in effect for one out edge, read both ways."""
    held: int           # code in the line's register READ_LEAD before the edge
    port: int           # code on c0..c7 at the rising edge that clocked the register
    segment: int        # hold of the port code, counted from the first
    settled: bool       # register unchanged for SETTLE_BEFORE before the edge


def edges(time, signal, level):
    times, directions = measure.crossings(time, signal, level)
    return times[directions > 0], times[directions < 0]


def change_times(time, bits, level):
    """Every crossing of level by any of the bit waveforms, in order."""
    moments = [measure.crossings(time, wave, level)[0] for wave in bits]
    return np.sort(np.concatenate(moments)) if moments else np.array([])


def edge_codes(time, port, held, held_changes, out_rises, moments):
    """Code in effect for each out edge at moments, from the register and the port.

    The register takes the port code on each rising edge of out, so the code
    in effect for an edge is the port code at the last rising edge of out
    READ_LEAD or more before it, and the held code just before the edge.
    Returns one EdgeCode per moment, None where no rising edge precedes it.
    """
    out_rises = np.asarray(out_rises, dtype=float)
    if out_rises.size == 0:
        raise StrobeError("out has no rising edge")
    rise_codes = value_before(time, port, out_rises)
    segments = np.concatenate([[0], np.cumsum(rise_codes[1:] != rise_codes[:-1])])
    held_changes = np.asarray(held_changes, dtype=float)
    result = []
    for moment in moments:
        read = moment - READ_LEAD
        clock = int(np.searchsorted(out_rises, read, side="right")) - 1
        if clock < 0 or read <= time[0]:
            result.append(None)
            continue
        before = held_changes[held_changes <= read]
        last = before[-1] if before.size else -np.inf
        result.append(EdgeCode(int(value_before(time, held, [read])[0]), int(rise_codes[clock]),
                               int(segments[clock]), bool(moment - last >= SETTLE_BEFORE)))
    return result


def hold_codes(time, port, out_rises):
    """Code of each hold of the port, as the register clocked it, in order."""
    return holds([int(code) for code in value_before(time, port, np.asarray(out_rises))])


def associate(reference, output, first):
    """Pair each output edge with the reference edge that caused it.

    Edges are paired in order.  From reference edge first on, a delay that
    jumps by more than DELAY_JUMP from the one before means that an output
    edge was lost or added; the pairing then moves by the whole number of
    edges (at most MAX_SLIP) that brings the delay back, and each move is
    counted as a slip.  A jump that no such move explains keeps the pairing
    and is counted as a slip too: the delay itself jumped.  Returns the delay
    of each reference edge (nan where its output edge was lost) and the
    output edge time of each slip.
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
                shift = 0
            offset += shift
            position += shift
            delay = moment - reference[position]
            slips.append(float(moment))
        if delay <= 0:
            raise StrobeError(f"an output edge at {moment * 1e9:.3f} ns precedes its reference edge")
        delays[position] = delay
        previous = delay
    return delays, slips



def code_delays(samples):
    """Mean delay of each code and edge direction over its samples."""
    table = {}
    for sample in samples:
        table.setdefault((sample.code, sample.rising), []).append(sample.delay)
    return {key: float(np.mean(values)) for key, values in table.items()}


def hold_delays(samples):
    """Mean delay of each hold and edge direction, keyed (rising, segment, code)."""
    table = {}
    for sample in samples:
        table.setdefault((sample.rising, sample.segment, sample.code), []).append(sample.delay)
    return {key: float(np.mean(values)) for key, values in table.items()}


def adjacent_steps(samples):
    """Steps between codes one apart in consecutive holds, each edge direction.

    Each step is measured where the run took it, from the hold before the
    code moved to the hold after, and is labelled with the way it moved.
    """
    table = hold_delays(samples)
    steps = []
    keys = sorted(table)
    for before, after in zip(keys, keys[1:]):
        if before[0] != after[0] or after[1] != before[1] + 1:
            continue
        if abs(after[2] - before[2]) != 1:
            continue
        low, high = sorted((before, after), key=lambda key: key[2])
        direction = "up" if after[2] > before[2] else "down"
        steps.append(Step(low[2], high[2], before[0], table[high] - table[low], direction))
    return steps


def direction_spread(samples):
    """Largest difference of one code's delay between the walks up and down, s.

    A hold is up when its code is above the code of the hold before it.  Each
    code and edge direction timed in both walks gives one difference.
    """
    table = hold_delays(samples)
    codes = {}
    for rising, segment, code in table:
        codes.setdefault(segment, code)
    walks = {}
    for (rising, segment, code), delay in table.items():
        if segment - 1 not in codes:
            continue
        way = "up" if code > codes[segment - 1] else "down"
        walks.setdefault((code, rising, way), []).append(delay)
    spread = [abs(np.mean(walks[(code, rising, "up")]) - np.mean(values))
              for (code, rising, way), values in walks.items()
              if way == "down" and (code, rising, "up") in walks]
    return float(max(spread)) if spread else float("nan")


@dataclasses.dataclass(frozen=True)
class Figures:
    range_ps: float
    step_max_ps: float
    monotonic: int
    steps: int
    seam_step_min_ps: float
    seam_step_max_ps: float
    seams: int          # seams measured in the direction that measured fewest
    fine_ratio_min: float
    fine_ratio_max: float
    insertion_ps: float
    dcd_max_ps: float
    direction_spread_ps: float


def figures(samples):
    """Strobe figures from the timed samples of the run."""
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
        seams=min(len({step.low for step in steps if step.low % 8 == 7 and step.direction == way})
                  for way in ("up", "down")),
        fine_ratio_min=min(ratios),
        fine_ratio_max=max(ratios),
        insertion_ps=delay(0) * 1e12,
        dcd_max_ps=max((abs(value) for value in dcd), default=float("nan")) * 1e12,
        direction_spread_ps=direction_spread(samples) * 1e12,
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
    disagreements: int      # edges whose held and port codes differ
    unsettled: list         # holds of the plan with no timed edge, by index
    holds: int              # holds of the plan


def near(moments, upsets, guard):
    """True for each moment within guard of any upset."""
    upsets = np.sort(np.asarray(upsets, dtype=float))
    if upsets.size == 0:
        return np.zeros(len(moments), dtype=bool)
    moments = np.asarray(moments, dtype=float)
    index = np.clip(np.searchsorted(upsets, moments), 1, upsets.size) - 1
    after = np.clip(index + 1, 0, upsets.size - 1)
    return (np.abs(moments - upsets[index]) <= guard) | (np.abs(moments - upsets[after]) <= guard)


def analyse_run(time, waves, vdd, states=None):
    """Timed samples, glitch count and settled holds of the sweep."""
    states = sweep() if states is None else states
    half = vdd / 2
    for signal in ("v(inp)", "v(inn)", "v(out)", "v(outb)", "v(rx_clk250)"):
        if signal not in waves:
            raise StrobeError(f"waveform {signal} missing")
    bits = [waves.get(f"v(c{bit})") for bit in range(8)]
    held_bits = [waves.get(held_node(bit)) for bit in range(8)]
    if any(bit is None for bit in bits):
        raise StrobeError("a code bit waveform is missing")
    if any(bit is None for bit in held_bits):
        raise StrobeError("a held code bit waveform is missing")

    pad_rise, pad_fall = edges(time, waves["v(inp)"] - waves["v(inn)"], 0.0)
    out_rise, out_fall = without_runts(time, waves["v(out)"], half)
    word_rise, _ = edges(time, waves["v(rx_clk250)"], half)
    port = port_codes(time, bits, half)
    held = held_codes(time, held_bits, half)
    held_changes = change_times(time, held_bits, half)

    glitch_start = RESET_RELEASE + 2 * PERIOD
    first = int(np.searchsorted(pad_rise, SAMPLE_START))
    runts = np.concatenate([runt_times(time, waves["v(out)"], half),
                            runt_times(time, waves["v(outb)"], half)])
    pairings = [associate(pad, out, first) for pad, out in ((pad_rise, out_rise),
                                                            (pad_fall, out_fall))]
    upsets = np.concatenate([runts] + [np.asarray(moved) for _, moved in pairings])

    samples, slips, disagreements = [], [], 0
    for rising, pad, (delays, moved) in ((True, pad_rise, pairings[0]),
                                         (False, pad_fall, pairings[1])):
        slips += [moment for moment in moved if moment > glitch_start]
        paired = np.isfinite(delays)
        moments = pad[paired] + delays[paired]
        codes = edge_codes(time, port, held, held_changes, out_rise, moments)
        upset = near(moments, upsets, UPSET_GUARD)
        for moment, delay, code, hit in zip(moments, delays[paired], codes, upset):
            if code is None or moment < SAMPLE_START:
                continue
            if code.held != code.port:
                disagreements += 1
            elif code.settled and not hit:
                samples.append(Sample(code.port, rising, float(delay), code.segment))

    # holds of the plan against those the port made, matched in order
    planned = holds(list(states))
    observed = hold_codes(time, port, out_rise)
    timed = {sample.segment for sample in samples}
    matcher = difflib.SequenceMatcher(None, planned, observed, autojunk=False)
    met = set()
    for block in matcher.get_matching_blocks():
        met |= {block.a + offset for offset in range(block.size) if block.b + offset in timed}
    unsettled = [index for index in range(len(planned)) if index not in met]

    glitches = (len(slips)
                + runt_count(time, waves["v(out)"], half, glitch_start)
                + runt_count(time, waves["v(outb)"], half, glitch_start)
                + word_clock_errors(out_rise[out_rise > glitch_start],
                                    word_rise[word_rise > glitch_start]))
    return RunResult(samples, glitches, disagreements, unsettled, len(planned))


def analyse(waves, vdd, states=None):
    """All strobe figures from the waveforms of the sweep."""
    if "time" not in waves:
        raise StrobeError("waveforms without a time scale")
    result = analyse_run(waves["time"], waves, vdd, states)
    return figures(result.samples), result, code_delays(result.samples)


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
    states = sweep()
    line_mos = mos_count(netlist_text(netlist))
    deck = write_deck(folder, corner, header, netlist, vdd, vddq, states)
    waves_file, log = run_ngspice(folder, deck)
    accounting = read_cost(log)
    waves = measure.read_wrdata(waves_file)

    # counts first, so that a run whose figures fail still shows them
    run = analyse_run(waves["time"], waves, vdd, states)
    report("glitches", run.glitches)
    report("unsettled", len(run.unsettled))
    report("disagreements", run.disagreements)
    report("holds", run.holds)
    report("line_mos", line_mos)
    for name, value in accounting.items():
        report(name, value)
    report("cpu_s", cost.cpu_seconds())

    delays = code_delays(run.samples)
    write_table(folder, delays)
    result = figures(run.samples)
    for field in dataclasses.fields(result):
        report(field.name, getattr(result, field.name))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StrobeError, measure.MeasureError, ValueError, OSError) as error:
        print(f"strobe: {error}", file=sys.stderr)
        sys.exit(1)
