# ------------------------------------------------------------------------------
# characterise.py     model parameters from block runs at one corner
# ------------------------------------------------------------------------------
"""Parameters of the bit-by-bit model from transistor runs at one corner.

Every deck includes the sign-off header and the cells at the corner, so the
model sees exactly the blocks that the lane bench simulates.  The runs are:

    levels     DC: pull-down, line and termination resistance against code,
               and the high level
    vref       DC: Vref over the 64 codes
    link       transient: rising and falling edges of each slot parity at the
               slicer input, launched by ser_hrmux from the bench clock, then
               each aggressor's edges with the victim high and with it low;
               with the channel's far-end current, the far end as a source
    slicer     transients: a clocked bisection of each slicer's offset on the
               real Vref ladder, and a first estimate of its decision instant
    insertion  transient: the whole strobe path, bench clock to slicer clock
               pins, at one code
    stepping   transient: dqs_rx and dly_line on a bench strobe while the
               code walks every tap and every fine step of one tap
    sampling   transient: at three codes, the bench strobe slid across
               1010 data replayed from the link run's far end into the far
               pad, termination and slicers, so each slicer's decision is
               found against the data crossing at its input
    drift      at 0 and 110 C and at both supplies 5 % low and high: levels
               and Vref at two codes (DC), the data crossing (transient of
               the data path) and the strobe delay at two codes (transients
               of the strobe receiver, each code held throughout)

The absolute sampling instant of a code is the insertion run's delay from
the slot to the strobe node (dqs_rx's output) plus the sampling run's delay
from the strobe node to the decision.  Both runs hold the same cells; the
split at the strobe node lets the costly slide run on a bench strobe.

Times are measured from the bench clock source, whose falling crossing at
T_REF + 2k * UI starts even slot 2k, so slot k starts at T_REF + k * UI
exactly as in the model.
"""
import dataclasses
import math
import os
import pathlib
import resource
import subprocess

import numpy as np

from rotdq import measure, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = model.UI
T_REF = 0.725e-9          # falling 50 % crossing of the bench clock source
CLOCK_DELAY = 0.2e-9      # the source's first rising ramp starts here
RESPONSE_STEP = 2e-12


class CharacteriseError(RuntimeError):
    """A characterisation run failed or gave a figure that cannot be trusted."""


# ---------------------------------------------------------------- conditions

@dataclasses.dataclass(frozen=True)
class Conditions:
    """Supplies and temperature of one run."""

    vdd:         float
    vddq:        float
    temperature: float

    def shifted(self, temperature=None, supply=None):
        """Same corner at another temperature, or with both supplies scaled.

        VDD moves with VDDQ, as it does between corners, so the strobe path's
        delay follows the supply ramp too.
        """
        if supply is None:
            supply = 1.0
        return Conditions(self.vdd * supply, self.vddq * supply,
                          self.temperature if temperature is None else temperature)


# ---------------------------------------------------------------- decks

def code_sources(prefix, value, width, vdd):
    """DC sources for one binary code, bit 0 first."""
    return [f"v{prefix}{bit:<6} {prefix}{bit} 0 {vdd * ((value >> bit) & 1):.4f}"
            for bit in range(width)]


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def level_pwl(levels, times, high, edge):
    """PWL of a level sequence; level k holds from times[k], edges of `edge`."""
    points = [(0.0, high * levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points.append((times[k], high * levels[k - 1]))
            points.append((times[k] + edge, high * levels[k]))
    return pwl(points)


class Deck:
    """An ngspice deck under construction."""

    def __init__(self, title, header, netlist, conditions, parents=()):
        self.conditions = conditions
        self.lines = [title,
                      f".include {header}",
                      f".include {netlist}"]
        for parent in parents:
            self.lines.append(f".include {ROOT / 'cells/parents' / parent}.spice")
        self.lines.append(f".temp {conditions.temperature:g}")

    def section(self, name):
        self.lines.append(f"* {'-' * 64} {name}")

    def add(self, *lines):
        self.lines.extend(lines)

    def supplies(self, *names):
        """Own supply sources; names ending in q sit on VDDQ."""
        for name in names:
            value = self.conditions.vddq if name.endswith("q") else self.conditions.vdd
            self.add(f"v{name:<12} {name:<12} 0 {value:.4f}")

    def clock(self, node="clk_tx"):
        """1 GHz bench clock through 50 ohm and a kit buffer, as in the lane."""
        vdd = self.conditions.vdd
        self.add(f"vclock       clock_source 0 pulse(0 {vdd:.4f} {CLOCK_DELAY:.3e} 50p 50p 450p 1n)",
                 "rclock       clock_source clock_input 50",
                 f"xclock       {node} clock_input vdd_bench 0 sg13g2_buf_4")

    def write(self, folder, name, control):
        text = "\n".join(self.lines + [".control", "set num_threads=1"] + control +
                         ["quit", ".endc", ".end"]) + "\n"
        path = folder / f"{name}.sp"
        path.write_text(text)
        return path


def spiceinit(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = kit / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hs\n"
        "set ng_nomodcheck\n"
        f"osdi '{osdi}/mosvar.osdi'\n"
        f"osdi '{osdi}/psp103.osdi'\n"
        f"osdi '{osdi}/psp103_nqs.osdi'\n"
        f"osdi '{osdi}/r3_cmc.osdi'\n")


COSTS = {}     # CPU seconds of each kind of deck, for the bench's report


def run(folder, deck):
    """Run one deck in folder; returns its log."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    COSTS[deck.stem] = COSTS.get(deck.stem, 0.0) + spent
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    if result.returncode != 0:
        raise CharacteriseError(f"{deck.name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        lowered = line.lower().strip()
        if lowered.startswith("error") or "simulation interrupted" in lowered \
                or "timestep too small" in lowered or "no such vector" in lowered:
            raise CharacteriseError(f"{deck.name}: {line.strip()}")
    return log


def printed(log, name):
    """Values printed as `name = number`, in order."""
    values = []
    prefix = f"{name} = "
    for line in log.splitlines():
        if line.startswith(prefix):
            try:
                values.append(float(line[len(prefix):].split()[0]))
            except (ValueError, IndexError):
                raise CharacteriseError(f"unreadable line: {line!r}") from None
    return values


# ---------------------------------------------------------------- data path

def slot_time(slot):
    return T_REF + slot * UI


def hrmux_inputs(bits):
    """d0 and d1 levels and change times that put bits[k] in slot k.

    ser_hrmux samples both inputs on the rising clock edge and sends d0 in
    the clock-low half that follows and d1 in the next high half.  Each pair
    changes at a falling source edge, half a cycle from any sampling edge,
    and lands in slots 2n + 2 and 2n + 3.  Slots 0 and 1 repeat slot 2.
    """
    if len(bits) % 2:
        bits = list(bits) + [bits[-1]]
    pairs = len(bits) // 2 - 1
    times = [0.0] + [T_REF + 2 * n * UI for n in range(1, pairs)]
    d0 = [bits[2 * n + 2] for n in range(pairs)]
    d1 = [bits[2 * n + 3] for n in range(pairs)]
    return times, d0, d1


def data_path(deck, bits, driver, termination, load="far"):
    """Transmit half-rate mux, driver, pads, channel, termination, two slicers.

    The slicers sit in precharge as a static load with their clocks low and
    Vref on a bench level; aggressor lines and their ends are added by the
    caller through aggressor_a_near and aggressor_b_near.  A zero-volt probe
    between the channel and node far carries the channel's far-end current.
    """
    vdd, vddq = deck.conditions.vdd, deck.conditions.vddq
    times, d0, d1 = hrmux_inputs(bits)
    deck.section("data into ser_hrmux")
    deck.add(f"vd0          d0_source 0 pwl({level_pwl(d0, times, vdd, 50e-12)})",
             f"vd1          d1_source 0 pwl({level_pwl(d1, times, vdd, 50e-12)})",
             "xd0          d0 d0_source vdd_bench 0 sg13g2_buf_2",
             "xd1          d1 d1_source vdd_bench 0 sg13g2_buf_2",
             "xhrmux       d0 d1 clk_tx din vdd 0 ser_hrmux")
    deck.section("codes")
    deck.add(*code_sources("zc", driver, 6, vdd), *code_sources("tc", termination, 6, vdd))
    deck.section("driver, pads, channel, termination")
    deck.add("xdriver      din zc0 zc1 zc2 zc3 zc4 zc5 near vddq vdd 0 drv_array",
             "xpad_near    near vddq 0 pad_esd",
             "xchannel     aggressor_a_near near aggressor_b_near",
             "+            aggressor_a_far far_line aggressor_b_far 0 channel",
             "vprobe_far   far_line far 0",
             "xpad_far     far vddq 0 pad_esd",
             "xtermination vddq tc0 tc1 tc2 tc3 tc4 tc5 far vddq 0 odt_array")
    deck.section("slicers as load")
    deck.add(f"vvref        vref_bench 0 {0.76 * vddq:.4f}",
             "vhold        hold 0 0",
             "xslicer_rise far vref_bench hold rise_q rise_qb vdd 0 slicer",
             "xslicer_fall far vref_bench hold fall_q fall_qb vdd 0 slicer")


def aggressors(deck, a_levels, b_levels, times):
    """Bench aggressors: 40 ohm sources with 60 ps edges, pads, 60 ohm ends."""
    vddq = deck.conditions.vddq
    deck.section("aggressors")
    for name, levels in (("a", a_levels), ("b", b_levels)):
        deck.add(f"vaggressor_{name} aggressor_{name}_source 0 pwl({level_pwl(levels, times, vddq, 60e-12)})",
                 f"raggressor_{name} aggressor_{name}_source aggressor_{name}_near 40",
                 f"xpad_{name}_near   aggressor_{name}_near vddq_bench 0 pad_esd",
                 f"xpad_{name}_far    aggressor_{name}_far vddq_bench 0 pad_esd",
                 f"rend_{name}        aggressor_{name}_far vddq_bench 60")


# ---------------------------------------------------------------- strobe path

STROBE_BUFFER = "sg13g2_buf_2"     # des8's clock buffer on each strobe phase


def strobe_path(deck, driver, termination):
    """Strobe replicas, drivers, pads and channel to the far-end terminations.

    The replicas are ser_hrmux cells with fixed inputs on the same clock as
    the data mux, so dqs_t rises where an even slot starts.
    """
    vdd = deck.conditions.vdd
    deck.section("strobe transmit")
    if not any(line.startswith("vzc0") for line in deck.lines):
        deck.add(*code_sources("zc", driver, 6, vdd), *code_sources("tc", termination, 6, vdd))
    deck.add("xreplica_t   vdd 0 clk_tx strobe_t vdd 0 ser_hrmux",
             "xreplica_c   0 vdd clk_tx strobe_c vdd 0 ser_hrmux",
             "xdriver_t    strobe_t zc0 zc1 zc2 zc3 zc4 zc5 dqs_t_near vddq vdd 0 drv_array",
             "xdriver_c    strobe_c zc0 zc1 zc2 zc3 zc4 zc5 dqs_c_near vddq vdd 0 drv_array",
             "xpad_t_near  dqs_t_near vddq 0 pad_esd",
             "xpad_c_near  dqs_c_near vddq 0 pad_esd",
             "xstrobe_line dqs_t_near dqs_c_near spare_near",
             "+            dqs_t_far dqs_c_far spare_far 0 channel",
             "rspare_near  spare_near vddq_bench 60",
             "rspare_far   spare_far vddq_bench 60",
             "xpad_t_far   dqs_t_far vddq 0 pad_esd",
             "xpad_c_far   dqs_c_far vddq 0 pad_esd",
             "xodt_t       vddq tc0 tc1 tc2 tc3 tc4 tc5 dqs_t_far vddq 0 odt_array",
             "xodt_c       vddq tc0 tc1 tc2 tc3 tc4 tc5 dqs_c_far vddq 0 odt_array")


# ---------------------------------------------------------------- control helpers

def set_code(prefix, value, width, vdd):
    """Control lines that set one code's bit sources for the next op."""
    return [f"alter v{prefix}{bit} dc = {vdd * ((value >> bit) & 1):.4f}" for bit in range(width)]


def transient(stop, vectors, name):
    """Control lines of a transient written to name.txt on its own time base."""
    saved = " ".join(vectors)
    return ["option klu",
            f"save {saved}",
            f"tran 2p {stop:.4e} 0 10p",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata {name}.txt {saved}"]


def waves(folder, name, vectors):
    return measure.read_wrdata(folder / f"{name}.txt", vectors)


# ---------------------------------------------------------------- levels

LEVEL_REFERENCE = 32      # the other array's code while one is swept


def swept_code(prefix, width, vdd):
    """Code bits that follow the DC level of node code_PREFIX, for a dc sweep.

    A dc sweep starts every point from the last solution, which is several
    times faster than an operating point for each code.
    """
    lines = [f"vcode_{prefix:<6} code_{prefix} 0 {LEVEL_REFERENCE}"]
    for bit in range(width):
        lines.append(f"b{prefix}{bit:<10} {prefix}{bit} 0 v = {vdd:.4f} * "
                     f"(floor((v(code_{prefix}) + 0.5) / {2 ** bit}) - "
                     f"2 * floor((v(code_{prefix}) + 0.5) / {2 ** (bit + 1)}))")
    return lines


def link_load(deck, vref="bench"):
    """Pads, channel, termination and the slicers in precharge, at node far.

    The slicers take Vref from a bench level, or with vref="ladder" from
    vref_dac on code bits that follow node code_vc.
    """
    deck.add("xpad_near    near vddq 0 pad_esd",
             "xchannel     aggressor_a_near near aggressor_b_near",
             "+            aggressor_a_far far aggressor_b_far 0 channel",
             "xpad_far     far vddq 0 pad_esd",
             "xtermination vddq tc0 tc1 tc2 tc3 tc4 tc5 far vddq 0 odt_array")
    if vref == "ladder":
        deck.add(*swept_code("vc", 6, deck.conditions.vdd),
                 "xvref        vc0 vc1 vc2 vc3 vc4 vc5 vref vddq 0 vref_dac")
    else:
        deck.add(f"vvref        vref 0 {0.76 * deck.conditions.vddq:.4f}")
    deck.add("vhold        hold 0 0",
             "xslicer_rise far vref hold rise_q rise_qb vdd 0 slicer",
             "xslicer_fall far vref hold fall_q fall_qb vdd 0 slicer")


def levels_deck(folder, header, netlist, conditions, pairs, sweep, vref_codes=None):
    """DC points of the data link with the driver pulling down.

    pairs are (driver, termination) codes where resistances and the high
    level are printed; sweep adds both 64-code sweeps against the reference
    code of the other array.  With vref_codes the slicers sit on vref_dac,
    whose level is printed at each of those codes.
    """
    vdd = conditions.vdd
    deck = Deck("rotdq model characterisation, levels", header, netlist, conditions)
    deck.supplies("vdd", "vddq", "vdd_bench", "vddq_bench")
    deck.add("vdin         din 0 0")
    deck.section("codes")
    deck.add(*swept_code("zc", 6, vdd), *swept_code("tc", 6, vdd))
    deck.section("driver, pads, channel, termination")
    deck.add("xdriver      din zc0 zc1 zc2 zc3 zc4 zc5 near vddq vdd 0 drv_array")
    link_load(deck, "bench" if vref_codes is None else "ladder")
    aggressors(deck, [1], [1], [0.0])

    control = []
    for driver, termination in pairs:
        control += [f"alter vcode_zc dc = {driver}", f"alter vcode_tc dc = {termination}",
                    "alter vdin dc = 0", "op",
                    "echo \"pair.near = $&v(near)\"",
                    "echo \"pair.far = $&v(far)\"",
                    "echo \"pair.current = $&i(vvddq)\"",
                    f"alter vdin dc = {vdd:.4f}", "op",
                    "echo \"pair.high = $&v(far)\""]
    if sweep:
        control += ["alter vdin dc = 0"]
        for name, swept, held in (("driver", "zc", "tc"), ("termination", "tc", "zc")):
            control += [f"alter vcode_{held} dc = {LEVEL_REFERENCE}",
                        f"dc vcode_{swept} 0 63 1",
                        "let index = 0",
                        "while index < 64",
                        "  let near_value = v(near)[index]",
                        "  let far_value = v(far)[index]",
                        "  let current_value = i(vvddq)[index]",
                        f"  echo \"{name}.near = $&near_value\"",
                        f"  echo \"{name}.far = $&far_value\"",
                        f"  echo \"{name}.current = $&current_value\"",
                        "  let index = index + 1",
                        "end"]
    for code in vref_codes or ():
        control += [f"alter vcode_vc dc = {code}", "op", "echo \"vref.level = $&v(vref)\""]
    return deck.write(folder, "levels", control)


def resistances(log, tag, vddq):
    """Pull-down, line and termination resistance of each printed point."""
    near = np.array(printed(log, f"{tag}.near"))
    far = np.array(printed(log, f"{tag}.far"))
    current = -np.array(printed(log, f"{tag}.current"))
    if not (near.size == far.size == current.size) or near.size == 0:
        raise CharacteriseError(f"levels: incomplete {tag} points")
    if np.any(current <= 0):
        raise CharacteriseError(f"levels: a {tag} point draws no current from VDDQ")
    return near / current, (far - near) / current, (vddq - far) / current


def characterise_levels(folder, header, netlist, conditions, pairs, sweep=True, vref_codes=None):
    """Resistances at code pairs, the high level, optionally both sweeps, and
    with vref_codes the Vref levels at those codes."""
    log = run(folder, levels_deck(folder, header, netlist, conditions, pairs, sweep, vref_codes))
    result = {"high": printed(log, "pair.high")}
    result["pairs"] = list(zip(*resistances(log, "pair", conditions.vddq)))
    if len(result["high"]) != len(pairs) or len(result["pairs"]) != len(pairs):
        raise CharacteriseError("levels: a code pair's point is missing")
    if sweep:
        for name in ("driver", "termination"):
            result[name] = resistances(log, name, conditions.vddq)
            if result[name][0].size != 64:
                raise CharacteriseError(f"levels: the {name} sweep holds "
                                        f"{result[name][0].size} of 64 codes")
    if vref_codes is not None:
        result["vref"] = np.array(printed(log, "vref.level"))
        if result["vref"].size != len(vref_codes):
            raise CharacteriseError(f"levels: {result['vref'].size} of {len(vref_codes)} "
                                    f"Vref levels printed")
    return result


# ---------------------------------------------------------------- Vref

def vref_deck(folder, header, netlist, conditions, codes):
    """vref_dac with both slicers' Vref inputs as load: a 64-code sweep, or
    operating points at the codes given."""
    vdd = conditions.vdd
    deck = Deck("rotdq model characterisation, Vref", header, netlist, conditions)
    deck.supplies("vdd", "vddq")
    deck.section("codes")
    deck.add(*swept_code("vc", 6, vdd))
    deck.section("ladder and slicer inputs")
    deck.add("xvref        vc0 vc1 vc2 vc3 vc4 vc5 vref vddq 0 vref_dac",
             f"vdata        data 0 {0.76 * conditions.vddq:.4f}",
             "vhold        hold 0 0",
             "xslicer_rise data vref hold rise_q rise_qb vdd 0 slicer",
             "xslicer_fall data vref hold fall_q fall_qb vdd 0 slicer")
    if codes is None:
        control = ["dc vcode_vc 0 63 1",
                   "let index = 0",
                   "while index < 64",
                   "  let level = v(vref)[index]",
                   "  echo \"vref.level = $&level\"",
                   "  let index = index + 1",
                   "end"]
    else:
        control = []
        for code in codes:
            control += [f"alter vcode_vc dc = {code}", "op", "echo \"vref.level = $&v(vref)\""]
    return deck.write(folder, "vref", control)


def characterise_vref(folder, header, netlist, conditions, codes=None):
    log = run(folder, vref_deck(folder, header, netlist, conditions, codes))
    levels = np.array(printed(log, "vref.level"))
    expected = 64 if codes is None else len(codes)
    if levels.size != expected:
        raise CharacteriseError(f"vref: {levels.size} of {expected} levels printed")
    return levels


# ---------------------------------------------------------------- link edges and crosstalk

EDGE_WINDOW      = 2.8e-9     # victim edge response kept from its launch
CROSSTALK_WINDOW = 1.4e-9     # coupled response kept from the aggressor edge
SETTLE_WINDOW    = 0.1e-9     # end of a window averaged as the settled level

# Victim transitions: (slot, sense); the first four are the edges of each
# parity, the last two set the victim high and then low for the aggressors.
VICTIM_EDGES = [(10, "rise"), (15, "fall"), (21, "rise"), (26, "fall"), (31, "rise"), (48, "fall")]
# Aggressor transitions: (slot, aggressor, sense, victim level)
AGGRESSOR_EDGES = [(36, "a", "fall", "high"), (39, "a", "rise", "high"),
                   (42, "b", "fall", "high"), (45, "b", "rise", "high"),
                   (53, "a", "fall", "low"), (56, "a", "rise", "low"),
                   (59, "b", "fall", "low"), (62, "b", "rise", "low")]
LINK_SLOTS = 65


def link_bits():
    bits = []
    level = 0
    changes = dict(VICTIM_EDGES)
    for slot in range(LINK_SLOTS + 2):
        if slot in changes:
            level = 1 if changes[slot] == "rise" else 0
        bits.append(level)
    return bits


def link_deck(folder, header, netlist, conditions, driver, termination, name="link"):
    deck = Deck("rotdq model characterisation, link edges", header, netlist, conditions)
    deck.supplies("vdd", "vddq", "vdd_bench", "vddq_bench")
    deck.clock()
    data_path(deck, link_bits(), driver, termination)

    times = [0.0]
    levels = {"a": [1], "b": [1]}
    for slot, aggressor, sense, _ in AGGRESSOR_EDGES:
        times.append(slot_time(slot))
        for other in ("a", "b"):
            value = levels[other][-1]
            if other == aggressor:
                value = 1 if sense == "rise" else 0
            levels[other].append(value)
    aggressors(deck, levels["a"], levels["b"], times)
    control = transient(slot_time(LINK_SLOTS), LINK_VECTORS, name)
    return deck.write(folder, name, control)


LINK_VECTORS = ["v(far)", "v(din)", "i(vprobe_far)"]


def _resampled(time, signal, start, length):
    grid = start + RESPONSE_STEP * np.arange(int(round(length / RESPONSE_STEP)) + 1)
    if grid[-1] > time[-1]:
        raise CharacteriseError("a response window runs past the end of the run")
    return np.interp(grid, time, signal)


def edge_response(time, signal, slot, sense):
    """Normalised step response from the slot's launch, 0 before and 1 after."""
    start = slot_time(slot)
    values = _resampled(time, signal, start, EDGE_WINDOW)
    tail = int(round(SETTLE_WINDOW / RESPONSE_STEP))
    before, after = values[0], values[-tail:].mean()
    swing = after - before
    if (sense == "rise") != (swing > 0) or abs(swing) < 0.1:
        raise CharacteriseError(f"link: the {sense} edge of slot {slot} moved "
                                f"{swing * 1e3:.0f} mV")
    normal = (values - before) / swing
    if np.ptp(values[-tail:]) > 2e-3 * abs(swing):
        raise CharacteriseError(f"link: the {sense} edge of slot {slot} has not "
                                f"settled within {EDGE_WINDOW * 1e9:.1f} ns")
    normal[0], normal[-1] = 0.0, 1.0
    return normal, before, after


def coupled_response(time, signal, slot):
    """Victim voltage change after an aggressor edge, zero at both ends."""
    start = slot_time(slot)
    values = _resampled(time, signal, start, CROSSTALK_WINDOW)
    coupled = values - values[0]
    tail = int(round(SETTLE_WINDOW / RESPONSE_STEP))
    if np.max(np.abs(coupled[-tail:])) > 0.5e-3:
        raise CharacteriseError(f"link: the coupling after slot {slot} has not "
                                f"died away within {CROSSTALK_WINDOW * 1e9:.1f} ns")
    coupled[-tail:] *= np.linspace(1.0, 0.0, tail)
    return coupled


def crossing_time(response, level=0.5):
    """Time of a normalised response's first crossing of level."""
    index = int(np.argmax(response >= level))
    if index == 0:
        raise CharacteriseError("a response never crosses half its swing")
    before, after = response[index - 1], response[index]
    return RESPONSE_STEP * (index - 1 + (level - before) / (after - before))


def characterise_link(folder, header, netlist, conditions, driver, termination, source_ohm,
                      crosstalk=True, name="link"):
    """Edge responses of both parities and, with crosstalk, the coupled edges,
    and the far end as a source behind source_ohm (see far_end_source)."""
    log_deck = link_deck(folder, header, netlist, conditions, driver, termination, name)
    run(folder, log_deck)
    data = waves(folder, name, ["v(far)", "i(vprobe_far)"])
    time, far = data["time"], data["v(far)"]

    result = {"edges": {}, "levels": []}
    for slot, sense in VICTIM_EDGES[:4]:
        parity = "even" if slot % 2 == 0 else "odd"
        normal, before, after = edge_response(time, far, slot, sense)
        result["edges"][f"{sense}_{parity}"] = normal
        result["levels"].append((before, after) if sense == "rise" else (after, before))
    result["source"] = far_end_source(time, far, data["i(vprobe_far)"], source_ohm)
    if crosstalk:
        result["crosstalk"] = {"a": {}, "b": {}}
        for slot, aggressor, sense, victim in AGGRESSOR_EDGES:
            result["crosstalk"][aggressor][f"{sense}_{victim}"] = coupled_response(time, far, slot)
    return result


# ---------------------------------------------------------------- far-end data source

SOURCE_TOLERANCE = 0.1e-3     # V, largest error of the replayed source's PWL


def far_end_source(time, far, current, ohm):
    """Open-circuit far-end edges of the link run, for a replayed data source.

    The channel's far end is taken as a source behind ohm: its open-circuit
    voltage is v(far) plus ohm times the current the channel gives node far,
    so the source replays the link's v(far) into the same far pad,
    termination and slicers at any ohm; ohm sets only how the far end
    answers the slicers' kickback.  Returns the normalised even rise and odd
    fall with the open-circuit levels and the resistance.
    """
    if not 5.0 < ohm < 500.0:
        raise CharacteriseError(f"link: a far-end source of {ohm:.1f} ohm")
    opened = far + ohm * current
    result = {"ohm": float(ohm)}
    for slot, sense in VICTIM_EDGES[:2]:
        normal, before, after = edge_response(time, opened, slot, sense)
        result[sense] = normal
        result[f"{sense}_levels"] = (before, after)
    result["low"] = (result["rise_levels"][0] + result["fall_levels"][1]) / 2
    result["high"] = (result["rise_levels"][1] + result["fall_levels"][0]) / 2
    return result


def replay_wave(source, clock_edges, stop, step=RESPONSE_STEP):
    """Open-circuit far-end voltage for a data clock with the given edges.

    ser_hrmux on 1010 data sends a rise after each falling clock edge and a
    fall after each rising one; each is the link's response to the same
    edge, from its clock crossing.  The data starts low, as it does after
    the first rising edge.
    """
    grid = step * np.arange(int(np.ceil(stop / step)) + 1)
    length = len(source["rise"])
    response_time = RESPONSE_STEP * np.arange(length)
    wave = np.zeros(grid.size)
    high = False
    for time, level in clock_edges:
        sense = "rise" if level == 0 else "fall"
        if (sense == "rise") == high:
            continue
        shape = np.interp(grid - time, response_time, source[sense], left=0.0, right=1.0)
        wave += shape if sense == "rise" else -shape
        high = sense == "rise"
    if np.min(wave) < -0.1 or np.max(wave) > 1.1:
        raise CharacteriseError("the replayed data left its levels")
    return grid, source["low"] + (source["high"] - source["low"]) * wave


def decimate(time, values, tolerance=SOURCE_TOLERANCE):
    """PWL corners that follow values within tolerance, greedily longest first."""
    count = len(values)
    if count < 2:
        raise CharacteriseError("a source needs two points at least")

    def fits(start, end):
        line = values[start] + (values[end] - values[start]) * \
            (time[start:end + 1] - time[start]) / (time[end] - time[start])
        return np.max(np.abs(values[start:end + 1] - line)) <= tolerance

    keep, start = [0], 0
    while start < count - 1:
        length = 1
        while start + 2 * length < count and fits(start, start + 2 * length):
            length *= 2
        low, high = length, min(2 * length, count - 1 - start)
        while high - low > 1:
            middle = (low + high) // 2
            if fits(start, start + middle):
                low = middle
            else:
                high = middle
        if high > low and fits(start, start + high):
            low = high
        start += low
        keep.append(start)
    return time[keep], values[keep]


def replayed_data(deck, termination, vref, source, clock_edges, stop):
    """The far end of the data link as a replayed source, with its real load.

    The source replays the link run's far-end 1010 response to the given
    data clock edges behind the far end's source resistance; the far pad,
    the termination and both slicers load it as in the lane.  Vref is a
    bench level as in toggling_data.
    """
    vdd = deck.conditions.vdd
    time, values = decimate(*replay_wave(source, clock_edges, stop))
    points = [f"{corner:.6e}, {value:.6f}" for corner, value in zip(time, values)]
    deck.section("far-end data source")
    # The replay is a behavioural pwl of time, not a PWL source: every corner
    # of a PWL source is a breakpoint that cuts the time step, which would
    # cost more than the transmit side it replaces.
    deck.add("bdata_open   data_open 0 v = pwl(time,")
    for first in range(0, len(points), 6):
        tail = "," if first + 6 < len(points) else ")"
        deck.add("+ " + ", ".join(points[first:first + 6]) + tail)
    deck.add(f"rdata_open   data_open far {source['ohm']:.4f}",
             *code_sources("tc", termination, 6, vdd),
             "xpad_far     far vddq 0 pad_esd",
             "xtermination vddq tc0 tc1 tc2 tc3 tc4 tc5 far vddq 0 odt_array",
             f"vvref        vref_source 0 {vref:.5f}",
             f"rvref        vref_source vref {VREF_SOURCE_OHM}",
             f"cvref        vref 0 {VREF_CAP}")


# ---------------------------------------------------------------- slicer offset and aperture

SLICER_SOURCE_OHM = 40      # data node source impedance, about Rtt || (Ron + Rline)
BISECTION_STEPS   = 8
OFFSET_SPAN       = 0.032   # V, offsets searched within +-16 mV
APERTURE_RANGE    = (-160e-12, 480e-12)   # s, decision instants searched after the clock pin
OFFSET_RANGE      = (-OFFSET_SPAN / 2, OFFSET_SPAN / 2)

# Decisions of one bisection run.  The rising-edge slicer decides near 0.6 ns
# + k, the falling-edge slicer near 1.1 ns + k.  The falling slicer's offset
# is tested at 1.1 ns and the rising slicer's at 2.6 ns, each input held until
# just before that slicer's next decision, because a small overdrive can take
# most of a cycle to resolve at the slow corner.  The aperture tests follow:
# the data falls across Vref for the falling slicer's decision at 4.1 ns and
# rises across it for the rising slicer's at 4.6 ns.  Each decision is read
# just before the same slicer decides again.
SLICER_RUN   = 5.6e-9
SLICER_READS = {"offset_fall": 2.05e-9, "offset_rise": 3.55e-9,
                "aperture_fall": 5.05e-9, "aperture_rise": 5.55e-9}
SLICER_WINDOWS = (2.0e-9, 3.5e-9)   # end of the falling, then the rising offset level
SLICER_EDGES = {"rise": 5, "fall": 4}   # clock pin edges of the aperture tests


def slicer_deck(folder, header, netlist, conditions, vref, rise_time, fall_time, step):
    """Both slicers on a bench Vref, clocked by kit buffers at 1 GHz.

    The data input is a bench source through 40 ohm and a pad.  It holds
    Vref + offset_fall for the falling slicer's offset test and Vref +
    offset_rise for the rising slicer's, then lies step above Vref, falls
    across it at step_fall and rises across it again at step_rise.  Each
    bisection step is one transient, run from the control loop, and sets
    the four values at once.

    step is half the data swing, so the aperture tests see the lane's own
    overdrive: the comparator's input pair stays on while its clock is high,
    and a large reversal within about 200 ps of the edge still turns the
    decision before des8 takes it.

    Vref is a bench level in the middle of the swing behind the ladder's
    source impedance, as in the timing runs: on a ladder that cannot reach
    the swing the slicers would be timed at a common mode the lane never
    sees, and the slide runs that follow would miss their instants.
    """
    vdd = conditions.vdd
    deck = Deck("rotdq model characterisation, slicers", header, netlist, conditions)
    deck.supplies("vdd", "vddq", "vdd_bench", "vddq_bench")
    deck.section("clocks: rising-edge slicer on clk, falling-edge slicer on clkb")
    deck.add(f"vclk_source  clk_source 0 pulse(0 {vdd:.4f} 0.5n 40p 40p 460p 1n)",
             f"vclkb_source clkb_source 0 pulse({vdd:.4f} 0 0.5n 40p 40p 460p 1n)",
             "xclk         clk clk_source vdd_bench 0 sg13g2_buf_4",
             "xclkb        clkb clkb_source vdd_bench 0 sg13g2_buf_4",
             "cclk         clk 0 5f",
             "cclkb        clkb 0 5f")
    deck.section("Vref")
    deck.add(f"vvref        vref_source 0 {vref:.5f}",
             f"rvref        vref_source vref {VREF_SOURCE_OHM}",
             f"cvref        vref 0 {VREF_CAP}")
    deck.section("data input")

    def ramp(start, width):
        return (f"(uramp((time - {start}) / {width:.4e} + 0.5) - "
                f"uramp((time - {start}) / {width:.4e} - 0.5))")

    first, second = SLICER_WINDOWS
    fall_window = f"(1 - u(time - {first:.3e}))"
    rise_window = f"(u(time - {first:.3e}) - u(time - {second:.3e}))"
    steps = (f"u(time - {second:.3e}) * {step:.4f} * "
             f"(1 - 2 * {ramp('v(step_fall)', fall_time)} + 2 * {ramp('v(step_rise)', rise_time)})")
    deck.add("vlevel       vref_copy 0 0",
             "voffset_rise offset_rise 0 0",
             "voffset_fall offset_fall 0 0",
             "vstep_rise   step_rise 0 4.6e-9",
             "vstep_fall   step_fall 0 4.1e-9",
             f"bdata        data_source 0 v = v(vref_copy) + {fall_window} * v(offset_fall) + "
             f"{rise_window} * v(offset_rise) + {steps}",
             f"rdata        data_source data {SLICER_SOURCE_OHM}",
             "xpad         data vddq 0 pad_esd")
    deck.section("slicers and their deserialiser loads")
    deck.add("xslicer_rise data vref clk rise_q rise_qb vdd 0 slicer",
             "xslicer_fall data vref clkb fall_q fall_qb vdd 0 slicer",
             "xload_rise   rise_load rise_q vdd_bench 0 sg13g2_inv_1",
             "xload_fall   fall_load fall_q vdd_bench 0 sg13g2_inv_1")

    half = vdd / 2
    run_line = f"tran 2p {SLICER_RUN:.3e} 0 10p"
    tests = ("offset_rise", "offset_fall", "aperture_rise", "aperture_fall")
    ranges = {"offset": OFFSET_RANGE, "aperture": APERTURE_RANGE}

    # Loop vectors are made before the first analysis so that they live in
    # the constant plot, which every later plot can read and update.
    names = ["vref_level", "clk_edge", "clkb_edge", "step"]
    for test in tests:
        names += [f"low_{test}", f"high_{test}", f"try_{test}", f"at_{test}"]
    control = [f"let {name} = 0" for name in names]
    for test in tests:
        low, high = ranges[test.split("_")[0]]
        control += [f"let low_{test} = {low}", f"let high_{test} = {high}"]
    control += [
        "op",
        "let vref_level = v(vref)",
        "alter vlevel dc = $&vref_level",
        "echo \"slicer.vref = $&vref_level\"",
        run_line,
        f"meas tran clk_pin when v(clk)={half:.4f} rise={SLICER_EDGES['rise']}",
        f"meas tran clkb_pin when v(clkb)={half:.4f} rise={SLICER_EDGES['fall']}",
        "let clk_edge = clk_pin",
        "let clkb_edge = clkb_pin",
        "echo \"slicer.clk_edge = $&clk_edge\"",
        "echo \"slicer.clkb_edge = $&clkb_edge\"",
        "let step = 0",
        f"while step < {BISECTION_STEPS}",
    ]
    for test in tests:
        control.append(f"  let try_{test} = (low_{test} + high_{test}) / 2")
    control += ["  let at_aperture_rise = clk_edge + try_aperture_rise",
                "  let at_aperture_fall = clkb_edge + try_aperture_fall",
                "  alter voffset_rise dc = $&try_offset_rise",
                "  alter voffset_fall dc = $&try_offset_fall",
                "  alter vstep_rise dc = $&at_aperture_rise",
                "  alter vstep_fall dc = $&at_aperture_fall",
                f"  {run_line}"]
    # An offset decision of 1 puts the threshold below the input.  An
    # aperture decision that sees the new level puts the instant after the step.
    rules = {"offset_rise": ("rise_q", ">", "high", "low"),
             "offset_fall": ("fall_q", ">", "high", "low"),
             "aperture_rise": ("rise_q", ">", "low", "high"),
             "aperture_fall": ("fall_q", "<", "low", "high")}
    for test in tests:
        node, sense, when_true, when_false = rules[test]
        control += [f"  meas tran decision_{test} find v({node}) at={SLICER_READS[test]:.4e}",
                    f"  if decision_{test} {'gt' if sense == '>' else 'lt'} {half:.4f}",
                    f"    let {when_true}_{test} = try_{test}",
                    "  else",
                    f"    let {when_false}_{test} = try_{test}",
                    "  end"]
    control += ["  let step = step + 1", "end"]
    for test in tests:
        control += [f"let result_{test} = (low_{test} + high_{test}) / 2",
                    f"echo \"slicer.{test} = $&result_{test}\""]
    return deck.write(folder, "slicer", control)


def characterise_slicer(folder, header, netlist, conditions, vref, rise_time, fall_time,
                        step):
    """Offset of each slicer and its decision instant after its clock pin."""
    log = run(folder, slicer_deck(folder, header, netlist, conditions, vref,
                                  rise_time, fall_time, step))
    result = {}
    for name in ("offset_rise", "offset_fall", "aperture_rise", "aperture_fall", "vref"):
        values = printed(log, f"slicer.{name}")
        if len(values) != 1:
            raise CharacteriseError(f"slicer: {name} printed {len(values)} times")
        result[name] = values[0]
    for name, (low, high) in (("offset", OFFSET_RANGE), ("aperture", APERTURE_RANGE)):
        edge = (high - low) / 2 ** (BISECTION_STEPS + 1) + 1e-15
        for slicer in ("rise", "fall"):
            value = result[f"{name}_{slicer}"]
            if value < low + edge or value > high - edge:
                raise CharacteriseError(f"slicer: {name} of the {slicer} slicer "
                                        f"reached the end of its search span")
    return result


# ---------------------------------------------------------------- strobe receiver on a bench strobe

STROBE_SOURCE_OHM = 50


def bench_strobe(deck, rises, low, high, rise_time, fall_time):
    """Differential bench strobe into pads and dqs_rx, through 50 ohm.

    dqs_t crosses its mid-level rising at each time in rises and falling
    half a cycle later; dqs_c is its complement.  The edges are linear ramps
    of the far-end rise and fall times, between the far-end levels.
    """
    bench_strobe_edges(deck, rises, [rise + UI for rise in rises], low, high,
                       rise_time, fall_time)


def code_steps(deck, codes, times):
    """Strobe code from bench levels through kit buffers, code k from times[k].

    dly_line retimes the code itself: its latches are transparent while out
    is low and take a code that arrives while out is high when out next
    falls.  The bench therefore drives the code pins directly, without the
    logic's register of eight flip-flops, which cost about a quarter of the
    devices of a strobe deck.
    """
    vdd = deck.conditions.vdd
    deck.section("strobe code")
    for bit in range(8):
        levels = [(code >> bit) & 1 for code in codes]
        deck.add(f"vsd{bit}_source sd{bit}_source 0 pwl({level_pwl(levels, times, vdd, 50e-12)})",
                 f"xsd{bit}        sc{bit} sd{bit}_source vdd_bench 0 sg13g2_buf_2")


def crossing_list(time, signal, level, sense):
    times, directions = measure.crossings(time, signal, level)
    return times[directions == (1 if sense == "rise" else -1)]




def receiver(deck, vref_node="vref_bench", data_node="data_idle"):
    """dqs_rx, dly_line, both slicers and des8's clock buffers as loads."""
    deck.section("strobe receiver, slicers and deserialiser clock loads")
    deck.add("xdqs_rx      dqs_t_far dqs_c_far strobe vdd 0 dqs_rx",
             "xdelay       strobe sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7 dqs_d dqs_d_b vdd 0 dly_line",
             f"xslicer_rise {data_node} {vref_node} dqs_d rise_q rise_qb vdd 0 slicer",
             f"xslicer_fall {data_node} {vref_node} dqs_d_b fall_q fall_qb vdd 0 slicer",
             f"xdes_rise    des_rise dqs_d vdd 0 {STROBE_BUFFER}",
             f"xdes_fall    des_fall dqs_d_b vdd 0 {STROBE_BUFFER}",
             "cdes_rise    des_rise 0 6f",
             "cdes_fall    des_fall 0 8f",
             "xload_rise   rise_load rise_q vdd_bench 0 sg13g2_inv_1",
             "xload_fall   fall_load fall_q vdd_bench 0 sg13g2_inv_1")


# ---------------------------------------------------------------- strobe stepping

STEP_START   = 1.0e-9      # first bench strobe rise
STEP_LEAD    = 2           # cycles at code 0 before the walk
STEP_HOLD    = 2           # cycles each code is held
STEP_JUMP    = 5           # cycles the first code of the walk is held
STEP_TAIL    = 2           # cycles after the last hold, for its edges to leave
STEP_SETTLE  = 1.5e-9      # a pin edge this long after a code change uses the new code
ENTRY_GUARD  = 0.55e-9     # a strobe edge this long after its code passed the latch takes it
PASS_GUARD   = 0.25e-9     # and keeps it when it enters this long before the next code passes
SOLID        = 0.1         # a latch node within this fraction of a rail holds its bit
PAIR_LIMIT   = 0.4e-9      # farthest a pin edge may lie from its strobe edge's expected exit
LOST_LIMIT   = 4           # strobe edges allowed to leave no pin edge over one run


def walk_codes():
    """Every fine code on the last tap, then every tap at fine code 0, downwards.

    The walk ends at code 0, so the line's delay at code 0 is read at both
    ends of the run.
    """
    return list(range(255, 247, -1)) + list(range(240, -1, -8))


def step_schedule():
    """Codes presented to the line and the times they change.

    Each code arrives half a cycle after a bench strobe rise.  The jump from
    code 0 to the first code of the walk leaves the pins without an edge for
    about the delay added, and the latches take a code only when out falls,
    so that code is held for STEP_JUMP cycles; otherwise the next code could
    arrive and leave while out stood high.
    """
    walk = walk_codes()
    codes = [0] * STEP_LEAD + [walk[0]] * STEP_JUMP + \
        [code for code in walk[1:] for _ in range(STEP_HOLD)]
    times = [0.0] + [STEP_START + (k + 0.5) * 2 * UI for k in range(1, len(codes))]
    return codes, times


def stepping_deck(folder, header, netlist, conditions, strobe_levels, strobe_edges, name="stepping"):
    low, high = strobe_levels
    rise_time, fall_time = strobe_edges
    codes, times = step_schedule()
    cycles = len(codes) + STEP_TAIL
    deck = Deck("rotdq model characterisation, strobe stepping", header, netlist, conditions)
    deck.supplies("vdd", "vddq", "vdd_bench", "vddq_bench")
    bench_strobe(deck, [STEP_START + k * 2 * UI for k in range(cycles)], low, high,
                 rise_time, fall_time)
    code_steps(deck, codes, times)
    deck.add(f"vvref        vref_bench 0 {0.76 * conditions.vddq:.4f}",
             f"vdata        data_idle 0 {0.9 * conditions.vddq:.4f}")
    receiver(deck)
    stop = STEP_START + cycles * 2 * UI
    return deck.write(folder, name, transient(stop, STEP_VECTORS, name))


LATCH_VECTORS = [f"v(xdelay.store{bit})" for bit in range(8)]
STEP_VECTORS  = ["v(strobe)", "v(dqs_d)", "v(dqs_d_b)"] + LATCH_VECTORS


def wrap(value, period=2 * UI):
    """Value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def code_in_latches(data, instants, vdd):
    """Strobe code held in dly_line's latches at each instant.

    The latches hold c0 to c2 and c7 as they are and c3 to c6 in Gray,
    g(k) = c(k) xor c(k+1), which is undone from bit 7 down.
    """
    stored = []
    for bit in range(8):
        name = f"v(xdelay.store{bit})"
        if name not in data:
            raise CharacteriseError(f"the run saved no {name}")
        stored.append((np.interp(instants, data["time"], data[name]) > vdd / 2).astype(int))
    binary = [None] * 8
    binary[7] = stored[7]
    for bit in range(6, 2, -1):
        binary[bit] = stored[bit] ^ binary[bit + 1]
    for bit in range(3):
        binary[bit] = stored[bit]
    return sum(value << bit for bit, value in enumerate(binary))


def solid_codes(data, vdd, instants):
    """Latched code at each instant, or -1 where a latch node lies between
    SOLID and 1 - SOLID of the supply."""
    stored = []
    for bit in range(8):
        name = f"v(xdelay.store{bit})"
        if name not in data:
            raise CharacteriseError(f"the run saved no {name}")
        stored.append(np.interp(instants, data["time"], data[name]) / vdd)
    stored = np.array(stored)
    solid = np.all((stored < SOLID) | (stored > 1 - SOLID), axis=0)
    return np.where(solid, code_in_latches(data, instants, vdd), -1)


def entry_flights(data, vdd, first, step=5e-12):
    """Flight of every strobe edge through the line, under the code it entered with.

    A strobe edge is timed only where every latch node held one code at a
    full level from ENTRY_GUARD before the edge to PASS_GUARD after it.  At
    the slow corner a latch node takes up to two low phases of out to cross,
    falls back between them, and moves the entry while it is half way, so
    the passes read at the pins or at one crossing of the latch nodes do not
    tell which edges are settled.  Edges are paired with the pin edge
    nearest their expected exit, walking backwards in time from the last
    code, so that each expected flight is a code step from a measured one:
    the flight of the edge paired last, and first (the first pin edge after
    the first strobe edge) at the start.  Returns ({code: [flights]}, count
    of edges that left no pin edge).
    """
    time = data["time"]
    half = vdd / 2
    nodes = crossing_list(time, data["v(strobe)"], half, "rise")
    pins = crossing_list(time, data["v(dqs_d)"], half, "rise")
    if nodes.size == 0 or pins.size == 0:
        raise CharacteriseError("the strobe did not run through the line")
    offsets = np.arange(-ENTRY_GUARD, PASS_GUARD + step / 2, step)
    flights, lost, last = {}, 0, first
    # the first edge left a line that had stood still; it fixes whole cycles only
    for node in nodes[1:][::-1]:
        window = np.clip(node + offsets, time[0], time[-1])
        codes = solid_codes(data, vdd, window)
        code = int(codes[0])
        if code < 0 or np.any(codes != code):
            continue
        expected = float(np.median(flights[code])) if code in flights else last
        if node + expected > time[-1] - 50e-12:
            continue
        pin = pins[np.argmin(np.abs(pins - (node + expected)))]
        if abs(pin - node - expected) > PAIR_LIMIT:
            lost += 1
            continue
        flights.setdefault(code, []).append(float(pin - node))
        last = float(pin - node)
    return flights, lost


class StrobeTable:
    """Rising pin delays of the strobe codes walked, from the strobe node.

    Each strobe edge is timed under the code it entered the line with (see
    entry_flights), so an edge of the old entry is never taken for the new
    code; held gives the flights of codes timed alone (see held_deck), and
    the delay of a code is the median over its edges.  The first pin
    edge belongs to the first strobe edge and fixes the whole cycles of the
    code 0 delay.  The falling-edge slicer's instants come from the anchors,
    which hold each code longer.
    """

    def __init__(self, data, vdd, codes_walked, held=None):
        time = data["time"]
        half = vdd / 2
        node_rise = crossing_list(time, data["v(strobe)"], half, "rise")
        node_fall = crossing_list(time, data["v(strobe)"], half, "fall")
        pin_rise = crossing_list(time, data["v(dqs_d)"], half, "rise")
        pin_fall = crossing_list(time, data["v(dqs_d_b)"], half, "rise")
        if min(node_rise.size, node_fall.size, pin_rise.size, pin_fall.size) < 4:
            raise CharacteriseError("stepping: the strobe did not run")

        # bench strobe to strobe node, and the falling pin skew, at code 0
        self.input_rise = node_rise[0] - STEP_START
        self.input_fall = node_fall[0] - (STEP_START + UI)
        self.skew = (pin_fall[0] - node_fall[0]) - (pin_rise[0] - node_rise[0])

        flights, lost = entry_flights(data, vdd, pin_rise[0] - node_rise[0])
        if lost > LOST_LIMIT:
            raise CharacteriseError(f"stepping: {lost} strobe edges left no pin edge")
        for code, values in (held or {}).items():
            flights.setdefault(code, []).extend(values)
        missing = sorted((set(codes_walked) | {0}) - set(flights))
        if missing:
            raise CharacteriseError(f"stepping: no settled edge at codes {missing}")
        for code, values in flights.items():
            if np.ptp(values) > 2e-12:
                raise CharacteriseError(f"stepping: code {code} gave delays "
                                        f"that differ by over 2 ps")
        self.rise = {code: float(np.median(values)) for code, values in flights.items()}
        taps = [self.rise[8 * tap] for tap in range(32)]
        if np.any(np.diff(taps) <= 0):
            raise CharacteriseError("stepping: a coarse tap does not add delay")

    def table(self):
        """Rising pin delay of all 256 codes: tap delay plus fine step."""
        taps = np.array([self.rise[8 * tap] for tap in range(32)])
        fine = np.array([self.rise[248 + step] - self.rise[248] for step in range(8)])
        return (taps[:, None] + fine[None, :]).reshape(256)


HELD_EDGES  = 2       # strobe edges of a held stepping run; the first is left out
HELD_MARGIN = 1.1     # the walk's neighbours give the delay of a held code within a few %


def unsettled_codes(data, vdd, codes_walked):
    """Codes of the walk with no settled edge, and an estimate of every
    walked code's delay from the codes that have one."""
    time = data["time"]
    half = vdd / 2
    first = crossing_list(time, data["v(dqs_d)"], half, "rise")[0] - \
        crossing_list(time, data["v(strobe)"], half, "rise")[0]
    flights, _ = entry_flights(data, vdd, first)
    measured = sorted(flights)
    if len(measured) < 2:
        raise CharacteriseError("stepping: fewer than two codes gave a settled edge")
    missing = sorted((set(codes_walked) | {0}) - set(flights))
    estimate = np.interp(missing, measured, [float(np.median(flights[code])) for code in measured])
    return dict(zip(missing, estimate))


def characterise_stepping(folder, header, netlist, conditions, strobe_levels, strobe_edges):
    """The walk, then a held run of each code the walk left without a settled edge.

    At the slow corner a coarse step can take up to two low phases of out
    to latch, so a two-cycle hold leaves some codes without a settled edge;
    each of those is timed in a transient of its own with the code held by
    DC sources, as in the drift runs.
    """
    run(folder, stepping_deck(folder, header, netlist, conditions, strobe_levels, strobe_edges))
    data = waves(folder, "stepping", STEP_VECTORS)
    missing = unsettled_codes(data, conditions.vdd, walk_codes())
    held = {}
    if missing:
        stops = {code: held_stop(delay, HELD_EDGES, HELD_MARGIN) for code, delay in missing.items()}
        run(folder, held_deck(folder, header, netlist, conditions, strobe_levels, strobe_edges,
                              stops, "stepping_held"))
        for code in missing:
            _, flights = held_flights(waves(folder, f"stepping_held_code{code}",
                                            HELD_VECTORS), conditions.vdd, code, None)
            if len(flights) < HELD_EDGES - 1:
                raise CharacteriseError(f"stepping: no settled pin edge at code {code} "
                                        f"held alone")
            held[code] = flights
    table = StrobeTable(data, conditions.vdd, walk_codes(), held)
    table.held = sorted(held)
    return table


# ---------------------------------------------------------------- strobe insertion on transistors

INSERTION_CODE   = 0       # strobe code of the whole-path run
INSERTION_CYCLES = 6


def insertion_deck(folder, header, netlist, conditions, driver, termination, name="insertion"):
    """The whole strobe path from the bench clock to the slicer clock pins.

    Replicas, drivers, pads, strobe channel, terminations, dqs_rx, dly_line
    and both slicers as in the lane, at one strobe code held by DC sources.
    """
    deck = Deck("rotdq model characterisation, strobe insertion", header, netlist, conditions)
    deck.supplies("vdd", "vddq", "vdd_bench", "vddq_bench")
    deck.clock()
    strobe_path(deck, driver, termination)
    deck.add(*code_sources("sc", INSERTION_CODE, 8, conditions.vdd),
             f"vvref        vref_bench 0 {0.76 * conditions.vddq:.4f}",
             f"vdata        data_idle 0 {0.9 * conditions.vddq:.4f}")
    receiver(deck)
    vectors = ["v(dqs_t_near)", "v(dqs_c_near)", "v(strobe)", "v(dqs_d)", "v(dqs_d_b)"]
    stop = slot_time(2 * INSERTION_CYCLES)
    return deck.write(folder, name, transient(stop, vectors, name))


def slot_of(instant):
    """Slot whose start is the latest at or before instant."""
    return int(np.floor((instant - T_REF) / UI + 1e-9))


def insertion(data, vdd):
    """Bench clock slot to strobe node, for the rising and the falling edge.

    Each strobe edge is traced from the near-end pads' differential
    crossing, which trails its slot by less than a cycle, to the strobe node
    just after it; a late edge of each kind is used, after the run has
    settled.  The pin delays at
    INSERTION_CODE are returned too, to check against the stepping run.
    """
    time = data["time"]
    half = vdd / 2
    difference = data["v(dqs_t_near)"] - data["v(dqs_c_near)"]
    result = {}
    for sense, pin in (("rise", "v(dqs_d)"), ("fall", "v(dqs_d_b)")):
        near = crossing_list(time, difference, 0.0, sense)
        node = crossing_list(time, data["v(strobe)"], half, sense)
        pins = crossing_list(time, data[pin], half, "rise")
        if near.size < 3:
            raise CharacteriseError("insertion: the strobe did not reach the pads")
        # dqs_t rises in even slots; its pad crossing trails the slot by under a cycle
        launch = near[-2]
        slot = slot_of(launch)
        if (slot % 2 == 0) != (sense == "rise"):
            slot -= 1
        later = node[node > launch]
        if later.size == 0:
            raise CharacteriseError("insertion: the strobe node did not follow the pads")
        arrival = later[0]
        after = pins[pins > arrival]
        if after.size == 0:
            raise CharacteriseError("insertion: the strobe did not reach the pins")
        result[sense] = arrival - slot_time(slot)
        result[f"pin_{sense}"] = after[0] - arrival
    return result


def characterise_insertion(folder, header, netlist, conditions, driver, termination):
    run(folder, insertion_deck(folder, header, netlist, conditions, driver, termination))
    data = waves(folder, "insertion", ["v(dqs_t_near)", "v(dqs_c_near)", "v(strobe)",
                                        "v(dqs_d)", "v(dqs_d_b)"])
    return insertion(data, conditions.vdd)


# ---------------------------------------------------------------- sampling instants

ANCHOR_CODES   = (24, 128, 232)
SLIDE_TAIL     = 4          # strobe cycles after the last slide edge, for its decisions
CHANGE_GUARD   = 0.1e-9     # a code changes this long after the pass guard of the last entry
SLIDE_OFFSETS  = np.linspace(-48e-12, 48e-12, 13)   # 8 ps steps about the predicted instant
SLIDE_START    = 1.0e-9
VREF_SOURCE_OHM = 4000      # bench Vref behind about the ladder's output resistance
VREF_CAP       = "2p"       # and on the size of its own capacitor


@dataclasses.dataclass(frozen=True)
class Prediction:
    """Where each slicer samples, from the bench strobe's crossings.

    rise and fall map a strobe code to the time from the bench strobe's
    rising (falling) crossing to the rising-edge (falling-edge) slicer's
    decision instant.  crossing_rise and crossing_fall are the data
    crossings of the 1010 pattern after their even and odd slot starts;
    entry and entry_fall are the times from the bench strobe's rising and
    falling crossings to the strobe node.
    """

    rise:          dict
    fall:          dict
    crossing_rise: float
    crossing_fall: float
    entry:         float = 0.0
    entry_fall:    float = 0.0


CLOCK_GAP    = 0.3e-9       # least time between two edges of the data clock
LATCH_SETTLE = 2 * 2 * UI + ENTRY_GUARD   # a strobe edge this long after a code change takes it


@dataclasses.dataclass(frozen=True)
class Slide:
    """Schedule of the sampling run: the bench strobe's rising crossings, the
    data clock's (time, level) edges, the codes and their change times, the
    (code, offset) of each strobe cycle, and the end of the run."""

    rises:   np.ndarray
    edges:   list
    codes:   list
    changes: list
    offsets: list
    stop:    float


def slide_schedule(prediction):
    """Schedule of the sampling run (see Slide).

    The bench strobe runs at 1 GHz with a 50 % duty cycle, as the real one
    does, because the delay line's delays follow the strobe's duty cycle.
    The data moves instead: the replayed far end sends 1010 as ser_hrmux
    would on a data clock, rising after each falling clock edge and falling
    after each rising one, so every clock edge is placed to put the next
    data crossing on a slicer's predicted instant plus the slide offset.  Each anchor code is held at offset 0
    until its strobe edges enter a settled line, and then for one cycle for
    each offset.
    """
    period = 2 * UI
    offsets, codes, changes = [], [0], [0.0]
    previous = None
    for code in ANCHOR_CODES:
        # A strobe edge takes the code it enters the line with, so the next
        # code may pass the latches once the last slide edge of the previous
        # code, its falling edge too, has entered and the pass guard is over.
        if previous is None:
            change = SLIDE_START - 0.25 * period
        else:
            last = SLIDE_START + (len(offsets) - 1) * period
            change = last + UI + max(prediction.entry, prediction.entry_fall) + PASS_GUARD + \
                CHANGE_GUARD
        codes.append(code)
        changes.append(change)
        # the line stands still with its latches open before the first code;
        # a later code takes up to two low phases of out to latch at slow
        if previous is None:
            ready = change + period + 0.3e-9 + STEP_SETTLE - prediction.rise[code]
        else:
            ready = change + LATCH_SETTLE - prediction.entry
        while SLIDE_START + len(offsets) * period < ready:
            offsets.append((code, 0.0))
        offsets += [(code, offset) for offset in SLIDE_OFFSETS]
        previous = code
    rises = SLIDE_START + period * np.arange(len(offsets) + SLIDE_TAIL)

    # data clock: a falling edge launches the rise, a rising edge the fall
    edges = [(CLOCK_DELAY + 25e-12, 1)]
    for rise, (code, offset) in zip(rises, offsets):
        targets = ((rise + prediction.rise[code] + offset - prediction.crossing_rise, 0),
                   (rise + UI + prediction.fall[code] + offset - prediction.crossing_fall, 1))
        for target, level in targets:
            last = edges[-1][0]
            target += period * np.ceil((last + CLOCK_GAP - target) / period)
            if level == edges[-1][1]:
                raise CharacteriseError("sampling: the data clock would repeat a level")
            edges.append((float(target), level))
    return Slide(rises, edges, codes, changes, offsets, float(rises[-1]))


def bench_strobe_edges(deck, rises, falls, low, high, rise_time, fall_time):
    """Differential bench strobe with given rising and falling crossings."""
    points_t = [(0.0, low)]
    points_c = [(0.0, high)]
    for rise, fall in zip(rises, falls):
        points_t += [(rise - rise_time / 2, low), (rise + rise_time / 2, high),
                     (fall - fall_time / 2, high), (fall + fall_time / 2, low)]
        points_c += [(rise - fall_time / 2, high), (rise + fall_time / 2, low),
                     (fall - rise_time / 2, low), (fall + rise_time / 2, high)]
    deck.section("bench strobe")
    deck.add(f"vdqs_t       dqs_t_source 0 pwl({pwl(points_t)})",
             f"vdqs_c       dqs_c_source 0 pwl({pwl(points_c)})",
             f"rdqs_t       dqs_t_source dqs_t_far {STROBE_SOURCE_OHM}",
             f"rdqs_c       dqs_c_source dqs_c_far {STROBE_SOURCE_OHM}",
             "xpad_t_far   dqs_t_far vddq 0 pad_esd",
             "xpad_c_far   dqs_c_far vddq 0 pad_esd")


def toggling_data(deck, driver, termination, vref):
    """The data path sending 1010 from the bench clock, and a bench Vref.

    ser_hrmux with d0 high and d1 low sends a 1 in every even slot, so the
    data rises at even slot starts and falls at odd ones.  The timing runs
    take Vref from a bench level in the middle of the swing, so that a
    ladder fault shows in the Vref table and the margins, not as a run
    without a data crossing.
    """
    vdd = deck.conditions.vdd
    deck.section("1010 data")
    deck.add("xhrmux       vdd 0 clk_tx din vdd 0 ser_hrmux",
             *code_sources("zc", driver, 6, vdd), *code_sources("tc", termination, 6, vdd),
             "xdriver      din zc0 zc1 zc2 zc3 zc4 zc5 near vddq vdd 0 drv_array",
             "xpad_near    near vddq 0 pad_esd",
             "xchannel     aggressor_a_near near aggressor_b_near",
             "+            aggressor_a_far far aggressor_b_far 0 channel",
             "xpad_far     far vddq 0 pad_esd",
             "xtermination vddq tc0 tc1 tc2 tc3 tc4 tc5 far vddq 0 odt_array",
             f"vvref        vref_source 0 {vref:.5f}",
             f"rvref        vref_source vref {VREF_SOURCE_OHM}",
             f"cvref        vref 0 {VREF_CAP}")
    aggressors(deck, [1], [1], [0.0])


def sampling_deck(folder, header, netlist, conditions, termination, vref, source,
                  prediction, strobe_levels, strobe_edges, name="sampling"):
    """The bench strobe slid across 1010 data from the replayed far-end source.

    The data edges are the link run's, placed by the slide's data clock
    edges, so the transmit half-rate mux, driver and channel are not
    simulated again; the far pad, termination and slicers are.
    """
    low, high = strobe_levels
    rise_time, fall_time = strobe_edges
    slide = slide_schedule(prediction)
    deck = Deck("rotdq model characterisation, sampling instants", header, netlist, conditions)
    deck.supplies("vdd", "vddq", "vdd_bench")
    replayed_data(deck, termination, vref, source, slide.edges, slide.stop)
    bench_strobe_edges(deck, slide.rises, slide.rises + UI, low, high, rise_time, fall_time)
    code_steps(deck, slide.codes, slide.changes)
    receiver(deck, vref_node="vref", data_node="far")
    return deck.write(folder, name, transient(slide.stop, SAMPLING_VECTORS, name))


SAMPLING_VECTORS = ["v(strobe)", "v(dqs_d)", "v(dqs_d_b)", "v(far)", "v(vref)",
                    "v(rise_q)", "v(fall_q)"] + LATCH_VECTORS


DISTURBED_EDGE = 5e-12      # a pin edge this far from its code's usual delay is left out


def threshold_fit(points):
    """Decision instant from (crossing after the pin edge, new value seen).

    A decision that took the new value places the instant after the
    crossing, one that kept the old value before it.  The instant is the
    middle of the gap that leaves the fewest points on the wrong side; one
    such point is allowed, because a crossing within a picosecond of the
    instant can go either way.  Returns (instant, width of the gap).
    """
    ordered = sorted(points)
    values = [value for value, _ in ordered]
    seen = [flag for _, flag in ordered]
    wrong = [sum(1 for flag in seen[:split] if not flag) + sum(1 for flag in seen[split:] if flag)
             for split in range(len(ordered) + 1)]
    fewest = min(wrong)
    splits = [split for split, count in enumerate(wrong) if count == fewest]
    if fewest > 1 or splits[0] == 0 or splits[-1] == len(ordered):
        return None
    # equally good gaps lie about a decision that went both ways; span them all
    low, high = values[splits[0] - 1], values[splits[-1]]
    return (low + high) / 2, high - low


def decision_instants(data, vdd, pin_delay, skew, offsets, codes, apertures):
    """Decision instant of each slicer after its clock pin edge, at each code.

    Every settled pin edge is paired with the strobe node edge one pin delay
    before it and with the data crossing of its slicer's threshold (Vref
    plus the slicer's offset) nearest to its expected instant (the pin edge
    plus apertures[slicer], from the slicer run), if one lies within 0.4 UI
    of it, since a decision says nothing about a farther one.  Edges whose
    delay from the node strays from the code's median are left out, and the
    instant is fitted to the rest.  Returns {(slicer, code): (instant after
    the pin, width of the gap that holds it, median delay from the node to
    the pin)}.
    """
    time = data["time"]
    half = vdd / 2
    window = np.arange(-ENTRY_GUARD, PASS_GUARD + 2.5e-12, 5e-12)
    result = {}
    for slicer, pin, node_sense, q_node, new_level in (
            ("rise", "v(dqs_d)", "rise", "v(rise_q)", 1),
            ("fall", "v(dqs_d_b)", "fall", "v(fall_q)", 0)):
        nodes = crossing_list(time, data["v(strobe)"], half, node_sense)
        pins = crossing_list(time, data[pin], half, "rise")
        threshold = data["v(vref)"] + offsets[slicer]
        data_sense = "rise" if slicer == "rise" else "fall"
        crossings = crossing_list(time, data["v(far)"] - threshold, 0.0, data_sense)
        if crossings.size == 0:
            raise CharacteriseError("sampling: the data never crosses the slicer threshold")
        for code in codes:
            delay = pin_delay[code] + (skew if slicer == "fall" else 0.0)
            found = []
            for edge in pins:
                node = nodes[np.argmin(np.abs(nodes - (edge - delay)))]
                if not np.all(solid_codes(data, vdd, node + window) == code):
                    continue
                expected = edge + apertures[slicer]
                crossing = crossings[np.argmin(np.abs(crossings - expected))]
                if abs(crossing - expected) > 0.4 * UI:
                    continue
                level = np.interp(edge + 1.8 * UI, time, data[q_node])
                seen = (level > half) == bool(new_level)
                found.append((edge - node, crossing - edge, seen))
            if not found:
                raise CharacteriseError(f"sampling: no settled pin edge at code {code}")
            usual = float(np.median([entry[0] for entry in found]))
            if abs(usual - delay) > 20e-12:
                raise CharacteriseError(f"sampling: the pin delay at code {code} is "
                                        f"{(usual - delay) * 1e12:.0f} ps from the stepping run")
            points = [(offset, seen) for node_delay, offset, seen in found
                      if abs(node_delay - usual) <= DISTURBED_EDGE]
            fit = threshold_fit(points)
            if fit is None:
                raise CharacteriseError(f"sampling: the slide at code {code} did not cross "
                                        f"the {slicer} slicer's decision cleanly")
            result[(slicer, code)] = (fit[0], fit[1], usual)
    return result


def pattern_crossings(edges, low, high, level, cycles=8):
    """Crossings of level by the 1010 pattern built from the link's edges.

    Returns the rising crossing after an even slot start and the falling
    crossing after an odd one, from the superposition of every edge.
    """
    count = 2 * cycles
    length = len(edges["rise_even"])
    span = count * int(round(UI / RESPONSE_STEP)) + length
    wave = np.zeros(span)
    step = int(round(UI / RESPONSE_STEP))
    for slot in range(count):
        name = ("rise_" if slot % 2 == 0 else "fall_") + ("even" if slot % 2 == 0 else "odd")
        response = np.concatenate((np.zeros(slot * step), edges[name],
                                   np.ones(span - slot * step - length)))
        wave += response if slot % 2 == 0 else -response
    signal = low + (high - low) * wave
    time = RESPONSE_STEP * np.arange(span)
    result = {}
    for sense, parity in (("rise", 0), ("fall", 1)):
        found = crossing_list(time, signal, level, sense)
        slot = count - 2 + parity
        later = found[found > slot * UI]
        if later.size == 0:
            raise CharacteriseError("the 1010 pattern does not cross the threshold")
        result[sense] = later[0] - slot * UI
    return result


def characterise_sampling(folder, header, netlist, conditions, termination, vref, source,
                          prediction, strobe_levels, strobe_edges, pin_delay, skew, offsets,
                          apertures):
    run(folder, sampling_deck(folder, header, netlist, conditions, termination, vref, source,
                              prediction, strobe_levels, strobe_edges))
    data = waves(folder, "sampling", SAMPLING_VECTORS)
    return decision_instants(data, conditions.vdd, pin_delay, skew, offsets, ANCHOR_CODES,
                             apertures)


# ---------------------------------------------------------------- drift

DRIFT_CODES  = (ANCHOR_CODES[0], ANCHOR_CODES[-1])
DRIFT_START  = 0.25e-9     # first bench strobe rise of each drift strobe run
DRIFT_EDGES  = 3           # strobe edges timed at each code; the first is left out
DRIFT_SLOTS  = 12          # slots of the drift data run
DRIFT_MARGIN = 1.2         # drift runs last this much beyond the corner's own delay
HELD_EXIT    = 0.4e-9      # the last edge's entry and its pin edge's read, beyond the delay


def drift_data_deck(folder, header, netlist, conditions, driver, termination, vref, name):
    """1010 data from the bench clock to the slicers in precharge, on a bench Vref."""
    deck = Deck("rotdq model characterisation, drift data", header, netlist, conditions)
    deck.supplies("vdd", "vddq", "vdd_bench", "vddq_bench")
    deck.clock()
    toggling_data(deck, driver, termination, vref)
    deck.section("slicers as load")
    deck.add("vhold        hold 0 0",
             "xslicer_rise far vref hold rise_q rise_qb vdd 0 slicer",
             "xslicer_fall far vref hold fall_q fall_qb vdd 0 slicer")
    return deck.write(folder, name, transient(slot_time(DRIFT_SLOTS), DRIFT_DATA_VECTORS, name))


DRIFT_DATA_VECTORS = ["v(far)", "v(vref)"]


def held_stop(delay, edges=DRIFT_EDGES, margin=DRIFT_MARGIN):
    """End of a held-code strobe run of edges strobe edges whose delay is
    about delay, with margin for a line slower than that."""
    return DRIFT_START + (edges - 1) * 2 * UI + HELD_EXIT + margin * delay


def held_deck(folder, header, netlist, conditions, strobe_levels, strobe_edges, stops, name):
    """The bench strobe through dqs_rx and dly_line, one transient at each code of stops.

    Each code is held by DC sources from the operating point on, so every
    strobe edge enters the line under a code that has stood still: no old
    entry is held and no code passes the latches during the run.  The first
    edge leaves a line that stood still and is timed only to fix the whole
    cycles of the delay.  Each run is written to NAME_codeCODE.txt.
    """
    low, high = strobe_levels
    rise_time, fall_time = strobe_edges
    vdd = conditions.vdd
    rises = [DRIFT_START + k * 2 * UI for k in range(int(max(stops.values()) / (2 * UI)) + 1)]
    deck = Deck("rotdq model characterisation, held strobe codes", header, netlist, conditions)
    deck.supplies("vdd", "vddq", "vdd_bench", "vddq_bench")
    bench_strobe(deck, rises, low, high, rise_time, fall_time)
    deck.section("strobe code")
    deck.add(*code_sources("sc", 0, 8, vdd),
             f"vvref        vref_bench 0 {0.76 * conditions.vddq:.4f}",
             f"vdata        data_idle 0 {0.9 * conditions.vddq:.4f}")
    receiver(deck)
    saved = " ".join(HELD_VECTORS)
    control = ["option klu", f"save {saved}", "set wr_singlescale", "set wr_vecnames"]
    for code, stop in stops.items():
        control += set_code("sc", code, 8, vdd)
        control += [f"tran 2p {stop:.4e} 0 10p", f"wrdata {name}_code{code}.txt {saved}"]
    return deck.write(folder, name, control)


HELD_VECTORS = ["v(strobe)", "v(dqs_d)"]


def drift_crossings(data):
    """Rising and falling data crossings of Vref after their slot starts."""
    time = data["time"]
    result = {}
    for sense, parity in (("rise", 0), ("fall", 1)):
        found = crossing_list(time, data["v(far)"] - data["v(vref)"], 0.0, sense)
        if found.size < 3:
            raise CharacteriseError("drift: the data does not cross Vref")
        late = found[-2]
        slot = slot_of(late)
        if slot % 2 != parity:
            slot -= 1
        result[f"data_{sense}"] = late - slot_time(slot)
    return result


def held_flights(data, vdd, code, guess):
    """Bench strobe to strobe node, and node to pin, under a code held throughout.

    Every strobe edge after the first is paired with the pin edge nearest
    guess after it; the first pin edge belongs to the first strobe edge, and
    guess is that flight.  Returns (input delay, [flights]).
    """
    time = data["time"]
    half = vdd / 2
    period = 2 * UI
    nodes = crossing_list(time, data["v(strobe)"], half, "rise")
    pins = crossing_list(time, data["v(dqs_d)"], half, "rise")
    if nodes.size < 2 or pins.size < 1:
        raise CharacteriseError(f"drift: the strobe did not run at code {code}")
    settled = float(np.median((nodes[1:] - DRIFT_START) % period))
    entry = settled + period * round((nodes[0] - DRIFT_START - settled) / period)
    first = pins[0] - nodes[0]
    if guess is not None and abs(first - guess) > PAIR_LIMIT:
        raise CharacteriseError(f"drift: the first edge at code {code} took "
                                f"{first * 1e12:.0f} ps against {guess * 1e12:.0f} ps expected")
    flights = []
    for node in nodes[1:]:
        if node + first > time[-1] - 50e-12:
            continue
        pin = pins[np.argmin(np.abs(pins - (node + first)))]
        if abs(pin - node - first) > PAIR_LIMIT:
            raise CharacteriseError(f"drift: a strobe edge at code {code} left no pin edge")
        flights.append(float(pin - node))
    return entry, flights


def drift_delays(strobe, vdd, corner_delay):
    """The bench strobe's delay to the strobe node, and the rising pin delay
    from the node at each drift code, from the runs {code: waves}.

    A supply or temperature step scales the whole line alike, so the first
    edge at the shorter code scales the corner's delays for the check of the
    first edge at the longer one.
    """
    result = {}
    entries, scale = [], None
    for code in DRIFT_CODES:
        guess = None if scale is None else scale * corner_delay[code]
        entry, flights = held_flights(strobe[code], vdd, code, guess)
        if len(flights) < DRIFT_EDGES - 1:
            raise CharacteriseError(f"drift: no settled pin edge at code {code}")
        if np.ptp(flights) > 2e-12:
            raise CharacteriseError(f"drift: code {code} gave delays that differ by over 2 ps")
        result[code] = float(np.median(flights))
        entries.append(entry)
        if scale is None:
            scale = result[code] / corner_delay[code]
    result["input"] = float(np.mean(entries))
    return result


def characterise_drift(folder, header, netlist, conditions, driver, termination, vref,
                       strobe_levels, strobe_edges, corner_delay):
    run(folder, drift_data_deck(folder, header, netlist, conditions, driver, termination,
                                vref, "drift_data"))
    result = drift_crossings(waves(folder, "drift_data", DRIFT_DATA_VECTORS))
    run(folder, held_deck(folder, header, netlist, conditions, strobe_levels, strobe_edges,
                          {code: held_stop(corner_delay[code]) for code in DRIFT_CODES},
                          "drift_strobe"))
    strobe = {code: waves(folder, f"drift_strobe_code{code}", HELD_VECTORS)
              for code in DRIFT_CODES}
    result.update(drift_delays(strobe, conditions.vdd, corner_delay))
    return result


# ---------------------------------------------------------------- whole characterisation

LEVEL_PAIRS   = ((24, 24), (40, 40))     # codes of the level sensitivities
VREF_CODES    = (16, 48)                 # codes of the Vref sensitivities
TEMPERATURES  = (0.0, 110.0)
SUPPLY_STEPS  = (0.95, 1.05)
TARGET_DRIVER = 40.0                     # ohm, the codes ZQ would reach
TARGET_TERMINATION = 60.0


def zq_characteriser(netlist):
    """The ZQ block's characterisation module; zq_cal must be among the cells."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read the cells at the corner: {error}") from None
    if ".subckt zq_cal " not in text.lower():
        raise CharacteriseError("zq_cal is not among the bench's cells, so ZQ cannot be characterised")
    from rotdq import zq
    return zq


def nearest(values, target):
    return int(np.argmin(np.abs(np.asarray(values) - target)))


def edge_time(response, low=0.1, high=0.9):
    """Linear ramp length with the response's 10 to 90 % time."""
    return (crossing_time(response, high) - crossing_time(response, low)) / 0.8


def response_entry(values):
    return {"start": 0.0, "step": RESPONSE_STEP,
            "values": [round(float(value), 7) for value in values]}


class Log:
    """Figures of the characterisation, printed as they are found."""

    def __init__(self, printer=print):
        self.printer = printer
        self.figures = {}

    def __call__(self, name, value):
        self.figures[name] = float(value)
        self.printer(f"{name} = {float(value):.6g}")


def characterise(folder, header, netlist, corner, vdd, vddq, temperature, *, log=None,
                 generated_by="", zq_module=None):
    """Run every characterisation deck in folder; returns the parameter dict."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    log = log or Log()
    base = Conditions(vdd, vddq, temperature)

    # levels and the codes ZQ would reach
    levels = characterise_levels(folder, header, netlist, base, LEVEL_PAIRS)
    driver_ohm, line_ohm, _ = levels["driver"]
    _, _, termination_ohm = levels["termination"]
    driver = nearest(driver_ohm, TARGET_DRIVER)
    termination = nearest(termination_ohm, TARGET_TERMINATION)
    log("char_driver_code", driver)
    log("char_termination_code", termination)

    # Vref table
    # A ladder that does not rise is kept as it is: training on it must show
    # the fault in the margins, not stop the run.
    vref_table = characterise_vref(folder, header, netlist, base)
    log("char_vref_rising", float(np.all(np.diff(vref_table) > 0)))
    log("char_vref_low_v", vref_table[0])
    log("char_vref_high_v", vref_table[-1])

    # edges and crosstalk at those codes
    link = characterise_link(folder, header, netlist, base, driver, termination,
                             float(driver_ohm[driver] + np.mean(line_ohm)))
    low = float(np.mean([pair[0] for pair in link["levels"]]))
    high = float(np.mean([pair[1] for pair in link["levels"]]))
    edges = link["edges"]
    rise_time = edge_time(edges["rise_even"])
    fall_time = edge_time(edges["fall_even"])
    log("char_low_v", low)
    log("char_high_v", high)
    log("char_swing_mv", (high - low) * 1e3)
    log("char_rise_10_90_ps", rise_time * 0.8e12)
    log("char_fall_10_90_ps", fall_time * 0.8e12)
    log("char_far_source_ohm", link["source"]["ohm"])

    # slicers on a bench Vref in the middle of the swing
    slicer = characterise_slicer(folder, header, netlist, base, (high + low) / 2,
                                 rise_time, fall_time, (high - low) / 2)
    log("char_offset_rise_mv", slicer["offset_rise"] * 1e3)
    log("char_offset_fall_mv", slicer["offset_fall"] * 1e3)
    vref = (high + low) / 2
    offsets = {"rise": slicer["offset_rise"], "fall": slicer["offset_fall"]}
    crossings = {sense: pattern_crossings(edges, low, high, vref + offsets[sense])[sense]
                 for sense in ("rise", "fall")}
    log("char_cross_skew_ps",
        (crossing_time(edges["rise_even"], (vref - low) / (high - low)) -
         crossing_time(edges["fall_even"], (high - vref) / (high - low))) * 1e12)

    # strobe: the whole path at one code, then every code on the bench strobe
    entry = characterise_insertion(folder, header, netlist, base, driver, termination)
    strobe_levels = (low, high)
    strobe_edges = (rise_time, fall_time)
    stepping = characterise_stepping(folder, header, netlist, base, strobe_levels, strobe_edges)
    pin_delay = stepping.table()
    log("char_insertion_rise_ps", entry["rise"] * 1e12)
    log("char_insertion_fall_ps", entry["fall"] * 1e12)
    # the whole-path pin edge is known modulo a strobe cycle only
    log("char_pin_check_ps", wrap(entry["pin_rise"] - pin_delay[INSERTION_CODE]) * 1e12)
    log("char_strobe_range_ps", (pin_delay[255] - pin_delay[0]) * 1e12)

    # sampling instants at the anchors, on the bench strobe
    prediction = Prediction(
        rise={code: stepping.input_rise + pin_delay[code] + slicer["aperture_rise"]
              for code in ANCHOR_CODES},
        fall={code: stepping.input_fall + pin_delay[code] + stepping.skew + slicer["aperture_fall"]
              for code in ANCHOR_CODES},
        crossing_rise=crossings["rise"], crossing_fall=crossings["fall"],
        entry=stepping.input_rise, entry_fall=stepping.input_fall)
    instants = characterise_sampling(folder, header, netlist, base, termination, vref,
                                     link["source"], prediction, strobe_levels, strobe_edges,
                                     {code: pin_delay[code] for code in ANCHOR_CODES},
                                     stepping.skew, offsets,
                                     {"rise": slicer["aperture_rise"],
                                      "fall": slicer["aperture_fall"]})
    # absolute instants: slot to strobe node, node to pin, pin to decision
    anchor_rise = [entry["rise"] + instants[("rise", code)][2] + instants[("rise", code)][0]
                   for code in ANCHOR_CODES]
    anchor_fall = [entry["fall"] + instants[("fall", code)][2] + instants[("fall", code)][0]
                   for code in ANCHOR_CODES]
    for code, rise, fall in zip(ANCHOR_CODES, anchor_rise, anchor_fall):
        log(f"char_sample_rise_code{code}_ps", rise * 1e12)
        log(f"char_sample_fall_code{code}_ps", fall * 1e12)
        log(f"char_aperture_rise_code{code}_ps", instants[("rise", code)][0] * 1e12)
        log(f"char_aperture_fall_code{code}_ps", instants[("fall", code)][0] * 1e12)
    log("char_slide_resolution_ps", max(value[1] for value in instants.values()) * 1e12)

    # drift: the same codes at both temperature ends and both supply steps
    drift = {}
    for name, conditions in (
            ("cold", base.shifted(temperature=TEMPERATURES[0])),
            ("hot", base.shifted(temperature=TEMPERATURES[1])),
            ("low", base.shifted(supply=SUPPLY_STEPS[0])),
            ("high", base.shifted(supply=SUPPLY_STEPS[1]))):
        sub = folder / f"drift_{name}"
        sub.mkdir(exist_ok=True)
        spiceinit(sub)
        dc = characterise_levels(sub, header, netlist, conditions, LEVEL_PAIRS, sweep=False,
                                 vref_codes=VREF_CODES)
        drift[name] = {
            "conditions": conditions,
            "levels": dc,
            "vref": dc["vref"],
            "timing": characterise_drift(sub, header, netlist, conditions, driver, termination,
                                         vref * conditions.vddq / vddq, strobe_levels,
                                         strobe_edges, pin_delay),
        }

    sensitivity = {}
    for variable, (first, second), span in (
            ("temperature", ("cold", "hot"), TEMPERATURES[1] - TEMPERATURES[0]),
            ("vddq", ("low", "high"), vddq * (SUPPLY_STEPS[1] - SUPPLY_STEPS[0]))):
        one, two = drift[first], drift[second]
        pairs_one = one["levels"]["pairs"]
        pairs_two = two["levels"]["pairs"]
        corner_pairs = levels["pairs"]
        data_shift = np.mean([wrap(two["timing"][f"data_{sense}"] - one["timing"][f"data_{sense}"])
                              for sense in ("rise", "fall")])
        sensitivity[variable] = {
            "level_codes": [pair[0] for pair in LEVEL_PAIRS],
            "driver_rel": [(b[0] - a[0]) / c[0] / span
                           for a, b, c in zip(pairs_one, pairs_two, corner_pairs)],
            "termination_rel": [(b[2] - a[2]) / c[2] / span
                                for a, b, c in zip(pairs_one, pairs_two, corner_pairs)],
            "high_drop_v": -(np.mean(two["levels"]["high"]) - np.mean(one["levels"]["high"])) / span
                           + (1.0 if variable == "vddq" else 0.0),
            "vref_codes": list(VREF_CODES),
            "vref_v": [float(value) for value in (two["vref"] - one["vref"]) / span],
            "strobe_codes": list(DRIFT_CODES),
            "sample_s": [float(data_shift + two["timing"]["input"] - one["timing"]["input"]
                               + two["timing"][code] - one["timing"][code]) / span
                         for code in DRIFT_CODES],
            "data_s": float(data_shift) / span,
        }
        log(f"char_{variable}_sample_code{DRIFT_CODES[-1]}_ps",
            sensitivity[variable]["sample_s"][-1] * 1e12 * span)
        log(f"char_{variable}_data_ps", data_shift * 1e12)

    # ZQ replicas, from the ZQ block's own characterisation when it is present
    zq = None
    if zq_module is not None:
        zq_folder = folder / "zq"
        zq_folder.mkdir(exist_ok=True)
        zq = zq_module.characterise(zq_folder, header, netlist, vdd=vdd, vddq=vddq,
                                    temperature=temperature, sensitivity=True)

    for name, seconds in sorted(COSTS.items()):
        log(f"char_cpu_{name}_s", seconds)
    high_drop = vddq - float(np.mean(levels["high"]))
    return {
        "format": model.FORMAT,
        "origin": f"characterised: transistor runs at the {corner} corner, schematic",
        "generated_by": generated_by,
        "corner": corner,
        "vdd": vdd,
        "vddq": vddq,
        "temperature": temperature,
        "ui": UI,
        "levels": {
            "driver_ohm": [round(float(value), 4) for value in driver_ohm],
            "termination_ohm": [round(float(value), 4) for value in termination_ohm],
            "line_ohm": round(float(np.mean(line_ohm)), 4),
            "high_drop_v": round(high_drop, 6),
        },
        "edges": {"driver": driver, "termination": termination,
                  **{name: response_entry(values) for name, values in edges.items()}},
        "crosstalk": {aggressor: {name: response_entry(values) for name, values in table.items()}
                      for aggressor, table in link["crosstalk"].items()},
        "vref": {"volts": [round(float(value), 6) for value in vref_table]},
        "slicer": {"offset_rise_v": slicer["offset_rise"], "offset_fall_v": slicer["offset_fall"],
                   "noise": "stated, not simulated: ngspice transient devices are noiseless"},
        "strobe": {
            "delay": [float(entry["rise"] + value) for value in pin_delay],
            "anchor_codes": list(ANCHOR_CODES),
            "anchor_rise": [float(value) for value in anchor_rise],
            "anchor_fall": [float(value) for value in anchor_fall],
        },
        "sensitivity": sensitivity,
        "zq": zq,
        "figures": dict(log.figures),
    }
