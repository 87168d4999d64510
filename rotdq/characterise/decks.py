# ------------------------------------------------------------------------------
# decks.py            deck parts, runs and readers shared by the characterisation
# ------------------------------------------------------------------------------
"""Deck parts, runs and readers shared by every characterisation run.

Times are measured from the bench clock source, whose falling crossing at
T_REF + 2k * UI starts even slot 2k, so slot k starts at T_REF + k * UI
exactly as in the model.
"""
import dataclasses
import os
import pathlib
import re
import resource
import subprocess

import numpy as np

from rotdq import measure, model

ROOT          = pathlib.Path(__file__).resolve().parent.parent.parent
UI            = model.UI
T_REF         = 0.725e-9   # falling 50 % crossing of the bench clock source
CLOCK_DELAY   = 0.2e-9     # the source's first rising ramp starts here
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
                         ["rusage all", "inventory", "quit", ".endc", ".end"]) + "\n"
        path = folder / f"{name}.sp"
        path.write_text(text)
        return path


# ---------------------------------------------------------------- runs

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


COSTS  = {}    # CPU seconds of each kind of deck, for the bench's report
COUNTS = {}    # MOS instances and Newton iterations of each kind of deck

# ngspice's accounting, printed by rusage all and inventory at the end of
# every deck; the iterations are counted over all of a deck's analyses.
ACCOUNTING = {
    "mos":    re.compile(r"^\s*PSP103VA:\s*(\d+)\s*$", re.MULTILINE),
    "newton": re.compile(r"^Total iterations = (\d+)\s*$", re.MULTILINE),
}


def reset_costs():
    COSTS.clear()
    COUNTS.clear()


def accounting(log, name):
    """MOS instances and Newton iterations of one deck's log."""
    counts = {}
    for field, pattern in ACCOUNTING.items():
        found = pattern.findall(log)
        if len(found) != 1:
            raise CharacteriseError(f"{name}: {len(found)} accounting lines for {field}, "
                                    f"one expected")
        counts[field] = int(found[0])
    return counts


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
    counts = accounting(log, deck.name)
    total = COUNTS.setdefault(deck.stem, {"mos": 0, "newton": 0})
    for field, value in counts.items():
        total[field] += value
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


# ---------------------------------------------------------------- control and readers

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


def crossing_list(time, signal, level, sense):
    times, directions = measure.crossings(time, signal, level)
    return times[directions == (1 if sense == "rise" else -1)]


def wrap(value, period=2 * UI):
    """Value folded into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


# ---------------------------------------------------------------- data path

def slot_time(slot):
    return T_REF + slot * UI


def slot_of(instant):
    """Slot whose start is the latest at or before instant."""
    return int(np.floor((instant - T_REF) / UI + 1e-9))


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


# ---------------------------------------------------------------- link loads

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


VREF_SOURCE_OHM = 4000      # bench Vref behind about the ladder's output resistance
VREF_CAP       = "2p"       # and on the size of its own capacitor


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


# ---------------------------------------------------------------- strobe path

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
