# ------------------------------------------------------------------------------
# scan_map.py     centre of a margin-scan map, as the scan logic finds it
# ------------------------------------------------------------------------------
"""Reference of the scan module's analysis, run on a map read from the logic.

A map is 64 rows (Vref codes) of 64 error counts: the 32 coarse taps (strobe
code 8 x tap, half a tap later on odd Vref codes), then 16 fine codes from
the left window's first code and 16 from the right window's. A point is open
when its count is zero.

coarse() first finds the codes per UI from the spacing of the crossings in
the row pairs (an even row and the odd row above it, ANDed): a crossing is
a closed stretch with an open tap on each side, and a pair counts when its
full runs (runs that touch neither end) differ by at most two taps. The pair
with the most crossings gives the spacing, the lowest pair on a tie; with
fewer than two crossings in every such pair the default is taken. Runs
longer than one UI plus a tap are then no eye: a row that missed its
crossings between the coarse samples shows them as one long run. The
largest open rectangle counts only runs within that limit, and the eye is
chosen among its runs at most one tap shorter than the longest: the
earliest whose centre code leaves the headroom below it, or the latest when
none does. The headroom is headroom_fraction of 256 UI in codes, rounded,
plus one code. fine() finds the
largest rectangle whose left edge lies in the left window and right edge in
the right window, with every coarse tap between open. Ties keep the first
rectangle found with rows ascending, as the logic does.
"""
import dataclasses

ROWS = 64
TAPS = 32
FINE = 16
COLUMNS = TAPS + 2 * FINE
TAP_CODES = 8
PROBE_FRACTION = 96         # of 256 UI, the logic's reset value
HEADROOM_FRACTION = 204     # of 256 UI, the logic's reset value
DEFAULT_CODES_PER_UI = 72


class MapError(ValueError):
    """A map that is not 64 rows of 64 counts."""


@dataclasses.dataclass(frozen=True)
class Coarse:
    area:          int
    low:           int      # first Vref row of the best rectangle
    high:          int      # last Vref row
    tap_left:      int      # chosen eye run, first open tap
    tap_right:     int      # chosen eye run, last open tap
    codes_per_ui:  int
    ui_default:    bool
    run_limit:     int      # longest run that can be one eye, in taps
    headroom:      int      # codes the chosen centre needs below it
    headroom_met:  bool     # the chosen centre has them
    left_window:   int      # first code of the left fine window
    right_window:  int      # first code of the right fine window


@dataclasses.dataclass(frozen=True)
class Fine:
    area:   int
    low:    int
    high:   int
    left:   int             # first open strobe code
    right:  int             # last open strobe code


@dataclasses.dataclass(frozen=True)
class Centre:
    vref:       int
    strobe:     int
    distance:   int
    fine_missing: bool


def _checked(rows):
    if len(rows) != ROWS or any(len(row) != COLUMNS for row in rows):
        raise MapError(f"a map holds {ROWS} rows of {COLUMNS} counts")
    for row in rows:
        for count in row[:TAPS]:
            if isinstance(count, bool) or not isinstance(count, int) or count < 0:
                raise MapError(f"coarse count {count!r} is not a count")
    return rows


def open_bits(row, first, count):
    return [row[first + index] == 0 for index in range(count)]


def longest_run(bits, limit=TAPS):
    """(length, last index) of the first longest run of ones within limit."""
    best, end = 0, 0
    for start, finish in _runs(bits):
        length = finish - start + 1
        if best < length <= limit:
            best, end = length, finish
    return best, end


def _leading(bits):
    """Count of ones before the first zero."""
    count = 0
    for bit in bits:
        if not bit:
            break
        count += 1
    return count


def _runs(bits):
    runs, start = [], None
    for index, bit in enumerate(bits):
        if bit and start is None:
            start = index
        if bit and (index == len(bits) - 1 or not bits[index + 1]):
            runs.append((start, index))
        if not bit:
            start = None
    return runs


def pair_crossings(bits):
    """Crossing centres (in half taps) of a row pair, or None when its full runs differ."""
    runs = _runs(bits)
    full = [end - start + 1 for start, end in runs if start != 0 and end != TAPS - 1]
    if full and max(full) - min(full) > 2:
        return None
    return [runs[index][1] + runs[index + 1][0] for index in range(len(runs) - 1)]


def headroom_codes(codes_per_ui, headroom_fraction=HEADROOM_FRACTION):
    """Codes of headroom below a centre: the fraction of 256 UI, rounded, and one code."""
    return ((codes_per_ui * headroom_fraction + 128) >> 8) + 1


def spacing(rows, default_codes_per_ui=DEFAULT_CODES_PER_UI):
    """(codes per UI, ui_default) from the row pair with the most crossings."""
    best = []
    for row in range(0, ROWS, 2):
        pair = [a and b for a, b in zip(open_bits(rows[row], 0, TAPS),
                                        open_bits(rows[row + 1], 0, TAPS))]
        crossings = pair_crossings(pair)
        if crossings is not None and len(crossings) > len(best):
            best = crossings
    if len(best) < 2:
        return default_codes_per_ui, True
    intervals = len(best) - 1
    return ((best[-1] - best[0]) * 4 + intervals // 2) // intervals, False


def coarse(rows, default_codes_per_ui=DEFAULT_CODES_PER_UI, headroom_fraction=HEADROOM_FRACTION):
    """Best coarse rectangle and the eye chosen in its rows."""
    rows = _checked(rows)
    codes_per_ui, ui_default = spacing(rows, default_codes_per_ui)
    limit = TAPS if ui_default else codes_per_ui // TAP_CODES + 1
    headroom = headroom_codes(codes_per_ui, headroom_fraction)

    best = (0, 0, 0, [False] * TAPS, 0)
    for low in range(ROWS):
        acc = [True] * TAPS
        for high in range(low, ROWS):
            acc = [a and b for a, b in zip(acc, open_bits(rows[high], 0, TAPS))]
            length, _ = longest_run(acc, limit)
            area = length * (high - low + 1)
            if area > best[0]:
                best = (area, low, high, acc, length)
            if not any(acc):
                break
    area, low, high, acc, length = best
    if area == 0:
        return None

    # candidates in code order: the first with the headroom, else the last
    chosen, met = None, False
    for start, end in _runs(acc):
        if end - start + 1 + 1 < length or end - start + 1 > limit:
            continue
        chosen = (start, end)
        met = TAP_CODES // 2 * (start + end) >= headroom
        if met:
            break

    tap_left, tap_right = chosen
    left_window = max(TAP_CODES * tap_left - 12, 0)
    right_window = min(max(TAP_CODES * tap_right - 3, 0), 240)
    return Coarse(area=area, low=low, high=high, tap_left=tap_left, tap_right=tap_right,
                  codes_per_ui=codes_per_ui, ui_default=ui_default, run_limit=limit,
                  headroom=headroom, headroom_met=met,
                  left_window=left_window, right_window=right_window)


def fine(rows, eye):
    """Largest rectangle with its edges in the fine windows of eye."""
    rows = _checked(rows)
    interior = range(eye.tap_left + 1, eye.tap_right)
    best = Fine(0, 0, 0, 0, 0)
    for low in range(ROWS):
        acc = [True] * COLUMNS
        for high in range(low, ROWS):
            acc = [a and (count == 0) for a, count in zip(acc, rows[high])]
            left_bits = acc[TAPS:TAPS + FINE]
            right_bits = acc[TAPS + FINE:]
            viable = left_bits[-1] and right_bits[0] and all(acc[tap] for tap in interior)
            left_run = _leading(reversed(left_bits))
            right_run = _leading(right_bits)
            left = eye.left_window + FINE - left_run
            right = eye.right_window + right_run - 1
            if viable and left_run and right_run and right >= left:
                area = (right - left + 1) * (high - low + 1)
                if area > best.area:
                    best = Fine(area, low, high, left, right)
            if not viable:
                break
    return best


def centre(rows, probe_fraction=PROBE_FRACTION, default_codes_per_ui=DEFAULT_CODES_PER_UI,
           headroom_fraction=HEADROOM_FRACTION):
    """Trained point of a whole map: Vref, strobe and probe distance codes."""
    eye = coarse(rows, default_codes_per_ui, headroom_fraction)
    if eye is None:
        return None
    best = fine(rows, eye)
    distance = min((eye.codes_per_ui * probe_fraction + 128) >> 8, 63)
    if best.area:
        return Centre(vref=(best.low + best.high) // 2, strobe=(best.left + best.right) // 2,
                      distance=distance, fine_missing=False)
    return Centre(vref=(eye.low + eye.high) // 2, strobe=4 * (eye.tap_left + eye.tap_right),
                  distance=distance, fine_missing=True)
