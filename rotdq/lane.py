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
    "driver":      32,
    "termination": 32,
    "vref":        32,
    "strobe":      64,
}

# ---------------------------------------------------------------- run plan
LEAD_WORDS   = 3       # start-up words before the marker
MARKER_WORDS = 4       # 0x00FF words for word alignment
DATA_WORDS   = 14      # PRBS7 words compared after the marker
RESET_RELEASE = 4.3e-9 # tx and rx reset release
TAIL = 24e-9           # bits still inside ser8, des8 and rx_gear at the end
AGGRESSOR_SEEDS = (0x1ACE, 0x2B0B)
WORD_SEED = 0x7F

# Energy groups: supply source, node, weight.  The strobe path counts at 1/16
# and the bench supplies are not counted.
SUPPLIES = [
    ("vser",      "vdd_ser",      "vdd",  1.0),
    ("vdrv",      "vdd_drv",      "vdd",  1.0),
    ("vdrvq",     "vddq_drv",     "vddq", 1.0),
    ("vodt",      "vddq_odt",     "vddq", 1.0),
    ("vvref",     "vddq_vref",    "vddq", 1.0),
    ("vslicer",   "vdd_slicer",   "vdd",  1.0),
    ("vdes",      "vdd_des",      "vdd",  1.0),
    ("vdqstx",    "vdd_dqs_tx",   "vdd",  1 / 16),
    ("vdqstxq",   "vddq_dqs_tx",  "vddq", 1 / 16),
    ("vdqsrx",    "vdd_dqs_rx",   "vdd",  1 / 16),
    ("vdqsrxq",   "vddq_dqs_rx",  "vddq", 1 / 16),
    ("vbench",    "vdd_bench",    "vdd",  0.0),
    ("vbenchq",   "vddq_bench",   "vddq", 0.0),
]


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


def first_word_edge(release):
    """Time of the tx_clk250 rising edge that launches byte 0."""
    return ser8_timing.first_edge(release)


# ---------------------------------------------------------------- deck

def write_deck(folder, corner, header, netlist, byte_words, tstop, vdd, vddq):
    first_edge = first_word_edge(RESET_RELEASE)
    byte_times = [first_edge + k * BYTE_PERIOD + ser8_timing.LAUNCH_DELAY
                  for k in range(len(byte_words))]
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
            f"xodt_{name}    vddq_bench tc0 tc1 tc2 tc3 tc4 tc5 aggressor_{name}_far"
            f" vddq_bench 0 odt_array",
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
            [f"d{bit}" for bit in range(8)]
    currents = [source for source, *_ in SUPPLIES]
    vectors = " ".join([f"v({node})" for node in nodes] + [f"i({source})" for source in currents])
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option noacct",
        f"save {vectors}",
        f"tran 2p {tstop:.4e} 0 10p",
        f"wrdata waves.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    deck = folder / "lane.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck, byte_times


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


def received_bits(time, signal, vref, t0, count):
    """Slicer-input bits by Vref at each UI centre, from the eye centre phase."""
    width = measure.eye_width(time, signal, vref, UI, t0)
    centre = t0 + width.centre + UI / 2
    instants = centre + UI * np.arange(count)
    instants = instants[instants < time[-1]]
    levels = np.interp(instants, time, signal) - np.interp(instants, time, vref)
    return (levels > 0).astype(int), centre


def align_stream(sent, seen):
    """Offset of the received bits within the sent stream, by best match."""
    best = None
    for offset in range(0, len(sent) - len(seen) // 2):
        span = min(len(seen), len(sent) - offset)
        mismatches = sum(a != b for a, b in zip(sent[offset:offset + span], seen[:span]))
        score = mismatches / span
        if best is None or score < best[0]:
            best = (score, offset)
    if best is None or best[0] > 0.2:
        raise LaneError("the slicer-input bits match no offset of the sent stream")
    return best[1]
