# ------------------------------------------------------------------------------
# lane.py     transistor lane bench: words in, words out, eye, energy
# ------------------------------------------------------------------------------
"""Transistor lane bench of rotdq, run by sign-off once for each corner.

The codes come from the logic itself: the blocks are characterised at the
run's corner through the same cells, and the real RTL trains on the
bit-by-bit model built from them.  The words come from the RTL tx_gear,
enter ser8 as PWL sources through kit buffers, cross the whole transistor
lane at the trained codes in one ngspice run, and leave des8 as bytes that
the RTL rx_gear turns back into words.  The data words that the receiving
core gets are compared, in order, with those the sending core gave.  The
slicer-input eye, the TX eye at the pad, the crossing skew, the energy of
each supply group and ngspice's own cost accounting come from the same run.

The model then draws its own slicer-input waveform for the same bits, codes
and aggressor timing, and its eye and sampling instants are measured with
the same functions.  The model never reads the transistor waveforms.
"""
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from rotdq import characterise, cost, measure, model, rtl_words, training

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 500e-12
CLOCK_PERIOD = 2 * UI
BYTE_PERIOD = 8 * UI

# ---------------------------------------------------------------- run plan
# The first byte after reset already leaves ser8 intact at tt, slow and fast,
# so two markers lock rx_gear.  The byte holding the last data bit was sampled
# 11.3 (tt), 13.2 (slow) and 11.7 ns (fast) after it entered ser8, and another
# des8 framing can add at most 7 UI to that.
MARKER_WORDS    = 2                  # 0x00FF words; rx_gear locks on two
DATA_WORDS      = 8                  # PRBS7 words, 128 bits to compare
LEAST_BITS      = 127                # bits the comparison must cover
CLOCK_DELAY     = 0.2e-9             # first rising edge of the bench clock
RESET_RELEASE   = 1.7e-9             # half a cycle from any clock edge
LAUNCH_AFTER    = 1.5e-9             # word change after the launching clock edge
LAUNCH_WINDOW   = (0.25e-9, 1.75e-9) # safe word change after a tx_clk250 rise
TAIL            = 16e-9              # last byte's bits through ser8, channel and des8
AGGRESSOR_SEEDS = (0x1ACE, 0x2B0B)
AGGRESSOR_START = CLOCK_DELAY        # first aggressor edge; one every UI after it

# Every PWL corner is a breakpoint that cuts ngspice's step.  The bench clock,
# reset, word and aggressor sources therefore share one 60 ps ramp and start
# their edges on clock edges only, so all their corners coincide; this saved
# 9 % of the lane's Newton iterations.  The kit buffers set the edges that
# reach the lane itself.
EDGE            = 60e-12
WORD_SEED       = 0x7F

# Slots as the model counts them: slot k starts at the bench clock source's
# falling 50 % crossing SLOT_ZERO + k * UI, so even slots start on falling
# edges.  ser8 sends a word's d0 in the slot that starts 4.5 clock cycles
# after the rising edge behind the word's tx_clk250 edge (ser8 timing note).
SLOT_ZERO       = CLOCK_DELAY + CLOCK_PERIOD / 2 + EDGE / 2
SER8_SLOTS      = 9                  # launching rising edge to the d0 slot
TRAINING_SEED   = 1

# Energy groups: supply source, node, rail, group.  The strobe path counts at
# 1/16 and the bench supplies are not counted.
SUPPLIES = [
    ("vser",      "vdd_ser",      "vdd",  "serialiser"),
    ("vdrv",      "vdd_drv",      "vdd",  "driver"),
    ("vdrvq",     "vddq_drv",     "vddq", "driver"),
    ("vodt",      "vddq_odt",     "vddq", "termination"),
    ("vvref",     "vddq_vref",    "vddq", "vref"),
    ("vslicer",   "vdd_slicer",   "vdd",  "slicers"),
    ("vdes",      "vdd_des",      "vdd",  "deserialiser"),
    ("vdqstx",    "vdd_dqs_tx",   "vdd",  "strobe"),
    ("vdqstxq",   "vddq_dqs_tx",  "vddq", "strobe"),
    ("vdqsrx",    "vdd_dqs_rx",   "vdd",  "strobe"),
    ("vdqsrxq",   "vddq_dqs_rx",  "vddq", "strobe"),
    ("vbench",    "vdd_bench",    "vdd",  "bench"),
    ("vbenchq",   "vddq_bench",   "vddq", "bench"),
]
WEIGHTS = {
    "serialiser":   1.0,
    "driver":       1.0,
    "termination":  1.0,
    "vref":         1.0,
    "slicers":      1.0,
    "deserialiser": 1.0,
    "strobe":       1 / 16,
    "bench":        0.0,
}


STROBE_PADS = ("xlane.dqs_t_far", "xlane.dqs_c_far")    # the strobe pair at the receive pads
UNTRACKED_LIMIT = 0.3e-9     # farthest a slicer clock edge may lie from its expected delay


class LaneError(RuntimeError):
    """The lane bench could not produce a trustworthy figure."""


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


# ---------------------------------------------------------------- codes

@dataclasses.dataclass(frozen=True)
class Training:
    """Codes of the run and the characterisation and training that found them."""

    codes:               model.Codes
    parameters:          model.Parameters
    trained:             training.Trained
    characterise_cpu_s:  float
    training_cpu_s:      float


def trained_codes(trained):
    """Codes of a training that ended in normal operation with no flag raised.

    A raised flag means the logic fell back on a default or gave up (no open
    point in the scan, a time-out, ZQ left out), so the bench stops rather
    than run the lane at codes nobody found.
    """
    flags = dict(trained.flags)
    if not flags.pop("trained", False):
        raise LaneError("the logic never reached normal operation on the model")
    raised = sorted(name for name, value in flags.items() if value)
    if raised:
        raise LaneError("training raised " + ", ".join(raised) + "; no trained codes")
    return check_codes(trained.codes)


def lane_codes(folder, header, netlist, corner, vdd, vddq, temperature):
    """Characterise the blocks at this corner and train the real logic on the model."""
    zq = characterise.zq_characteriser(netlist)
    before = cost.cpu_seconds()
    data = characterise.characterise(
        folder / "characterisation", header, netlist, corner, vdd, vddq, temperature,
        generated_by="lane bench", zq_module=zq)
    parameters = model.Parameters(data)
    middle = cost.cpu_seconds()
    trained = training.train(parameters, work=folder / "training", seed=TRAINING_SEED)
    after = cost.cpu_seconds()
    report("characterisation_cpu_s", middle - before)
    report("training_cpu_s", after - middle)
    for name, raised in sorted(trained.flags.items()):
        report(f"flag_{name}", int(bool(raised)))
    codes = trained_codes(trained)
    # counts that do not vary between machines, beside the CPU seconds
    for name in ("mos", "newton"):
        if f"char_{name}" not in data.get("figures", {}):
            raise LaneError(f"the characterisation printed no char_{name}")
        report(f"characterisation_{name}", data["figures"][f"char_{name}"])
    return Training(codes=codes, parameters=parameters, trained=trained,
                    characterise_cpu_s=middle - before, training_cpu_s=after - middle)


def check_codes(codes):
    widths = {"driver": 6, "termination": 6, "vref": 6, "strobe": 8}
    for name, width in widths.items():
        value = getattr(codes, name, None)
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) \
                or not 0 <= value < 1 << width:
            raise LaneError(f"code {name} = {value!r} is not a {width}-bit code")
    return codes


# ---------------------------------------------------------------- stimulus

def pwl_from_levels(levels, times, high, edge):
    """PWL text for a digital level sequence; level k holds from times[k]."""
    points = [(0.0, high if levels[0] else 0.0)]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        start = times[k]
        points.append((start, high if levels[k - 1] else 0.0))
        points.append((start + edge, high if levels[k] else 0.0))
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def prbs15(count, seed):
    state = seed & 0x7FFF or 1
    bits = []
    for _ in range(count):
        new = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | new) & 0x7FFF
        bits.append(new)
    return bits


def aggressor_times(tstop):
    """Edge start of every aggressor bit up to tstop."""
    count = int((tstop - AGGRESSOR_START) / UI) + 2
    return [AGGRESSOR_START + k * UI for k in range(count)]


def first_clock_edge(release):
    """Bench clock edge after the reset release; tx_clk250 rises just after."""
    cycles = np.ceil((release + 100e-12 - CLOCK_DELAY) / CLOCK_PERIOD)
    return CLOCK_DELAY + cycles * CLOCK_PERIOD


def check_launch(time, waves, vdd, byte_times):
    """Every word change must fall in ser8's safe window after tx_clk250."""
    edges, directions = measure.crossings(time, waves["v(tx_clk250)"], vdd / 2)
    rising = edges[directions > 0]
    if rising.size == 0:
        raise LaneError("tx_clk250 never rose")
    for change in byte_times:
        before = rising[rising <= change]
        if before.size == 0:
            raise LaneError(f"word change at {change * 1e9:.2f} ns precedes tx_clk250")
        after = change - before[-1]
        if not LAUNCH_WINDOW[0] <= after <= LAUNCH_WINDOW[1]:
            raise LaneError(f"word change {after * 1e12:.0f} ps after tx_clk250, "
                            f"outside the safe window")


# ---------------------------------------------------------------- deck

def write_deck(folder, corner, header, netlist, codes, byte_words, byte_times, tstop,
               vdd, vddq, aggressors=True):
    lines = [f"rotdq lane, corner {corner}",
             f".include {header}",
             f".include {netlist}"]
    for parent in ("ser8", "des8", "lane_tx", "lane_rx", "lane"):
        lines.append(f".include {ROOT / 'cells/parents' / parent}.spice")

    lines.append("* ---------------------------------------------------------------- supplies")
    for source, node, rail, _ in SUPPLIES:
        lines.append(f"{source:<9} {node:<12} 0 {{{rail}}}")

    lines.append("* ---------------------------------------------------------------- clock and resets")
    high = CLOCK_PERIOD / 2 - EDGE
    lines += [
        f"vclk      clock_source 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4e} {EDGE:.4e} "
        f"{EDGE:.4e} {high:.4e} {CLOCK_PERIOD:.4e})",
        "rclk      clock_source clock_input 50",
        "xclock    clk_tx clock_input vdd_bench 0 sg13g2_buf_4",
        f"vrst      reset_source 0 pwl(0 0 {RESET_RELEASE:.4e} 0 "
        f"{RESET_RELEASE + EDGE:.4e} {{vdd}})",
        "xtxrst    tx_rst_n reset_source vdd_bench 0 sg13g2_buf_2",
        "xrxrst    rx_rst_n reset_source vdd_bench 0 sg13g2_buf_2",
    ]

    lines.append("* ---------------------------------------------------------------- words into ser8")
    for bit in range(8):
        levels = [(word >> bit) & 1 for word in byte_words]
        pwl = pwl_from_levels(levels, byte_times, vdd, EDGE)
        lines.append(f"vword{bit}    word{bit}_source 0 pwl({pwl})")
        lines.append(f"xword{bit}    d{bit} word{bit}_source vdd_bench 0 sg13g2_buf_2")

    lines.append("* ---------------------------------------------------------------- codes")
    code_ports = [("zc", codes.driver, 6), ("tc", codes.termination, 6),
                  ("vc", codes.vref, 6), ("sc", codes.strobe, 8)]
    for prefix, value, width in code_ports:
        for bit, level in enumerate(code_bits(value, width)):
            lines.append(f"v{prefix}{bit}      {prefix}{bit} 0 {vdd if level else 0}")

    # The aggressors end in plain 60 ohm bench resistors on the bench supply,
    # because two more odt_array copies would add a tenth to the run time.
    # Quiet aggressors hold the line high, as an idle pseudo-open-drain pin.
    lines.append("* ---------------------------------------------------------------- aggressors")
    times = aggressor_times(tstop)
    for name, seed in zip(("a", "b"), AGGRESSOR_SEEDS):
        if aggressors:
            pwl = pwl_from_levels(prbs15(len(times), seed), times, vddq, EDGE)
            source = f"pwl({pwl})"
        else:
            source = "{vddq}"
        lines += [
            f"vaggr_{name}   aggressor_{name}_source 0 {source}",
            f"raggr_{name}   aggressor_{name}_source aggressor_{name}_near 40",
            f"xpadn_{name}   aggressor_{name}_near vddq_bench 0 pad_esd",
            f"xpadf_{name}   aggressor_{name}_far vddq_bench 0 pad_esd",
            f"rterm_{name}   aggressor_{name}_far vddq_bench 60",
        ]
    lines += [
        "rspare_n  spare_near vddq_bench 60",
        "rspare_f  spare_far  vddq_bench 60",
    ]

    lines.append("* ---------------------------------------------------------------- lane")
    lines += [
        "xlane d0 d1 d2 d3 d4 d5 d6 d7 clk_tx tx_rst_n rx_rst_n",
        "+ zc0 zc1 zc2 zc3 zc4 zc5 tc0 tc1 tc2 tc3 tc4 tc5",
        "+ vc0 vc1 vc2 vc3 vc4 vc5 sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7",
        "+ q0 q1 q2 q3 q4 q5 q6 q7 rx_clk250 tx_clk250 core_clk",
        "+ aggressor_a_near aggressor_a_far aggressor_b_near aggressor_b_far",
        "+ spare_near spare_far dq_near dq_far vref dqs_d dqs_d_b",
        "+ vdd_ser vdd_drv vddq_drv vdd_dqs_tx vddq_dqs_tx",
        "+ vddq_odt vddq_vref vdd_slicer vdd_des vdd_dqs_rx vddq_dqs_rx 0 lane",
    ]

    nodes = ["dq_far", "dq_near", "vref", "dqs_d", "dqs_d_b", "rx_clk250",
             "tx_clk250", "clk_tx"] + [f"q{bit}" for bit in range(8)] + \
            [f"d{bit}" for bit in range(8)] + [node for _, node, _, _ in SUPPLIES] + \
            list(STROBE_PADS)
    currents = [source for source, *_ in SUPPLIES]
    vectors = " ".join([f"v({node})" for node in nodes] + [f"i({source})" for source in currents])
    # KLU: the sparse solver took five times as long on the operating point.
    # noacct keeps the automatic report short; rusage and inventory give the cost.
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option noacct klu",
        f"save {vectors}",
        f"tran 2p {tstop:.4e} 0 10p",
        "rusage all",
        "inventory",
        f"wrdata waves.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / "lane.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# ---------------------------------------------------------------- simulation

def run_ngspice(folder, deck):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise LaneError(f"ngspice exited with {result.returncode}; see {folder / 'ngspice.log'}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered \
                or "timestep too small" in lowered:
            raise LaneError(f"ngspice: {line.strip()}")
    waves = folder / "waves.txt"
    if not waves.exists():
        raise LaneError("ngspice wrote no waveform file")
    return waves, log


def spiceinit(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = kit / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hs\n"
        f"osdi '{osdi}/psp103.osdi'\n"
        f"osdi '{osdi}/r3_cmc.osdi'\n")


# ---------------------------------------------------------------- cost

@dataclasses.dataclass(frozen=True)
class Cost:
    """ngspice's own accounting of one run."""

    mos_count:              int      # PSP103 instances
    resistor_count:         int      # r3_cmc instances
    newton_iterations:      int      # operating point and transient
    transient_iterations:   int
    timepoints:             int      # accepted
    rejected:               int
    analysis_s:             float    # ngspice's analysis time, elapsed
    load_s:                 float    # device evaluation within it, elapsed


ACCOUNTING = {
    "mos_count":             r"^\s*PSP103VA:\s*(\d+)\s*$",
    "resistor_count":        r"^\s*r3_cmc:\s*(\d+)\s*$",
    "newton_iterations":     r"^Total iterations = (\d+)\s*$",
    "transient_iterations":  r"^Transient iterations = (\d+)\s*$",
    "timepoints":            r"^Accepted timepoints = (\d+)\s*$",
    "rejected":              r"^Rejected timepoints = (\d+)\s*$",
    "analysis_s":            r"^Total analysis time \(seconds\) = (\S+)\s*$",
    "load_s":                r"^Matrix load time = (\S+)\s*$",
}


def read_cost(log):
    """Cost of a run from the output of rusage all and inventory."""
    values = {}
    for name, pattern in ACCOUNTING.items():
        found = re.findall(pattern, log, flags=re.MULTILINE)
        if len(found) != 1:
            raise LaneError(f"ngspice accounting: {len(found)} lines for {name}, one expected")
        try:
            number = float(found[0])
        except ValueError:
            raise LaneError(f"ngspice accounting: {name} = {found[0]!r}") from None
        field = Cost.__dataclass_fields__[name]
        values[name] = int(number) if field.type is int else number
    return Cost(**values)


# ---------------------------------------------------------------- receive words

def sample_bytes(time, waves, vdd, start):
    """Bytes on q0..q7 at each rx_clk250 rising edge after start."""
    edges, directions = measure.crossings(time, waves["v(rx_clk250)"], vdd / 2)
    edges = edges[(directions > 0) & (edges > start)]
    if edges.size < 4:
        raise LaneError(f"rx_clk250 gave {edges.size} rising edges after {start * 1e9:.1f} ns")
    bytes_out = []
    for edge in edges:
        value = 0
        for bit in range(8):
            level = np.interp(edge, time, waves[f"v(q{bit})"])
            value |= int(level > vdd / 2) << bit
        bytes_out.append(value)
    return bytes_out, edges


def serial_stream(byte_words):
    return [(word >> bit) & 1 for word in byte_words for bit in range(8)]


def align_stream(sent, seen, least=64):
    """Index in seen of the first sent bit, by the fewest mismatches.

    The index may be negative when the window opens after the stream began.
    At least `least` bits must overlap, and the best match must hold no more
    than 5 % mismatches, or the slicer input does not carry the sent stream.
    """
    best = None
    for offset in range(least - len(sent), len(seen) - least + 1):
        first = max(offset, 0)
        last = min(len(seen), offset + len(sent))
        if last - first < least:
            continue
        pairs = zip(seen[first:last], sent[first - offset:last - offset])
        mismatches = sum(a != b for a, b in pairs)
        rate = mismatches / (last - first)
        if best is None or rate < best[0]:
            best = (rate, offset)
    if best is None or best[0] > 0.05:
        raise LaneError("the slicer-input bits match no offset of the sent stream")
    return best[1]


# ---------------------------------------------------------------- eye

@dataclasses.dataclass(frozen=True)
class Eye:
    """Eye of one waveform against the bits it was sent."""

    height:  float    # V, best vertical opening
    width:   float    # UI, widest horizontal opening
    centre:  float    # s, absolute time of one eye centre, nan when closed
    t0:      float    # s, bit boundary of bits[0]
    bits:    list     # sent bits, bit k near [t0 + k*UI, t0 + (k+1)*UI)


def known_bits(time, signal, level, sent, t0):
    """Sent bits and their boundary, aligned with the waveform's own decisions.

    t0 is any bench time near a bit boundary.  The decisions are taken half a
    UI after the mean crossing, matched with the sent stream, and the bits
    outside the waveform are dropped.
    """
    boundary = t0 + measure.crossing_spread(time, signal, level, UI, t0).centre
    count = int((time[-1] - boundary) / UI) - 1
    first_centre = boundary + UI / 2
    centres = first_centre + UI * np.arange(count)
    centres = centres[centres > time[0]]
    seen = list((np.interp(centres, time, signal) >
                 np.interp(centres, time, np.broadcast_to(level, time.shape))).astype(int))
    start = centres[0] - UI / 2
    offset = align_stream(sent, seen)
    first = max(offset, 0)
    last = min(len(seen), offset + len(sent))
    return sent[first - offset:last - offset], start + first * UI


def eye(time, signal, level, bits, t0):
    """Height and width of the eye of a transistor or model waveform.

    bits[k] is the bit sent for the UI near [t0 + k*UI, t0 + (k+1)*UI), and
    level is Vref, as a number or a waveform on the same time base.
    """
    height = measure.eye_height(time, signal, level, UI, t0, bits=bits)
    width = measure.eye_width(time, signal, level, UI, t0, bits)
    centre = t0 + width.centre if width.centre is not None else float("nan")
    return Eye(height=height.height, width=width.width_ui, centre=centre, t0=t0,
               bits=list(bits))


def agreement(model_eye, transistor_eye):
    """Model eye against transistor eye: (height, width) errors in percent.

    Each error is model minus transistor, in percent of the transistor figure,
    so a model that promises a larger eye gives a positive error.
    """
    errors = []
    for name in ("height", "width"):
        reference = getattr(transistor_eye, name)
        if not reference > 0:
            raise LaneError(f"the transistor eye {name} is {reference}, no reference")
        errors.append(100 * (getattr(model_eye, name) - reference) / reference)
    return tuple(errors)


# ---------------------------------------------------------------- model eye

def sent_stream(tx):
    """Bits sent from the first marker on.

    The bytes before it leave ser8 while its pipeline fills after reset, so
    the eye is taken against the stream from the marker on.
    """
    marker_cycle = tx.word_cycles[tx.words16.index(rtl_words.MARKER)]
    return serial_stream(tx.bytes8[marker_cycle:])


def first_slot(cycle):
    """Slot of d0 of the word on ser8's inputs in tx_clk250 cycle `cycle`."""
    first_edge = first_clock_edge(RESET_RELEASE)
    launch = int(round((first_edge + EDGE / 2 - SLOT_ZERO) / UI))
    return launch + SER8_SLOTS + 8 * cycle


def line_bits(tx, stop):
    """Bits on the line from the first word's d0 slot to stop, and that slot.

    ser8 sends whatever word its inputs hold, so each word repeats until the
    next one comes and the last one repeats to the end of the run.
    """
    first = first_slot(tx.byte_cycles[0])
    last = int(np.ceil((stop - SLOT_ZERO) / UI)) + 1
    bits = []
    for slot in range(first, last + 1):
        cycle = tx.byte_cycles[0] + (slot - first) // 8
        index = int(np.searchsorted(tx.byte_cycles, cycle, side="right")) - 1
        bits.append((tx.bytes8[index] >> ((slot - first) % 8)) & 1)
    return bits, first


def model_aggressors(first, count):
    """Both aggressors' bits from model slot 0 on, and their edge offset.

    Model slot 0 is bench slot `first`.  The deck's aggressor bit j starts its
    edge at AGGRESSOR_START + j * UI; in the model it changes at
    i * UI + offset, so j = i + skip.
    """
    offset = (AGGRESSOR_START - SLOT_ZERO) % UI
    skip = first + int(round((SLOT_ZERO + offset - AGGRESSOR_START) / UI))
    if skip < 0:
        raise LaneError("the model's first slot precedes the aggressors' first bit")
    return [prbs15(skip + count, seed)[skip:] for seed in AGGRESSOR_SEEDS], offset


@dataclasses.dataclass(frozen=True)
class ModelEye:
    """The model's eye and sampling instants for the run's bits and codes."""

    eye:          Eye
    sample_rise:  float                  # s, decision after an even slot start
    sample_fall:  float                  # s, decision after an odd slot start
    rise_offset:  object                 # measure.SamplingOffset about the model eye centre
    fall_offset:  object


def model_eye(parameters, codes, tx, start, stop, aggressors=True):
    """Eye of the model's waveform for the planned bits, codes and aggressors.

    The model's time is laid on the bench's time base from the slot plan
    alone, and the eye is measured over the same window with the same
    functions as the transistor eye.
    """
    bits, first = line_bits(tx, stop)
    if first % 2:
        raise LaneError(f"the first word starts in odd slot {first}; ser8 sends d0 in even slots")
    patterns, offset = model_aggressors(first, len(bits) + 64)
    wave = model.waveform(parameters, bits, codes, aggressors=aggressors,
                          aggressor_offset=offset, aggressor_bits=patterns)
    origin = SLOT_ZERO + first * UI
    time = wave.time + origin
    window = (time >= start) & (time <= stop)
    t, signal, vref = time[window], wave.signal[window], wave.vref[window]
    known, bit_start = known_bits(t, signal, vref, sent_stream(tx), first_clock_edge(RESET_RELEASE))
    found = eye(t, signal, vref, known, bit_start)

    offsets = []
    for parity, instant in ((0, wave.sample_rise), (1, wave.sample_fall)):
        slots = np.arange(parity, len(bits), 2)
        instants = origin + slots * UI + instant
        instants = instants[(instants >= t[0]) & (instants <= t[-1])]
        if not np.isfinite(found.centre):
            offsets.append(None)
        elif instants.size == 0:
            raise LaneError("no model sampling instant inside the eye window")
        else:
            offsets.append(measure.sampling_offset(instants, found.centre, UI))
    return ModelEye(eye=found, sample_rise=wave.sample_rise, sample_fall=wave.sample_fall,
                    rise_offset=offsets[0], fall_offset=offsets[1])


def strobe_parameter(parameters, path):
    """A figure of the characterisation's strobe or slicer section."""
    value = parameters.data
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise LaneError(f"the characterisation gave no {path}")
        value = value[key]
    try:
        return float(value)
    except (TypeError, ValueError):
        raise LaneError(f"the characterisation's {path} is not a number") from None


def fine_step(parameters, code):
    """Mean fine step of the trained code's tap, from the characterised table."""
    tap = 8 * (code >> 3)
    return float(parameters.strobe_delay[tap + 7] - parameters.strobe_delay[tap]) / 7


def compare_model(parameters, run, transistor):
    """Print the model's eye and sampling instants beside the transistor figures.

    transistor is what analyse() returns.  The transistor instant is the
    slicer clock pin's rising crossing; the model's is the decision itself,
    so the model's clock pin is its instant less the slicer's decision
    instant after its pin (the aperture), and instant_NAME_ps compares the
    two pins.  instant_excess_NAME_ps is that difference's size less the
    fine step at the trained code.
    """
    found = model_eye(parameters, run.codes, run.tx, transistor["start"], run.waves["time"][-1],
                      run.aggressors)
    report("model_eye_height_mv", found.eye.height * 1e3)
    report("model_eye_width_ui", found.eye.width)
    height, width = agreement(found.eye, transistor["eye"])
    report("height_error_pct", abs(height))
    report("width_error_pct", abs(width))
    report("height_error_signed_pct", height)
    report("width_error_signed_pct", width)

    # Sampling instants after their slot start, over the strobe cycle
    step = fine_step(parameters, run.codes.strobe)
    report("fine_step_ps", step * 1e12)
    for name, parity, instant, about in (("rise", 0, found.sample_rise, found.rise_offset),
                                         ("fall", 1, found.sample_fall, found.fall_offset)):
        edges = transistor["strobe"][name]
        slot = SLOT_ZERO + parity * UI
        aperture = strobe_parameter(parameters, f"slicer.aperture_{name}_s")
        lane_instant = measure.sampling_offset(edges, slot, 2 * UI).offset % (2 * UI)
        difference = measure.sampling_offset(edges, slot + instant, 2 * UI).offset
        pin = measure.sampling_offset(edges, slot + instant - aperture, 2 * UI).offset
        report(f"sample_{name}_instant_ps", lane_instant * 1e12)
        report(f"model_sample_{name}_instant_ps", (instant % (2 * UI)) * 1e12)
        report(f"sample_{name}_against_model_ps", difference * 1e12)
        report(f"instant_{name}_ps", pin * 1e12)
        report(f"instant_excess_{name}_ps", (abs(pin) - step) * 1e12)
        if about is not None:
            report(f"model_sample_{name}_offset_ps", about.offset * 1e12)
    return found


def untracked_delays(time, waves, vdd, start, expected):
    """Strobe pad crossing to slicer clock pin, each slicer, at the trained code.

    Each differential crossing of the strobe pair at the receive pads after
    start is paired with the slicer clock edge (dqs_d rising after a rising
    crossing, dqs_d_b rising after a falling one) nearest expected[name]
    after it; the delay is the median over the pairs.  The delay can exceed
    a strobe period, so expected comes from the characterisation.
    """
    names = [f"v({node})" for node in STROBE_PADS]
    for name in names + ["v(dqs_d)", "v(dqs_d_b)"]:
        if name not in waves:
            raise LaneError(f"the lane run saved no {name}")
    difference = waves[names[0]] - waves[names[1]]
    result = {}
    for name, pin in (("rise", "v(dqs_d)"), ("fall", "v(dqs_d_b)")):
        pads, directions = measure.crossings(time, difference, 0.0)
        pads = pads[(directions == (1 if name == "rise" else -1)) & (pads >= start)]
        edges, senses = measure.crossings(time, waves[pin], vdd / 2)
        edges = edges[senses > 0]
        delays = []
        for pad in pads:
            if edges.size == 0:
                break
            edge = edges[np.argmin(np.abs(edges - pad - expected[name]))]
            if abs(edge - pad - expected[name]) <= UNTRACKED_LIMIT:
                delays.append(edge - pad)
        if not delays:
            raise LaneError(f"no {name} strobe pad crossing reached its slicer clock")
        result[name] = float(np.median(delays))
    return result


def report_untracked(parameters, run, vdd, start):
    """Print the untracked strobe delay at the trained code.

    The expected delay is the model's clock pin instant less the
    characterised pad crossing, both after the same slot start.
    """
    code = run.codes.strobe
    expected = {}
    for name, parity in (("rise", 0), ("fall", 1)):
        instant = parameters.sampling_instants(code)[parity]
        aperture = strobe_parameter(parameters, f"slicer.aperture_{name}_s")
        pad = strobe_parameter(parameters, f"strobe.pad_{name}")
        expected[name] = instant - aperture - pad
    delays = untracked_delays(run.waves["time"], run.waves, vdd, start, expected)
    report("untracked_delay_ps", delays["rise"] * 1e12)
    report("untracked_delay_fall_ps", delays["fall"] * 1e12)
    report("untracked_expected_ps", expected["rise"] * 1e12)


# ---------------------------------------------------------------- eye picture

def plot_eye(path, time, signal, vref, centre, start, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=80)
    span = 2 * UI
    origin = centre - UI
    first = int(np.ceil((start - origin) / UI))
    last = int((time[-1] - origin - span) / UI)
    for k in range(first, last):
        begin = origin + k * UI
        mask = (time >= begin) & (time <= begin + span)
        axes.plot((time[mask] - begin) * 1e12, signal[mask], color="tab:blue",
                  linewidth=0.5, alpha=0.4)
    axes.axhline(float(np.mean(vref)), color="tab:red", linewidth=0.8, label="Vref")
    axes.set_xlabel("time in two UI about the eye centre (ps)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# ---------------------------------------------------------------- bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VDDQ", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LaneError("run by signoff (missing " + ", ".join(missing) + ")")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddq = float(os.environ["SIGNOFF_VDDQ"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise LaneError(f"garbled corner setting: {error}") from None
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"], vdd, vddq,
            temperature)


def aggressors_on():
    """ROTDQ_AGGRESSORS is on (the default) or off, for the quiet-neighbour run."""
    setting = os.environ.get("ROTDQ_AGGRESSORS", "on")
    if setting not in ("on", "off"):
        raise LaneError(f"ROTDQ_AGGRESSORS = {setting!r}, on or off expected")
    return setting == "on"


def report(name, value):
    print(f"{name} = {value:.6g}")


@dataclasses.dataclass(frozen=True)
class Run:
    """Stimulus and result of one lane simulation."""

    tx:          rtl_words.TxRun
    codes:       model.Codes
    byte_times:  list
    waves:       dict
    cost:        Cost
    aggressors:  bool


def run_plan():
    """Words through tx_gear, the time of each byte on ser8's inputs, and tstop."""
    tx = rtl_words.tx_words(DATA_WORDS, MARKER_WORDS, WORD_SEED)
    if len(tx.data_words) * rtl_words.WORD_BITS < LEAST_BITS:
        raise LaneError("the run holds fewer data bits than the comparison needs")
    first_edge = first_clock_edge(RESET_RELEASE)
    byte_times = [first_edge + cycle * BYTE_PERIOD + LAUNCH_AFTER
                  for cycle in tx.byte_cycles]
    return tx, byte_times, byte_times[-1] + TAIL


def simulate(folder, header, netlist, corner, vdd, vddq, codes, aggressors=True):
    """The planned words through the transistor lane."""
    spiceinit(folder)
    tx, byte_times, tstop = run_plan()
    deck = write_deck(folder, corner, header, netlist, codes, tx.bytes8, byte_times,
                      tstop, vdd, vddq, aggressors)
    path, log = run_ngspice(folder, deck)
    return Run(tx=tx, codes=codes, byte_times=byte_times, waves=measure.read_wrdata(path),
               cost=read_cost(log), aggressors=aggressors)


def analyse(folder, corner, vdd, run):
    """Print every figure of one lane run and draw its eye.

    Returns the slicer-input eye, the start of its window and the rising
    crossings of both slicer clocks in it, for the model comparison.
    """
    waves = run.waves
    time = waves["time"]
    tx = run.tx
    first_edge = first_clock_edge(RESET_RELEASE)

    # Codes and conditions
    for name in ("driver", "termination", "vref", "strobe"):
        report(f"code_{name}", getattr(run.codes, name))
    report("aggressors", int(run.aggressors))

    # Launch timing against the simulated tx_clk250
    check_launch(time, waves, vdd, run.byte_times)

    # Words through rx_gear and comparison with the core's data words
    bytes_out, _ = sample_bytes(time, waves, vdd, RESET_RELEASE)
    rx = rtl_words.rx_words(bytes_out)
    result = rtl_words.compare(tx.data_words, rx.words16)
    if result.bits < LEAST_BITS:
        raise LaneError(f"{result.bits} bits compared, at least {LEAST_BITS} needed")
    report("errors", result.errors)
    report("bits", result.bits)
    report("words_missing", result.missing)
    report("words_extra", result.extra)
    report("words_control", result.control)
    report("aligned", int(rx.aligned))
    report("slip", rx.slip)
    if rx.aligned and result.missing and not result.trailing:
        raise LaneError(f"{result.missing} data words missing and none after them: "
                        f"the run may end before the last word reaches the core (TAIL)")

    # Slicer-input eye against the sent stream from the first marker on
    start = run.byte_times[0] + 4 * BYTE_PERIOD
    window = time >= start
    t = time[window]
    data = waves["v(dq_far)"][window]
    vref = waves["v(vref)"][window]
    bits, bit_start = known_bits(t, data, vref, sent_stream(tx), first_edge)
    slicer = eye(t, data, vref, bits, bit_start)
    levels = measure.swing(t, data, vref, UI, bit_start, bits=bits)
    skew = measure.edge_timing(t, data, vref, UI, bit_start)
    report("eye_height_mv", slicer.height * 1e3)
    report("eye_width_ui", slicer.width)
    report("vref_v", float(np.mean(vref)))
    report("swing_mv", levels.swing * 1e3)
    report("high_v", levels.high)
    report("low_v", levels.low)
    report("rise_cross_ps", skew.rising * 1e12)
    report("fall_cross_ps", skew.falling * 1e12)
    report("cross_skew_ps", skew.skew * 1e12)

    # Sampling instant of each slicer against the eye centre
    strobe = {}
    for name, node in (("rise", "v(dqs_d)"), ("fall", "v(dqs_d_b)")):
        edges, directions = measure.crossings(t, waves[node][window], vdd / 2)
        strobe[name] = edges[directions > 0]
        if strobe[name].size == 0:
            raise LaneError(f"{node} never rose in the eye window")
        if np.isfinite(slicer.centre):
            offset = measure.sampling_offset(strobe[name], slicer.centre, UI)
            report(f"sample_{name}_offset_ps", offset.offset * 1e12)
            report(f"sample_{name}_spread_ps", offset.spread * 1e12)

    # TX eye at the driver pad, same bits a channel delay earlier
    pad = waves["v(dq_near)"][window]
    middle = measure.mid_level(t, pad, UI, bit_start)
    report("tx_eye_width_ui", measure.eye_width(t, pad, middle, UI, bit_start, bits).width_ui)

    # Energy by supply group
    supplies = {source: (group, waves[f"v({node})"], waves[f"i({source})"])
                for source, node, _, group in SUPPLIES}
    energy = measure.energy_per_bit(time, supplies, WEIGHTS, start, time[-1], UI)
    report("energy_pj_per_bit", energy.total * 1e12)
    for group, value in energy.groups.items():
        report(f"energy_{group}_pj", value * 1e12)
    for source, value in energy.sources.items():
        report(f"energy_{source}_pj", value * 1e12)

    # Cost from ngspice's accounting
    report("mos_count", run.cost.mos_count)
    report("resistor_count", run.cost.resistor_count)
    report("newton_iterations", run.cost.newton_iterations)
    report("transient_iterations", run.cost.transient_iterations)
    report("timepoints", run.cost.timepoints)
    report("simulated_ns", time[-1] * 1e9)
    report("ngspice_elapsed_s", run.cost.analysis_s)
    report("ngspice_load_elapsed_s", run.cost.load_s)

    # The picture comes last, so it exists only when the run's figures were printed
    centre = slicer.centre if np.isfinite(slicer.centre) else bit_start + UI / 2
    plot_eye(folder / "eye.png", t, data, vref, centre, start,
             f"rotdq lane, slicer input, {corner}, schematic, {result.bits} bits compared")
    return {"eye": slicer, "start": start, "strobe": strobe}


def report_training(found):
    """Codes the training found and its simulated length."""
    for name in ("driver", "termination", "vref", "strobe"):
        report(f"trained_{name}", getattr(found.codes, name))
    report("training_slip", found.trained.slip)
    report("training_us", found.trained.train_us)


def main():
    folder, header, netlist, corner, vdd, vddq, temperature = environment()
    aggressors = aggressors_on()
    found = lane_codes(folder, header, netlist, corner, vdd, vddq, temperature)
    report_training(found)
    before = cost.cpu_seconds()
    run = simulate(folder, header, netlist, corner, vdd, vddq, found.codes, aggressors)
    transistor = analyse(folder, corner, vdd, run)
    report("lane_cpu_s", cost.cpu_seconds() - before)
    compare_model(found.parameters, run, transistor)
    report_untracked(found.parameters, run, vdd, transistor["start"])
    report("cpu_s", cost.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, measure.MeasureError, ValueError, RuntimeError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
