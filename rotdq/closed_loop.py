# ------------------------------------------------------------------------------
# closed_loop.py     rotdq_logic under cocotb, closed around the lane model
# ------------------------------------------------------------------------------
"""The logic's codes and bytes go into model.Lane every 250 MHz cycle, and the
model's bytes and ZQ comparator decisions come back.

The top is rtl/bench/logic_top.sv, which runs the clocks and packs the lane
and core ports into one vector each. One coroutine runs at every falling
tx_clk250 edge: it gives the model the byte and codes of the lane view,
drives rx_byte with the byte returned, and on every second edge serves the
core's transmit and receive words. The register bus and the ZQ comparators
have their own small coroutines. The cocotb entries at the end serve
rotdq.training.

EdgeLoss wraps a lane so that its strobe loses an edge on request or where
the code crosses a chosen step, as the transistor line does where a step
glitches. stream_runs() checks a received stream that may break and be
realigned.
"""
import copy
import dataclasses
import json
import os
import pathlib
import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from rotdq import model

# ---------------------------------------------------------------- clocks
BYTE_PERIOD_PS = 4000
CORE_PERIOD_PS = 8000
POLL_CYCLES    = 64         # core cycles between checks of the phase

# ---------------------------------------------------------------- registers
CONTROL        = 0x00
STATUS         = 0x04
CODES          = 0x08
PRESET         = 0x0C
SCAN_RESULT    = 0x10
SCAN_EYE       = 0x14
SCAN_WINDOW    = 0x18
SCAN_INDEX     = 0x1C
SCAN_DATA      = 0x20
SCAN_SETTINGS  = 0x24
RECENTRE       = 0x28
RECENTRE_MOVES = 0x2C
PASS_TIME      = 0x30
ZQ_LIMIT       = 0x34
SCAN_LIMIT     = 0x38
ALIGN_LIMIT    = 0x3C
RECENTRE_LIMIT = 0x40
ZQ_DELAY       = 0x44
HEADROOM       = 0x48
ALIGN_LOSSES   = 0x4C

ENABLE_ZQ          = 1 << 1
ENABLE_SCAN        = 1 << 2
ENABLE_ALIGN       = 1 << 3
ENABLE_RECENTRE    = 1 << 4
ENABLE_PERIODIC_ZQ = 1 << 5
ENABLE_ALL         = 0x3E
START              = 1

FLAGS = ("zq_timeout", "zq_limit", "scan_no_open", "scan_limit", "ui_default",
         "fine_missing", "align_limit", "align_lost", "recentre_limit",
         "pass_skipped", "pass_overrun", "move_limit")

PHASES = {0: "idle", 1: "zq", 2: "scan_coarse", 3: "scan_choose", 4: "scan_fine",
          5: "scan_centre", 6: "move", 7: "align", 8: "normal"}
PHASE_ALIGN  = 7
PHASE_NORMAL = 8

# ---------------------------------------------------------------- defaults
RESET_CODES   = model.Codes(driver=32, termination=32, vref=32, strobe=128)
MAP_ROWS      = 64
MAP_COLUMNS   = 64
COARSE_TAPS   = 32
FINE_CODES    = 16
TRAIN_LIMIT   = 600_000      # core cycles, beyond the sum of the logic's own limits
OUTPUT_PORTS  = ("core_view", "link_up", "bus_read_data", "lane_view",
                 "zq_cmp_clk", "zq_swap", "zq_pu_code", "zq_pd_code")


class LoopError(RuntimeError):
    """The closed loop could not run or did not reach the state asked for."""


# ---------------------------------------------------------------- lost strobe edges
class EdgeLoss:
    """A lane whose strobe loses one edge on request or at chosen code steps.

    A lost strobe edge costs des8 the two bits of that strobe cycle, and its
    word clock slips one strobe cycle, so every later byte is framed two
    bits later. The wrapper returns every byte of the wrapped lane depth
    cycles late, which holds the bits that follow a lost edge; the latency
    is constant from reset and alignment absorbs it. Each byte of depth
    also delays the bytes against the codes that made them by half a word,
    which the probe's settling after a strobe move must cover. A seam s
    loses one edge each time the code steps between s - 1 and s, either
    way. Everything else is the wrapped lane's.
    """

    def __init__(self, lane, seams=(), depth=1):
        seams = tuple(seams)
        for seam in seams:
            if isinstance(seam, bool) or not isinstance(seam, int) or not 1 <= seam <= 255:
                raise LoopError(f"seam {seam!r} is no step between two strobe codes")
        if isinstance(depth, bool) or not isinstance(depth, int) or depth < 1:
            raise LoopError(f"depth {depth!r} is not a whole number of bytes, at least 1")
        self.lane = lane
        self.seams = frozenset(seams)
        self.held = 0                   # bits not yet returned, bit 0 the earliest
        self.held_count = 8 * depth
        self.pending = 0
        self.strobe = None
        self.byte_cycles = 0
        self.losses = []                # byte cycles at which an edge was lost

    def __getattr__(self, name):
        lane = self.__dict__.get("lane")
        if lane is None:
            raise AttributeError(name)
        return getattr(lane, name)

    def lose_edge(self):
        """Lose one strobe edge in the next cycle."""
        self.pending += 1

    def cycle(self, tx_byte, codes):
        byte = self.lane.cycle(tx_byte, codes)
        lost, self.pending = self.pending, 0
        if self.strobe is not None and codes.strobe != self.strobe:
            low, high = sorted((self.strobe, codes.strobe))
            lost += sum(1 for seam in self.seams if low < seam <= high)
        self.strobe = codes.strobe

        self.held |= byte << self.held_count
        self.held_count += 8
        for _ in range(lost):
            if self.held_count < 8 + 2:
                raise LoopError(f"edge lost at cycle {self.byte_cycles} with no held bits left; "
                                "a deeper EdgeLoss holds more")
            self.held >>= 2
            self.held_count -= 2
            self.losses.append(self.byte_cycles)

        out = self.held & 0xFF
        self.held >>= 8
        self.held_count -= 8
        self.byte_cycles += 1
        return out


# ---------------------------------------------------------------- model lane
class SharedLane(model.Lane):
    """model.Lane whose decision tables are shared between Vref codes.

    A decision table depends on the driver, termination and strobe codes and
    the conditions, and the Vref code only moves the threshold, so one table
    serves all 64 Vref codes of a scan and each Vref code gets a copy with
    its own threshold.
    """

    def __init__(self, parameters, **options):
        super().__init__(parameters, **options)
        self.shared = {}

    def set_conditions(self, temperature=None, vddq=None):
        before = self.applied
        super().set_conditions(temperature, vddq)
        if self.applied != before:
            self.shared.clear()

    def decider(self, codes):
        decider = self.shared.get(codes)
        if decider is not None:
            return decider
        base = super().decider(dataclasses.replace(codes, vref=RESET_CODES.vref))
        if codes.vref != RESET_CODES.vref:
            vref = self.parameters.vref(codes.vref, *self.applied)
            decider = copy.copy(base)
            decider.threshold = (vref + self.parameters.offset[0], vref + self.parameters.offset[1])
        else:
            decider = base
        if len(self.shared) > 65536:
            self.shared.clear()
        self.shared[codes] = decider
        return decider


# ---------------------------------------------------------------- helpers
def unknown_bits(value):
    """Count of bits of a cocotb value that are not 0 or 1."""
    return sum(1 for bit in str(value) if bit not in "01")


def word_bits(word):
    return bin(word).count("1")


@dataclasses.dataclass
class Stream:
    """Words the core sent and received, and the receive check."""

    sent:     list = dataclasses.field(default_factory=list)
    received: list = dataclasses.field(default_factory=list)
    cycles:   list = dataclasses.field(default_factory=list)    # core cycle of each received word


def stream_errors(sent, received, anchor=4):
    """Bit errors of received against sent, matched once at the start.

    The received stream is placed where its first anchor words occur in the
    sent stream; from there every received word is compared with the sent
    word in order, so a word missing or added shifts the rest and counts in
    full, as does a word past the end of the sent stream. A received stream
    found nowhere counts 16 errors a word. Returns (errors, bits, start).
    """
    if not received:
        return 0, 0, None
    head = list(received[:anchor])
    start = next((index for index in range(len(sent) - len(head) + 1)
                  if sent[index:index + len(head)] == head), None)
    if start is None:
        return 16 * len(received), 16 * len(received), None
    errors = 0
    for offset, word in enumerate(received):
        index = start + offset
        errors += 16 if index >= len(sent) else word_bits(word ^ sent[index])
    return errors, 16 * len(received), start


def stream_runs(sent, received, anchor=4):
    """Which received words are good, for a stream that may break and realign.

    The stream is placed where its first anchor words occur in sent and is
    compared in order. At the first word that differs, the comparison looks
    for anchor received words in a row, from that word on, that equal anchor
    sent words in a row no earlier in sent, and goes on from there; every
    word before such a run is bad. A word is good only where it equals its
    sent word in a matched run, so a misframed word never counts as good.
    Returns (good, skipped): a flag for every received word, and the count
    of sent words passed over at the breaks. A word that is not a 16-bit
    value raises LoopError.
    """
    for word in list(sent) + list(received):
        if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word <= 0xFFFF:
            raise LoopError(f"word {word!r} is not a 16-bit value")
    if isinstance(anchor, bool) or not isinstance(anchor, int) or anchor < 1:
        raise LoopError(f"anchor {anchor!r} is not a count of words")

    # start of every run of anchor sent words
    starts = {}
    for index in range(len(sent) - anchor + 1):
        starts.setdefault(tuple(sent[index:index + anchor]), []).append(index)

    good = [False] * len(received)
    skipped = 0
    index = None            # sent index of the word under comparison
    resume = None           # first sent index a new run may start at, after a break
    word = 0
    while word < len(received):
        if index is None:
            head = tuple(received[word:word + anchor])
            later = [start for start in starts.get(head, ()) if resume is None or start >= resume]
            if len(head) < anchor or not later:
                word += 1
                continue
            index = later[0]
            if resume is not None:
                skipped += index - resume
        if index < len(sent) and received[word] == sent[index]:
            good[word] = True
            index += 1
            word += 1
        else:
            resume = index
            index = None
    return good, skipped


# ---------------------------------------------------------------- closed loop
class ClosedLoop:
    """rotdq_logic with its lane closed around a model.Lane."""

    def __init__(self, dut, lane, comparator=None):
        self.dut = dut
        self.lane = lane
        self.comparator = comparator
        self.byte_cycles = 0
        self.core_cycles = 0
        self.trace = []
        self.stream = Stream()
        self.streaming = False
        self.source = None
        self.rx_override = None
        self.cycle_hook = None
        self.comparator_steps = 0
        self.phase = 0
        self.normal_entries = 0
        self.on_phase = None
        self.bus_lock = None
        self.failure = None
        self.tasks = []

    # ------------------------------------------------------------ start-up
    async def start(self):
        dut = self.dut
        dut.rst_n.value = 1
        dut.tx_word.value = 0
        dut.bus_write.value = 0
        dut.bus_read.value = 0
        dut.bus_address.value = 0
        dut.bus_write_data.value = 0
        dut.rx_byte.value = 0
        dut.zq_cmp_pu.value = 0
        dut.zq_cmp_pd.value = 0
        unknown = await self.reset()
        self.tasks = [cocotb.start_soon(self._lane_loop()), cocotb.start_soon(self._zq_loop())]
        return unknown

    async def reset(self, cycles=6):
        """Reset, returning the count of unknown output bits after it."""
        dut = self.dut
        await FallingEdge(dut.core_clk)
        dut.rst_n.value = 0
        for _ in range(cycles):
            await FallingEdge(dut.core_clk)
        dut.rst_n.value = 1
        for _ in range(4):
            await FallingEdge(dut.core_clk)
        return sum(unknown_bits(getattr(dut, name).value) for name in OUTPUT_PORTS)

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    def check(self):
        if self.failure is not None:
            raise LoopError(self.failure)

    # ------------------------------------------------------------ lane
    @staticmethod
    def unpack(view):
        """Codes, transmit byte and phase from the lane view."""
        codes = model.Codes(driver=(view >> 8) & 0x3F, termination=(view >> 14) & 0x3F,
                            vref=(view >> 20) & 0x3F, strobe=(view >> 26) & 0xFF)
        return codes, view & 0xFF, (view >> 34) & 0xF

    def codes(self):
        return self.unpack(int(self.dut.lane_view.value))[0]

    async def _lane_loop(self):
        dut = self.dut
        edge = FallingEdge(dut.tx_clk250)
        view_handle = dut.lane_view
        rx_handle = dut.rx_byte
        known = {}
        state = None
        codes = None
        try:
            while True:
                await edge
                view = int(view_handle.value)
                if view >> 8 != state:
                    state = view >> 8
                    entry = known.get(state)
                    if entry is None:
                        entry = known[state] = self.unpack(view)
                    codes, _, phase = entry
                    self.trace.append((self.byte_cycles * BYTE_PERIOD_PS / 1000.0, phase,
                                       dataclasses.astuple(codes)))
                    if phase != self.phase:
                        if phase == PHASE_NORMAL:
                            self.normal_entries += 1
                        if self.on_phase is not None:
                            self.on_phase(phase)
                    self.phase = phase
                rx_byte = self.lane.cycle(view & 0xFF, codes)
                if self.rx_override is not None:
                    rx_byte = self.rx_override(rx_byte)
                rx_handle.value = rx_byte
                self.byte_cycles += 1

                # core side, half a core cycle before its rising edge
                if self.byte_cycles & 1:
                    self.core_cycles += 1
                    if self.streaming:
                        self._serve_core()
                    if self.cycle_hook is not None:
                        self.cycle_hook(self)
        except model.ModelError as error:
            self.failure = f"model: {error}"
            raise

    def _serve_core(self):
        dut = self.dut
        stream = self.stream
        if self.pending_word:
            self.current_word = self.source()
            dut.tx_word.value = self.current_word
            self.pending_word = False
        view = int(dut.core_view.value)
        if view >> 17:
            stream.sent.append(self.current_word)
            self.pending_word = True
        if view >> 16 & 1:
            stream.received.append(view & 0xFFFF)
            stream.cycles.append(self.core_cycles)

    def start_stream(self, source):
        """The core sends source() on every word it is asked for."""
        self.source = source
        self.current_word = source()
        self.dut.tx_word.value = self.current_word
        self.pending_word = False
        self.stream = Stream()
        self.streaming = True

    def stop_stream(self):
        self.streaming = False

    # ------------------------------------------------------------ ZQ
    async def _zq_loop(self):
        dut = self.dut
        edge = RisingEdge(dut.zq_cmp_clk)
        while True:
            await edge
            pu_code = int(dut.zq_pu_code.value)
            pd_code = int(dut.zq_pd_code.value)
            swap = int(dut.zq_swap.value)
            compare = self.comparator or self.lane.zq_compare
            try:
                cmp_pu, cmp_pd = compare(pu_code, pd_code, swap)
            except model.ModelError as error:
                self.failure = f"model: {error}"
                raise
            dut.zq_cmp_pu.value = int(cmp_pu)
            dut.zq_cmp_pd.value = int(cmp_pd)
            self.comparator_steps += 1

    # ------------------------------------------------------------ bus
    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.core_clk)
        dut.bus_address.value = address
        dut.bus_write_data.value = value & 0xFFFFFFFF
        dut.bus_write.value = 1
        await FallingEdge(dut.core_clk)
        dut.bus_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.core_clk)
        dut.bus_address.value = address
        dut.bus_read.value = 1
        await FallingEdge(dut.core_clk)
        dut.bus_read.value = 0
        return int(dut.bus_read_data.value)

    async def read_many(self, address, count):
        """count reads of one address on consecutive cycles."""
        dut = self.dut
        values = []
        await FallingEdge(dut.core_clk)
        dut.bus_address.value = address
        dut.bus_read.value = 1
        for index in range(count):
            await FallingEdge(dut.core_clk)
            if index == count - 1:
                dut.bus_read.value = 0
            values.append(dut.bus_read_data.value)
        return values

    async def status(self):
        value = await self.read(STATUS)
        flags = (value >> 8) & 0xFFF
        return {
            "phase": value & 0xF,
            "trained": bool(value >> 4 & 1),
            "aligned": bool(value >> 5 & 1),
            "zq_busy": bool(value >> 6 & 1),
            "scan_busy": bool(value >> 7 & 1),
            "flags": {name: bool(flags >> bit & 1) for bit, name in enumerate(FLAGS)},
            "slip": (value >> 20) & 0xF,
        }

    async def applied_codes(self):
        value = await self.read(CODES)
        return {"driver": value & 0x3F, "termination": (value >> 8) & 0x3F,
                "vref": (value >> 16) & 0x3F, "strobe": (value >> 24) & 0xFF}

    # ------------------------------------------------------------ training
    async def wait_phase(self, phase, limit):
        """Wait up to limit core cycles for the phase to reach phase."""
        poll = Timer(POLL_CYCLES * CORE_PERIOD_PS, unit="ps")
        for _ in range(-(-limit // POLL_CYCLES)):
            await poll
            self.check()
            if self.phase == phase:
                return
        raise LoopError(f"phase {PHASES.get(phase, phase)} not reached within {limit} core cycles "
                        f"(phase {PHASES.get(self.phase, self.phase)})")

    async def wait_normal(self, entries, limit):
        """Wait up to limit core cycles for normal operation to be entered again."""
        poll = Timer(POLL_CYCLES * CORE_PERIOD_PS, unit="ps")
        for _ in range(-(-limit // POLL_CYCLES)):
            await poll
            self.check()
            if self.normal_entries > entries and self.phase == PHASE_NORMAL:
                return
        raise LoopError(f"normal operation not reached within {limit} core cycles "
                        f"(phase {PHASES.get(self.phase, self.phase)})")

    async def train(self, enables=ENABLE_ALL, preset=None, settle=None, limit=TRAIN_LIMIT):
        """Start training and wait for normal operation; returns the results."""
        if settle is not None:
            settings = await self.read(SCAN_SETTINGS)
            await self.write(SCAN_SETTINGS, (settings & ~0xFFFF) | settle)
        if preset is not None:
            vref, strobe, distance = preset
            await self.write(PRESET, vref | strobe << 8 | distance << 16)
        entries = self.normal_entries
        await self.write(CONTROL, enables | START)
        await self.wait_normal(entries, limit)
        return await self.results()

    async def results(self):
        status = await self.status()
        codes = await self.applied_codes()
        result = await self.read(SCAN_RESULT)
        eye = await self.read(SCAN_EYE)
        window = await self.read(SCAN_WINDOW)
        return {
            "status": status,
            "codes": codes,
            "scan": {
                "vref": result & 0x3F,
                "strobe": (result >> 8) & 0xFF,
                "codes_per_ui": (result >> 16) & 0xFF,
                "distance": (result >> 24) & 0x3F,
                "eye_left": eye & 0xFF,
                "eye_right": (eye >> 8) & 0xFF,
                "eye_low": (eye >> 16) & 0x3F,
                "eye_high": (eye >> 24) & 0x3F,
                "left_window": window & 0xFF,
                "right_window": (window >> 8) & 0xFF,
            },
        }

    async def read_map(self):
        """The scan map, 64 rows of 64 counts; None where never written."""
        await self.write(SCAN_INDEX, 0)
        values = await self.read_many(SCAN_DATA, MAP_ROWS * MAP_COLUMNS)
        counts = [value.to_unsigned() if value.is_resolvable else None for value in values]
        return [counts[row * MAP_COLUMNS:(row + 1) * MAP_COLUMNS] for row in range(MAP_ROWS)]


def map_by_code(rows, left_window, right_window, fine):
    """Error counts as [Vref code][strobe code], None where not scanned.

    Coarse taps lie at strobe code 8 x tap on even Vref codes and half a tap
    later on odd ones.
    """
    table = [[None] * 256 for _ in range(MAP_ROWS)]
    for vref, row in enumerate(rows):
        for tap in range(COARSE_TAPS):
            table[vref][8 * tap + 4 * (vref & 1)] = row[tap]
        if fine:
            for index in range(FINE_CODES):
                table[vref][left_window + index] = row[COARSE_TAPS + index]
                table[vref][right_window + index] = row[COARSE_TAPS + FINE_CODES + index]
    return table


# ---------------------------------------------------------------- training entries
def _settings():
    path = os.environ.get("ROTDQ_TRAINING")
    if not path:
        raise LoopError("ROTDQ_TRAINING names no settings file")
    return json.loads(pathlib.Path(path).read_text())


def _lane(settings, parameters):
    return SharedLane(parameters, seed=settings["seed"], latency_bits=settings["latency_bits"],
                      strobe_phase_ps=settings["strobe_phase_ps"])


async def _trained(dut, settings):
    parameters = model.Parameters.load(settings["parameters"])
    lane = _lane(settings, parameters)
    temperature = settings.get("temperature_start")
    vddq = settings.get("vddq_start")
    if temperature is not None or vddq is not None:
        lane.set_conditions(temperature=temperature, vddq=vddq)
    loop = ClosedLoop(dut, lane)
    unknown = await loop.start()
    if settings.get("mode") == "drift":
        generator = random.Random(settings["seed"])
        loop.on_phase = lambda phase: phase == PHASE_NORMAL and loop.start_stream(
            lambda: generator.getrandbits(16))

    # Parameters without a ZQ characterisation cannot answer the
    # comparators, so ZQ is left out and the flag says so.
    enables = ENABLE_ALL
    if not parameters.zq:
        enables &= ~(ENABLE_ZQ | ENABLE_PERIODIC_ZQ)
    result = await loop.train(enables=enables)
    result["status"]["flags"]["zq_skipped"] = not parameters.zq
    loop.on_phase = None
    status = result["status"]
    scan = result["scan"]
    fine = not status["flags"]["scan_no_open"] and not status["flags"]["scan_limit"]
    rows = await loop.read_map()
    result["map"] = map_by_code(rows, scan["left_window"], scan["right_window"], fine)
    result["unknown_bits"] = unknown
    result["trace"] = loop.trace
    result["train_us"] = loop.byte_cycles * BYTE_PERIOD_PS * 1e-6
    loop.check()
    return loop, result


def _write(settings, result):
    pathlib.Path(settings["result"]).write_text(json.dumps(result))


@cocotb.test()
async def train_entry(dut):
    """Train once and write the results for rotdq.training."""
    settings = _settings()
    loop, result = await _trained(dut, settings)
    loop.stop()
    _write(settings, result)


@cocotb.test()
async def drift_entry(dut):
    """Train, then stream under the drift ramps, and write the results."""
    settings = _settings()
    loop, result = await _trained(dut, settings)
    records, errors, bits = await stream_under_drift(loop, settings)
    loop.stop()
    passes = await loop.read(RECENTRE)
    result["drift"] = {
        "records": records,
        "errors": errors,
        "bits": bits,
        "recal_us": (await loop.read(PASS_TIME)) * CORE_PERIOD_PS * 1e-6,
        "passes": passes >> 16,
        "moves": await loop.read(RECENTRE_MOVES),
        "flags": (await loop.status())["flags"],
    }
    _write(settings, result)


async def stream_under_drift(loop, settings):
    """Stream for settings' bits more while the conditions ramp.

    The core's stream starts on the entry into normal operation. The
    conditions step once a burst period, half way between bursts, and a
    record is kept at every step. Every word the core received since its
    stream began is checked, and words that never arrive within the run's
    limit count 16 errors each. Returns (records, errors, bits).
    """
    if not loop.streaming:
        generator = random.Random(settings["seed"])
        loop.start_stream(lambda: generator.getrandbits(16))
    words = -(-settings["bits"] // 16)
    period = settings["data_words"] + settings["idle_words"] + 1
    steps = max(-(-words // settings["data_words"]), 1)
    start_t, end_t = settings["temperature"]
    start_v, end_v = settings["vddq_start"], settings["vddq_end"]
    records = []
    state = {"step": 0, "next": loop.core_cycles + period // 2}

    def condition_step(closed):
        if closed.core_cycles < state["next"] or state["step"] > steps:
            return
        fraction = state["step"] / steps
        temperature = start_t + (end_t - start_t) * fraction
        vddq = start_v + (end_v - start_v) * fraction
        closed.lane.set_conditions(temperature=temperature, vddq=vddq)
        records.append({"time_us": closed.byte_cycles * BYTE_PERIOD_PS * 1e-6,
                        "temperature": temperature, "vddq": vddq,
                        "codes": dataclasses.astuple(closed.codes())})
        state["step"] += 1
        state["next"] += period

    target = len(loop.stream.received) + words
    loop.cycle_hook = condition_step
    limit = int(words * period / settings["data_words"]) + 4 * period
    poll = Timer(POLL_CYCLES * CORE_PERIOD_PS, unit="ps")
    for _ in range(-(-limit // POLL_CYCLES)):
        await poll
        loop.check()
        if len(loop.stream.received) >= target:
            break
    loop.cycle_hook = None
    loop.stop_stream()

    # words that never reached the core count in full
    received = loop.stream.received[:target]
    errors, bits, _ = stream_errors(loop.stream.sent, received)
    missing = target - len(received)
    return records, errors + 16 * missing, bits + 16 * missing
