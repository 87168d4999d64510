# ------------------------------------------------------------------------------
# scan_map.py     centre of a margin-scan map, as the scan logic finds it
# ------------------------------------------------------------------------------
"""Reference of the scan module's analysis, run on a map read from the logic.

A map is 64 rows (Vref codes) of 64 error counts: the 32 coarse taps (strobe
code 8 x tap, half a tap later on odd Vref codes), then 16 fine codes from
the left window's first code and 16 from the right window's. A point is open
when its count is zero.

coarse() finds the largest open rectangle over Vref rows and coarse taps,
the eye run it lies in among the runs at most one tap shorter, the one
whose centre is farthest from the ends of the range, and the codes per UI
from the spacing of the eyes in the two middle rows of the rectangle (runs
that touch neither end, at most two taps shorter than the widest there). fine() finds the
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


def longest_run(bits):
    """(length, last index) of the first longest run of ones."""
    best, end, length = 0, 0, 0
    for index, bit in enumerate(bits):
        length = length + 1 if bit else 0
        if length > best:
            best, end = length, index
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


def coarse(rows, default_codes_per_ui=72):
    """Best coarse rectangle and the eye chosen in its rows."""
    rows = _checked(rows)
    best = (0, 0, 0, [False] * TAPS, 0)
    for low in range(ROWS):
        acc = [True] * TAPS
        for high in range(low, ROWS):
            acc = [a and b for a, b in zip(acc, open_bits(rows[high], 0, TAPS))]
            length, _ = longest_run(acc)
            area = length * (high - low + 1)
            if area > best[0]:
                best = (area, low, high, acc, length)
            if not any(acc):
                break
    area, low, high, acc, length = best
    if area == 0:
        return None

    chosen, chosen_distance = None, -1
    for start, end in _runs(acc):
        if end - start + 1 + 1 < length:
            continue
        centre = start + end
        distance = centre if centre < 31 else 62 - centre
        if distance > chosen_distance:
            chosen, chosen_distance = (start, end), distance

    # eye spacing from the two middle rows of the rectangle
    middle = (low + high) // 2
    if low == high and low != 0:
        middle -= 1
    pair = [a and b for a, b in zip(open_bits(rows[middle], 0, TAPS),
                                    open_bits(rows[middle + 1], 0, TAPS))]
    widest, _ = longest_run(pair)
    full = [start + end for start, end in _runs(pair)
            if start != 0 and end != TAPS - 1 and end - start + 1 + 2 >= widest]
    if len(full) >= 2:
        intervals = len(full) - 1
        codes_per_ui = ((full[-1] - full[0]) * 4 + intervals // 2) // intervals
        ui_default = False
    else:
        codes_per_ui, ui_default = default_codes_per_ui, True

    tap_left, tap_right = chosen
    left_window = max(TAP_CODES * tap_left - 12, 0)
    right_window = min(max(TAP_CODES * tap_right - 3, 0), 240)
    return Coarse(area=area, low=low, high=high, tap_left=tap_left, tap_right=tap_right,
                  codes_per_ui=codes_per_ui, ui_default=ui_default,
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


def centre(rows, probe_fraction=80, default_codes_per_ui=72):
    """Trained point of a whole map: Vref, strobe and probe distance codes."""
    eye = coarse(rows, default_codes_per_ui)
    if eye is None:
        return None
    best = fine(rows, eye)
    distance = min((eye.codes_per_ui * probe_fraction + 128) >> 8, 63)
    if best.area:
        return Centre(vref=(best.low + best.high) // 2, strobe=(best.left + best.right) // 2,
                      distance=distance, fine_missing=False)
    return Centre(vref=(eye.low + eye.high) // 2, strobe=4 * (eye.tap_left + eye.tap_right),
                  distance=distance, fine_missing=True)
