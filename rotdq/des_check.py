# ------------------------------------------------------------------------------
# des_check.py     word check and word timing of the des8 bench
# ------------------------------------------------------------------------------
"""Check the words of the des8 bench against the PRBS7 stream it sent.

The bench writes des8_wave.txt with wrdata, wr_singlescale and wr_vecnames,
read by name: time, the supply, both strobe pins, both slicer inputs,
rx_clk250, q0 .. q7 and the nine latch enable pairs of des8.  On every rising
edge of rx_clk250 the eight outputs are read as one word, q0 the earliest
bit.  The first words after reset hold cleared latches and are skipped.  The
rest must equal eight consecutive stream bits each, the word boundary being
one fixed offset for all words (rx_gear slips it later).

Capture timing is taken at the falling mid-supply crossing of each window
enable: d_rise is caught by window_m0 .. window_m3 and d_fall by
window_s0 .. window_s3.  Only closings after the first rx_clk250 rising edge
count, because the windows of a divider held in reset carry no word.

A latch writes only while its enable pair is fully on: en above 90 % and
enb below 10 % of the supply.  Each of the nine enable pairs (the eight
capture windows and window_word of the retiming latches) must open once per
rx_clk250 period; the open time of each opening between the first and last
rx_clk250 rising edges is taken, and a missing opening counts as zero.

Printed figures:
    des8.errors             wrong bits at the best fixed word boundary
    des8.words              words compared
    des8.q_setup_ps         least time from a q0..q7 change to the next rx_clk250 rise
    des8.q_hold_ps          least time from an rx_clk250 rise to the next q0..q7 change
    des8.capture_setup_ps   least time from a slicer input change to a window closing
    des8.capture_hold_ps    least time from a window closing to the next input change
    des8.settle_min_ps      earliest slicer input change after its own strobe edge
    des8.settle_max_ps      latest slicer input change after its own strobe edge
    des8.window_open_ps     least time an enable pair is fully on in one opening

Run as `python -m rotdq.des_check [WAVE_FILE]`; without an argument the file
is read from $SIGNOFF_DIR.  Any missing or malformed input exits non-zero.
"""
import sys

import numpy as np

from rotdq import post

# ---------------------------------------------------------------- bench constants
STREAM_BITS = 112          # bits in the bench's PWL sources
WORD_BITS   = 8
SKIP_WORDS  = 2            # rx_clk250 edges whose words still hold reset zeros
MIN_WORDS   = 6
WAVE_FILE   = "des8_wave.txt"
SUPPLY      = "v(vdd)"
WORD_CLOCK  = "v(rx_clk250)"
OUTPUTS     = [f"v(q{bit})" for bit in range(WORD_BITS)]
STROBES     = {"v(d_rise)": "v(clk)", "v(d_fall)": "v(clkb)"}
WINDOWS     = {"v(d_rise)": [f"v(xdut.window_m{k})" for k in range(4)],
               "v(d_fall)": [f"v(xdut.window_s{k})" for k in range(4)]}
ENABLES     = [f"v(xdut.window_{name})" for name in
               ["m0", "m1", "m2", "m3", "s0", "s1", "s2", "s3", "word"]]
STROBE_PERIOD = 1e-9
OPEN_HIGH   = 0.9          # fraction of the supply: en fully on
OPEN_LOW    = 0.1          # fraction of the supply: enb fully on
PULSE_LEVEL = 0.1          # fraction of the supply: en starts an opening


class CheckError(Exception):
    """Input the check cannot judge."""


# ---------------------------------------------------------------- stimulus
def prbs7(count, state=0x7F):
    """PRBS7, x^7 + x^6 + 1, oldest bit first, from a 7-bit register."""
    if not 0 < state < 0x80:
        raise CheckError("PRBS7 register must be nonzero and 7 bits")
    bits = []
    for _ in range(count):
        bits.append((state >> 6) & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


# ---------------------------------------------------------------- waveform input
def complement(enable):
    """Vector name of the complement of an enable, v(x) to v(x_b)."""
    return enable[:-1] + "_b)"


NAMES = ([SUPPLY, WORD_CLOCK] + OUTPUTS + list(STROBES) + list(STROBES.values())
         + ENABLES + [complement(enable) for enable in ENABLES])


def crossings(time, value, level, rising=None):
    """Times at which value crosses level, linearly interpolated.

    rising=True keeps upward crossings, False downward ones, None both.
    """
    times, directions = post.crossings(time, value, level, CheckError)
    if rising is None:
        return times
    return times[directions > 0] if rising else times[directions < 0]


# ---------------------------------------------------------------- words
def sample_words(time, level, edges, bits):
    """Word read at each edge, q0 first, as lists of 0 and 1."""
    words = []
    for edge in edges:
        words.append([int(np.interp(edge, time, bit) > level) for bit in bits])
    return words


def compare(words, stream, skip=SKIP_WORDS):
    """Least bit errors over fixed word boundaries, and words compared.

    Word k (k >= skip) is matched with stream[offset + 8 k : offset + 8 k + 8]
    for one offset; only words lying wholly inside the stream count, and an
    offset must cover at least MIN_WORDS of them.
    """
    best = None
    checked = words[skip:]
    for offset in range(-WORD_BITS * len(checked), len(stream)):
        errors = compared = 0
        for k, word in enumerate(checked):
            start = offset + WORD_BITS * k
            if start < 0 or start + WORD_BITS > len(stream):
                continue
            expected = stream[start:start + WORD_BITS]
            errors += sum(a != b for a, b in zip(word, expected))
            compared += 1
        if compared < MIN_WORDS:
            continue
        if best is None or (errors, -compared) < (best[0], -best[1]):
            best = (errors, compared, offset)
    if best is None:
        raise CheckError(f"fewer than {MIN_WORDS} words to compare")
    return best


# ---------------------------------------------------------------- word timing
def margins(edges, changes, period):
    """Least setup and hold of the q changes about the given edges.

    Setup at an edge is measured back to the last change since the previous
    edge, hold forward to the first change before the next; an edge without
    such a change gives no figure for that side.
    """
    changes = np.sort(np.asarray(changes))
    setups, holds = [], []
    for k, edge in enumerate(edges):
        before = edges[k - 1] if k > 0 else edge - period
        after = edges[k + 1] if k + 1 < len(edges) else edge + period
        earlier = changes[(changes > before) & (changes <= edge)]
        later = changes[(changes > edge) & (changes < after)]
        if earlier.size:
            setups.append(edge - earlier.max())
        if later.size:
            holds.append(later.min() - edge)
    if not setups or not holds:
        raise CheckError("no q change found around the rx_clk250 edges")
    return min(setups), min(holds)


# ---------------------------------------------------------------- capture timing
def capture_margins(closings, changes):
    """Least setup and hold of input changes about window closings.

    Setup at a closing is measured back to the last change before it, hold
    forward to the first change after it, each within one strobe period; a
    closing with no change that near gives no figure for that side.
    """
    changes = np.sort(np.asarray(changes))
    setups, holds = [], []
    for closing in closings:
        earlier = changes[(changes > closing - STROBE_PERIOD) & (changes <= closing)]
        later = changes[(changes > closing) & (changes < closing + STROBE_PERIOD)]
        if earlier.size:
            setups.append(closing - earlier.max())
        if later.size:
            holds.append(later.min() - closing)
    if not setups or not holds:
        raise CheckError("no slicer input change found around the window closings")
    return min(setups), min(holds)


def settle_range(changes, strobe_edges):
    """Earliest and latest input change after the last strobe edge before it."""
    strobe_edges = np.sort(np.asarray(strobe_edges))
    delays = []
    for change in changes:
        before = strobe_edges[strobe_edges < change]
        if before.size:
            delays.append(change - before.max())
    if not delays:
        raise CheckError("no slicer input change follows a strobe edge")
    return min(delays), max(delays)


# ---------------------------------------------------------------- enable opening
def intervals(time, value, level, above=True):
    """(start, end) pairs over which value is above, or below, level."""
    signed = value - level if above else level - value
    times, directions = post.crossings(time, signed, 0.0, CheckError)
    spans = []
    start = time[0] if signed[0] > 0 else None
    for moment, direction in zip(times, directions):
        if direction > 0:
            start = moment
        elif start is not None:
            spans.append((start, moment))
            start = None
    if start is not None:
        spans.append((start, time[-1]))
    return spans


def overlap(spans, start, end):
    """Total time of spans inside [start, end]."""
    return sum(max(0.0, min(end, b) - max(start, a)) for a, b in spans)


def open_times(time, en, enb, supply, first, last):
    """Fully-on time of each opening of one enable pair in [first, last).

    An opening starts where en rises through PULSE_LEVEL and ends where it
    falls back; it counts if it starts inside [first, last).  One opening is
    due per rx_clk250 period, and each one missing adds a zero.
    """
    high = intervals(time, en, OPEN_HIGH * supply)
    low = intervals(time, enb, OPEN_LOW * supply, above=False)
    fully = [(max(a, c), min(b, d)) for a, b in high for c, d in low
             if min(b, d) > max(a, c)]
    openings = [(a, b) for a, b in intervals(time, en, PULSE_LEVEL * supply)
                if first <= a < last]
    times = [overlap(fully, a, b) for a, b in openings]
    due = int(round((last - first) / (4 * STROBE_PERIOD)))
    times += [0.0] * max(0, due - len(times))
    return times


def check(path):
    """Figures of one bench run, as a dict."""
    waves, time, supply, level = post.prologue(path, NAMES, SUPPLY, CheckError)

    # words at rx_clk250
    bits = np.array([waves[name] for name in OUTPUTS])
    edges = crossings(time, waves[WORD_CLOCK], level, rising=True)
    if len(edges) < SKIP_WORDS + MIN_WORDS:
        raise CheckError(f"only {len(edges)} rx_clk250 rising edges")
    period = float(np.median(np.diff(edges)))
    words = sample_words(time, level, edges, bits)
    errors, compared, offset = compare(words, prbs7(STREAM_BITS))
    checked = edges[SKIP_WORDS:]
    changes = np.concatenate([crossings(time, bit, level) for bit in bits])
    setup, hold = margins(checked, changes, period)

    # capture about the windows, settling after the strobe
    capture_setup, capture_hold = [], []
    settle_low, settle_high = [], []
    for data, strobe in STROBES.items():
        data_changes = crossings(time, waves[data], level)
        closings = np.concatenate([crossings(time, waves[window], level, rising=False)
                                   for window in WINDOWS[data]])
        closings = closings[closings > edges[0]]
        first, second = capture_margins(closings, data_changes)
        capture_setup.append(first)
        capture_hold.append(second)
        strobe_edges = crossings(time, waves[strobe], level, rising=True)
        low, high = settle_range(data_changes, strobe_edges)
        settle_low.append(low)
        settle_high.append(high)

    # enable pairs fully on
    window_open = []
    for enable in ENABLES:
        window_open += open_times(time, waves[enable], waves[complement(enable)],
                                  supply, edges[0], edges[-1])

    return {
        "des8.errors": errors,
        "des8.words": compared,
        "des8.q_setup_ps": setup * 1e12,
        "des8.q_hold_ps": hold * 1e12,
        "des8.capture_setup_ps": min(capture_setup) * 1e12,
        "des8.capture_hold_ps": min(capture_hold) * 1e12,
        "des8.settle_min_ps": min(settle_low) * 1e12,
        "des8.settle_max_ps": max(settle_high) * 1e12,
        "des8.window_open_ps": min(window_open) * 1e12,
    }


def main(argv=None):
    return post.run("des_check", WAVE_FILE, check, CheckError, argv)


if __name__ == "__main__":
    sys.exit(main())
