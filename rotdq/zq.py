# ------------------------------------------------------------------------------
# zq.py     ZQ replica characterisation, comparator model and zq bench
# ------------------------------------------------------------------------------
"""ZQ calibration on transistors and its model.

characterise() runs zq_cal in ngspice: the three replica slices against code
at forced node voltages about 0.5 VDDQ, and the trip points of both clocked
comparators, straight and swapped, each at the conditions asked for.
Replicas(data).compare() gives the two comparator decisions for any codes
from those results, with the stated comparator noise.  main() is the zq
bench: characterise under the run's mismatch, run the zq_ctrl RTL against
the characterised replicas, and measure both arrays at the codes it found.
"""
import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from rotdq import cost

ROOT = pathlib.Path(__file__).resolve().parent.parent

BENCH_OHM       = 240.0    # ZQ resistor to vss
DRIVER_OHM      = 40.0     # drv_array target at 0.5 VDDQ
TERMINATION_OHM = 60.0     # odt_array target at 0.5 VDDQ
RESET_CODE      = 32       # zq_ctrl RESET_ODT and RESET_DRV
CODES           = 64

# Comparator noise is stated, not simulated, because ngspice's devices are
# silent in transient. kT/C of the 250 fF input caps is 0.13 mV rms; the
# StrongARM's own noise is budgeted at 0.5 mV rms, input-referred.
NOISE_MV = 0.5

# ---------------------------------------------------------------- search plan
FORCE_STEP     = 0.010     # slice sweeps at 0.5 VDDQ and +-10 mV
CHECK_CODE     = 43        # full code measured directly against superposition
CHECK_LIMIT    = 2e-4      # largest superposition error, share of the slice current
STEP_PERIOD    = 32e-9     # cmp_clk period of zq_ctrl (4 cycles of 8 ns)
STRAIGHT_SPAN  = 0.040     # straight search: 0.5 VDDQ +- 40 mV
STRAIGHT_STEPS = 8         # 0.31 mV
SWAPPED_SPAN   = 0.005     # swapped search about the mirrored straight trip
SWAPPED_STEPS  = 5         # 0.31 mV
SEARCH_CODE    = 32        # replica codes during the comparator search
TRIM_GAIN      = 1e-3      # trim current per volt of control, A/V

# The comparator decides on a fraction of a mV across a fast edge. At steps
# of up to 1 ns ngspice's default truncation tolerance moved the trips by up
# to 2 mV, so the search tightens it. A near-metastable decision can still
# stop the transient on a time step too small (one run of the 66 in a full
# zq sweep); the search then runs again at the next setting.
SEARCH_OPTIONS = ("trtol=2 reltol=2e-3",
                  "trtol=1 reltol=1e-3 method=gear",
                  "trtol=1 reltol=1e-4")


class ZqError(RuntimeError):
    """A ZQ characterisation, RTL run or array measurement that failed."""


# ---------------------------------------------------------------- ngspice

def spiceinit(folder):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = kit / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hs\n"
        f"osdi '{osdi}/psp103.osdi'\n"
        f"osdi '{osdi}/r3_cmc.osdi'\n")


def run_ngspice(folder, name, deck):
    """Runs one deck in folder; returns its log and fails on any error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ZqError(f"ngspice exited with {result.returncode}; see {folder / name}.log")
    # A transient halted by a stop breakpoint reports itself as interrupted.
    for line in log.splitlines():
        lowered = line.strip().lower()
        if lowered in ("tran simulation interrupted", "simulation interrupted"):
            continue
        if lowered.startswith("error") or "simulation interrupted" in lowered \
                or "timestep too small" in lowered or "aborted" in lowered:
            raise ZqError(f"ngspice ({name}): {line.strip()}")
    return log


def read_table(path, columns):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ZqError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ZqError(f"{path}: no data rows")
    names = lines[0]
    if len(names) != columns + 1:
        raise ZqError(f"{path}: {len(names)} columns, expected {columns + 1}")
    try:
        table = np.array([[float(field) for field in row] for row in lines[1:]])
    except ValueError as error:
        raise ZqError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != columns + 1 or not np.all(np.isfinite(table)):
        raise ZqError(f"{path}: ragged or non-finite rows")
    return table


def read_values(log, prefix):
    """Values echoed as 'prefix key = number', as a dict."""
    values = {}
    pattern = re.compile(rf"^{re.escape(prefix)} (\S+) = (\S+)\s*$")
    for line in log.splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ZqError(f"unparsed value in '{line.strip()}'") from None
    return values


def code_bits(code):
    if not 0 <= code < CODES or int(code) != code:
        raise ZqError(f"code {code} outside 0 to {CODES - 1}")
    return [(int(code) >> bit) & 1 for bit in range(6)]


# ---------------------------------------------------------------- characterisation deck

def conditions_for(temperature, vddq, sensitivity):
    """Nominal condition first, then the temperature ends and VDDQ +-5 %."""
    conditions = [(float(temperature), float(vddq))]
    if sensitivity:
        for point in [(0.0, vddq), (110.0, vddq), (temperature, 0.95 * vddq),
                      (temperature, 1.05 * vddq)]:
            point = (float(point[0]), float(point[1]))
            if all(abs(point[0] - t) > 1e-9 or abs(point[1] - v) > 1e-9
                   for t, v in conditions):
                conditions.append(point)
    return conditions


def _select_sources(prefix, supply):
    lines = [f"V{prefix}_select  {prefix}_select  0  0"]
    for bit in range(6):
        lines.append(f"V{prefix}_hold{bit}  {prefix}_hold{bit}  0  0")
    for bit in range(6):
        lines.append(
            f"B{prefix}{bit}  {prefix}_bit{bit}  0  V = {{{supply}}} * min(1, "
            f"u(v({prefix}_select) - {bit + 0.5}) - u(v({prefix}_select) - {bit + 1.5})"
            f" + v({prefix}_hold{bit}))")
        lines.append(f"R{prefix}{bit}  {prefix}_bit{bit}  {prefix}{bit}  50")
    return "\n".join(lines)


def _hold(prefix, code):
    return "\n".join(f"alter V{prefix}_hold{bit} dc = {value}"
                     for bit, value in enumerate(code_bits(code)))


def characterisation_deck(header, netlist, vdd, vddq, conditions, search_options=SEARCH_OPTIONS[0]):
    """zq_cal with its bench: forcing sources for the slice sweeps, trim
    currents and a 32 ns cmp_clk for the comparator searches."""
    half_period = STEP_PERIOD / 2
    netlist_text = f"""zq replica and comparator characterisation
.include {header}
.include {netlist}

* ---------------------------------------------------------------- supplies
Vvdd      vdd      0      {vdd}
Vvddq     vddq     0      {vddq}
Vvss      vss      0      0

* ---------------------------------------------------------------- codes
* A select value s turns on bit s - 1 alone (0: none); hold sources add a
* whole code.
{_select_sources("pu", "vdd")}
{_select_sources("pd", "vdd")}

* ---------------------------------------------------------------- swap and clock
Vswap     swap_src 0      0
Rswap     swap_src swap   50
Vclock    clock_src 0     pulse(0 {vdd} {half_period * 1e9:g}n 50p 50p {half_period * 1e9 - 0.05:g}n {STEP_PERIOD * 1e9:g}n)
Rclock    clock_src cmp_clk 50

* ---------------------------------------------------------------- cell and pin
* zq_cal comes first, so it draws the same mismatch as in the array deck.
Xzq       pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 swap cmp_clk zq cmp_pu cmp_pd vddq vdd vss zq_cal
Rbench    zq       0      {BENCH_OHM}

* The pad enters as its 200 fF. With pad_esd here, a DC sweep run after a
* transient found 10 to 25 uA more at zq than a fresh one, a state the kit
* diodes kept across analyses.
Cpad      zq       0      200f

* ---------------------------------------------------------------- instruments
* Forcing sources hold zq and mid for the slice sweeps and are cut off by
* 1 Tohm for the comparator searches, which move the nodes by trim currents.
Vforce    force    0      {vddq / 2}
Rforce_zq force    zq     1m
Eforce    force_mid 0     force 0 1
Rforce_mid force_mid xzq.mid 1m
Vtrim_zq  trim_zq  0      0
Vtrim_mid trim_mid 0      0
Gtrim_zq  0        zq     trim_zq  0 {TRIM_GAIN}
Gtrim_mid 0        xzq.mid trim_mid 0 {TRIM_GAIN}
"""
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=9"]

    # loop vectors live in the constant plot, so they come before any analysis
    for name in ("lo_pu", "hi_pu", "lo_pd", "hi_pd", "lo_pu_v", "hi_pu_v", "lo_pd_v",
                 "hi_pd_v", "target", "trim", "stop_time", "q_pu", "q_pd", "above_pu",
                 "above_pd", "node_pu", "node_pd", "last", "half", "swapped", "trip",
                 "v0_pu", "v0_pd", "r_pu", "r_pd", "value", "cycle", "centre"):
        control.append(f"let {name} = 0")

    for index, (temperature, supply) in enumerate(conditions):
        last = index == len(conditions) - 1
        control += _condition_script(index, temperature, supply, vdd, search_options, last)

    control += [".endc", ".end"]
    return netlist_text + "\n".join(control) + "\n"


def _condition_script(index, temperature, vddq, vdd, search_options, last):
    low, high = vddq / 2 - FORCE_STEP, vddq / 2 + FORCE_STEP
    step = high - low
    tag = f"c{index}"
    lines = [
        "",
        f"* ---------------------------------------------------------------- condition {index}",
        f"option temp = {temperature:g}",
        f"alter Vvddq dc = {vddq:.6g}",
        "alter Rforce_zq = 1e-3",
        "alter Rforce_mid = 1e-3",
        "alter Vtrim_zq dc = 0",
        "alter Vtrim_mid dc = 0",
        "alter Vswap dc = 0",
        _hold("pu", 0),
        _hold("pd", 0),

        "* pull-up bits alone, pull-down at code 0",
        f"dc Vpu_select 0 6 1 Vforce {low:.6g} {high:.6g} {step:.6g}",
        f"wrdata {tag}_pu.txt v(zq) i(Vforce) v(xzq.mid) i(Eforce) v(xzq.vref)",
        "alter Vpu_select dc = 0",

        "* pull-down bits alone, pull-up at code 0",
        f"dc Vpd_select 0 6 1 Vforce {low:.6g} {high:.6g} {step:.6g}",
        f"wrdata {tag}_pd.txt v(zq) i(Vforce) v(xzq.mid) i(Eforce) v(xzq.vref)",
        "alter Vpd_select dc = 0",

        "* one whole code on both, against superposition",
        _hold("pu", CHECK_CODE),
        _hold("pd", CHECK_CODE),
        f"dc Vforce {low:.6g} {high:.6g} {step:.6g}",
        f"wrdata {tag}_check.txt v(zq) i(Vforce) v(xzq.mid) i(Eforce) v(xzq.vref)",

        "* release both nodes and find each node's Thevenin source",
        "alter Rforce_zq = 1e12",
        "alter Rforce_mid = 1e12",
        _hold("pu", SEARCH_CODE),
        _hold("pd", SEARCH_CODE),
        "dc Vtrim_zq 0 1 1 Vtrim_mid 0 1 1",
        "let v0_pu = v(zq)[0]",
        "let v0_pd = v(xzq.mid)[0]",
        f"let r_pu = (v(zq)[1] - v(zq)[0]) / {TRIM_GAIN}",
        f"let r_pd = (v(xzq.mid)[2] - v(xzq.mid)[0]) / {TRIM_GAIN}",
        f"echo \"zqdata {tag}_v0_pu = $&v0_pu\"",
        f"echo \"zqdata {tag}_v0_pd = $&v0_pd\"",
        f"echo \"zqdata {tag}_r_pu = $&r_pu\"",
        f"echo \"zqdata {tag}_r_pd = $&r_pd\"",
    ]
    lines += _search_script(tag, vddq, vdd, search_options, last)
    return lines


def _search_script(tag, vddq, vdd, search_options, last):
    """Successive approximation of both comparators' trips in one transient,
    straight and then swapped, a decision each cmp_clk period. Each trim is
    set while cmp_clk is low, and the node and decision are read at the end
    of the high half, so the node has settled for 16 ns as under zq_ctrl.
    The transient is run to its end only when another condition follows."""
    centre = vddq / 2
    cycles = 1 + STRAIGHT_STEPS + SWAPPED_STEPS
    stop = STEP_PERIOD * (cycles + 1)
    lines = [
        f"option {search_options}",
        f"let half = {vdd / 2:.6g}",
        "let swapped = 0",
        f"let lo_pu = {centre - STRAIGHT_SPAN:.6g}",
        f"let hi_pu = {centre + STRAIGHT_SPAN:.6g}",
        f"let lo_pd = {centre - STRAIGHT_SPAN:.6g}",
        f"let hi_pd = {centre + STRAIGHT_SPAN:.6g}",
        "let lo_pu_v = lo_pu",
        "let hi_pu_v = hi_pu",
        "let lo_pd_v = lo_pd",
        "let hi_pd_v = hi_pd",
        "let cycle = 0",
        f"while cycle < {cycles}",
        f"  if cycle = {1 + STRAIGHT_STEPS}",
        # straight trips, then a window about their mirror image
        "    let trip = (lo_pu_v + hi_pu_v) / 2",
        f"    echo \"zqdata {tag}_trip_pu_straight = $&trip\"",
        f"    let centre = {2 * centre:.6g} - trip",
        f"    let lo_pu = centre - {SWAPPED_SPAN}",
        f"    let hi_pu = centre + {SWAPPED_SPAN}",
        "    let lo_pu_v = lo_pu",
        "    let hi_pu_v = hi_pu",
        "    let trip = (lo_pd_v + hi_pd_v) / 2",
        f"    echo \"zqdata {tag}_trip_pd_straight = $&trip\"",
        f"    let centre = {2 * centre:.6g} - trip",
        f"    let lo_pd = centre - {SWAPPED_SPAN}",
        f"    let hi_pd = centre + {SWAPPED_SPAN}",
        "    let lo_pd_v = lo_pd",
        "    let hi_pd_v = hi_pd",
        "    let swapped = 1",
        f"    alter Vswap dc = {vdd:.6g}",
        "  end",
        "  let target = (lo_pu + hi_pu) / 2",
        "  let trim = (target - v0_pu) / (r_pu * " + f"{TRIM_GAIN})",
        "  alter Vtrim_zq dc = $&trim",
        "  let target = (lo_pd + hi_pd) / 2",
        "  let trim = (target - v0_pd) / (r_pd * " + f"{TRIM_GAIN})",
        "  alter Vtrim_mid dc = $&trim",
        f"  let stop_time = (cycle + 1) * {STEP_PERIOD:.6g} - 20p",
        "  delete all",
        "  stop when time > $&stop_time",
        "  if cycle = 0",
        f"    tran 100p {stop:.6g} 0 1n",
        "  else",
        "    resume",
        "  end",
        "  let last = length(time) - 1",
        "  let q_pu = v(cmp_pu)[last]",
        "  let q_pd = v(cmp_pd)[last]",
        "  let node_pu = v(zq)[last]",
        "  let node_pd = v(xzq.mid)[last]",
        "  let above_pu = q_pu gt half",
        "  let above_pd = q_pd gt half",
        "  if swapped > 0.5",
        "    let above_pu = 1 - above_pu",
        "    let above_pd = 1 - above_pd",
        "  end",
        # the first decision after the operating point is discarded
        "  if cycle > 0",
        "    if above_pu > 0.5",
        "      let hi_pu = (lo_pu + hi_pu) / 2",
        "      let hi_pu_v = node_pu",
        "    else",
        "      let lo_pu = (lo_pu + hi_pu) / 2",
        "      let lo_pu_v = node_pu",
        "    end",
        "    if above_pd > 0.5",
        "      let hi_pd = (lo_pd + hi_pd) / 2",
        "      let hi_pd_v = node_pd",
        "    else",
        "      let lo_pd = (lo_pd + hi_pd) / 2",
        "      let lo_pd_v = node_pd",
        "    end",
        "  end",
        f"  echo \"zqstep {tag} $&cycle $&node_pu $&above_pu $&node_pd $&above_pd\"",
        "  let cycle = cycle + 1",
        "end",
        "let trip = (lo_pu_v + hi_pu_v) / 2",
        f"echo \"zqdata {tag}_trip_pu_swapped = $&trip\"",
        "let trip = (lo_pd_v + hi_pd_v) / 2",
        f"echo \"zqdata {tag}_trip_pd_swapped = $&trip\"",
    ]
    if last:
        return lines
    # The halted transient must run to its end; a DC sweep begun while it
    # is halted took its first points from the transient's state.
    lines += [
        "delete all",
        "resume",
        "option trtol=7 reltol=1e-3 method=trap",
    ]
    return lines


# ---------------------------------------------------------------- characterisation results

def _lines(table, rows, columns):
    """Straight lines current = a + b * v through the rows at the two forced
    voltages; rows hold (voltage column, current column) pairs."""
    voltage_column, current_column = columns
    low, high = table[rows[0]], table[rows[1]]
    slope = (high[current_column] - low[current_column]) / \
        (high[voltage_column] - low[voltage_column])
    return [float(low[current_column] - slope * low[voltage_column]), float(slope)]


def _parse_condition(folder, log, index, temperature, vddq):
    tag = f"c{index}"
    values = read_values(log, "zqdata")
    pull_up = read_table(folder / f"{tag}_pu.txt", 5)
    pull_down = read_table(folder / f"{tag}_pd.txt", 5)
    check = read_table(folder / f"{tag}_check.txt", 5)
    if pull_up.shape[0] != 14 or pull_down.shape[0] != 14 or check.shape[0] != 2:
        raise ZqError(f"condition {index}: sweep tables of {pull_up.shape[0]}, "
                      f"{pull_down.shape[0]} and {check.shape[0]} rows")

    # columns: scale, v(zq), i(Vforce), v(mid), i(Eforce), v(vref)
    # Rows run through the seven selects at the low force, then at the high.
    # i(Vforce) is the PU slice 1 current less the bench resistor's, and
    # i(Eforce) the current that PU slice 2 pushes into mid less what the PD
    # slice draws.
    def pu1_current(table):
        out = table.copy()
        out[:, 2] = table[:, 2] + table[:, 1] / BENCH_OHM
        return out

    pull_up = pu1_current(pull_up)
    pull_down = pu1_current(pull_down)
    check = pu1_current(check)

    def select_lines(table, column):
        return [_lines(table, (select, select + 7), (column - 1, column)) for select in range(7)]

    pu1 = select_lines(pull_up, 2)
    mid_up = select_lines(pull_up, 4)
    mid_down = select_lines(pull_down, 4)
    pu1_again = select_lines(pull_down, 2)[0]

    data = {
        "temperature": temperature,
        "vddq": vddq,
        "pu1_base": pu1[0],
        "pu1_bits": [[pu1[bit + 1][0] - pu1[0][0], pu1[bit + 1][1] - pu1[0][1]]
                     for bit in range(6)],
        "mid_base": mid_up[0],
        "mid_pu_bits": [[mid_up[bit + 1][0] - mid_up[0][0], mid_up[bit + 1][1] - mid_up[0][1]]
                        for bit in range(6)],
        "mid_pd_bits": [[mid_down[bit + 1][0] - mid_down[0][0],
                         mid_down[bit + 1][1] - mid_down[0][1]] for bit in range(6)],
        "vref": float(np.mean(pull_up[:, 5])),
    }

    # the same code 0 from both sweeps, and one whole code by superposition
    pu1_scale = abs(pu1[0][0] + pu1[0][1] * vddq / 2)
    if abs(pu1_again[0] - pu1[0][0]) > CHECK_LIMIT * pu1_scale or \
            abs(mid_down[0][0] - mid_up[0][0]) > CHECK_LIMIT * pu1_scale:
        raise ZqError(f"condition {index}: code 0 differs between the two slice sweeps")
    replicas = Replicas({"conditions": [dict(data, trips={"pu": {"straight": 0, "swapped": 0},
                                                          "pd": {"straight": 0, "swapped": 0}})],
                         "bench_ohm": BENCH_OHM, "noise_mv": 0.0})
    condition = replicas.conditions[0]
    worst = 0.0
    for row in check:
        voltage = row[1]
        slice_current = replicas.line_current(condition, "pu1", CHECK_CODE, 0, voltage)
        predicted_mid = replicas.line_current(condition, "mid", CHECK_CODE, CHECK_CODE, voltage)
        for name, measured, predicted in (("PU slice 1", row[2], slice_current),
                                          ("midpoint", row[4], predicted_mid)):
            error = abs(measured - predicted) / abs(slice_current)
            worst = max(worst, error)
            if error > CHECK_LIMIT:
                raise ZqError(f"condition {index}: {name} current at code {CHECK_CODE} is "
                              f"{measured:.6g} A against {predicted:.6g} A by superposition")
    data["superposition_error"] = worst

    # trips, and a search that never crossed
    for comparator in ("pu", "pd"):
        for mode in ("straight", "swapped"):
            key = f"{tag}_trip_{comparator}_{mode}"
            if key not in values:
                raise ZqError(f"condition {index}: no {comparator} {mode} trip in the log")
    steps = [line.split() for line in log.splitlines() if line.startswith(f"zqstep {tag} ")]
    expected = 1 + STRAIGHT_STEPS + SWAPPED_STEPS
    if len(steps) != expected:
        raise ZqError(f"condition {index}: {len(steps)} comparator decisions, expected {expected}")
    decisions = np.array([[float(field) for field in step[2:]] for step in steps])
    for offset, comparator in ((3, "pu"), (5, "pd")):
        for first, last, mode in ((1, 1 + STRAIGHT_STEPS, "straight"),
                                  (1 + STRAIGHT_STEPS, expected, "swapped")):
            above = decisions[first:last, offset - 1]
            if above.min() == above.max():
                raise ZqError(f"condition {index}: the {comparator} {mode} search never "
                              "crossed its trip, which lies outside the window")
    data["trips"] = {comparator: {mode: values[f"{tag}_trip_{comparator}_{mode}"]
                                  for mode in ("straight", "swapped")}
                     for comparator in ("pu", "pd")}
    data["thevenin"] = {"pu": [values[f"{tag}_v0_pu"], values[f"{tag}_r_pu"]],
                        "pd": [values[f"{tag}_v0_pd"], values[f"{tag}_r_pd"]]}
    return data


def characterise(folder, header, netlist, *, vdd, vddq, temperature, sensitivity=False):
    """Replica slices and comparators of zq_cal on transistors, at the run's
    own condition and, with sensitivity, at 0 and 110 C and VDDQ +-5 %.
    Returns a JSON-ready dict for Replicas."""
    folder = pathlib.Path(folder)
    conditions = conditions_for(temperature, vddq, sensitivity)
    for attempt, options in enumerate(SEARCH_OPTIONS):
        deck = characterisation_deck(header, netlist, vdd, vddq, conditions, options)
        try:
            log = run_ngspice(folder, "zq_characterise", deck)
            break
        except ZqError as error:
            if "timestep too small" not in str(error).lower() or attempt == len(SEARCH_OPTIONS) - 1:
                raise
    return {
        "search_options": options,
        "search_attempts": attempt + 1,
        "bench_ohm": BENCH_OHM,
        "noise_mv": NOISE_MV,
        "nominal": {"temperature": float(temperature), "vddq": float(vddq)},
        "conditions": [_parse_condition(folder, log, index, t, v)
                       for index, (t, v) in enumerate(conditions)],
    }


# ---------------------------------------------------------------- replica model

class Replicas:
    """Comparator decisions of zq_cal from characterised slices and trips.

    Each slice's current at a node voltage v is a straight line a + b v,
    which holds within the +-10 mV forced about 0.5 VDDQ and keeps its sign
    beyond.  A code's line is the sum of the base line and its bits' lines,
    which is exact because every cell meets the others only at the forced
    node.  Temperature and VDDQ move each decision margin, as a fraction of
    VDDQ, by linear interpolation between the characterised conditions.
    """

    def __init__(self, data):
        try:
            self.bench_ohm = float(data["bench_ohm"])
            self.noise_mv = float(data["noise_mv"])
            self.conditions = list(data["conditions"])
            nominal = data.get("nominal") or {"temperature": self.conditions[0]["temperature"],
                                              "vddq": self.conditions[0]["vddq"]}
            self.temperature = float(nominal["temperature"])
            self.vddq = float(nominal["vddq"])
            for condition in self.conditions:
                for key in ("pu1_base", "pu1_bits", "mid_base", "mid_pu_bits", "mid_pd_bits",
                            "trips", "vddq", "temperature"):
                    if key not in condition:
                        raise KeyError(key)
        except (KeyError, TypeError, ValueError) as error:
            raise ZqError(f"replica data is incomplete: {error}") from None
        if not self.conditions:
            raise ZqError("replica data holds no condition")

    @staticmethod
    def _line(base, bits, code):
        line = [base[0], base[1]]
        for bit, value in enumerate(code_bits(code)):
            if value:
                line[0] += bits[bit][0]
                line[1] += bits[bit][1]
        return line

    def line_current(self, condition, which, pu_code, pd_code, voltage):
        if which == "pu1":
            line = self._line(condition["pu1_base"], condition["pu1_bits"], pu_code)
            return line[0] + line[1] * voltage
        up = self._line(condition["mid_base"], condition["mid_pu_bits"], pu_code)
        down = self._line([0.0, 0.0], condition["mid_pd_bits"], pd_code)
        return up[0] + down[0] + (up[1] + down[1]) * voltage

    def nodes(self, condition, pu_code, pd_code):
        """zq and mid voltages at these codes."""
        pu1 = self._line(condition["pu1_base"], condition["pu1_bits"], pu_code)
        conductance = 1 / self.bench_ohm - pu1[1]
        if conductance <= 0:
            raise ZqError("PU slice 1 line has no solution against the bench resistor")
        zq = pu1[0] / conductance
        up = self._line(condition["mid_base"], condition["mid_pu_bits"], pu_code)
        down = self._line([0.0, 0.0], condition["mid_pd_bits"], pd_code)
        slope = up[1] + down[1]
        if slope >= 0:
            raise ZqError("midpoint current does not fall with voltage")
        mid = -(up[0] + down[0]) / slope
        return zq, mid

    def margins(self, condition, pu_code, pd_code, swap):
        """Node less trip, as fractions of VDDQ, for the PU and PD comparators."""
        mode = "swapped" if swap else "straight"
        zq, mid = self.nodes(condition, pu_code, pd_code)
        trips = condition["trips"]
        vddq = condition["vddq"]
        return (zq - trips["pu"][mode]) / vddq, (mid - trips["pd"][mode]) / vddq

    def _find(self, temperature, vddq):
        matches = [condition for condition in self.conditions
                   if abs(condition["temperature"] - temperature) < 1e-6
                   and abs(condition["vddq"] - vddq) < 1e-9]
        return matches[0] if matches else None

    def _interpolated(self, pu_code, pd_code, swap, temperature, vddq):
        nominal = self._find(self.temperature, self.vddq)
        if nominal is None:
            raise ZqError("replica data lacks its nominal condition")
        base = np.array(self.margins(nominal, pu_code, pd_code, swap))
        shift = np.zeros(2)
        if temperature is not None and abs(temperature - self.temperature) > 1e-9:
            points = sorted((condition["temperature"], condition) for condition in self.conditions
                            if abs(condition["vddq"] - self.vddq) < 1e-9)
            if len(points) < 2:
                raise ZqError("replica data holds no temperature sensitivity")
            shift += self._along(points, temperature, pu_code, pd_code, swap) - base
        if vddq is not None and abs(vddq - self.vddq) > 1e-9:
            points = sorted((condition["vddq"], condition) for condition in self.conditions
                            if abs(condition["temperature"] - self.temperature) < 1e-6)
            if len(points) < 2:
                raise ZqError("replica data holds no VDDQ sensitivity")
            shift += self._along(points, vddq, pu_code, pd_code, swap) - base
        return base + shift

    def _along(self, points, where, pu_code, pd_code, swap):
        """Margins linear between the two characterised points about where,
        extrapolated from the end pair outside them."""
        keys = [key for key, _ in points]
        upper = int(np.clip(np.searchsorted(keys, where), 1, len(keys) - 1))
        (key_low, low), (key_high, high) = points[upper - 1], points[upper]
        weight = (where - key_low) / (key_high - key_low)
        margin_low = np.array(self.margins(low, pu_code, pd_code, swap))
        margin_high = np.array(self.margins(high, pu_code, pd_code, swap))
        return margin_low + weight * (margin_high - margin_low)

    def compare(self, pu_code, pd_code, swap, rng, temperature=None, vddq=None):
        """cmp_pu, cmp_pd of zq_cal: straight, high when the node is above its
        trip; swapped, high when it is below."""
        margin = self._interpolated(pu_code, pd_code, bool(swap), temperature, vddq)
        supply = self.vddq if vddq is None else vddq
        noise = np.array([_gauss(rng), _gauss(rng)]) * self.noise_mv * 1e-3 / supply
        above = margin + noise > 0
        if swap:
            above = ~above
        return int(above[0]), int(above[1])


def _gauss(rng):
    if rng is None:
        return 0.0
    if hasattr(rng, "standard_normal"):
        return float(rng.standard_normal())
    return float(rng.gauss(0.0, 1.0))


# ---------------------------------------------------------------- zq_ctrl RTL

def run_rtl(data, folder, seed, simulator="icarus"):
    """One calibration of the zq_ctrl RTL from reset against these replicas;
    returns its codes, time-out flag and step count."""
    import shutil

    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    tools = {"icarus": ("iverilog", "vvp"), "verilator": ("verilator",)}[simulator]
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise ZqError(f"{' and '.join(missing)} must be on PATH")
    folder = pathlib.Path(folder)
    build = folder / f"rtl_{simulator}"
    replicas_path = folder / "replicas.json"
    result_path = folder / "rtl_result.json"
    replicas_path.write_text(json.dumps(data))
    if result_path.exists():
        result_path.unlink()

    runner = get_runner(simulator)
    runner.build(sources=[ROOT / "rtl" / "zq_ctrl.sv"], hdl_toplevel="zq_ctrl",
                 build_dir=build, always=True, log_file=build / "build.log")
    # The simulator's Python takes its module path from this process.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    results = runner.test(test_module="rotdq.zq_rtl", hdl_toplevel="zq_ctrl",
                          build_dir=build, test_dir=build, log_file=build / "test.log",
                          extra_env={"ZQ_REPLICAS": str(replicas_path),
                                     "ZQ_RESULT": str(result_path),
                                     "ZQ_SEED": str(int(seed))})
    try:
        tests, failed = get_results(results)
    except RuntimeError as error:
        raise ZqError(f"zq_ctrl RTL run: {error}; see {build}/test.log") from None
    if tests != 1 or failed:
        raise ZqError(f"zq_ctrl RTL run: {failed} of {tests} cases failed; see {build}/test.log")
    if not result_path.is_file():
        raise ZqError("zq_ctrl RTL run wrote no result")
    return json.loads(result_path.read_text())


# ---------------------------------------------------------------- array measurement

def _two_codes(code):
    """DC sweep arguments visiting the reset code and code, in that order."""
    if code == RESET_CODE:
        return f"{RESET_CODE} {RESET_CODE + 1} 1"
    return f"{RESET_CODE} {code} {code - RESET_CODE}"


def array_deck(header, netlist, vdd, vddq, drv_code, odt_code):
    """Both arrays at 0.5 VDDQ, at the reset code and the calibrated code,
    behind an idle zq_cal placed first, so that it draws the same mismatch
    as in the characterisation deck."""
    bits = []
    for prefix, supply, source in (("c", "vdd", "driver_code"), ("t", "vddq", "termination_code")):
        for bit in range(6):
            bits.append(f"B{prefix}{bit}  {prefix}_bit{bit}  0  V = {{{supply}}} * "
                        f"(floor((v({source}) + 0.5) / {2 ** bit}) - 2 * floor((v({source}) + 0.5) / "
                        f"{2 ** (bit + 1)}))")
            bits.append(f"R{prefix}{bit}  {prefix}_bit{bit}  {prefix}{bit}  50")
    idle = " ".join(["0"] * 12)
    return f"""zq array measurement at the calibrated codes
.include {header}
.include {netlist}

* ---------------------------------------------------------------- supplies
Vvdd      vdd      0      {vdd}
Vvddq     vddq     0      {vddq}
Vvss      vss      0      0

* ---------------------------------------------------------------- idle zq_cal
Xzq       {idle} 0 0 zq cmp_pu cmp_pd vddq vdd vss zq_cal
Rbench    zq       0      {BENCH_OHM}

* ---------------------------------------------------------------- codes
* din low and en high turn the arrays' legs on.
Vdriver_code      driver_code      0  {RESET_CODE}
Vtermination_code termination_code 0  {RESET_CODE}
{chr(10).join(bits)}
Vdin      din_src  0      0
Rdin      din_src  din    50
Ven       en_src   0      {vddq}
Ren       en_src   en     50

* ---------------------------------------------------------------- arrays at 0.5 VDDQ
Xdriver   din c0 c1 c2 c3 c4 c5 pad_driver vddq vdd vss drv_array
Xtermination en t0 t1 t2 t3 t4 t5 pad_termination vddq vss odt_array
Vpad_driver pad_driver 0  {vddq / 2}
Vpad_termination pad_termination 0 {vddq / 2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
dc Vdriver_code {_two_codes(drv_code)} Vtermination_code {_two_codes(odt_code)}
wrdata arrays.txt i(Vpad_driver) i(Vpad_termination) v(xzq.vref) v(vddq) v(driver_code) v(termination_code)
.endc
.end
"""


def measure_arrays(folder, header, netlist, vdd, vddq, drv_code, odt_code):
    """Pull-down and termination resistance at the reset code and at the
    calibrated codes, and the idle zq_cal's vref for the mismatch check."""
    folder = pathlib.Path(folder)
    run_ngspice(folder, "zq_arrays", array_deck(header, netlist, vdd, vddq, drv_code, odt_code))
    table = read_table(folder / "arrays.txt", 6)
    if table.shape[0] != 4:
        raise ZqError(f"array sweep gave {table.shape[0]} points, expected 4")
    pad = vddq / 2
    driver = {}
    termination = {}
    for row in table:
        driver_code, termination_code = int(round(row[5])), int(round(row[6]))
        if row[1] >= 0 or row[2] <= 0:
            raise ZqError("an array carries no current at 0.5 VDDQ")
        driver[driver_code] = float(pad / -row[1])
        termination[termination_code] = float((row[4] - pad) / row[2])
    for name, values, code in (("driver", driver, drv_code), ("termination", termination, odt_code)):
        if code not in values or RESET_CODE not in values:
            raise ZqError(f"{name} sweep missed code {code} or {RESET_CODE}")
    return {
        "ron": driver[drv_code],
        "rtt": termination[odt_code],
        "ron_untrimmed": driver[RESET_CODE],
        "rtt_untrimmed": termination[RESET_CODE],
        "vref": float(table[0, 3]),
    }


# ---------------------------------------------------------------- bench

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
             "SIGNOFF_VDDQ", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ZqError("run by signoff (missing " + ", ".join(missing) + ")")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddq = float(os.environ["SIGNOFF_VDDQ"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    except ValueError as error:
        raise ZqError(f"garbled setting: {error}") from None
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], vdd, vddq, temperature, seed)


def report(name, value):
    print(f"{name} = {value:.6g}")


# The idle zq_cal of the array deck must show the characterised vref to
# within this, or the two decks drew different mismatch.
VREF_MATCH = 20e-6


def main():
    folder, header, netlist, vdd, vddq, temperature, seed = environment()
    spent = [cost.cpu_seconds()]
    data = characterise(folder, header, netlist, vdd=vdd, vddq=vddq, temperature=temperature)
    spent.append(cost.cpu_seconds())
    result = run_rtl(data, folder, seed)
    spent.append(cost.cpu_seconds())
    arrays = measure_arrays(folder, header, netlist, vdd, vddq,
                            result["drv_code"], result["odt_code"])
    spent.append(cost.cpu_seconds())

    condition = data["conditions"][0]
    if abs(arrays["vref"] - condition["vref"]) > VREF_MATCH:
        raise ZqError(f"vref {arrays['vref']:.6f} V in the array deck against "
                      f"{condition['vref']:.6f} V characterised: the decks' mismatch differs")

    ron = arrays["ron"]
    rtt = arrays["rtt"]
    trips = condition["trips"]
    report("ron_ohm", ron)
    report("rtt_ohm", rtt)
    report("ron_untrimmed_ohm", arrays["ron_untrimmed"])
    report("rtt_untrimmed_ohm", arrays["rtt_untrimmed"])
    report("ron_error_pct", 100 * abs(ron / DRIVER_OHM - 1))
    report("rtt_error_pct", 100 * abs(rtt / TERMINATION_OHM - 1))
    report("drv_code", result["drv_code"])
    report("odt_code", result["odt_code"])
    report("timeout", result["timeout"])
    report("steps", result["steps"])
    report("search_attempts", data["search_attempts"])
    for comparator in ("pu", "pd"):
        straight, swapped = trips[comparator]["straight"], trips[comparator]["swapped"]
        report(f"{comparator}_offset_mv", 1e3 * (vddq / 2 - straight))
        report(f"{comparator}_residue_mv", 1e3 * ((straight + swapped) / 2 - vddq / 2))
    report("vref_error_mv", 1e3 * (condition["vref"] - vddq / 2))

    # cost by step, with the simulators each step waited for
    for name, before, after in zip(("characterise", "rtl", "arrays"), spent, spent[1:]):
        report(f"{name}_cpu_s", after - before)
    report("cpu_s", cost.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ZqError, OSError, ValueError, KeyError) as error:
        print(f"zq: {error}", file=sys.stderr)
        sys.exit(1)
