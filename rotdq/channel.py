# ------------------------------------------------------------------------------
# channel.py     coupled interposer channel model and ladder
# ------------------------------------------------------------------------------
"""Coupled three-line interposer channel: exact line, ladder and checks.

The channel is a 3 mm run of three copper redistribution lines (aggressor a,
victim v, aggressor b) over a copper return plane.  The exact model is the
distributed multiconductor line with the per-unit-length matrices below.  The
ladder in cells/channel.spice is generated from the same parameters, with the
skin effect and the dielectric loss fitted by R-L and R-C branches.

    python -m rotdq.channel --write cells/channel.spice
    python -m rotdq.channel --plot doc/plots/channel_loss.png
    python -m rotdq.channel --report
"""
import argparse
import functools
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import skrf
from scipy.optimize import nnls

ROOT    = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells/channel.spice"
COMMAND = ".venv/bin/python -m rotdq.channel --write cells/channel.spice"

# ---------------------------------------------------------------- cross-section
# Copper lines 2.0 um wide and 1.2 um thick at a 4.0 um pitch, on 1.5 um of
# oxide over a copper return plane, under a polyimide cover.  The inductance
# and capacitance are estimates for that section, not a field solution.  The
# plane is wide, so its resistance and the mutual resistance are neglected.
# The loss figure is the victim |S21| with all six ports in 50 ohm, so both
# aggressors are terminated.
LENGTH          = 3.0e-3        # m
RESISTANCE_DC   = 8.47e3        # ohm/m, sets 2.0 dB at 1 GHz on the exact line
SKIN_CORNER     = 3.0e9         # Hz, skin depth near the thickness
INDUCTANCE      = 0.300e-6      # H/m, external self inductance
MUTUAL_NEXT     = 0.085e-6      # H/m, adjacent lines
MUTUAL_SECOND   = 0.040e-6      # H/m, a to b across the victim
CAP_GROUND_OUT  = 100e-12       # F/m, aggressor to plane
CAP_GROUND_IN   = 85e-12        # F/m, victim to plane
CAP_COUPLING    = 30e-12        # F/m, adjacent lines
LOSS_TANGENT    = 0.005         # at 1 GHz
DEBYE_LOW       = 1.0e3         # Hz, wideband Debye span
DEBYE_HIGH      = 1.0e12        # Hz
CAP_FREQUENCY   = 1.0e9         # Hz, capacitances are quoted here

# ---------------------------------------------------------------- ladder
SECTIONS        = 8
SKIN_CORNERS    = (7.0e9, 40.0e9)       # Hz, parallel R-L branches
DEBYE_CORNERS   = (2.0e9, 12.0e9)       # Hz, series R-C branches
DEBYE_BAND      = (1.0e9, 2.0e10)       # Hz
FIT_BAND        = (1.0e7, 2.0e10)       # Hz
FIT_POINTS      = 300

# ---------------------------------------------------------------- ports
LINES     = ("a", "v", "b")
PORTS     = ("near_a", "near_v", "near_b", "far_a", "far_v", "far_b")
REFERENCE = 50.0                        # ohm, S-parameter reference
EDGE      = 60e-12                      # s, 0 to 100 % ramp
UNIT      = 500e-12                     # s

# Vector names the AC deck writes, as (output port, driven port)
AC_RESPONSES = {
    "thru":   ("far_v", "near_v"),
    "return": ("near_v", "near_v"),
    "next_a": ("near_v", "near_a"),
    "fext_a": ("far_v", "near_a"),
    "next_b": ("near_v", "near_b"),
    "fext_b": ("far_v", "near_b"),
}


# ---------------------------------------------------------------- line matrices
def inductance_matrix():
    return np.array([[INDUCTANCE,    MUTUAL_NEXT,   MUTUAL_SECOND],
                     [MUTUAL_NEXT,   INDUCTANCE,    MUTUAL_NEXT],
                     [MUTUAL_SECOND, MUTUAL_NEXT,   INDUCTANCE]])


def capacitance_matrix():
    """Maxwell capacitance matrix at CAP_FREQUENCY."""
    ground = np.array([CAP_GROUND_OUT, CAP_GROUND_IN, CAP_GROUND_OUT])
    coupling = np.array([[0.0,          CAP_COUPLING, 0.0],
                         [CAP_COUPLING, 0.0,          CAP_COUPLING],
                         [0.0,          CAP_COUPLING, 0.0]])
    return np.diag(ground + coupling.sum(axis=1)) - coupling


def skin_factor(frequency):
    """Internal impedance over the DC resistance, sqrt(f) above SKIN_CORNER."""
    return np.sqrt(1 + 1j * np.asarray(frequency) / SKIN_CORNER)


def debye_strength():
    """Debye step over its span that gives LOSS_TANGENT at CAP_FREQUENCY."""
    span = np.log(DEBYE_HIGH / DEBYE_LOW)
    return LOSS_TANGENT * span / (np.pi / 2 - LOSS_TANGENT * np.log(DEBYE_HIGH / CAP_FREQUENCY))


def permittivity_factor(frequency):
    """Wideband Debye permittivity, normalised to 1 at CAP_FREQUENCY."""
    def shape(f):
        span = np.log(DEBYE_HIGH / DEBYE_LOW)
        return 1 + debye_strength() * np.log((DEBYE_HIGH + 1j * f) / (DEBYE_LOW + 1j * f)) / span
    return shape(np.asarray(frequency)) / shape(CAP_FREQUENCY).real


def series_impedance(frequency):
    omega = 2 * np.pi * np.asarray(frequency)[:, None, None]
    internal = RESISTANCE_DC * skin_factor(frequency)[:, None, None] * np.eye(3)
    return internal + 1j * omega * inductance_matrix()


def shunt_admittance(frequency):
    omega = 2 * np.pi * np.asarray(frequency)[:, None, None]
    return 1j * omega * permittivity_factor(frequency)[:, None, None] * capacitance_matrix()


# ---------------------------------------------------------------- exact line
def _matrix_function(vectors, values, function):
    return vectors @ (function(values)[..., None] * np.linalg.inv(vectors))


def line_admittance(impedance, admittance, length):
    """Y matrix of a uniform multiconductor line, near ports first.

    With gamma = sqrt(Z Y) and Yc = Z^-1 gamma, the near block is Yc coth(gamma l)
    and the transfer block is -Yc csch(gamma l).  Both stay finite for long or
    very lossy lines, where a chain matrix would overflow.
    """
    values, vectors = np.linalg.eig(impedance @ admittance)
    gamma = np.sqrt(values)
    gamma = np.where(gamma.real < 0, -gamma, gamma)
    characteristic = np.linalg.solve(impedance, _matrix_function(vectors, gamma, lambda g: g))
    coth = _matrix_function(vectors, gamma, lambda g: 1 / np.tanh(g * length))
    csch = _matrix_function(vectors, gamma, lambda g: 1 / np.sinh(g * length))
    self_term = characteristic @ coth
    transfer = -characteristic @ csch
    return np.block([[self_term, transfer], [transfer, self_term]])


def exact_network(frequency):
    """Distributed channel as a scikit-rf six-port in the 50 ohm reference."""
    frequency = np.asarray(frequency, dtype=float)
    y = line_admittance(series_impedance(frequency), shunt_admittance(frequency), LENGTH)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=skrf.network.y2s(y, z0=REFERENCE), z0=REFERENCE, name="exact")


def characteristic_impedance(frequency):
    """Diagonal of the characteristic impedance matrix, per line."""
    impedance = series_impedance(frequency)
    values, vectors = np.linalg.eig(impedance @ shunt_admittance(frequency))
    gamma = np.sqrt(values)
    gamma = np.where(gamma.real < 0, -gamma, gamma)
    admittance = np.linalg.solve(impedance, _matrix_function(vectors, gamma, lambda g: g))
    return np.diagonal(np.linalg.inv(admittance), axis1=-2, axis2=-1)


# ---------------------------------------------------------------- branch fits
def _fit_branches(frequency, target, columns):
    weight = 1 / np.abs(1 + target)
    matrix = np.array(columns).T * weight[:, None]
    goal = target * weight
    solution, _ = nnls(np.vstack([matrix.real, matrix.imag]), np.concatenate([goal.real, goal.imag]))
    return solution


@functools.cache
def skin_fit():
    """Skin factor as 1 + j w tau + sum r_k j w tau_k / (1 + j w tau_k).

    Returns the high-frequency internal time constant tau and the (r_k, tau_k)
    branches, both in units of the DC resistance.
    """
    frequency = np.geomspace(*FIT_BAND, FIT_POINTS)
    omega = 2 * np.pi * frequency
    taus = 1 / (2 * np.pi * np.array(SKIN_CORNERS))
    columns = [1j * omega] + [1j * omega * tau / (1 + 1j * omega * tau) for tau in taus]
    solution = _fit_branches(frequency, skin_factor(frequency) - 1, columns)
    return solution[0], tuple(zip(solution[1:], taus))


@functools.cache
def debye_fit():
    """Permittivity factor as c_inf + sum c_k / (1 + j w tau_k).

    The branches are fitted to the loss alone over DEBYE_BAND, where the
    dielectric loss is large enough to matter, and c_inf then restores the
    real part at CAP_FREQUENCY.
    """
    frequency = np.geomspace(*DEBYE_BAND, FIT_POINTS)
    omega = 2 * np.pi * frequency
    taus = 1 / (2 * np.pi * np.array(DEBYE_CORNERS))
    columns = np.array([(1 / (1 + 1j * omega * tau)).imag for tau in taus]).T
    strengths, _ = nnls(columns, permittivity_factor(frequency).imag)
    omega_reference = 2 * np.pi * CAP_FREQUENCY
    c_infinite = 1 - sum(c / (1 + (omega_reference * tau) ** 2) for c, tau in zip(strengths, taus))
    return c_infinite, tuple(zip(strengths, taus))


def fitted_skin_factor(frequency):
    omega = 2 * np.pi * np.asarray(frequency)
    tau_high, branches = skin_fit()
    return 1 + 1j * omega * tau_high + sum(r * 1j * omega * tau / (1 + 1j * omega * tau)
                                           for r, tau in branches)


def fitted_permittivity_factor(frequency):
    omega = 2 * np.pi * np.asarray(frequency)
    c_infinite, branches = debye_fit()
    return c_infinite + sum(c / (1 + 1j * omega * tau) for c, tau in branches)


# ---------------------------------------------------------------- ladder model
def ladder_network(frequency, sections=SECTIONS):
    """Ladder of pi sections in Python, the same circuit as the netlist."""
    frequency = np.asarray(frequency, dtype=float)
    step = LENGTH / sections
    omega = 2 * np.pi * frequency[:, None, None]
    series = step * (RESISTANCE_DC * fitted_skin_factor(frequency)[:, None, None] * np.eye(3)
                     + 1j * omega * inductance_matrix())
    shunt = step * 1j * omega * fitted_permittivity_factor(frequency)[:, None, None] \
        * capacitance_matrix()

    identity = np.broadcast_to(np.eye(3), series.shape)
    zero = np.zeros_like(series)
    series_chain = np.block([[identity, series], [zero, identity]])
    half_shunt = np.block([[identity, zero], [shunt / 2, identity]])
    chain = half_shunt @ series_chain
    for _ in range(sections - 1):
        chain = chain @ half_shunt @ half_shunt @ series_chain
    chain = chain @ half_shunt

    a, b = chain[:, :3, :3], chain[:, :3, 3:]
    c, d = chain[:, 3:, :3], chain[:, 3:, 3:]
    b_inverse = np.linalg.inv(b)
    y = np.block([[d @ b_inverse, c - d @ b_inverse @ a], [-b_inverse, b_inverse @ a]])
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=skrf.network.y2s(y, z0=REFERENCE), z0=REFERENCE, name="ladder")


# ---------------------------------------------------------------- netlist
def _value(number):
    return f"{number:.6e}"


def netlist(sections=SECTIONS):
    step = LENGTH / sections
    tau_high, skin_branches = skin_fit()
    c_infinite, debye_branches = debye_fit()
    inductance = step * (inductance_matrix() + RESISTANCE_DC * tau_high * np.eye(3))
    capacitance = step * capacitance_matrix()
    rows = []

    def node(line, index):
        if index == 0:
            return f"near_{line}"
        if index == sections:
            return f"far_{line}"
        return f"{line}{index}"

    def element(name, first, second, value):
        rows.append(f"{name:<10} {first:<8} {second:<8} {_value(value)}")

    def capacitor(name, first, second, value):
        element(f"C{name}", first, second, value * c_infinite)
        for index, (strength, tau) in enumerate(debye_branches, start=1):
            inner = f"{name}d{index}"
            element(f"R{name}d{index}", first, inner, tau / (value * strength))
            element(f"C{name}d{index}", inner, second, value * strength)

    def shunt(index, scale):
        for position, line in enumerate(LINES):
            capacitor(f"{line}{index}", node(line, index), "ref",
                      scale * capacitance[position].sum())
        for first, second in ((0, 1), (1, 2)):
            pair = LINES[first] + LINES[second]
            capacitor(f"{pair}{index}", node(LINES[first], index), node(LINES[second], index),
                      -scale * capacitance[first, second])

    def series(index):
        for position, line in enumerate(LINES):
            start, end = node(line, index - 1), node(line, index)
            chain = [start, f"{line}{index}r", f"{line}{index}l"]
            chain += [f"{line}{index}s{k}" for k in range(1, len(skin_branches))] + [end]
            element(f"R{line}{index}", chain[0], chain[1], step * RESISTANCE_DC)
            element(f"L{line}{index}", chain[1], chain[2], inductance[position, position])
            for k, (strength, tau) in enumerate(skin_branches, start=1):
                resistance = step * RESISTANCE_DC * strength
                element(f"R{line}{index}s{k}", chain[1 + k], chain[2 + k], resistance)
                element(f"L{line}{index}s{k}", chain[1 + k], chain[2 + k], resistance * tau)
        for first, second in ((0, 1), (1, 2), (0, 2)):
            coupling = inductance[first, second] / np.sqrt(inductance[first, first]
                                                           * inductance[second, second])
            pair = LINES[first] + LINES[second]
            rows.append(f"{'K' + pair + str(index):<10} {'L' + LINES[first] + str(index):<8} "
                        f"{'L' + LINES[second] + str(index):<8} {coupling:.6f}")

    def title(text):
        rows.extend(["", "* " + "-" * 64 + " " + text])

    title("near end")
    shunt(0, 0.5)
    for index in range(1, sections + 1):
        title(f"section {index}")
        series(index)
        shunt(index, 0.5 if index == sections else 1.0)

    banner = "* " + "-" * 78
    header = [
        banner,
        "* channel.spice     coupled three-line interposer channel",
        banner,
        "* Generated from rotdq/channel.py by",
        f"*   {COMMAND}",
        "* Edit the parameters there and regenerate, because hand edits are lost.",
        "",
        ".subckt channel near_a near_v near_b far_a far_v far_b ref",
    ]
    return "\n".join(header + rows + ["", ".ends channel", ""])


def write_netlist(path=NETLIST):
    pathlib.Path(path).write_text(netlist())


# ---------------------------------------------------------------- ngspice
def run_ngspice(deck, folder):
    """Run one batch deck in folder and return the folder."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise RuntimeError("ngspice is not on the PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run([executable, "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or "Error" in log:
        raise RuntimeError(f"ngspice failed, see {folder / 'run.log'}")
    return folder


def read_wrdata(path, names):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of the named vectors.  A vector written as a
    real and an imaginary column comes back complex.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no ngspice output {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]
                          if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number") from error
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise ValueError(f"{path}: table does not match its header")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: scale is not increasing")

    vectors = {}
    for name in names:
        columns = [index for index, word in enumerate(header) if word == name]
        if len(columns) == 1:
            vectors[name] = table[:, columns[0]]
        elif len(columns) == 2:
            vectors[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            raise ValueError(f"{path}: vector {name} appears {len(columns)} times")
    return scale, vectors


def _copy_node(driven, port):
    """Node of port in the copy of the ladder driven at the port driven."""
    return f"{driven.removeprefix('near_')}_{port}"


def _terminations(driven, source_resistance, loads):
    copy = driven.removeprefix("near_")
    rows = []
    for port in PORTS:
        if port != driven:
            rows.append(f"Rload_{copy}_{port:<7} {_copy_node(driven, port):<10} 0 "
                        f"{loads.get(port, REFERENCE):g}")
    rows.append(f"Rsource_{copy:<9} drive_{copy:<5} {_copy_node(driven, driven):<10} "
                f"{source_resistance:g}")
    return rows


def _instance(driven):
    nodes = " ".join(_copy_node(driven, port) for port in PORTS)
    return f"Xchannel_{driven.removeprefix('near_')} {nodes} 0 channel"


def ac_deck(points_per_decade=67, start=1e7, stop=1e10, netlist_path=NETLIST):
    """Three copies of the ladder, each driven from one near end."""
    rows = ["channel ac: S-parameters of the ladder in 50 ohm",
            f".include {pathlib.Path(netlist_path).resolve()}", ""]
    for driven in ("near_v", "near_a", "near_b"):
        copy = driven.removeprefix("near_")
        rows.append(f"Vsource_{copy:<9} drive_{copy:<5} 0 dc 0 ac 2")
        rows += _terminations(driven, REFERENCE, {})
        rows += [_instance(driven), ""]
    vectors = " ".join(f"v({_copy_node(driven, output)})" for output, driven in AC_RESPONSES.values())
    rows += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"ac dec {points_per_decade} {start:g} {stop:g}",
             f"wrdata ac.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(rows)


def ladder_ac(folder, **options):
    """Run the AC deck; return frequency and the AC_RESPONSES as S-parameters."""
    run_ngspice(ac_deck(**options), folder)
    names = [f"v({_copy_node(driven, output)})" for output, driven in AC_RESPONSES.values()]
    frequency, vectors = read_wrdata(pathlib.Path(folder) / "ac.txt", names)
    responses = {}
    for (key, (output, driven)), name in zip(AC_RESPONSES.items(), names):
        # A driven port holds the incident wave as well as the reflected one
        responses[key] = vectors[name] - 1 if output == driven else vectors[name]
    return frequency, responses


def exact_responses(frequency):
    s = exact_network(frequency).s
    return {key: s[:, PORTS.index(output), PORTS.index(driven)]
            for key, (output, driven) in AC_RESPONSES.items()}


# ---------------------------------------------------------------- transients
def trapezoid(time, start, width, edge=EDGE):
    """Unit pulse with linear edges, width measured between the 50 % points."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return rise - fall


def trapezoid_pwl(start, width, edge=EDGE, amplitude=1.0):
    corners = [(0, 0), (start, 0), (start + edge, amplitude),
               (start + width, amplitude), (start + width + edge, 0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:g}" for t, v in corners) + ")"


def transient_deck(driven, start, width, stop, step, source_resistance, loads,
                   netlist_path=NETLIST):
    rows = ["channel tran: ladder pulse response",
            f".include {pathlib.Path(netlist_path).resolve()}", "",
            f"Vsource_{driven.removeprefix('near_')} drive_{driven.removeprefix('near_')} 0 "
            f"{trapezoid_pwl(start, width)}"]
    rows += _terminations(driven, source_resistance, loads)
    rows += [_instance(driven), ""]
    vectors = " ".join(f"v({_copy_node(driven, port)})" for port in PORTS)
    rows += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             f"tran {step:g} {stop:g} 0 {step:g}",
             f"wrdata tran.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(rows)


def ladder_transient(folder, driven, time, start, width,
                     source_resistance=REFERENCE, loads=None):
    """Ladder port voltages on the uniform grid time, from ngspice."""
    loads = loads or {}
    step = time[1] - time[0]
    run_ngspice(transient_deck(driven, start, width, time[-1] + step, step,
                               source_resistance, loads), folder)
    names = [f"v({_copy_node(driven, port)})" for port in PORTS]
    scale, vectors = read_wrdata(pathlib.Path(folder) / "tran.txt", names)
    if scale[-1] < time[-1]:
        raise ValueError("ngspice transient ended early")
    return {port: np.interp(time, scale, vectors[name]) for port, name in zip(PORTS, names)}


def exact_transient(driven, time, start, width, source_resistance=REFERENCE, loads=None):
    """Exact line port voltages by inverse FFT, same source and loads.

    The record is treated as one period, so the response must settle within
    it.  The DC bin is evaluated at 1 Hz, where the line is already at its DC
    limit, because the modal solution is singular at zero frequency.
    """
    loads = loads or {}
    count = len(time)
    step = time[1] - time[0]
    frequency = np.fft.rfftfreq(count, step)
    frequency[0] = 1.0
    y = line_admittance(series_impedance(frequency), shunt_admittance(frequency), LENGTH)

    conductance = np.array([1 / (source_resistance if port == driven else loads.get(port, REFERENCE))
                            for port in PORTS])
    current = np.zeros((len(frequency), len(PORTS)), dtype=complex)
    current[:, PORTS.index(driven)] = np.fft.rfft(trapezoid(time, start, width)) / source_resistance
    voltage = np.linalg.solve(y + np.diag(conductance), current[..., None])[..., 0]
    return {port: np.fft.irfft(voltage[:, index], count) for index, port in enumerate(PORTS)}


# ---------------------------------------------------------------- measurements
def decibels(value):
    magnitude = np.abs(np.asarray(value))
    if magnitude.size == 0 or not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise ValueError("decibels of an empty, zero or non-finite response")
    return 20 * np.log10(magnitude)


def loss_at(frequency, response, target):
    """Insertion loss in dB at target, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target:g} Hz is outside the sweep")
    return -np.interp(np.log(target), np.log(frequency), decibels(response))


def worst_difference_db(response, reference):
    """Largest magnitude difference in dB between two responses, by point."""
    response, reference = np.asarray(response), np.asarray(reference)
    if response.shape != reference.shape:
        raise ValueError("responses differ in length")
    return np.max(np.abs(decibels(response) - decibels(reference)))


def pulse_errors(response, reference):
    """Peak error over the reference peak, and RMS error over that peak."""
    response, reference = np.asarray(response), np.asarray(reference)
    if response.shape != reference.shape or response.size < 2:
        raise ValueError("pulses differ in length")
    if not (np.all(np.isfinite(response)) and np.all(np.isfinite(reference))):
        raise ValueError("non-finite pulse")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("reference pulse is empty")
    peak_error = abs(np.max(np.abs(response)) - peak) / peak
    rms_error = np.sqrt(np.mean((response - reference) ** 2)) / peak
    return peak_error, rms_error


def crossing_time(time, wave, level):
    """First time wave rises through level, interpolated."""
    above = np.nonzero(np.asarray(wave) >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"no rising crossing of {level:g}")
    index = above[0]
    fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


# ---------------------------------------------------------------- figures
def step_crosstalk(folder, source_resistance, load_resistance):
    """Peak near- and far-end crosstalk on the victim for a step on near_a.

    The step is the leading edge of a long pulse and the peaks are taken before
    its trailing edge.  Every other port is loaded with load_resistance, and
    the results are over the step that the aggressor launches into its line.
    """
    time = np.arange(8192) * 1e-12
    start, width = 200e-12, 4e-9
    loads = {port: load_resistance for port in PORTS}
    launched = load_resistance / (source_resistance + load_resistance)
    window = time < start + width
    results = {}
    for model, waves in (("ladder", ladder_transient(folder, "near_a", time, start, width,
                                                     source_resistance, loads)),
                         ("exact", exact_transient("near_a", time, start, width,
                                                   source_resistance, loads))):
        for end in ("near_v", "far_v"):
            results[model, end] = np.max(np.abs(waves[end][window])) / launched
    return results


def report(folder):
    frequency, ladder = ladder_ac(pathlib.Path(folder) / "ac")
    exact = exact_responses(frequency)
    values = {
        "loss_1g_ladder":      loss_at(frequency, ladder["thru"], 1e9),
        "loss_1g_exact":       loss_at(frequency, exact["thru"], 1e9),
        "loss_10g_ladder":     loss_at(frequency, ladder["thru"], 1e10),
        "loss_worst_delta":    worst_difference_db(ladder["thru"], exact["thru"]),
        "next_1g_ladder":      -loss_at(frequency, ladder["next_a"], 1e9),
        "fext_1g_ladder":      -loss_at(frequency, ladder["fext_a"], 1e9),
        "fext_1g_exact":       -loss_at(frequency, exact["fext_a"], 1e9),
        "resistance_dc":       RESISTANCE_DC * LENGTH,
        "lc_delay":            LENGTH * np.sqrt(inductance_matrix()[1, 1] * capacitance_matrix()[1, 1]),
    }
    impedance = characteristic_impedance(np.array([1e9, 1e10, 1e12]))[:, 1]
    values["z0_1g_magnitude"], values["z0_10g_magnitude"], values["z0_high"] = np.abs(impedance)

    time = np.arange(8192) * 1e-12
    start = 200e-12
    ladder_pulse = ladder_transient(pathlib.Path(folder) / "pulse", "near_v", time, start, UNIT)
    exact_pulse = exact_transient("near_v", time, start, UNIT)
    values["pulse_peak_error"], values["pulse_rms_error"] = pulse_errors(
        ladder_pulse["far_v"], exact_pulse["far_v"])
    half = np.max(exact_pulse["far_v"]) / 2
    values["delay_50"] = crossing_time(time, ladder_pulse["far_v"], half) - (start + EDGE / 2)

    for label, source, load in (("50", REFERENCE, REFERENCE), ("lane", 40.0, 60.0)):
        crosstalk = step_crosstalk(pathlib.Path(folder) / f"step_{label}", source, load)
        for (model, end), value in crosstalk.items():
            values[f"step_{end.split('_')[0]}_{label}_{model}"] = value
    return values


def plot(path, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, ladder = ladder_ac(folder, points_per_decade=100, start=1e7, stop=1e10)
    exact = exact_responses(frequency)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    gigahertz = frequency / 1e9
    upper.plot(gigahertz, decibels(exact["thru"]), color="C0", label="exact line")
    upper.plot(gigahertz, decibels(ladder["thru"]), color="C1", linestyle="--",
               label="ngspice ladder")
    upper.set_ylim(-4, 0)
    upper.set_ylabel("victim |S21|, dB")
    upper.set_title("3 mm interposer channel, 50 ohm ports", fontsize=10)

    for key, label, colour in (("next_a", "near end", "C2"), ("fext_a", "far end", "C3")):
        lower.plot(gigahertz, decibels(exact[key]), color=colour, label=f"{label}, exact")
        lower.plot(gigahertz, decibels(ladder[key]), color="k", linestyle=":", linewidth=1,
                   label=f"{label}, ladder")
    lower.set_ylim(-70, -10)
    lower.set_xlim(0, 10)
    lower.set_xlabel("frequency, GHz")
    lower.set_ylabel("crosstalk from a, dB")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, ncol=2, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


# ---------------------------------------------------------------- command line
def main():
    parser = argparse.ArgumentParser(description="Interposer channel model and ladder.")
    parser.add_argument("--write", metavar="NETLIST", help="write the ladder subcircuit")
    parser.add_argument("--plot", metavar="PNG", help="plot S21 and crosstalk")
    parser.add_argument("--report", action="store_true", help="print the channel figures")
    parser.add_argument("--work", default=str(ROOT / "build/sim/channel"),
                        help="folder for the ngspice runs")
    arguments = parser.parse_args()
    if not (arguments.write or arguments.plot or arguments.report):
        parser.error("nothing to do")
    if arguments.write:
        write_netlist(arguments.write)
    if arguments.plot:
        plot(arguments.plot, pathlib.Path(arguments.work) / "plot")
    if arguments.report:
        for name, value in report(arguments.work).items():
            print(f"{name:<24} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
