# ------------------------------------------------------------------------------
# strobe.py     strobe path bench: code steps across every seam
# ------------------------------------------------------------------------------
"""Strobe path bench of rotdq, run by sign-off once for each corner.

dqs_rx takes the strobe pair from 50 ohm sources and drives dly_line, whose
out and outb clock two slicers and des8, as in the lane.  A clocked state
machine stands in for the logic: on each rising edge of out it puts the next
code of the sequence on c0..c7 through kit buffers, so the code moves at most
one step a strobe period.  The sequence walks up through the fine codes of
tap 0, across every coarse seam and through the fine codes of tap 31, and
back down the same way.

Every strobe edge that passed the line while one code was latched gives that
code's delay from the pad crossing to out.  The steps between adjacent codes,
the seam steps and the fine span against the coarse stage come from those
delays, and des8's word clock and the pulse widths at out and outb give the
glitch count.
"""
import dataclasses
import os
import pathlib
import subprocess
import sys

import numpy as np

from rotdq import cost, measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 1e-9

# ---------------------------------------------------------------- run plan
SETTLE_STATES = 5          # code 0 while des8 leaves reset and the line settles
TAIL_STATES   = 4          # last code held until its edges have left the line
RESET_RELEASE = 3.5e-9     # des8 rst_n, after the strobe has settled
STROBE_START  = 0.2e-9     # first rising transition of the strobe pair
MAX_STEP      = 20e-12

# An edge belongs to a code when it reaches the line input at least GUARD_AFTER
# after the falling edge of out that latched the code, and at least
# GUARD_BEFORE before the one that latches the next.  The first covers the
# latch and the release of the old entry, the second the path from the line
# input to the entry against the new entry's turn-on, at the slow corner.  The
# window left is over half a period, so every code keeps at least one edge.
GUARD_AFTER  = 250e-12
GUARD_BEFORE = 200e-12

RUNT_FRACTION = 0.5        # out or outb pulse shorter than this share of a half period
DELAY_JUMP    = 300e-12    # larger change of delay between two edges: lost edge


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


def code_sequence():
    up = sweep_up()
    down = up[::-1][1:]
    return [0] * SETTLE_STATES + up + down + [0] * TAIL_STATES


def state_table(codes):
    """d_state table: state k drives code k and moves to k + 1 on each clock."""
    lines = ["* state, c0..c7, input, next state"]
    for index, code in enumerate(codes):
        bits = " ".join(f"{(code >> bit) & 1}s" for bit in range(8))
        following = min(index + 1, len(codes) - 1)
        lines.append(f"{index} {bits} 0 -> {following}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- deck

def write_deck(folder, corner, header, netlist, vdd, vddq, codes):
    (folder / "codes.state").write_text(state_table(codes))
    tstop = STROBE_START + (len(codes) + 3) * PERIOD
    nodes = ["inp", "inn", "strobe", "out", "outb", "rx_clk250"] + [f"c{bit}" for bit in range(8)]
    vectors = " ".join(f"v({node})" for node in nodes)
    low, high = 0.62, vddq
    lines = [
        f"rotdq strobe path, corner {corner}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells/parents/des8.spice'}",
        "",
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
        "xdes      d_rise d_fall out outb rst_n q0 q1 q2 q3 q4 q5 q6 q7 rx_clk250 vdd vss des8",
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
        ".model sequencer d_state(clk_delay=30p reset_delay=30p state_file=\"codes.state\" reset_state=0)",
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
        f"tran 2p {tstop:.4e} 0 {MAX_STEP:.4e}",
        f"wrdata waves.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / "strobe.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or "Error" in log or not (folder / "waves.txt").exists():
        raise StrobeError(f"ngspice failed, see {folder / 'ngspice.log'}")


# ---------------------------------------------------------------- analysis

@dataclasses.dataclass(frozen=True)
class Sample:
    """Delay from the pad crossing to out for one edge under one latched code."""
    code: int
    rising: bool
    delay: float        # s
    state: int          # index of the latched period in the run


@dataclasses.dataclass(frozen=True)
class Step:
    low: int            # code
    high: int           # low + 1
    rising: bool
    step: float         # delay(high) - delay(low), s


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


def associate(reference, output, first):
    """Pair the k-th output edge with the k-th reference edge.

    Returns the delays; a delay that jumps by more than DELAY_JUMP from the
    one before means an edge was lost or added, and raises.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    count = min(reference.size, output.size)
    if count < 2:
        raise StrobeError("fewer than two edges to pair")
    delays = output[:count] - reference[:count]
    if delays[0] <= 0:
        raise StrobeError("the first output edge precedes the first reference edge")
    jumps = np.flatnonzero(np.abs(np.diff(delays[first:])) > DELAY_JUMP)
    if jumps.size:
        at = reference[first + jumps[0] + 1] * 1e9
        raise StrobeError(f"delay jumps at {at:.2f} ns: an edge of out was lost or added")
    return delays


def clean_samples(line_edges, delays, rising, out_falls, codes, start):
    """Delays of the edges that reached the line under one latched code only.

    line_edges are the edges at the line input, paired one to one with delays.
    out_falls and codes give the code taken at each falling edge of out.  An
    edge counts for code k when no other code was latched from GUARD_AFTER
    before it to GUARD_BEFORE after it.
    """
    samples = []
    changes = [index for index in range(1, len(codes)) if codes[index] != codes[index - 1]]
    change_times = np.asarray([out_falls[index] for index in changes])
    for edge, delay in zip(line_edges, delays):
        if edge < start:
            continue
        taken = np.searchsorted(out_falls, edge) - 1
        if taken < 0:
            continue
        before = change_times[change_times <= edge]
        after = change_times[change_times > edge]
        if before.size and edge - before[-1] < GUARD_AFTER:
            continue
        if after.size and after[0] - edge < GUARD_BEFORE:
            continue
        samples.append(Sample(int(codes[taken]), rising, float(delay), int(taken)))
    return samples


def code_delays(samples):
    """Mean delay of each code and edge direction over its samples."""
    table = {}
    for sample in samples:
        table.setdefault((sample.code, sample.rising), []).append(sample.delay)
    return {key: float(np.mean(values)) for key, values in table.items()}


def adjacent_steps(samples):
    """Steps between adjacent codes taken in consecutive latched periods.

    A step is taken only between samples of the same edge direction whose
    codes differ by one and whose periods are at most two apart, so each
    step of the sweep is measured where it happened.
    """
    steps = []
    by_direction = {True: [], False: []}
    for sample in samples:
        by_direction[sample.rising].append(sample)
    for rising, group in by_direction.items():
        group.sort(key=lambda sample: sample.state)
        for before, after in zip(group, group[1:]):
            if after.state - before.state > 2 or abs(after.code - before.code) != 1:
                continue
            low, high = sorted((before, after), key=lambda sample: sample.code)
            steps.append(Step(low.code, high.code, rising, high.delay - low.delay))
    return steps


@dataclasses.dataclass(frozen=True)
class Figures:
    range_ps: float
    step_max_ps: float
    monotonic: int
    steps: int
    seam_step_min_ps: float
    seam_step_max_ps: float
    seams: int
    fine_ratio_min: float
    fine_ratio_max: float
    insertion_ps: float
    dcd_max_ps: float


def figures(samples):
    """Strobe figures from the clean samples of a run."""
    steps = adjacent_steps(samples)
    if not steps:
        raise StrobeError("no step between adjacent codes was measured")
    delays = code_delays(samples)

    def delay(code):
        values = [delays[(code, rising)] for rising in (True, False) if (code, rising) in delays]
        if not values:
            raise StrobeError(f"code {code} has no clean edge")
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
        seams=len({step.low for step in steps if step.low % 8 == 7}),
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

def analyse(time, waves, vdd):
    """All strobe figures and the glitch count from one run's waveforms."""
    half = vdd / 2
    for name in ("v(inp)", "v(inn)", "v(strobe)", "v(out)", "v(outb)", "v(rx_clk250)"):
        if name not in waves:
            raise StrobeError(f"waveform {name} missing")
    pad_rise, pad_fall = edges(time, waves["v(inp)"] - waves["v(inn)"], 0.0)
    line_rise, line_fall = edges(time, waves["v(strobe)"], half)
    out_rise, out_fall = without_runts(time, waves["v(out)"], half)
    word_rise, _ = edges(time, waves["v(rx_clk250)"], half)

    bits = [waves.get(f"v(c{bit})") for bit in range(8)]
    if any(bit is None for bit in bits):
        raise StrobeError("a code bit waveform is missing")
    code = port_codes(time, bits, half)
    taken = latched_codes(time, code, out_fall)

    start = RESET_RELEASE + 2 * PERIOD
    first = int(np.searchsorted(pad_rise, start))
    samples = []
    for rising, pad, line, out in ((True, pad_rise, line_rise, out_rise),
                                   (False, pad_fall, line_fall, out_fall)):
        delays = associate(pad, out, first)
        count = delays.size
        samples += clean_samples(line[:count], delays, rising, out_fall, taken, start)

    result = figures(samples)
    glitches = (runt_count(time, waves["v(out)"], half, start)
                + runt_count(time, waves["v(outb)"], half, start)
                + word_clock_errors(out_rise[out_rise > start], word_rise[word_rise > start]))
    return result, glitches, code_delays(samples)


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
    lines = ["# code  rise_ps  fall_ps   (pad crossing to out, clean edges only)"]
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
    deck = write_deck(folder, corner, header, netlist, vdd, vddq, code_sequence())
    run_ngspice(folder, deck)
    waves = measure.read_wrdata(folder / "waves.txt")
    result, glitches, delays = analyse(waves["time"], waves, vdd)
    write_table(folder, delays)
    for field in dataclasses.fields(result):
        report(field.name, getattr(result, field.name))
    report("glitches", glitches)
    report("cpu_s", cost.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StrobeError, measure.MeasureError, ValueError, OSError) as error:
        print(f"strobe: {error}", file=sys.stderr)
        sys.exit(1)
