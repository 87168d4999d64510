# ------------------------------------------------------------------------------
# ser_check.py     bits, lone pulses and retiming margins of ser8
# ------------------------------------------------------------------------------
"""Check the stream of the ser8 bench against the words it sent.

The bench writes ser8_wave.txt with wrdata, wr_singlescale and wr_vecnames,
read by name: time, the supply, the clock pin, y, both strobe replicas,
tx_clk250, the word pins d0 .. d7 and, inside the final mux, ckp, the
retimed inputs d0r and d1r and the 4:2 outputs n0246 and n1357.

Slots are cut at the crossings of the dqs_t replica, which is the final mux
with d0 tied high: it is high in every d0 slot (clk low) and low in every d1
slot (clk high).  y is read in the middle of each slot, and the sent stream
(WORDS, bit 0 first) is found in it at the one offset with fewest errors.
A lone bit is one that differs from both neighbours; its width is the time
between the y crossings nearest its two slot edges.  Only lone bits from
word LONE_FROM on count, so the duty loop of the final mux has settled.

Printed figures:
    ser8.errors                   wrong bits of the sent stream at y
    ser8.bits                     bits compared
    ser8.lone_one_low_ps          mean width of a lone 1 in a clk-low slot
    ser8.lone_one_high_ps         mean width of a lone 1 in a clk-high slot
    ser8.lone_zero_low_ps         the same for lone 0s
    ser8.lone_zero_high_ps
    ser8.lone_one_difference_ps   largest width difference of two lone 1s in
                                  unlike slots
    ser8.lone_zero_difference_ps  the same for lone 0s
    ser8.hr_d0_margin_ps          least time from a d0r change to the next ckp
                                  falling edge, which opens the d0 window; this
                                  and the next three count from the first
                                  tx_clk250 rising edge, after the reset
    ser8.hr_d1_margin_ps          least time from a d1r change to the next ckp
                                  rising edge, which opens the d1 window
    ser8.hr_setup_ps              least time from an n0246 or n1357 change to
                                  the next ckp rising edge, where both are taken
    ser8.hr_hold_ps               least time from a ckp rising edge to the next
                                  n0246 or n1357 change
    ser8.dqs_skew_ps              largest offset between a y edge and the dqs_t
                                  edge of the same sense at the same slot edge
    ser8.dqs_pair_skew_ps         largest offset between dqs_t and dqs_c edges
    ser8.dqs_duty_error_ps        half the difference of dqs_t high and low time
    ser8.clk_duty_error_ps        half the difference of clk high and low time
    ser8.word_after_tx250_min_ps  earliest word pin change after tx_clk250 rises
    ser8.word_after_tx250_max_ps  latest word pin change after tx_clk250 rises

Run as `python -m rotdq.ser_check [WAVE_FILE]`; without an argument the file
is read from $SIGNOFF_DIR.  Any missing or malformed input exits non-zero.
"""
import sys

import numpy as np

from rotdq import post

# ---------------------------------------------------------------- bench constants
WORDS      = [127, 32, 17, 162, 238, 221]           # PRBS7, then lone bits
WORD_BITS  = 8
LONE_FROM  = 2             # first word whose lone bits are measured
SLOT       = 500e-12
WAVE_FILE  = "ser8_wave.txt"
SUPPLY     = "v(vdd)"
CLOCK      = "v(clk)"
OUTPUT     = "v(y)"
STROBE     = "v(dqs_t)"
STROBE_B   = "v(dqs_c)"
WORD_CLOCK = "v(tx_clk250)"
PINS       = [f"v(d{bit})" for bit in range(WORD_BITS)]
SELECT     = "v(xs.xhr.ckp)"
RETIMED    = ["v(xs.xhr.d0r)", "v(xs.xhr.d1r)"]
INPUTS     = ["v(xs.n0246)", "v(xs.n1357)"]
NAMES      = ([SUPPLY, CLOCK, OUTPUT, STROBE, STROBE_B, WORD_CLOCK] + PINS
              + [SELECT] + RETIMED + INPUTS)


class CheckError(Exception):
    """Input the check cannot judge."""


# ---------------------------------------------------------------- stimulus
def stream(words=WORDS):
    """Bits in wire order: word by word, bit 0 first."""
    return [(word >> bit) & 1 for word in words for bit in range(WORD_BITS)]


def lone_bits(bits):
    """Indices of bits that differ from both neighbours."""
    return [k for k in range(1, len(bits) - 1)
            if bits[k] != bits[k - 1] and bits[k] != bits[k + 1]]


# ---------------------------------------------------------------- waveform input
def crossings(time, value, level):
    """(times, directions) at which value crosses level."""
    return post.crossings(time, value, level, CheckError)


# ---------------------------------------------------------------- stream
def slots(strobe_times, strobe_directions):
    """(start, end, d0 slot) for each slot between strobe crossings."""
    if strobe_times.size < 2:
        raise CheckError("dqs_t does not toggle")
    return list(zip(strobe_times[:-1], strobe_times[1:], strobe_directions[:-1] > 0))


def check_slots(cut):
    """Every slot must be 500 ps within a fifth."""
    widths = np.array([end - start for start, end, _ in cut])
    if np.any(np.abs(widths - SLOT) > 0.2 * SLOT):
        raise CheckError("dqs_t does not cut the stream into 500 ps slots")


def align(read, sent):
    """(errors, offset) of the sent bits in the read bits at the best offset."""
    if len(read) < len(sent):
        raise CheckError(f"{len(read)} slots read, {len(sent)} bits sent")
    best = None
    for offset in range(len(read) - len(sent) + 1):
        errors = sum(a != b for a, b in zip(read[offset:offset + len(sent)], sent))
        if best is None or errors < best[0]:
            best = (errors, offset)
    return best


def edge_near(times, target):
    """The crossing nearest target, which must lie within a quarter slot."""
    if times.size == 0:
        raise CheckError("y has no crossing")
    nearest = times[np.argmin(np.abs(times - target))]
    if abs(nearest - target) > SLOT / 4:
        raise CheckError(f"no y edge within {SLOT / 4 * 1e12:.0f} ps of {target * 1e9:.3f} ns")
    return nearest


def lone_widths(bits, offset, cut, y_times):
    """{(value, 'low' or 'high'): [widths]} of the lone bits from LONE_FROM on."""
    widths = {}
    for k in lone_bits(bits):
        if k < LONE_FROM * WORD_BITS:
            continue
        start, end, zero_slot = cut[offset + k]
        width = edge_near(y_times, end) - edge_near(y_times, start)
        widths.setdefault((bits[k], "low" if zero_slot else "high"), []).append(width)
    return widths


def worst_difference(first, second):
    """Largest |a - b| for a in first and b in second."""
    return max(max(first) - min(second), max(second) - min(first))


# ---------------------------------------------------------------- timing
def margins_before(changes, edges):
    """Least time from a change to the next edge after it."""
    gaps = [edges[edges > change].min() - change for change in changes
            if np.any(edges > change)]
    if not gaps:
        raise CheckError("no change is followed by an edge")
    return min(gaps)


def margins_after(changes, edges):
    """Least time from an edge to the next change after it."""
    gaps = [changes[changes > edge].min() - edge for edge in edges
            if np.any(changes > edge)]
    if not gaps:
        raise CheckError("no edge is followed by a change")
    return min(gaps)


def paired_skew(times, directions, other_times, other_directions, same_sense=True):
    """Largest offset from each crossing to the nearest other crossing of the
    same (or opposite) sense within a quarter slot; crossings with none are
    skipped."""
    worst = None
    for time, direction in zip(times, directions):
        sense = direction if same_sense else -direction
        near = other_times[(other_directions == sense)
                           & (np.abs(other_times - time) < SLOT / 4)]
        if near.size:
            offset = np.abs(near - time).min()
            worst = offset if worst is None else max(worst, offset)
    if worst is None:
        raise CheckError("no pair of edges within a quarter slot")
    return worst


def duty_error(times, directions):
    """Half the difference of mean high and mean low time."""
    high = [b - a for a, b, d in zip(times[:-1], times[1:], directions[:-1]) if d > 0]
    low = [b - a for a, b, d in zip(times[:-1], times[1:], directions[:-1]) if d < 0]
    if not high or not low:
        raise CheckError("a clock without both phases")
    return abs(np.mean(high) - np.mean(low)) / 2


# ---------------------------------------------------------------- check
def check(path):
    """Figures of one bench run, as a dict."""
    waves, time, _, level = post.prologue(path, NAMES, SUPPLY, CheckError)

    # stream read in the slots of dqs_t
    strobe_times, strobe_directions = crossings(time, waves[STROBE], level)
    cut = slots(strobe_times, strobe_directions)
    read = [int(np.interp((start + end) / 2, time, waves[OUTPUT]) > level)
            for start, end, _ in cut]
    bits = stream()
    errors, offset = align(read, bits)
    check_slots(cut[offset:offset + len(bits)])

    # lone pulses after the duty loop has settled
    y_times, y_directions = crossings(time, waves[OUTPUT], level)
    try:
        widths = lone_widths(bits, offset, cut, y_times)
    except CheckError as error:
        if errors:
            raise CheckError(f"{errors} wrong bits, so no lone pulse width: {error}") from error
        raise
    for value in (1, 0):
        for side in ("low", "high"):
            if (value, side) not in widths:
                raise CheckError(f"no lone {value} in a clk-{side} slot")

    # retiming inside the final mux
    select_times, select_directions = crossings(time, waves[SELECT], level)
    select_rise = select_times[select_directions > 0]
    select_fall = select_times[select_directions < 0]
    tx_times, tx_directions = crossings(time, waves[WORD_CLOCK], level)
    tx_rise = tx_times[tx_directions > 0]
    if tx_rise.size == 0:
        raise CheckError("tx_clk250 never rises")
    d0r = crossings(time, waves[RETIMED[0]], level)[0]
    d1r = crossings(time, waves[RETIMED[1]], level)[0]
    inputs = np.sort(np.concatenate([crossings(time, waves[name], level)[0]
                                     for name in INPUTS]))
    d0r, d1r, inputs = (changes[changes > tx_rise[0]] for changes in (d0r, d1r, inputs))
    if d0r.size == 0 or d1r.size == 0 or inputs.size == 0:
        raise CheckError("a retimed or 4:2 output never changes")

    # strobe replicas and clock
    settled = cut[offset + LONE_FROM * WORD_BITS][0]
    late = y_times > settled
    strobe_b_times, strobe_b_directions = crossings(time, waves[STROBE_B], level)
    clock_times, clock_directions = crossings(time, waves[CLOCK], level)
    keep = strobe_times > settled

    # word pins against tx_clk250
    pin_changes = np.concatenate([crossings(time, waves[name], level)[0] for name in PINS])
    after = [change - tx_rise[tx_rise < change].max() for change in pin_changes
             if np.any(tx_rise < change)]
    if not after:
        raise CheckError("no word pin changes after a tx_clk250 rising edge")

    ps = 1e12
    return {
        "ser8.errors": errors,
        "ser8.bits": len(bits),
        "ser8.lone_one_low_ps": np.mean(widths[(1, "low")]) * ps,
        "ser8.lone_one_high_ps": np.mean(widths[(1, "high")]) * ps,
        "ser8.lone_zero_low_ps": np.mean(widths[(0, "low")]) * ps,
        "ser8.lone_zero_high_ps": np.mean(widths[(0, "high")]) * ps,
        "ser8.lone_one_difference_ps":
            worst_difference(widths[(1, "low")], widths[(1, "high")]) * ps,
        "ser8.lone_zero_difference_ps":
            worst_difference(widths[(0, "low")], widths[(0, "high")]) * ps,
        "ser8.hr_d0_margin_ps": margins_before(d0r, select_fall) * ps,
        "ser8.hr_d1_margin_ps": margins_before(d1r, select_rise) * ps,
        "ser8.hr_setup_ps": margins_before(inputs, select_rise) * ps,
        "ser8.hr_hold_ps": margins_after(inputs, select_rise) * ps,
        "ser8.dqs_skew_ps": paired_skew(y_times[late], y_directions[late],
                                        strobe_times, strobe_directions) * ps,
        "ser8.dqs_pair_skew_ps": paired_skew(strobe_times[keep], strobe_directions[keep],
                                             strobe_b_times, strobe_b_directions,
                                             same_sense=False) * ps,
        "ser8.dqs_duty_error_ps": duty_error(strobe_times[keep],
                                             strobe_directions[keep]) * ps,
        "ser8.clk_duty_error_ps": duty_error(clock_times, clock_directions) * ps,
        "ser8.word_after_tx250_min_ps": min(after) * ps,
        "ser8.word_after_tx250_max_ps": max(after) * ps,
    }


def main(argv=None):
    return post.run("ser_check", WAVE_FILE, check, CheckError, argv)


if __name__ == "__main__":
    sys.exit(main())
