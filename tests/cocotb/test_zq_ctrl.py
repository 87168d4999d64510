# ------------------------------------------------------------------------------
# test_zq_ctrl.py     zq_ctrl against tabled replicas and comparators
# ------------------------------------------------------------------------------
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

PERIOD_PS = 8000
STEP_CYCLES = 4
STEP_LIMIT = 128
RESET_CODE = 32
DONE_LIMIT = 4 * (STEP_LIMIT + 16) * STEP_CYCLES + 16

OUTPUTS = ("cmp_clk", "swap", "pu_code", "pd_code", "odt_code", "drv_code",
           "busy", "done", "timeout")
RESET_VALUES = {"cmp_clk": 0, "swap": 0, "pu_code": RESET_CODE, "pd_code": RESET_CODE,
                "odt_code": RESET_CODE, "drv_code": RESET_CODE, "busy": 0, "done": 0,
                "timeout": 0}

# ---------------------------------------------------------------- replicas
# Planned legs: termination 10 mS + 0.2 mS a code, driver 15 mS + 0.3 mS a
# code; the PU slices are 1/4 and the PD slice 1/6 of them. scale moves every
# leg together, as a process corner does.
VDDQ = 1.2
BENCH_OHM = 240.0

# Comparator offset sigma for the R7 cases. One code moves the ZQ node by
# about 3.6 mV, so 3 sigma is about four codes.
OFFSET_SIGMA = 5e-3


class Replicas:
    """Tabled replica slices and two clocked comparators."""

    def __init__(self, scale_pu=1.0, scale_pd=1.0, offset_pu=0.0, offset_pd=0.0,
                 noise=0.0, seed=1, stuck_pu=None, stuck_pd=None, bench_ohm=BENCH_OHM):
        self.bench_ohm = bench_ohm
        self.scale_pu = scale_pu
        self.scale_pd = scale_pd
        self.offset_pu = offset_pu
        self.offset_pd = offset_pd
        self.noise = noise
        self.random = random.Random(seed)
        self.stuck_pu = stuck_pu
        self.stuck_pd = stuck_pd

    def pull_up(self, code):
        return self.scale_pu * (10e-3 + 0.2e-3 * code) / 4

    def pull_down(self, code):
        return self.scale_pd * (15e-3 + 0.3e-3 * code) / 6

    def zq_node(self, pu_code):
        conductance = self.pull_up(pu_code)
        return VDDQ * conductance / (conductance + 1 / self.bench_ohm)

    def midpoint(self, pu_code, pd_code):
        up = self.pull_up(pu_code)
        return VDDQ * up / (up + self.pull_down(pd_code))

    def pu_trip(self):
        """Continuous pu code at which PU slice 1 matches 240 ohm."""
        return (4 / (self.bench_ohm * self.scale_pu) - 10e-3) / 0.2e-3

    def pd_trip(self, pu_code):
        """Continuous pd code at which the PD slice matches PU slice 2."""
        return (6 * self.pull_up(pu_code) / self.scale_pd - 15e-3) / 0.3e-3

    @staticmethod
    def decide(node, offset, swap, noise):
        # Straight: node + offset > Vref. Swapped: Vref + offset > node.
        if swap:
            return int(VDDQ / 2 + offset + noise > node)
        return int(node + offset + noise > VDDQ / 2)

    def decisions(self, pu_code, pd_code, swap):
        noise_pu = self.random.gauss(0.0, self.noise) if self.noise else 0.0
        noise_pd = self.random.gauss(0.0, self.noise) if self.noise else 0.0
        pu = self.decide(self.zq_node(pu_code), self.offset_pu, swap, noise_pu)
        pd = self.decide(self.midpoint(pu_code, pd_code), self.offset_pd, swap, noise_pd)
        if self.stuck_pu is not None:
            pu = self.stuck_pu
        if self.stuck_pd is not None:
            pd = self.stuck_pd
        return pu, pd


# ---------------------------------------------------------------- bench
class Bench:
    """Clock, comparators and a monitor of the applied codes."""

    def __init__(self, dut, replicas):
        self.dut = dut
        self.replicas = replicas
        self.clock_edges = 0
        self.code_changes = []
        self.unflagged_changes = []

    async def comparators(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_clk)
            self.clock_edges += 1
            decisions = self.replicas.decisions(int(dut.pu_code.value),
                                                int(dut.pd_code.value),
                                                int(dut.swap.value))
            await Timer(500, unit="ps")
            dut.cmp_pu.value, dut.cmp_pd.value = decisions

    async def monitor(self):
        """Applied codes may change only on the edge that pulses done."""
        dut = self.dut
        await FallingEdge(dut.clk)
        before = (int(dut.odt_code.value), int(dut.drv_code.value))
        while True:
            await FallingEdge(dut.clk)
            now = (int(dut.odt_code.value), int(dut.drv_code.value))
            if now != before:
                self.code_changes.append(now)
                if int(dut.done.value) != 1:
                    self.unflagged_changes.append((before, now))
            before = now


async def setup(dut, replicas):
    dut.rst_n.value = 1
    dut.start.value = 0
    dut.cmp_pu.value = 0
    dut.cmp_pd.value = 0
    Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=False)
    await Timer(PERIOD_PS // 4, unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    for name, value in RESET_VALUES.items():
        signal = getattr(dut, name)
        assert signal.value.is_resolvable, f"{name} unknown in reset"
        assert int(signal.value) == value, f"{name} is {int(signal.value)} in reset"
    await FallingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    bench = Bench(dut, replicas)
    cocotb.start_soon(bench.comparators())
    cocotb.start_soon(bench.monitor())
    await FallingEdge(dut.clk)
    return bench


async def calibrate(dut, bench):
    """One start pulse; returns the cmp_clk edges up to done and the trace."""
    edges_before = bench.clock_edges
    dut.start.value = 1
    await FallingEdge(dut.clk)
    dut.start.value = 0
    trace = []
    dones = 0
    for _ in range(DONE_LIMIT):
        await FallingEdge(dut.clk)
        for name in OUTPUTS:
            assert getattr(dut, name).value.is_resolvable, f"{name} unknown while calibrating"
        trace.append((int(dut.swap.value), int(dut.pu_code.value), int(dut.pd_code.value),
                      bench.clock_edges - edges_before))
        if int(dut.done.value) == 1:
            dones += 1
            break
    else:
        raise AssertionError(f"no done within {DONE_LIMIT} core cycles")
    assert int(dut.busy.value) == 0
    for _ in range(4 * STEP_CYCLES):
        await FallingEdge(dut.clk)
        assert int(dut.done.value) == 0, "done is longer than one cycle"
    assert bench.clock_edges - edges_before == trace[-1][3], "cmp_clk runs while idle"
    return trace


def check_codes(dut, replicas, bench, label):
    """Codes within one LSB of the continuous trips, the PD trip taken at
    the termination code that PU slice 2 really carries."""
    odt = int(dut.odt_code.value)
    drv = int(dut.drv_code.value)
    pu_trip = replicas.pu_trip()
    pd_trip = replicas.pd_trip(odt)
    assert int(dut.timeout.value) == 0, f"{label}: time-out"
    assert abs(odt - pu_trip) < 1, f"{label}: termination code {odt}, trip {pu_trip:.2f}"
    assert abs(drv - pd_trip) < 1, f"{label}: driver code {drv}, trip {pd_trip:.2f}"
    assert not bench.unflagged_changes, f"{label}: codes changed without done"


# ---------------------------------------------------------------- convergence
@cocotb.test()
@cocotb.parametrize(scales=[(1.0, 1.0), (0.8, 1.19), (1.19, 0.8), (0.85, 0.85)])
async def converges_to_table(dut, scales):
    """From reset, both codes end within one LSB of the tabled trips."""
    replicas = Replicas(scale_pu=scales[0], scale_pd=scales[1])
    bench = await setup(dut, replicas)
    await calibrate(dut, bench)
    check_codes(dut, replicas, bench, f"scales {scales}")
    assert len(bench.code_changes) <= 1


@cocotb.test()
async def tracks_from_held_codes(dut):
    """A second start tracks from the held codes in a few steps, a third
    after a drift follows it, and the codes change only at done."""
    replicas = Replicas()
    bench = await setup(dut, replicas)
    first = await calibrate(dut, bench)
    check_codes(dut, replicas, bench, "first")
    second = await calibrate(dut, bench)
    check_codes(dut, replicas, bench, "second")
    assert second[-1][3] < first[-1][3], "tracking took as long as from reset"
    assert second[-1][3] <= 4 * (8 + 4), "tracking took more than four steps a phase"

    replicas.scale_pu = 1.1
    replicas.scale_pd = 0.9
    await calibrate(dut, bench)
    check_codes(dut, replicas, bench, "after drift")


@cocotb.test()
async def noisy_comparators(dut):
    """1 mV rms of comparator noise, fixed seed, codes within one LSB."""
    replicas = Replicas(noise=1e-3, seed=0x2B5D)
    bench = await setup(dut, replicas)
    for index in range(3):
        await calibrate(dut, bench)
        check_codes(dut, replicas, bench, f"pass {index}")


# ---------------------------------------------------------------- offsets (R7)
@cocotb.test()
@cocotb.parametrize(
    offsets=[(3, -3), (-3, 3), (3, 3), (-3, -3)],
    scales=[(1.0, 1.0), (0.8, 1.19)],
)
async def offset_cancels(dut, offsets, scales):
    """Offsets of 3 sigma, either sign on either comparator, from reset and
    from a held code on the far side of the trip: codes within one LSB."""
    replicas = Replicas(scale_pu=scales[0], scale_pd=scales[1],
                        offset_pu=offsets[0] * OFFSET_SIGMA,
                        offset_pd=offsets[1] * OFFSET_SIGMA)
    bench = await setup(dut, replicas)
    await calibrate(dut, bench)
    check_codes(dut, replicas, bench, f"offsets {offsets}, from reset")

    # the other side: hold codes far from the trips, then track back
    replicas.scale_pu, replicas.scale_pd = scales[1], scales[0]
    await calibrate(dut, bench)
    check_codes(dut, replicas, bench, f"offsets {offsets}, swapped scales")
    replicas.scale_pu, replicas.scale_pd = scales
    await calibrate(dut, bench)
    check_codes(dut, replicas, bench, f"offsets {offsets}, back")


@cocotb.test()
async def offset_shifts_single_trip(dut):
    """The straight and swapped walks of one phase dither on opposite sides
    of the trip, so the mean, not either walk, is what cancels the offset."""
    offset_codes = 3 * OFFSET_SIGMA / 3.6e-3
    replicas = Replicas(offset_pu=3 * OFFSET_SIGMA)
    bench = await setup(dut, replicas)
    trace = await calibrate(dut, bench)

    # last eight steps of the PU straight and PU swapped phases
    rise = next(index for index, entry in enumerate(trace) if entry[0] == 1)
    fall = next(index for index in range(rise, len(trace)) if trace[index][0] == 0)
    window = 8 * STEP_CYCLES
    straight = [entry[1] for entry in trace[rise - window:rise]]
    swapped = [entry[1] for entry in trace[fall - window:fall]]
    straight_mean = sum(straight) / window
    swapped_mean = sum(swapped) / window
    assert swapped_mean - straight_mean > offset_codes, \
        f"walks at {straight_mean:.2f} and {swapped_mean:.2f} are closer than the offset"
    check_codes(dut, replicas, bench, "3 sigma on PU")


# ---------------------------------------------------------------- time-out
@cocotb.test()
@cocotb.parametrize(stuck=[("pu", 0), ("pu", 1), ("pd", 0), ("pd", 1)])
async def stuck_comparator_times_out(dut, stuck):
    """A comparator stuck at either level raises the time-out after exactly
    STEP_LIMIT steps of its phase, keeps the codes applied before the start,
    and a later start with a working comparator clears it."""
    which, level = stuck
    replicas = Replicas()
    bench = await setup(dut, replicas)

    # after reset: the reset codes stay
    setattr(replicas, f"stuck_{which}", level)
    trace = await calibrate(dut, bench)
    assert int(dut.timeout.value) == 1, "no time-out"
    assert int(dut.odt_code.value) == RESET_CODE
    assert int(dut.drv_code.value) == RESET_CODE
    assert not bench.code_changes, "applied codes moved on a time-out"
    phase_start = 0
    if which == "pd":
        falls = [index for index in range(1, len(trace))
                 if trace[index - 1][0] == 1 and trace[index][0] == 0]
        assert falls, "no PD phase reached"
        phase_start = trace[falls[0] - 1][3]
    steps = trace[-1][3] - phase_start
    assert steps == STEP_LIMIT, f"time-out after {steps} steps"

    # the flag holds until the next start
    for _ in range(8 * STEP_CYCLES):
        await FallingEdge(dut.clk)
        assert int(dut.timeout.value) == 1, "time-out flag not sticky"

    # a working comparator clears it
    setattr(replicas, f"stuck_{which}", None)
    await calibrate(dut, bench)
    check_codes(dut, replicas, bench, "after release")
    held = (int(dut.odt_code.value), int(dut.drv_code.value))

    # stuck again: the calibrated codes stay
    setattr(replicas, f"stuck_{which}", level)
    await calibrate(dut, bench)
    assert int(dut.timeout.value) == 1, "no second time-out"
    assert (int(dut.odt_code.value), int(dut.drv_code.value)) == held


@cocotb.test()
async def resistor_out_of_range(dut):
    """A ZQ resistor that no code can match (120 ohm) rails the PU code and
    times out with the reset codes kept."""
    replicas = Replicas(bench_ohm=120.0)
    bench = await setup(dut, replicas)
    trace = await calibrate(dut, bench)
    assert int(dut.timeout.value) == 1, "no time-out"
    assert max(entry[1] for entry in trace) == 63
    assert (int(dut.odt_code.value), int(dut.drv_code.value)) == (RESET_CODE, RESET_CODE)
    assert trace[-1][3] == STEP_LIMIT
