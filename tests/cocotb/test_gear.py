# ------------------------------------------------------------------------------
# test_gear.py     tx_gear and rx_gear across idle bursts
# ------------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from rotdq.rtl_words import IDLE_PATTERN, START_WORD

TX_PERIOD_PS = 4000
RX_PHASE_PS = 1300
CORE_PHASE_PS = 2700

MODE_IDLE = 0
MODE_MARKER = 1
MODE_DATA = 2

DATA_WORDS = 64
IDLE_WORDS = 8
PERIODS = 5
IN_FLIGHT = 12
ALIGN_LIMIT = 16

TX_OUTPUTS = ("ready", "d")
RX_OUTPUTS = ("word_out", "valid", "idle", "aligned", "slip", "overflow")
RESET_VALUES = {
    "ready": 0,
    "d": IDLE_PATTERN & 0xFF,
    "word_out": 0,
    "valid": 0,
    "idle": 0,
    "aligned": 0,
    "slip": 0,
    "overflow": 0,
}


# ---------------------------------------------------------------- helpers
def unknown_outputs(dut):
    return [
        name
        for name in TX_OUTPUTS + RX_OUTPUTS
        if not getattr(dut, name).value.is_resolvable
    ]


def assert_known(dut, when):
    missing = unknown_outputs(dut)
    assert not missing, f"unknown outputs {missing} {when}"


async def start_clocks(dut, core_period_ps):
    Clock(dut.tx_clk250, TX_PERIOD_PS, unit="ps").start(start_high=False)
    await Timer(RX_PHASE_PS, unit="ps")
    Clock(dut.rx_clk250, TX_PERIOD_PS, unit="ps").start(start_high=False)
    await Timer(CORE_PHASE_PS - RX_PHASE_PS, unit="ps")
    Clock(dut.core_clk, core_period_ps, unit="ps").start(start_high=False)


async def reset(dut, cycles=8):
    """Assert every reset at once and release each between its own edges."""
    dut.rst_n.value = 0
    dut.rx_rst_n.value = 0
    dut.core_rst_n.value = 0
    await Timer(1, unit="ps")
    for name, value in RESET_VALUES.items():
        assert getattr(dut, name).value.is_resolvable, f"{name} unknown in reset"
        assert int(getattr(dut, name).value) == value, f"{name} wrong in reset"

    for _ in range(cycles):
        await FallingEdge(dut.core_clk)
        assert_known(dut, "during reset")
    await FallingEdge(dut.tx_clk250)
    dut.rst_n.value = 1
    await FallingEdge(dut.rx_clk250)
    dut.rx_rst_n.value = 1
    await FallingEdge(dut.core_clk)
    dut.core_rst_n.value = 1


async def setup(dut, offset, core_period_ps, burst):
    dut.rst_n.value = 1
    dut.rx_rst_n.value = 1
    dut.core_rst_n.value = 1
    dut.mode.value = MODE_IDLE
    dut.tx_burst_en.value = burst
    dut.rx_burst_en.value = burst
    dut.offset.value = offset
    dut.align.value = 0
    await start_clocks(dut, core_period_ps)
    await Timer(3 * TX_PERIOD_PS, unit="ps")
    await reset(dut)


async def align(dut, gap=0):
    """Send markers until rx_gear reports aligned, then gap idle words, then data."""
    await FallingEdge(dut.tx_core_clk)
    dut.mode.value = MODE_MARKER
    await FallingEdge(dut.core_clk)
    dut.align.value = 1
    for _ in range(ALIGN_LIMIT):
        await FallingEdge(dut.core_clk)
        assert_known(dut, "while aligning")
        if dut.aligned.value == 1:
            break
    else:
        raise AssertionError(f"no alignment within {ALIGN_LIMIT} core cycles")
    await FallingEdge(dut.tx_core_clk)
    if gap:
        dut.mode.value = MODE_IDLE
        for _ in range(gap):
            await FallingEdge(dut.tx_core_clk)
    dut.mode.value = MODE_DATA


class Monitor:
    """Words leaving rx_gear and ready as tx_gear drives it."""

    def __init__(self, dut):
        self.dut = dut
        self.received = []
        self.idle_runs = []
        self.ready = []
        self.overflow = False
        self.idle_values = set()

    async def watch_rx(self, cycles):
        dut = self.dut
        idle_run = 0
        for _ in range(cycles):
            await FallingEdge(dut.core_clk)
            assert_known(dut, "while streaming")
            if dut.idle.value == 1:
                idle_run += 1
                self.idle_values.add(int(dut.word_out.value))
            if dut.valid.value == 1:
                if idle_run:
                    self.idle_runs.append(idle_run)
                idle_run = 0
                self.received.append(int(dut.word_out.value))
            self.overflow |= dut.overflow.value == 1

    async def watch_tx(self, cycles):
        dut = self.dut
        for _ in range(cycles):
            await FallingEdge(dut.tx_core_clk)
            self.ready.append(int(dut.ready.value))


def runs(flags):
    """Lengths of the runs of equal values, as (value, length)."""
    out = []
    for flag in flags:
        if out and out[-1][0] == flag:
            out[-1][1] += 1
        else:
            out.append([flag, 1])
    return [tuple(run) for run in out]


async def pause_core(dut, pauses):
    """Drop the core to idle mode for (start, length) tx core cycles each."""
    cycle = 0
    for start, length in pauses:
        while cycle < start:
            await FallingEdge(dut.tx_core_clk)
            cycle += 1
        dut.mode.value = MODE_IDLE
        for _ in range(length):
            await FallingEdge(dut.tx_core_clk)
            cycle += 1
        dut.mode.value = MODE_DATA


async def stream(dut, offset, core_period_ps, burst, periods=PERIODS, gap=0, pauses=()):
    await setup(dut, offset, core_period_ps, burst)
    await align(dut, gap)

    monitor = Monitor(dut)
    cycles = periods * (DATA_WORDS + IDLE_WORDS + 1) + IN_FLIGHT
    tx_task = cocotb.start_soon(monitor.watch_tx(cycles))
    pause_task = cocotb.start_soon(pause_core(dut, pauses))
    await monitor.watch_rx(cycles)
    await tx_task
    await pause_task
    return monitor


def assert_in_sequence(dut, monitor, periods):
    """Every word taken reached the core once, in order, and no idle word did."""
    taken = int(dut.word_in.value)
    received = monitor.received
    assert received == list(range(len(received))), "rx words out of sequence"
    assert IDLE_PATTERN not in received
    assert START_WORD not in received
    assert len(received) >= (periods - 1) * DATA_WORDS
    assert 0 <= taken - len(received) <= IN_FLIGHT
    assert not monitor.overflow
    assert monitor.idle_values <= {IDLE_PATTERN}


# ---------------------------------------------------------------- cases
# The 1 % slower core clock drifts by more words than the FIFO holds within
# the longer run, so that case passes only if idle words are dropped.
@cocotb.test()
@cocotb.parametrize(
    offset=[0, 5, 11, 15],
    core_period_ps=[8000, 7960, 8040, 8080],
)
async def words_across_bursts(dut, offset, core_period_ps):
    """No word lost, repeated or made of idle, with the core clock off rate."""
    periods = 3 * PERIODS if core_period_ps == 8080 else PERIODS
    monitor = await stream(dut, offset, core_period_ps, burst=1, periods=periods)
    assert_in_sequence(dut, monitor, periods)

    # rx idle words
    assert len(monitor.idle_runs) >= periods - 2
    assert all(0 < run <= IDLE_WORDS for run in monitor.idle_runs)
    if core_period_ps == 2 * TX_PERIOD_PS:
        assert all(run == IDLE_WORDS for run in monitor.idle_runs)

    # tx ready: start word, then data runs broken by whole bursts and the
    # start word of the next run
    ready_runs = runs(monitor.ready)
    whole = ready_runs[1:-1]
    assert ready_runs[0][0] == 0 and ready_runs[0][1] <= 2
    assert len(whole) >= 2 * (periods - 1) - 1
    for value, length in whole:
        assert length == (DATA_WORDS if value else IDLE_WORDS + 1), ready_runs


@cocotb.test()
async def words_without_bursts(dut):
    """With bursts off only the start word of each run is not data."""
    monitor = await stream(dut, offset=7, core_period_ps=8000, burst=0)
    received = monitor.received

    assert received == list(range(len(received)))
    assert len(received) >= PERIODS * DATA_WORDS - IN_FLIGHT
    assert monitor.idle_runs == []
    for value, length in runs(monitor.ready)[1:-1]:
        assert length == (DATA_WORDS if value else 1)


# Idle words between the marker run and the first start word used to be
# counted as data, which shifted the burst count for good.
@cocotb.test()
@cocotb.parametrize(gap=[1, 3], offset=[2, 13])
async def words_after_idle_gap(dut, gap, offset):
    """Idle words between the markers and the data are never delivered."""
    monitor = await stream(dut, offset, 8000, burst=1, gap=gap)
    assert_in_sequence(dut, monitor, PERIODS)
    assert all(run == IDLE_WORDS for run in monitor.idle_runs[1:])


# A pause asked for inside a run takes effect at its end; one asked for in a
# burst extends it. Either way the receiver must wait for the next start word.
@cocotb.test()
@cocotb.parametrize(
    pauses=[
        ((30, 1),),
        ((30, 3), (200, 20)),
        ((66, 5),),
        ((66, 1), (140, 3), (222, 11)),
    ],
    burst=[0, 1],
)
async def words_across_core_pauses(dut, pauses, burst):
    """Core pauses inside runs and bursts lose, repeat or add no word."""
    monitor = await stream(dut, offset=9, core_period_ps=8000, burst=burst, pauses=pauses)
    assert_in_sequence(dut, monitor, PERIODS - 1)


@cocotb.test()
async def outputs_known_after_reset(dut):
    """Every output is known in reset and for every cycle after it."""
    await setup(dut, offset=3, core_period_ps=8000, burst=1)
    for _ in range(200):
        await FallingEdge(dut.core_clk)
        assert_known(dut, "after reset")

    # reset again in mid-stream
    await align(dut)
    for _ in range(100):
        await FallingEdge(dut.core_clk)
    assert dut.valid.value == 1
    await reset(dut)
    for _ in range(100):
        await FallingEdge(dut.core_clk)
        assert_known(dut, "after a second reset")
    await align(dut)
    assert dut.aligned.value == 1
