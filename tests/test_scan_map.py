# ------------------------------------------------------------------------------
# test_scan_map.py     reference centre of a margin-scan map
# ------------------------------------------------------------------------------
import pytest

from rotdq import scan_map
from rotdq.scan_map import COLUMNS, FINE, ROWS, TAPS

CLOSED = 5


def coarse_map(eyes, rows=range(20, 41)):
    """Map with each (first tap, last tap) eye open over rows, fine columns closed."""
    table = [[CLOSED] * COLUMNS for _ in range(ROWS)]
    for row in rows:
        for first, last in eyes:
            for tap in range(first, last + 1):
                table[row][tap] = 0
    return table


def open_fine(table, left_from, right_to, rows=range(20, 41)):
    """Open the left window from index left_from up and the right window to right_to."""
    for row in rows:
        for index in range(FINE):
            table[row][TAPS + index] = 0 if index >= left_from else CLOSED
            table[row][TAPS + FINE + index] = 0 if index <= right_to else CLOSED
    return table


# ---------------------------------------------------------------- known answers
def test_single_eye_rectangle_and_fine_edges():
    table = open_fine(coarse_map([(10, 17)]), left_from=8, right_to=7)
    eye = scan_map.coarse(table)
    assert (eye.area, eye.low, eye.high) == (8 * 21, 20, 40)
    assert (eye.tap_left, eye.tap_right) == (10, 17)
    assert eye.ui_default and eye.codes_per_ui == 72
    assert (eye.left_window, eye.right_window) == (68, 133)

    fine = scan_map.fine(table, eye)
    assert (fine.left, fine.right, fine.low, fine.high) == (76, 140, 20, 40)
    assert fine.area == (140 - 76 + 1) * 21

    centre = scan_map.centre(table)
    assert (centre.vref, centre.strobe) == (30, 108)
    assert centre.distance == (72 * 96 + 128) >> 8 == 27
    assert not centre.fine_missing


def test_taller_narrower_rectangle_wins_on_area():
    table = coarse_map([(10, 17)], rows=range(20, 31))
    for row in range(0, 64):
        for tap in range(12, 15):
            table[row][tap] = 0
    eye = scan_map.coarse(table)
    assert (eye.low, eye.high, eye.area) == (0, 63, 3 * 64)


def test_codes_per_ui_from_the_crossings():
    table = coarse_map([(2, 7), (12, 17), (22, 27)])
    eye = scan_map.coarse(table)
    assert not eye.ui_default
    assert eye.codes_per_ui == ((17 + 22) - (7 + 12)) * 4 == 80
    assert eye.run_limit == 80 // 8 + 1


def test_crossings_of_a_pair_in_half_taps():
    bits = [False] * TAPS
    for first, last in [(0, 4), (9, 14), (20, 25), (30, 31)]:
        for tap in range(first, last + 1):
            bits[tap] = True
    assert scan_map.pair_crossings(bits) == [4 + 9, 14 + 20, 25 + 30]
    bits[11] = False
    assert scan_map.pair_crossings(bits) is None


def test_codes_per_ui_from_clean_pairs_when_an_eye_is_cut():
    table = coarse_map([(3, 9), (13, 19), (23, 29)], rows=range(10, 51))
    table[12][15] = CLOSED
    eye = scan_map.coarse(table)
    assert (eye.low, eye.high, eye.tap_left, eye.tap_right) == (10, 50, 23, 29)
    assert not eye.ui_default
    assert eye.codes_per_ui == ((19 + 23) - (9 + 13)) * 4 == 80


# The row pair with the most crossings gives the spacing, wherever it lies:
# three crossings 80 codes apart against two 64 codes apart.
@pytest.mark.parametrize("three, two", [(range(10, 21), range(40, 51)),
                                        (range(40, 51), range(10, 21))])
def test_codes_per_ui_from_the_pair_with_most_crossings(three, two):
    table = coarse_map([(0, 5), (10, 15), (20, 25), (30, 31)], rows=three)
    for row in two:
        for first, last in [(2, 6), (10, 14), (18, 22)]:
            table[row][first:last + 1] = [0] * (last - first + 1)
    eye = scan_map.coarse(table)
    assert not eye.ui_default
    assert eye.codes_per_ui == ((25 + 30) - (5 + 10)) * 4 // 2 == 80


# Rows whose crossings fell between the coarse samples are open at every tap;
# taken as one eye, they would win the rectangle on area.
@pytest.mark.parametrize("blind, eyes", [(range(0, 16), range(16, 64)),
                                         (range(48, 64), range(0, 48))])
def test_rows_blind_to_the_crossings_make_no_eye(blind, eyes):
    table = coarse_map([(1, 6), (9, 14), (17, 22), (25, 30)], rows=eyes)
    for row in blind:
        table[row][:TAPS] = [0] * TAPS
    eye = scan_map.coarse(table)
    assert not eye.ui_default
    assert eye.codes_per_ui == ((22 + 25) - (6 + 9)) * 4 // 2 == 64
    assert (eye.low, eye.high, eye.area) == (0, 63, 6 * 64)
    assert (eye.tap_left, eye.tap_right) == (9, 14)


# The fast corner's range holds about 3.4 UI; a range of just over two UI
# still shows two crossings with a full run between them.
def test_a_range_of_two_ui_gives_its_codes_per_ui():
    eye = scan_map.coarse(coarse_map([(0, 1), (4, 17), (21, 31)]))
    assert not eye.ui_default
    assert eye.codes_per_ui == ((17 + 21) - (1 + 4)) * 4 == 132
    assert (eye.tap_left, eye.tap_right) == (4, 17)


def test_one_crossing_keeps_the_default_and_its_flag():
    eye = scan_map.coarse(coarse_map([(0, 9), (14, 31)]), default_codes_per_ui=90)
    assert eye.ui_default and eye.codes_per_ui == 90
    assert eye.run_limit == TAPS


# A crossing missed at one tap in the tall rows merges two eyes there; the
# merged run would be the earliest with the headroom but is no candidate.
def test_a_run_longer_than_the_limit_is_no_candidate():
    table = coarse_map([(1, 6), (9, 22), (25, 30)], rows=range(0, 56))
    for row in range(56, 64):
        for first, last in [(2, 5), (10, 13), (18, 21), (26, 29)]:
            table[row][first:last + 1] = [0] * (last - first + 1)
    eye = scan_map.coarse(table)
    assert eye.codes_per_ui == ((21 + 26) - (5 + 10)) * 4 // 2 == 64
    assert (eye.low, eye.high) == (0, 55)
    assert eye.headroom == (64 * 204 + 128) // 256 + 1 == 52
    assert (eye.tap_left, eye.tap_right) == (25, 30)


# ---------------------------------------------------------------- headroom
# Eyes 64 codes apart with centres at codes 24, 88, 152 and 216.
LADDER = [(1, 5), (9, 13), (17, 21), (25, 29)]


def test_headroom_in_codes():
    assert scan_map.headroom_codes(64, 188) == 48
    assert scan_map.headroom_codes(72, 188) == 54
    assert scan_map.headroom_codes(128, 188) == 95
    assert scan_map.headroom_codes(64, 0) == 1


# The centre at code 152 lies farthest from the ends of the range, but the
# one at 88 is earlier and already leaves 52 codes below it.
def test_earliest_centre_with_headroom_over_a_more_central_one():
    eye = scan_map.coarse(coarse_map(LADDER))
    assert eye.codes_per_ui == 64 and not eye.ui_default
    assert (eye.tap_left, eye.tap_right) == (9, 13)
    assert eye.headroom_met
    assert scan_map.centre(coarse_map(LADDER)).strobe == 4 * (9 + 13) == 88


# Headroom of 24 codes takes the centre at code 24 itself, and of 25 codes
# the next one up; fractions 93 and 94 of 256 UI at 64 codes per UI.
@pytest.mark.parametrize("fraction, headroom, chosen", [
    (93, 24, (1, 5)),
    (94, 25, (9, 13)),
    (0, 1, (1, 5)),
    (255, 65, (9, 13)),
])
def test_headroom_threshold_in_both_directions(fraction, headroom, chosen):
    eye = scan_map.coarse(coarse_map(LADDER), headroom_fraction=fraction)
    assert eye.headroom == headroom
    assert (eye.tap_left, eye.tap_right) == chosen
    assert eye.headroom_met


# A short range whose eyes all lie below the headroom: the latest eye has
# the most, whichever of the two is longer.
@pytest.mark.parametrize("eyes, chosen", [
    ([(0, 4), (8, 12)], (8, 12)),
    ([(0, 5), (9, 13)], (9, 13)),
    ([(0, 3), (8, 12)], (8, 12)),
])
def test_no_centre_with_headroom_takes_the_latest(eyes, chosen):
    eye = scan_map.coarse(coarse_map(eyes), default_codes_per_ui=120)
    assert eye.ui_default and eye.codes_per_ui == 120
    assert eye.headroom == (120 * 204 + 128) // 256 + 1 == 97
    assert (eye.tap_left, eye.tap_right) == chosen
    assert not eye.headroom_met


@pytest.mark.parametrize("eyes, chosen", [
    ([(0, 7), (12, 16)], (0, 7)),
    ([(14, 18), (24, 31)], (24, 31)),
])
def test_an_eye_two_taps_short_is_no_candidate(eyes, chosen):
    eye = scan_map.coarse(coarse_map(eyes))
    assert (eye.tap_left, eye.tap_right) == chosen


def test_closed_fine_windows_fall_back_to_the_coarse_centre():
    table = coarse_map([(10, 17)])
    centre = scan_map.centre(table)
    assert centre.fine_missing
    assert centre.strobe == 4 * (10 + 17)
    assert centre.vref == 30


def test_windows_clamp_at_the_ends_of_the_range():
    eye = scan_map.coarse(coarse_map([(0, 1), (30, 31)]), headroom_fraction=0)
    assert (eye.tap_left, eye.left_window) == (0, 0)
    eye = scan_map.coarse(coarse_map([(0, 1), (30, 31)]))
    assert (eye.tap_left, eye.right_window) == (30, 240)
    eye = scan_map.coarse(coarse_map([(31, 31)]))
    assert eye.right_window == 240


# ---------------------------------------------------------------- no eye and garbage
def test_no_open_point_has_no_centre():
    assert scan_map.centre(coarse_map([])) is None


@pytest.mark.parametrize("table", [
    [],
    [[0] * COLUMNS] * (ROWS - 1),
    [[0] * (COLUMNS - 1)] * ROWS,
    [[None] * COLUMNS] * ROWS,
    [[-1] * COLUMNS] * ROWS,
    [[True] * COLUMNS] * ROWS,
    [["0"] * COLUMNS] * ROWS,
])
def test_garbled_maps_raise(table):
    with pytest.raises(scan_map.MapError):
        scan_map.centre(table)
