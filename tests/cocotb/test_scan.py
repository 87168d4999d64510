# ------------------------------------------------------------------------------
# test_scan.py     scan module against the reference on synthetic eyes
# ------------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from rotdq import scan_map

PERIOD_PS = 8000
POINT_CYCLES = 3
SETTLE = 2
FRACTION = 80
HEADROOM = scan_map.HEADROOM_FRACTION
DEFAULT_CODES_PER_UI = 72
SCAN_LIMIT = 200_000
CLOSED = 9


# ---------------------------------------------------------------- eyes
def rectangle(vref, code):
    return 0 if 20 <= vref <= 40 and 76 <= code <= 140 else CLOSED


def diamonds(centres, half_width=30, half_height=22, middle=31):
    """Eyes shaped as diamonds about each centre code, open inside."""
    def errors(vref, code):
        for centre in centres:
            if abs(code - centre) / half_width + abs(vref - middle) / half_height < 1:
                return 0
        return CLOSED
    return errors


def narrow_crossings(blind, ui=64, first=30, half_width=10):
    """Crossings one UI apart, one code wide in the blind rows.

    In the blind rows each crossing closes codes first - 1 to first + 1 of
    its UI only, between the coarse samples at every fourth code.
    """
    def errors(vref, code):
        width = 1 if vref in blind else half_width
        for centre in range(first, 256, ui):
            if abs(code - centre) <= width:
                return CLOSED
        return 0
    return errors


def closed(vref, code):
    return 3


# ---------------------------------------------------------------- bench
async def setup(dut, headroom=HEADROOM):
    Clock(dut.clk, PERIOD_PS, unit="ps", impl="gpi").start(start_high=False)
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.cancel.value = 0
    dut.settle_cycles.value = SETTLE
    dut.probe_fraction.value = FRACTION
    dut.headroom_fraction.value = headroom
    dut.default_codes_per_ui.value = DEFAULT_CODES_PER_UI
    dut.command_done.value = 0
    dut.command_errors.value = 0
    dut.read_index.value = 0
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


async def probe(dut, errors):
    """Answer each command row point by point from errors(vref, code)."""
    seen = 0
    done = 0
    while True:
        await FallingEdge(dut.clk)
        request = int(dut.command_request.value)
        if request == seen:
            continue
        seen = request
        code = int(dut.command_code.value)
        step = int(dut.command_step.value)
        step = step - 256 if step > 127 else step
        for _ in range(int(dut.command_count.value)):
            for _ in range(POINT_CYCLES):
                await FallingEdge(dut.clk)
            dut.command_errors.value = errors(int(dut.vref_code.value), code)
            done ^= 1
            dut.command_done.value = done
            code = (code + step) & 0xFF


async def scan(dut, errors, headroom=HEADROOM):
    await setup(dut, headroom)
    answer = cocotb.start_soon(probe(dut, errors))
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    for _ in range(SCAN_LIMIT):
        await RisingEdge(dut.clk)
        if dut.done.value == 1:
            break
    else:
        raise AssertionError("the scan did not end")
    answer.cancel()
    await FallingEdge(dut.clk)

    rows = []
    for row in range(scan_map.ROWS):
        counts = []
        for column in range(scan_map.COLUMNS):
            dut.read_index.value = row * scan_map.COLUMNS + column
            await FallingEdge(dut.clk)
            value = dut.read_count.value
            counts.append(value.to_unsigned() if value.is_resolvable else None)
        rows.append(counts)
    return rows


def results(dut):
    names = ("no_open", "ui_default", "fine_missing", "vref_centre", "strobe_centre",
             "codes_per_ui", "probe_distance", "left_window", "right_window")
    return {name: int(getattr(dut, name).value) for name in names}


def assert_reference(dut, rows, headroom=HEADROOM):
    reference = scan_map.centre(rows, FRACTION, DEFAULT_CODES_PER_UI, headroom)
    eye = scan_map.coarse(rows, DEFAULT_CODES_PER_UI, headroom)
    found = results(dut)
    assert found["no_open"] == 0
    assert (found["vref_centre"], found["strobe_centre"], found["probe_distance"]) == \
        (reference.vref, reference.strobe, reference.distance), (found, reference)
    assert (found["left_window"], found["right_window"], found["codes_per_ui"]) == \
        (eye.left_window, eye.right_window, eye.codes_per_ui), (found, eye)
    assert found["fine_missing"] == int(reference.fine_missing)
    assert found["ui_default"] == int(eye.ui_default)
    return found


# ---------------------------------------------------------------- cases
@cocotb.test()
async def rectangle_centre(dut):
    """A rectangular eye gives its centre and fine edges exactly."""
    rows = await scan(dut, rectangle)
    found = assert_reference(dut, rows)
    assert (found["vref_centre"], found["strobe_centre"]) == (30, 108)
    assert (found["left_window"], found["right_window"]) == (68, 133)
    assert int(dut.eye_left.value) == 76 and int(dut.eye_right.value) == 140
    assert found["ui_default"] == 1 and found["codes_per_ui"] == DEFAULT_CODES_PER_UI


# The same eyes are offset in both directions, so a search that prefers the
# first or the last eye, or the longest at an end, fails one of them.
@cocotb.test()
@cocotb.parametrize(centres=[(20, 100, 180), (60, 140, 220), (40, 120, 200, 280)])
async def diamond_eyes(dut, centres):
    """Diamond eyes one UI apart: the logic agrees with the reference."""
    rows = await scan(dut, diamonds(centres))
    found = assert_reference(dut, rows)
    assert found["ui_default"] == 0
    assert abs(found["codes_per_ui"] - 80) <= 2, found


# Blind rows at either end of the Vref range, so a search that keeps the
# first or the last of equal pairs fails one of them.
@cocotb.test()
@cocotb.parametrize(blind=[range(0, 16), range(48, 64)])
async def blind_rows_make_no_eye(dut, blind):
    """Rows that miss every crossing neither win the rectangle nor hide the UI."""
    rows = await scan(dut, narrow_crossings(blind))
    found = assert_reference(dut, rows)
    assert found["ui_default"] == 0 and found["codes_per_ui"] == 64, found
    assert (found["strobe_centre"] - 62) % 64 <= 1, found
    assert int(dut.eye_low.value) == 0 and int(dut.eye_high.value) == 63


@cocotb.test()
async def range_of_two_ui(dut):
    """Two crossings 120 codes apart give the codes per UI without the default."""
    rows = await scan(dut, narrow_crossings(range(0), ui=120, first=40))
    found = assert_reference(dut, rows)
    assert found["ui_default"] == 0 and found["codes_per_ui"] == 120, found
    assert found["strobe_centre"] == 100, found


# Crossings 64 codes apart at codes 30, 94, 158 and 222 leave whole eyes
# whose coarse centres lie at codes 60, 124 and 188. Headroom of 188/256 UI
# is 48 codes and takes the eye at 60, although the one at 124 lies farther
# from the ends. 237/256 UI is 60 codes, which the eye at 60 still meets,
# and 238/256 UI is 61 codes, which takes the next eye up.
@cocotb.test()
@cocotb.parametrize(case=[(HEADROOM, 62), (237, 62), (238, 126), (255, 126)])
async def earliest_eye_with_headroom(dut, case):
    """The earliest eye centre with the headroom below it, either side of the threshold."""
    headroom, centre = case
    rows = await scan(dut, narrow_crossings(range(0)), headroom)
    found = assert_reference(dut, rows, headroom)
    assert found["codes_per_ui"] == 64, found
    assert abs(found["strobe_centre"] - centre) <= 2, found


# Two eyes below code 91, one crossing at code 40: with the default of 72
# codes per UI, 255/256 UI of headroom is 73 codes, which neither eye has,
# and the later one is taken because it has the most.
@cocotb.test()
async def no_eye_with_headroom(dut):
    """With no eye that far up, the latest eye is chosen."""
    def errors(vref, code):
        return CLOSED if abs(code - 40) <= 6 or code > 90 else 0
    rows = await scan(dut, errors, 255)
    found = assert_reference(dut, rows, 255)
    assert found["ui_default"] == 1
    assert abs(found["strobe_centre"] - (47 + 90) // 2) <= 2, found


@cocotb.test()
async def no_open_point(dut):
    """A map with no open point ends after the coarse rows with the flag."""
    await scan(dut, closed)
    found = results(dut)
    assert found["no_open"] == 1
    assert int(dut.stage.value) == 0
