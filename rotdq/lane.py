# ------------------------------------------------------------------------------
# lane.py     transistor lane bench: words in, words out, eye, energy
# ------------------------------------------------------------------------------
"""Transistor lane bench of rotdq, run by sign-off once for each corner.

The words come from the RTL tx_gear, enter ser8 as PWL sources through kit
buffers, cross the whole transistor lane in one ngspice run, and leave des8 as
bytes that the RTL rx_gear turns back into words.  The words out are compared
with the words in at a latency found once from the marker.  The slicer-input
eye, the TX eye at the pad, the crossing skew and the energy of each supply
group are measured on the same run.
"""
import os
import pathlib
import subprocess
import sys

import numpy as np

from rotdq import measure, rtl_words

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 500e-12
CLOCK_PERIOD = 2 * UI
BYTE_PERIOD = 8 * UI

# ---------------------------------------------------------------- hand-set codes
# Set by hand from the block runs at the typical corner and used at every
# corner until the trainer finds them on the model.
CODES = {
    "driver":      33,
    "termination": 33,
    "vref":        32,
    "strobe":      42,
}

# ---------------------------------------------------------------- run plan
MARKER_WORDS = 3       # 0x00FF words; rx_gear locks on two
DATA_WORDS   = 9       # PRBS7 words, 144 bits to compare
CLOCK_DELAY   = 0.2e-9             # first rising edge of the bench clock
RESET_RELEASE = 1.7e-9             # half a cycle from any clock edge
LAUNCH_AFTER  = 1.65e-9            # word change after the launching clock edge
LAUNCH_WINDOW = (0.25e-9, 1.75e-9) # safe word change after a tx_clk250 rise
TAIL         = 16e-9   # last bits still inside ser8, channel and des8
AGGRESSOR_SEEDS = (0x1ACE, 0x2B0B)
WORD_SEED = 0x7F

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


class LaneError(RuntimeError):
    """The lane bench could not produce a trustworthy figure."""


def code_bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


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

def write_deck(folder, corner, header, netlist, byte_words, byte_times, tstop, vdd, vddq):
    lines = [f"rotdq lane, corner {corner}",
             f".include {header}",
             f".include {netlist}"]
    for parent in ("ser8", "des8", "lane_tx", "lane_rx", "lane"):
        lines.append(f".include {ROOT / 'cells/parents' / parent}.spice")

    lines.append("* ---------------------------------------------------------------- supplies")
    for source, node, rail, _ in SUPPLIES:
        lines.append(f"{source:<9} {node:<12} 0 {{{rail}}}")

    lines.append("* ---------------------------------------------------------------- clock and resets")
    lines += [
        "vclk      clock_source 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)",
        "rclk      clock_source clock_input 50",
        "xclock    clk_tx clock_input vdd_bench 0 sg13g2_buf_4",
        f"vrst      reset_source 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {{vdd}})",
        "xtxrst    tx_rst_n reset_source vdd_bench 0 sg13g2_buf_2",
        "xrxrst    rx_rst_n reset_source vdd_bench 0 sg13g2_buf_2",
    ]

    lines.append("* ---------------------------------------------------------------- words into ser8")
    for bit in range(8):
        levels = [(word >> bit) & 1 for word in byte_words]
        pwl = pwl_from_levels(levels, byte_times, vdd, 50e-12)
        lines.append(f"vword{bit}    word{bit}_source 0 pwl({pwl})")
        lines.append(f"xword{bit}    d{bit} word{bit}_source vdd_bench 0 sg13g2_buf_2")

    lines.append("* ---------------------------------------------------------------- codes")
    code_ports = [("zc", CODES["driver"], 6), ("tc", CODES["termination"], 6),
                  ("vc", CODES["vref"], 6), ("sc", CODES["strobe"], 8)]
    for prefix, value, width in code_ports:
        for bit, level in enumerate(code_bits(value, width)):
            lines.append(f"v{prefix}{bit}      {prefix}{bit} 0 {vdd if level else 0}")

    # The aggressors end in plain 60 ohm bench resistors on the bench supply,
    # because two more odt_array copies would add a tenth to the run time.
    lines.append("* ---------------------------------------------------------------- aggressors")
    bits = int(tstop / UI) + 2
    times = [k * UI for k in range(bits)]
    for name, seed in zip(("a", "b"), AGGRESSOR_SEEDS):
        pwl = pwl_from_levels(prbs15(bits, seed), times, vddq, 60e-12)
        lines += [
            f"vaggr_{name}   aggressor_{name}_source 0 pwl({pwl})",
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
            [f"d{bit}" for bit in range(8)] + [node for _, node, _, _ in SUPPLIES]
    currents = [source for source, *_ in SUPPLIES]
    vectors = " ".join([f"v({node})" for node in nodes] + [f"i({source})" for source in currents])
    # KLU: the sparse solver took five times as long on the operating point
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option noacct klu",
        f"save {vectors}",
        f"tran 2p {tstop:.4e} 0 10p",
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
    return waves


def spiceinit(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = kit / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hs\n"
        f"osdi '{osdi}/psp103.osdi'\n"
        f"osdi '{osdi}/r3_cmc.osdi'\n")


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


# ---------------------------------------------------------------- eye picture

def plot_eye(path, time, signal, vref, t0, start, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=80)
    span = 2 * UI
    first = int(np.ceil((start - t0) / UI))
    last = int((time[-1] - t0 - span) / UI)
    for k in range(first, last):
        begin = t0 + k * UI - UI / 2
        mask = (time >= begin) & (time <= begin + span)
        axes.plot((time[mask] - begin) * 1e12, signal[mask], color="tab:blue",
                  linewidth=0.5, alpha=0.4)
    axes.axhline(float(np.mean(vref)), color="tab:red", linewidth=0.8, label="Vref")
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# ---------------------------------------------------------------- bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VDDQ")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise LaneError("run by signoff (missing " + ", ".join(missing) + ")")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddq = float(os.environ["SIGNOFF_VDDQ"])
    except ValueError as error:
        raise LaneError(f"garbled supply setting: {error}") from None
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"], vdd, vddq)


def report(name, value):
    print(f"{name} = {value:.6g}")


def simulate(folder, header, netlist, corner, vdd, vddq):
    """Words through tx_gear, then the transistor lane; returns words and waves."""
    spiceinit(folder)
    tx = rtl_words.tx_words(DATA_WORDS, MARKER_WORDS, WORD_SEED)
    first_edge = first_clock_edge(RESET_RELEASE)
    byte_times = [first_edge + cycle * BYTE_PERIOD + LAUNCH_AFTER
                  for cycle in tx.byte_cycles]
    tstop = byte_times[-1] + BYTE_PERIOD + TAIL
    deck = write_deck(folder, corner, header, netlist, tx.bytes8, byte_times,
                      tstop, vdd, vddq)
    waves = measure.read_wrdata(run_ngspice(folder, deck))
    return tx, byte_times, waves


def analyse(folder, corner, vdd, tx, byte_times, waves):
    """Print every figure of one lane run and draw its eye."""
    time = waves["time"]
    first_edge = first_clock_edge(RESET_RELEASE)

    # Launch timing against the simulated tx_clk250
    check_launch(time, waves, vdd, byte_times)

    # Words through rx_gear and comparison
    bytes_out, _ = sample_bytes(time, waves, vdd, RESET_RELEASE)
    rx = rtl_words.rx_words(bytes_out)
    if not rx.aligned:
        raise LaneError("rx_gear found no word alignment")
    errors, bits, latency = rtl_words.compare(tx.words16, rx.words16)
    report("errors", errors)
    report("bits", bits)
    report("latency_words", latency)
    report("slip", rx.slip)

    # Slicer-input eye
    start = byte_times[0] + 4 * BYTE_PERIOD
    window = time >= start
    t = time[window]
    data = waves["v(dq_far)"][window]
    vref = waves["v(vref)"][window]
    width = measure.eye_width(t, data, vref, UI, first_edge)
    boundary = first_edge + width.centre
    count = int((t[-1] - boundary) / UI) - 1
    centres = boundary + UI / 2 + UI * np.arange(count)
    seen = list((np.interp(centres, t, data) > np.interp(centres, t, vref)).astype(int))
    # Known stream from the first marker on, because the bytes before it
    # leave ser8 while its pipeline fills after reset
    marker_cycle = tx.word_cycles[tx.words16.index(rtl_words.MARKER)]
    sent = serial_stream(tx.bytes8[marker_cycle:])
    offset = align_stream(sent, seen)

    # Eye height over the UIs whose sent bit is known
    first = max(offset, 0)
    last = min(count, offset + len(sent))
    sent_bits = sent[first - offset:last - offset]
    bit_start = boundary + first * UI
    height = measure.eye_height(t, data, vref, UI, bit_start, bits=sent_bits)
    levels = measure.swing(t, data, vref, UI, bit_start, bits=sent_bits)
    skew = measure.edge_timing(t, data, vref, UI, first_edge)
    report("eye_height_mv", height.height * 1e3)
    report("eye_width_ui", width.width_ui)
    report("vref_v", float(np.mean(vref)))
    report("swing_mv", levels.swing * 1e3)
    report("high_v", levels.high)
    report("low_v", levels.low)
    report("rise_cross_ps", skew.rising * 1e12)
    report("fall_cross_ps", skew.falling * 1e12)
    report("cross_skew_ps", skew.skew * 1e12)

    # Sampling instant of each slicer against the eye centre
    centre = boundary + UI / 2
    for name, node in (("rise", "v(dqs_d)"), ("fall", "v(dqs_d_b)")):
        edges, directions = measure.crossings(t, waves[node][window], vdd / 2)
        edges = edges[directions > 0]
        if edges.size == 0:
            raise LaneError(f"{node} never rose in the eye window")
        offset_ps = float(np.mean((edges - centre + UI / 2) % UI - UI / 2)) * 1e12
        report(f"sample_{name}_offset_ps", offset_ps)

    # TX eye at the driver pad
    pad = waves["v(dq_near)"][window]
    middle = measure.mid_level(t, pad, UI, first_edge)
    report("tx_eye_width_ui", measure.eye_width(t, pad, middle, UI, first_edge).width_ui)

    # Energy by supply group
    supplies = {source: (group, waves[f"v({node})"], waves[f"i({source})"])
                for source, node, _, group in SUPPLIES}
    energy = measure.energy_per_bit(time, supplies, WEIGHTS, start, time[-1], UI)
    report("energy_pj_per_bit", energy.total * 1e12)
    for group, value in energy.groups.items():
        report(f"energy_{group}_pj", value * 1e12)
    for source, value in energy.sources.items():
        report(f"energy_{source}_pj", value * 1e12)

    plot_eye(folder / "eye.png", t, data, vref, boundary, start,
             f"rotdq lane, slicer input, {corner}, schematic, {bits} bits compared")


def main():
    folder, header, netlist, corner, vdd, vddq = environment()
    tx, byte_times, waves = simulate(folder, header, netlist, corner, vdd, vddq)
    analyse(folder, corner, vdd, tx, byte_times, waves)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, measure.MeasureError, ValueError, RuntimeError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
