# ------------------------------------------------------------------------------
# model.py     bit-by-bit lane model from characterised edges
# ------------------------------------------------------------------------------
"""Bit-by-bit model of one rotdq lane at one corner.

The slicer-input waveform is the superposition of edge responses, one for
every transition of the transmitted bits, with separate rising and falling
responses because the pseudo-open-drain driver falls through its own
pull-down and rises through the far-end termination:

    v(t) = VL + dV * ( b[k0-1] + sum over k >= k0 of
                       r_p(t - tk)   where bit k rises,
                      -f_p(t - tk)   where bit k falls )

with tk = k * UI the ideal transmit clock edge that launches bit k, p the
parity of its slot (even slots start on a falling clock edge, odd slots on a
rising one) and r, f normalised step responses from transistor runs.  Each
aggressor adds its own coupled rising or falling response for every
transition of its PRBS15, weighted between the victim-low and victim-high
responses by the victim's normalised level.

The rising-edge slicer decides at 2m * UI + Srise(code) and the falling-edge
slicer at (2m + 1) * UI + Sfall(code), where S is the absolute sampling
instant of the strobe code, measured from the same transmit clock edge
against the data crossing at the slicer input.  A decision is

    v(t + j) + noise > vref(code) + offset(slicer)

Temperature and VDDQ move the resistances, the Vref table, the data edge
delay and the sampling instants linearly about the corner, by the
sensitivities stored with the parameters.  Those were taken with VDD moving
by the same ratio as VDDQ, as it does between corners, so the strobe path's
delay follows a VDDQ ramp too.

ngspice's devices are silent in transient, so noise, jitter and offset are
stated, not simulated.  The model holds four terms:

    random noise        3 mV rms at the slicer input
    random jitter       3 ps rms on every sampling instant
    supply jitter       bounded, 20 mV p-p on VDD times the untracked delay's
                        supply sensitivity at the strobe code in use
    slicer offsets      +-1.5 sqrt(2) x 4 mV, rising-edge slicer high

The random terms are the plan's eye budget's noise and jitter, and margins
take them at 1e-12.  The supply term is added linearly: margins move the
instant by half of it either way, and every decision of the lane takes the
end of that window which lies worse for the bit sampled.  The offsets put
the difference of the two slicers at 3 sigma of a difference of two draws.
Units are SI throughout.
"""
import dataclasses
import functools
import json
import math
import pathlib
import random

import numpy as np

# ---------------------------------------------------------------- constants
# No filter in the design has been shown by a transistor run to reduce supply
# noise, so the supply term takes the plan's floor of 20 mV p-p on VDD.
# Benches share no result, so the offset sigma is the most that the slicer
# offset row lets pass (4 mV), not one run's figure (2.48 mV at tt in the CI
# run of ad1d472, schematic).
UI              = 500e-12
NOISE_MV        = 3.0        # stated input-referred noise, rms
JITTER_PS       = 3.0        # stated sampling jitter, rms
SUPPLY_NOISE_MV = 20.0       # stated VDD noise above the recalibration's bandwidth, p-p
OFFSET_SIGMA_MV = 4.0        # stated slicer offset sigma, the offset row's limit
OFFSET_SIGMAS   = 3.0        # offset difference of the two slicers, in its own sigmas
Q_TARGET        = 7.034      # one-sided Gaussian tail of 1e-12
FORMAT          = "rotdq.model/1"
CODE_LIMITS     = {"driver": 63, "termination": 63, "vref": 63, "strobe": 255}
AGGRESSOR_SEEDS  = (0x1ACE, 0x2B0B)
AGGRESSOR_OFFSET = 0.275e-9  # aggressor edge start after a model slot edge, lane bench timing
TX_PIPE_BITS    = 8          # bits from d[7:0] to the line, one tx_clk250 cycle
RX_LAG_CYCLES   = 2          # cycles from a byte's slots to its return
PRBS15_PERIOD   = 32767


class ParameterError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


class ModelError(RuntimeError):
    """A request the model cannot answer from its parameters."""


# ---------------------------------------------------------------- codes

@dataclasses.dataclass(frozen=True)
class Codes:
    driver:      int        # 0..63
    termination: int        # 0..63
    vref:        int        # 0..63
    strobe:      int        # 0..255

    def __post_init__(self):
        for name, limit in CODE_LIMITS.items():
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise ValueError(f"code {name} must be an integer, got {value!r}")
            if not 0 <= value <= limit:
                raise ValueError(f"code {name} = {value} lies outside 0..{limit}")


# ---------------------------------------------------------------- aggressor pattern

@functools.lru_cache(maxsize=8)
def prbs15_period(seed):
    """One period of the bench aggressors' PRBS15 (x^15 + x^14 + 1)."""
    state = seed & 0x7FFF or 1
    bits = np.empty(PRBS15_PERIOD, dtype=np.int8)
    for index in range(PRBS15_PERIOD):
        new = ((state >> 14) ^ (state >> 13)) & 1
        state = ((state << 1) | new) & 0x7FFF
        bits[index] = new
    bits.setflags(write=False)
    return bits


def prbs15(count, seed):
    period = prbs15_period(seed)
    return np.resize(period, count)


# ---------------------------------------------------------------- parameter file

def _number(data, path):
    value = data
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ParameterError(f"parameter {path} is missing")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"parameter {path} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"parameter {path} is not finite")
    return float(value)


def _vector(data, path, length=None, minimum=2):
    value = data
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ParameterError(f"parameter {path} is missing")
        value = value[key]
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"parameter {path} is not a list of numbers") from None
    if array.ndim != 1:
        raise ParameterError(f"parameter {path} is not a flat list")
    if length is not None and array.size != length:
        raise ParameterError(f"parameter {path} holds {array.size} values, {length} expected")
    if array.size < minimum:
        raise ParameterError(f"parameter {path} holds {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"parameter {path} holds a non-finite value")
    return array


@dataclasses.dataclass(frozen=True)
class Response:
    """A response sampled on a uniform time axis starting at start."""

    start:  float
    step:   float
    values: np.ndarray

    def __post_init__(self):
        times = self.start + self.step * np.arange(self.values.size)
        object.__setattr__(self, "times", times)

    def at(self, offsets, before, after):
        """Linear interpolation, held at before and after outside the axis."""
        return np.interp(offsets, self.times, self.values, left=before, right=after)

    @property
    def end(self):
        return self.start + self.step * (self.values.size - 1)


def _response(data, path):
    start = _number(data, f"{path}.start")
    step = _number(data, f"{path}.step")
    if step <= 0:
        raise ParameterError(f"parameter {path}.step must be positive")
    values = _vector(data, f"{path}.values", minimum=8)
    return Response(start, step, values)


class Parameters:
    """Characterised parameters of one corner, read from a JSON file."""

    def __init__(self, data):
        if not isinstance(data, dict):
            raise ParameterError("the parameter file does not hold an object")
        if data.get("format") != FORMAT:
            raise ParameterError(f"format is {data.get('format')!r}, {FORMAT!r} expected")
        for key in ("corner", "origin", "generated_by"):
            if not isinstance(data.get(key), str) or not data[key]:
                raise ParameterError(f"parameter {key} is missing or not text")
        self.data = data
        self.corner = data["corner"]
        self.origin = data["origin"]
        self.vdd = _number(data, "vdd")
        self.vddq = _number(data, "vddq")
        self.temperature = _number(data, "temperature")
        if _number(data, "ui") != UI:
            raise ParameterError(f"ui is {data['ui']}, the model runs at {UI}")

        # levels
        self.driver_ohm = _vector(data, "levels.driver_ohm", 64)
        self.termination_ohm = _vector(data, "levels.termination_ohm", 64)
        self.line_ohm = _number(data, "levels.line_ohm")
        self.high_drop = _number(data, "levels.high_drop_v")
        if np.any(self.driver_ohm <= 0) or np.any(self.termination_ohm <= 0) or self.line_ohm < 0:
            raise ParameterError("levels hold a resistance that is not positive")

        # edges
        self.edge_driver = int(_number(data, "edges.driver"))
        self.edge_termination = int(_number(data, "edges.termination"))
        self.rise = [_response(data, f"edges.rise_{parity}") for parity in ("even", "odd")]
        self.fall = [_response(data, f"edges.fall_{parity}") for parity in ("even", "odd")]
        for response in self.rise + self.fall:
            if abs(response.values[0]) > 0.02 or abs(response.values[-1] - 1) > 0.02:
                raise ParameterError("an edge response does not run from 0 to 1")

        # crosstalk
        self.crosstalk = {}
        for aggressor in ("a", "b"):
            for edge in ("rise", "fall"):
                for victim in ("high", "low"):
                    key = (aggressor, edge, victim)
                    self.crosstalk[key] = _response(
                        data, f"crosstalk.{aggressor}.{edge}_{victim}")

        # Vref, slicers
        self.vref_table = _vector(data, "vref.volts", 64)
        self.nominal_offset = (_number(data, "slicer.offset_rise_v"),
                               _number(data, "slicer.offset_fall_v"))
        self.offset = stated_offsets()

        # strobe
        self.strobe_delay = _vector(data, "strobe.delay", 256)
        self.anchor_codes = _vector(data, "strobe.anchor_codes", 3, 3)
        self.anchor_rise = _vector(data, "strobe.anchor_rise", 3, 3)
        self.anchor_fall = _vector(data, "strobe.anchor_fall", 3, 3)
        if np.any(np.diff(self.anchor_codes) <= 0) or self.anchor_codes[0] < 0 \
                or self.anchor_codes[-1] > 255:
            raise ParameterError("strobe anchor codes must rise within 0..255")

        # sensitivities
        self.sensitivity = {}
        for variable in ("temperature", "vddq"):
            base = f"sensitivity.{variable}"
            self.sensitivity[variable] = {
                "level_codes":       _vector(data, f"{base}.level_codes", 2, 2),
                "driver_rel":        _vector(data, f"{base}.driver_rel", 2, 2),
                "termination_rel":   _vector(data, f"{base}.termination_rel", 2, 2),
                "high_drop":         _number(data, f"{base}.high_drop_v"),
                "vref_codes":        _vector(data, f"{base}.vref_codes", 2, 2),
                "vref":              _vector(data, f"{base}.vref_v", 2, 2),
                "strobe_codes":      _vector(data, f"{base}.strobe_codes", 2, 2),
                "sample":            _vector(data, f"{base}.sample_s", 2, 2),
                "data":              _number(data, f"{base}.data_s"),
            }
        codes = self.sensitivity["vddq"]["strobe_codes"]
        if codes[1] <= codes[0]:
            raise ParameterError("sensitivity.vddq.strobe_codes must rise")
        self.zq = data.get("zq")

    # ------------------------------------------------------------ file

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: no such parameter file")
        try:
            data = json.loads(path.read_text())
        except (UnicodeDecodeError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: not a JSON file ({error})") from None
        try:
            return cls(data)
        except ParameterError as error:
            raise ParameterError(f"{path}: {error}") from None

    def save(self, path):
        pathlib.Path(path).write_text(json.dumps(self.data, indent=1) + "\n")

    @property
    def synthetic(self):
        return self.origin.startswith("synthetic")

    # ------------------------------------------------------------ conditions

    def deltas(self, temperature=None, vddq=None):
        temperature = self.temperature if temperature is None else float(temperature)
        vddq = self.vddq if vddq is None else float(vddq)
        return temperature - self.temperature, vddq - self.vddq, vddq

    def _shift(self, name, codes_key, code, dt, dv):
        """Linear sensitivity over code at the two characterised codes."""
        total = 0.0
        for variable, delta in (("temperature", dt), ("vddq", dv)):
            if delta == 0:
                continue
            table = self.sensitivity[variable]
            total += delta * float(np.interp(code, table[codes_key], table[name]))
        return total

    # ------------------------------------------------------------ levels

    def resistances(self, driver, termination, temperature=None, vddq=None):
        """Pull-down, line and termination resistance at the low level."""
        dt, dv, _ = self.deltas(temperature, vddq)
        pull_down = self.driver_ohm[driver] * (1 + self._shift("driver_rel", "level_codes", driver, dt, dv))
        termination_ohm = self.termination_ohm[termination] * \
            (1 + self._shift("termination_rel", "level_codes", termination, dt, dv))
        return pull_down, self.line_ohm, termination_ohm

    def levels(self, driver, termination, temperature=None, vddq=None):
        """High and low level at the slicer input.

        VL = VDDQ * (Rd + Rline) / (Rd + Rline + Rtt), and the high level lies
        a characterised drop below VDDQ (leakage of the idle pull-down).
        """
        dt, dv, supply = self.deltas(temperature, vddq)
        pull_down, line, termination_ohm = self.resistances(driver, termination, temperature, vddq)
        low = supply * (pull_down + line) / (pull_down + line + termination_ohm)
        drop = self.high_drop + sum(delta * self.sensitivity[name]["high_drop"]
                                    for name, delta in (("temperature", dt), ("vddq", dv)))
        return supply - drop, low

    def vref(self, code, temperature=None, vddq=None):
        dt, dv, _ = self.deltas(temperature, vddq)
        return float(self.vref_table[code]) + self._shift("vref", "vref_codes", code, dt, dv)

    # ------------------------------------------------------------ edges

    def edge_stretch(self, driver, termination):
        """Time scale of the rising and falling edges against the characterised codes.

        The rise charges the line through the termination and the fall
        discharges it through the pull-down and termination in parallel.
        """
        def parallel(a, b):
            return a * b / (a + b)

        drive = self.driver_ohm[driver] + self.line_ohm
        drive_ref = self.driver_ohm[self.edge_driver] + self.line_ohm
        rise = self.termination_ohm[termination] / self.termination_ohm[self.edge_termination]
        fall = parallel(drive, self.termination_ohm[termination]) / \
            parallel(drive_ref, self.termination_ohm[self.edge_termination])
        return rise, fall

    def data_delay(self, temperature=None, vddq=None):
        dt, dv, _ = self.deltas(temperature, vddq)
        return dt * self.sensitivity["temperature"]["data"] + dv * self.sensitivity["vddq"]["data"]

    # ------------------------------------------------------------ sampling

    def sampling_instants(self, strobe, temperature=None, vddq=None):
        """Absolute sampling instants (rising-edge slicer, falling-edge slicer).

        The delay table gives every code relative to the others, and the
        three anchors, found by sliding a data step across the slicer clock,
        give the absolute instant; the anchor offset is interpolated linearly
        between anchors and held beyond them.
        """
        dt, dv, _ = self.deltas(temperature, vddq)
        base = self.strobe_delay[strobe]
        anchor_delay = self.strobe_delay[self.anchor_codes.astype(int)]
        shift = self._shift("sample", "strobe_codes", strobe, dt, dv)
        rise = base + float(np.interp(strobe, self.anchor_codes, self.anchor_rise - anchor_delay))
        fall = base + float(np.interp(strobe, self.anchor_codes, self.anchor_fall - anchor_delay))
        return rise + shift, fall + shift

    def supply_sensitivity(self, strobe):
        """Untracked delay's shift per volt of supply at a strobe code, s/V.

        The sampling instant's shift holds the data crossing's shift as the
        strobe's own transmit side, so the difference is the receive side of
        the strobe path alone.  Beyond the two characterised codes the line
        goes on growing with code, so the difference is extrapolated along
        it rather than held.
        """
        table = self.sensitivity["vddq"]
        codes, sample = table["strobe_codes"], table["sample"]
        slope = (sample[1] - sample[0]) / (codes[1] - codes[0])
        return float(sample[0] + slope * (float(strobe) - codes[0]) - table["data"])

    def supply_jitter(self, strobe):
        """Bounded sampling jitter from the stated supply noise, p-p, s."""
        return SUPPLY_NOISE_MV * 1e-3 * abs(self.supply_sensitivity(strobe))


def stated_offsets(sigma_mv=OFFSET_SIGMA_MV):
    """Offsets of the rising-edge and falling-edge slicers, V.

    The two slicers share one Vref, so their difference is what costs
    margin.  It is taken at OFFSET_SIGMAS of the difference of two draws
    and split evenly about Vref, the rising-edge slicer high.
    """
    half = OFFSET_SIGMAS * math.sqrt(2.0) * sigma_mv * 1e-3 / 2
    return (half, -half)


# ---------------------------------------------------------------- operating state

class Table:
    """Responses packed end to end on one axis, read by one interpolation.

    Every response is resampled from offset 0 to the longest response's end,
    starting at its value before the edge and ending at its value after it.
    An offset is clamped into its own segment, so each response holds those
    values outside its axis.
    """

    def __init__(self, responses, ends):
        step = min(response.step for response in responses)
        length = max(response.end for response in responses) + step
        grid = np.arange(0.0, length + step / 2, step)
        self.length = grid[-1]
        self.pitch = self.length + 4 * step
        axes, values = [], []
        for number, (response, (before, after)) in enumerate(zip(responses, ends)):
            sampled = response.at(grid, before, after)
            sampled[0], sampled[-1] = before, after
            axes.append(number * self.pitch + grid)
            values.append(sampled)
        self.axis = np.concatenate(axes)
        self.values = np.concatenate(values)

    def at(self, segment, offsets):
        position = segment * self.pitch + np.minimum(np.maximum(offsets, 0.0), self.length)
        return np.interp(position, self.axis, self.values)


@dataclasses.dataclass(frozen=True)
class State:
    """Everything a decision needs at one set of codes and conditions."""

    high:       float
    low:        float
    threshold:  tuple          # (rise, fall) slicer thresholds, V
    sample:     tuple          # (rise, fall) sampling instants, s
    rise:       tuple          # per parity: Response, normalised 0 to 1
    fall:       tuple          # per parity: Response, normalised 0 to 1
    delay:      float          # data edge shift, s
    data:       Table          # rise even, rise odd, -fall even, -fall odd
    coupling:   Table          # per aggressor: rise high, rise low, fall high, fall low
    reach:      float          # longest data response, s
    reach_crosstalk: float     # longest coupled response, s
    jitter:     float = 0.0    # bounded supply jitter, p-p, s


def _stretched(response, factor):
    """Response slowed by factor about the start of its transition."""
    if factor == 1.0:
        return response
    values = response.values
    begin = int(np.argmax(np.abs(values) > 0.02))
    origin = response.start + begin * response.step
    times = response.start + response.step * np.arange(values.size)
    count = int(math.ceil(values.size * max(factor, 1.0)))
    new_times = response.start + response.step * np.arange(count)
    source = origin + (new_times - origin) / factor
    new_values = np.interp(source, times, values, left=values[0], right=values[-1])
    new_values = np.where(new_times < origin, np.interp(new_times, times, values), new_values)
    return Response(response.start, response.step, new_values)


def _negated(response):
    return Response(response.start, response.step, -response.values)


def _coupling_table(parameters):
    table = parameters.__dict__.get("_coupling_table")
    if table is None:
        responses = [parameters.crosstalk[(aggressor, edge, victim)]
                     for aggressor in ("a", "b")
                     for edge in ("rise", "fall")
                     for victim in ("high", "low")]
        table = Table(responses, [(0.0, 0.0)] * len(responses))
        parameters.__dict__["_coupling_table"] = table
    return table


def _edges(parameters, driver, termination):
    rise_factor, fall_factor = parameters.edge_stretch(driver, termination)
    rise = tuple(_stretched(response, rise_factor) for response in parameters.rise)
    fall = tuple(_stretched(response, fall_factor) for response in parameters.fall)
    data = Table(list(rise) + [_negated(response) for response in fall],
                 [(0.0, 1.0)] * 2 + [(0.0, -1.0)] * 2)
    return rise, fall, data


def operating_state(parameters, codes, temperature=None, vddq=None, edge_cache=None):
    """Levels, threshold, instants and edges at one set of codes and conditions.

    edge_cache, a dict, keeps the stretched edges of each driver and
    termination code pair between calls.
    """
    high, low = parameters.levels(codes.driver, codes.termination, temperature, vddq)
    vref = parameters.vref(codes.vref, temperature, vddq)
    sample = parameters.sampling_instants(codes.strobe, temperature, vddq)
    key = (codes.driver, codes.termination)
    if edge_cache is None:
        rise, fall, data = _edges(parameters, *key)
    else:
        if key not in edge_cache:
            edge_cache[key] = _edges(parameters, *key)
        rise, fall, data = edge_cache[key]
    coupling = _coupling_table(parameters)
    return State(
        high=high, low=low,
        threshold=(vref + parameters.offset[0], vref + parameters.offset[1]),
        sample=sample,
        rise=rise, fall=fall,
        delay=parameters.data_delay(temperature, vddq),
        data=data,
        coupling=coupling,
        reach=data.length,
        reach_crosstalk=coupling.length,
        jitter=parameters.supply_jitter(codes.strobe),
    )


# ---------------------------------------------------------------- superposition

def data_level(state, bits, first_index, times):
    """Normalised data waveform (0 low, 1 high) at the given times.

    bits[i] is the bit launched at (first_index + i) * UI, an int8 array;
    bits before the array are taken as its first bit.
    """
    times = np.asarray(times, dtype=float)
    flat = times.reshape(-1) - state.delay
    span = int(math.ceil(state.reach / UI)) + 1
    index = (flat // UI).astype(np.int64)[:, None] + np.arange(1 - span, 1)[None, :]
    local = index - first_index
    change = bits.take(local, mode="clip") - bits.take(local - 1, mode="clip")

    # settled level before the window, then each transition by parity and sense
    segment = (index & 1) + 2 * (change < 0)
    offsets = flat[:, None] - index * UI
    steps = state.data.at(segment, offsets) * (change != 0)
    level = bits.take(local[:, 0] - 1, mode="clip") + steps.sum(axis=1)
    return level.reshape(times.shape)


def crosstalk_sum(state, patterns, offset, times, victim):
    """Voltage both aggressors couple onto the victim's slicer input.

    patterns holds, for aggressors a and b, (bits, first_index, mode): bit i
    changes at (first_index + i) * UI + offset, and mode is "clip" for a
    finite pattern or "wrap" for one period of a repeating one.  victim is
    the victim's normalised level at the same times, which weighs the
    victim-high and victim-low responses.
    """
    times = np.asarray(times, dtype=float)
    flat = times.reshape(-1) - offset
    span = int(math.ceil(state.reach_crosstalk / UI)) + 1
    index = (flat // UI).astype(np.int64)[:, None] + np.arange(1 - span, 1)[None, :]
    offsets = flat[:, None] - index * UI
    weight = np.clip(np.asarray(victim, dtype=float).reshape(-1, 1), 0.0, 1.0)

    total = np.zeros(flat.shape)
    for number, (bits, first_index, mode) in enumerate(patterns):
        local = index - first_index
        change = bits.take(local, mode=mode) - bits.take(local - 1, mode=mode)
        segment = 4 * number + 2 * (change < 0)
        high = state.coupling.at(segment, offsets)
        low = state.coupling.at(segment + 1, offsets)
        total += ((weight * high + (1 - weight) * low) * (change != 0)).sum(axis=1)
    return total.reshape(times.shape)


def slicer_input(state, bits, first_index, patterns, offset, times):
    """Slicer-input voltage: levels, data edges and aggressor coupling."""
    level = data_level(state, bits, first_index, times)
    signal = state.low + (state.high - state.low) * level
    if patterns:
        signal = signal + crosstalk_sum(state, patterns, offset, times, level)
    return signal


# ---------------------------------------------------------------- waveform

@dataclasses.dataclass(frozen=True)
class Waveform:
    time:    np.ndarray      # s, bit k launched at k * UI
    signal:  np.ndarray      # V, slicer input
    vref:    np.ndarray      # V, Vref at the same instants
    bits:    np.ndarray      # bits sent
    sample_rise: float       # s, rising-edge slicer instant after an even slot edge
    sample_fall: float       # s, falling-edge slicer instant after an odd slot edge


def waveform(parameters, bits, codes, *, temperature=None, vddq=None, step=1e-12,
             aggressors=True, aggressor_offset=AGGRESSOR_OFFSET, aggressor_bits=None,
             duration=None):
    """Noise-free slicer-input waveform of the model for a known bit pattern.

    bits[k] is launched at k * UI.  The aggressors carry their own PRBS15
    (seeds 0x1ACE and 0x2B0B) from bit 0, or aggressor_bits, changing at
    k * UI + aggressor_offset; aggressors=False leaves them quiet.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be a list of at least two 0 and 1 values")
    bits = bits.astype(np.int8)
    state = operating_state(parameters, codes, temperature, vddq)
    duration = bits.size * UI if duration is None else float(duration)
    time = np.arange(0.0, duration, float(step))

    level = data_level(state, bits, 0, time)
    signal = state.low + (state.high - state.low) * level
    if aggressors:
        count = bits.size + int(math.ceil(state.reach_crosstalk / UI)) + 2
        if aggressor_bits is None:
            aggressor_bits = [prbs15(count, seed) for seed in AGGRESSOR_SEEDS]
        patterns = [(np.asarray(pattern, dtype=np.int8), 0, "clip") for pattern in aggressor_bits]
        signal = signal + crosstalk_sum(state, patterns, aggressor_offset, time, level)
    vref = np.full(time.shape, parameters.vref(codes.vref, temperature, vddq))
    return Waveform(time=time, signal=signal, vref=vref, bits=bits,
                    sample_rise=state.sample[0], sample_fall=state.sample[1])


# ---------------------------------------------------------------- closed-loop lane

@dataclasses.dataclass(frozen=True)
class View:
    """Pattern tables of one slicer at one sampling instant."""

    lead:           int      # newest data bit of the pattern, after the slot
    level:          list     # normalised level of each pattern
    level_slope:    list     # its time slope, 1/s
    aggressor_lead: int
    coupled:        list     # per aggressor: high, high slope, low, low slope


class Decider:
    """Decisions of both slicers at one set of codes, from pattern tables.

    Every slot of one parity samples at the same phase of the bit grid, so
    its noise-free input is a function of the last few bits alone: the data
    bits in reach of its instant and, for each aggressor, its own bits.
    Tables over those patterns hold the value and its time slope, so a
    decision costs a few lookups and random jitter enters through the slope.
    The bounded supply jitter gets its own tables at both ends of its
    window, and cursor names the pattern bit that the instant samples.
    """

    DELTA = 0.25e-12

    def __init__(self, state, span, crosstalk_span, phase, offset, jitter=None):
        self.state = state
        self.low = state.low
        self.swing = state.high - state.low
        self.threshold = state.threshold
        self.jitter = state.jitter if jitter is None else float(jitter)
        self.views = []          # per parity: View at the instant, then at the window's ends
        self.cursor = []         # per parity: pattern bit with the largest share
        shifts = (0.0,) if self.jitter <= 0 else (0.0, -self.jitter / 2, self.jitter / 2)
        for parity in (0, 1):
            instant = parity * UI + state.sample[parity] + phase
            views = []
            for shift in shifts:
                lead, values, slopes = self._data_table(instant + shift - state.delay, parity, span)
                aggressor_lead, tables = self._coupling_tables(instant + shift - offset,
                                                               crosstalk_span)
                views.append(View(lead - parity, values, slopes, aggressor_lead - parity, tables))
            self.views.append(views)
            lone = [views[0].level[1 << bit] for bit in range(span)]
            self.cursor.append(int(np.argmax(lone)))

    @staticmethod
    def _patterns(span):
        """Bits of every pattern, column i the bit i places before the newest."""
        patterns = np.arange(1 << (span + 1))
        return (patterns[:, None] >> np.arange(span + 1)[None, :]) & 1

    def _data_table(self, time, parity, span):
        lead = int(time // UI)
        bits = self._patterns(span)
        change = bits[:, :span] - bits[:, 1:]
        index = lead - np.arange(span)
        segment_rise = index & 1
        results = []
        for shift in (-self.DELTA, 0.0, self.DELTA):
            offsets = time + shift - index * UI
            rise = self.state.data.at(segment_rise, offsets)
            fall = self.state.data.at(segment_rise + 2, offsets)
            steps = np.where(change > 0, rise[None, :], 0.0) + np.where(change < 0, fall[None, :], 0.0)
            results.append(bits[:, span] + steps.sum(axis=1))
        slope = (results[2] - results[0]) / (2 * self.DELTA)
        return lead, results[1].tolist(), slope.tolist()

    def _coupling_tables(self, time, span):
        lead = int(time // UI)
        bits = self._patterns(span)
        change = bits[:, :span] - bits[:, 1:]
        offsets = [time + shift - (lead - np.arange(span)) * UI
                   for shift in (-self.DELTA, 0.0, self.DELTA)]
        tables = []
        for number in (0, 1):
            pair = []
            for victim in (0, 1):          # high, low
                segment_rise = 4 * number + victim
                values = []
                for offset in offsets:
                    rise = self.state.coupling.at(np.full(span, segment_rise), offset)
                    fall = self.state.coupling.at(np.full(span, segment_rise + 2), offset)
                    steps = np.where(change > 0, rise[None, :], 0.0) + \
                        np.where(change < 0, fall[None, :], 0.0)
                    values.append(steps.sum(axis=1))
                pair += [values[1].tolist(), ((values[2] - values[0]) / (2 * self.DELTA)).tolist()]
            tables.append(pair)
        return lead, tables


class Lane:
    """The lane bit by bit, one 250 MHz cycle a call.

    tx byte n occupies wire slots 8n + TX_PIPE_BITS + latency_bits onwards.
    The byte returned at cycle n holds the slots 8g - 1 .. 8g + 6 with
    g = n - RX_LAG_CYCLES: falling-edge slicer first, as des8 orders them.
    noise=False leaves out the random noise and jitter and the supply window.
    """

    TEMPERATURE_STEP = 0.05      # K, conditions closer than this reuse the tables
    VDDQ_STEP        = 0.2e-3    # V

    def __init__(self, parameters, *, seed=1, noise=True, latency_bits=0,
                 strobe_phase_ps=0.0, aggressors=True, aggressor_offset=AGGRESSOR_OFFSET):
        if not isinstance(parameters, Parameters):
            raise ModelError("Lane needs a Parameters object")
        if int(latency_bits) != latency_bits or latency_bits < 0:
            raise ModelError("latency_bits must be a whole number of bits, at least 0")
        self.parameters = parameters
        self.random = random.Random(seed)
        self.noise = bool(noise)
        self.latency = int(latency_bits)
        self.phase = float(strobe_phase_ps) * 1e-12
        self.aggressors = bool(aggressors)
        self.aggressor_offset = float(aggressor_offset)
        self.temperature = parameters.temperature
        self.vddq = parameters.vddq
        self.applied = (self.temperature, self.vddq)
        self.cycles = 0
        self.codes = []                 # codes of each cycle
        self.deciders = {}
        self.edge_cache = {}

        # pattern lengths: the longest edge at any code, and the coupling
        longest = max(max(parameters.edge_stretch(code, code)) for code in range(64))
        reach = max(response.end for response in parameters.rise + parameters.fall)
        self.span = int(math.ceil(reach * max(longest, 1.0) / UI)) + 1
        self.crosstalk_span = int(math.ceil(_coupling_table(parameters).length / UI)) + 1
        self.mask = (1 << (self.span + 1)) - 1

        # wire patterns: entry w holds bits w, w-1, ... as bits 0, 1, ...
        self.patterns = []
        self.pattern = 0
        self.wire_first = 0
        self.aggressor_patterns = [self._periodic_patterns(prbs15_period(seed))
                                   for seed in AGGRESSOR_SEEDS]

    def _periodic_patterns(self, period):
        mask = (1 << (self.crosstalk_span + 1)) - 1
        pattern = 0
        for bit in period[-self.crosstalk_span - 1:]:
            pattern = ((pattern << 1) | int(bit)) & mask
        patterns = []
        for bit in period:
            pattern = ((pattern << 1) | int(bit)) & mask
            patterns.append(pattern)
        return patterns

    # ------------------------------------------------------------ conditions

    def set_conditions(self, temperature=None, vddq=None):
        if temperature is not None:
            self.temperature = float(temperature)
        if vddq is not None:
            self.vddq = float(vddq)
        if abs(self.temperature - self.applied[0]) >= self.TEMPERATURE_STEP or \
                abs(self.vddq - self.applied[1]) >= self.VDDQ_STEP:
            self.applied = (self.temperature, self.vddq)
            self.deciders.clear()
            self.edge_cache.clear()

    def decider(self, codes):
        decider = self.deciders.get(codes)
        if decider is None:
            if len(self.deciders) > 4096:
                self.deciders.clear()
            state = operating_state(self.parameters, codes, *self.applied,
                                    edge_cache=self.edge_cache)
            decider = Decider(state, self.span, self.crosstalk_span, self.phase,
                              self.aggressor_offset, jitter=state.jitter if self.noise else 0.0)
            self.deciders[codes] = decider
        return decider

    def state(self, codes):
        return self.decider(codes).state

    # ------------------------------------------------------------ one cycle

    def cycle(self, tx_byte, codes):
        """One 250 MHz cycle. tx_byte is the byte on ser8's d[7:0] in this
        tx_clk250 cycle, bit 0 first on the wire; the return value is the
        byte des8 presents on q[7:0] at this rx_clk250 edge, bit 0 the
        earliest. codes are the codes applied during the cycle."""
        if not isinstance(codes, Codes):
            raise ModelError("codes must be a model.Codes")
        tx_byte = int(tx_byte)
        if not 0 <= tx_byte <= 255:
            raise ModelError(f"tx_byte {tx_byte} is not a byte")

        # transmit: the first cycle fills the pipe with zeros
        if self.cycles == 0:
            for _ in range(TX_PIPE_BITS + self.latency):
                self._send(0)
        for bit in range(8):
            self._send((tx_byte >> bit) & 1)
        self.codes.append(codes)
        self.cycles += 1

        group = self.cycles - 1 - RX_LAG_CYCLES
        if group < 1:
            return 0
        return self._receive(group)

    def _send(self, bit):
        self.pattern = ((self.pattern << 1) | bit) & self.mask
        self.patterns.append(self.pattern)
        if len(self.patterns) > 8192:
            del self.patterns[:4096]
            self.wire_first += 4096

    def _receive(self, group):
        first_slot = 8 * group - 1
        history = self.codes[-RX_LAG_CYCLES - 2:]
        steady = all(codes == history[0] for codes in history)
        gauss = self.random.gauss
        sent = self.wire_first + len(self.patterns)

        byte = 0
        for position in range(8):
            slot = first_slot + position
            parity = slot & 1

            # codes in force at the slot's instant
            if steady:
                decider = self.decider(history[0])
            else:
                decider = self.decider(self._codes_at(slot * UI))
                instant = slot * UI + decider.state.sample[parity] + self.phase
                decider = self.decider(self._codes_at(instant))

            jitter = gauss(0.0, JITTER_PS * 1e-12) if self.noise else 0.0
            views = decider.views[parity]
            value, pattern = self._value(decider, views[0], slot, jitter, sent)

            # supply jitter: the window's end that lies worse for the sampled bit
            if self.noise and len(views) > 1:
                sampled = (pattern >> decider.cursor[parity]) & 1
                for view in views[1:]:
                    end = self._value(decider, view, slot, jitter, sent)[0]
                    value = min(value, end) if sampled else max(value, end)

            if self.noise:
                value += gauss(0.0, NOISE_MV * 1e-3)
            if value > decider.threshold[parity]:
                byte |= 1 << position
        return byte

    def _value(self, decider, view, slot, jitter, sent):
        """Slicer input of one slot through one view, and its data pattern."""
        wire = slot + view.lead
        if wire >= sent:
            raise ModelError("a sampling instant lies beyond the bits sent, "
                             "later than the model's pipe allows")
        pattern = self.patterns[max(wire - self.wire_first, 0)]
        level = view.level[pattern] + view.level_slope[pattern] * jitter
        value = decider.low + decider.swing * level

        # aggressor coupling, weighed by the victim's level
        if self.aggressors:
            aggressor = slot + view.aggressor_lead
            for number, tables in enumerate(view.coupled):
                code = self.aggressor_patterns[number][aggressor % PRBS15_PERIOD]
                high = tables[0][code] + tables[1][code] * jitter
                low = tables[2][code] + tables[3][code] * jitter
                value += level * high + (1 - level) * low
        return value, pattern

    def _codes_at(self, instant):
        cycle = min(max(int(instant // (8 * UI)), 0), len(self.codes) - 1)
        return self.codes[cycle]

    # ------------------------------------------------------------ ZQ replicas

    def zq_compare(self, pu_code, pd_code, swap):
        """cmp_pu, cmp_pd of zq_cal as section 2 defines them."""
        if not self.parameters.zq:
            raise ModelError("these parameters hold no ZQ replica characterisation")
        from rotdq import zq
        replicas = getattr(self, "_replicas", None)
        if replicas is None:
            replicas = self._replicas = zq.Replicas(self.parameters.zq)
        return replicas.compare(pu_code, pd_code, swap, self.random,
                                self.temperature, self.vddq)


# ---------------------------------------------------------------- margins

@dataclasses.dataclass(frozen=True)
class SlicerMargins:
    timing_left_ui:  float
    timing_right_ui: float
    voltage_high_mv: float
    voltage_low_mv:  float
    instant:         float    # s, sampling instant after its slot edge
    centre:          float    # s, eye centre at the threshold after the same edge


@dataclasses.dataclass(frozen=True)
class Margins:
    timing_left_ui:  float
    timing_right_ui: float
    voltage_high_mv: float
    voltage_low_mv:  float
    rise:            SlicerMargins
    fall:            SlicerMargins
    noise_mv:        float = NOISE_MV
    jitter_ps:       float = JITTER_PS
    supply_noise_mv: float = SUPPLY_NOISE_MV
    supply_jitter_ps: float = 0.0         # p-p, at the strobe code of the margins
    offset_sigma_mv: float = OFFSET_SIGMA_MV

    @property
    def timing_ui(self):
        return min(self.timing_left_ui, self.timing_right_ui)

    @property
    def voltage_mv(self):
        return min(self.voltage_high_mv, self.voltage_low_mv)


def _worst_patterns(state, sampled, times):
    """Lowest 1 and highest 0 over every bit pattern, by a two-state trellis.

    Bit `sampled` is held at 1 (for the lowest) or 0 (for the highest) and
    every other bit in reach of the instants is free.  A transition's
    contribution depends only on the bit and its predecessor, so the extreme
    over all patterns is a shortest path over the bits.
    """
    span = int(math.ceil(state.reach / UI)) + 2
    last = int(np.floor((times.max() - state.delay) / UI))
    first = min(int(np.floor((times.min() - state.delay) / UI)) - span, sampled - 1)
    index = np.arange(first, last + 1)
    offsets = (times - state.delay)[:, None] - index[None, :] * UI
    parity = index & 1
    rise = np.where(parity == 0, state.rise[0].at(offsets, 0.0, 1.0), state.rise[1].at(offsets, 0.0, 1.0))
    fall = np.where(parity == 0, state.fall[0].at(offsets, 0.0, 1.0), state.fall[1].at(offsets, 0.0, 1.0))

    results = []
    for held, sign in ((1, 1.0), (0, -1.0)):
        # cost[s] = sign * normalised level so far, ending in bit state s
        cost = np.stack([np.zeros(times.size), sign * np.ones(times.size)])
        for column, bit_index in enumerate(index):
            stay_low = cost[0]
            stay_high = cost[1]
            to_high = cost[0] + sign * rise[:, column]
            to_low = cost[1] - sign * fall[:, column]
            new_low = np.minimum(stay_low, to_low)
            new_high = np.minimum(stay_high, to_high)
            if bit_index == sampled:
                if held:
                    new_low = np.full(times.size, np.inf)
                else:
                    new_high = np.full(times.size, np.inf)
            cost = np.stack([new_low, new_high])
        results.append(sign * cost.min(axis=0))
    return results[0], results[1]


def _crosstalk_bound(parameters, victim):
    """Largest coupled voltage against the victim level, over pattern and phase.

    For the victim high the most negative sum is returned, for the victim
    low the most positive.  The aggressor phase is free, since margins hold
    for any alignment of the neighbours.
    """
    cache = parameters.__dict__.setdefault("_crosstalk_bound", {})
    if victim in cache:
        return cache[victim]
    sign = -1.0 if victim == "high" else 1.0
    total = 0.0
    phases = np.arange(0.0, UI, 1e-12)
    for aggressor in ("a", "b"):
        rise = parameters.crosstalk[(aggressor, "rise", victim)]
        fall = parameters.crosstalk[(aggressor, "fall", victim)]
        count = int(math.ceil(max(rise.end, fall.end) / UI)) + 2
        offsets = phases[:, None] + UI * np.arange(count)[None, ::-1]
        up = sign * rise.at(offsets, 0.0, 0.0)
        down = sign * fall.at(offsets, 0.0, 0.0)

        # two-state trellis over the aggressor bits, maximising the signed sum
        low = np.zeros(phases.size)
        high = np.zeros(phases.size)
        for column in range(count):
            low, high = np.maximum(low, high + down[:, column]), np.maximum(high, low + up[:, column])
        total += sign * float(np.maximum(low, high).max())
    cache[victim] = total
    return total


def _eye_edges(open_mask, centre_index):
    """First closed index left and right of centre in a boolean opening."""
    closed = np.flatnonzero(~open_mask)
    left = closed[closed <= centre_index]
    right = closed[closed >= centre_index]
    return (left[-1] if left.size else 0), (right[0] if right.size else open_mask.size - 1)


def slicer_margins(parameters, codes, slicer, *, temperature=None, vddq=None,
                   strobe_phase_ps=0.0, step=0.5e-12):
    """Margins of one slicer ('rise' or 'fall') about its sampling point."""
    state = operating_state(parameters, codes, temperature, vddq)
    which = {"rise": 0, "fall": 1}[slicer]
    slot = which
    instant = slot * UI + state.sample[which] + strobe_phase_ps * 1e-12
    threshold = state.threshold[which]
    swing = state.high - state.low
    sigma_n = NOISE_MV * 1e-3
    sigma_j = JITTER_PS * 1e-12
    half = state.jitter / 2

    # the sampled bit carries the largest share of a lone 1 at the instant
    candidates = np.arange(int(np.floor((instant - state.delay - state.reach) / UI)) - 1,
                           int(np.floor((instant - state.delay) / UI)) + 1)
    cursors = []
    for bit in candidates:
        pattern = np.zeros(candidates.size + 4, dtype=np.int8)
        first = candidates[0] - 2
        pattern[bit - first] = 1
        cursors.append(float(data_level(state, pattern, first, np.array([instant]))[0]))
    sampled = int(candidates[int(np.argmax(cursors))])

    # worst eye about the instant, crosstalk bound included
    times = instant + np.arange(-UI, UI + step / 2, step)
    lowest_one, highest_zero = _worst_patterns(state, sampled, times)
    upper = state.low + swing * lowest_one + _crosstalk_bound(parameters, "high")
    lower = state.low + swing * highest_zero + _crosstalk_bound(parameters, "low")

    centre_index = int(round(UI / step))
    slope_upper = np.gradient(upper, step)
    slope_lower = np.gradient(lower, step)

    # voltage margins at the worst instant of the supply window,
    # random jitter through the local slope
    reach = min(int(round(half / step)), centre_index)
    first = centre_index - reach
    worst_upper = first + int(np.argmin(upper[first:centre_index + reach + 1]))
    worst_lower = first + int(np.argmax(lower[first:centre_index + reach + 1]))
    high = upper[worst_upper] - threshold - Q_TARGET * math.hypot(
        sigma_n, slope_upper[worst_upper] * sigma_j)
    low = threshold - lower[worst_lower] - Q_TARGET * math.hypot(
        sigma_n, slope_lower[worst_lower] * sigma_j)

    # timing margins at the threshold, noise through the edge slope
    open_mask = (upper > threshold) & (lower < threshold)
    left_index, right_index = _eye_edges(open_mask, centre_index)

    def edge_sigma(index):
        slope = max(abs(slope_upper[index]) if upper[index] <= threshold else 0.0,
                    abs(slope_lower[index]) if lower[index] >= threshold else 0.0, 1e3)
        return math.hypot(sigma_j, sigma_n / slope)

    left = (centre_index - left_index) * step - half - Q_TARGET * edge_sigma(left_index)
    right = (right_index - centre_index) * step - half - Q_TARGET * edge_sigma(right_index)
    if not open_mask[centre_index]:
        # Outside the eye both margins are the distance to its nearest open
        # phase, or a whole UI where none is open, less the jitter tail; the
        # edge slope there is no crossing and would give an unbounded figure.
        opening = np.flatnonzero(open_mask)
        outside = np.min(np.abs(opening - centre_index)) * step if opening.size else UI
        left = right = -outside - half - Q_TARGET * sigma_j
    centre = times[(left_index + right_index) // 2] - slot * UI

    return SlicerMargins(timing_left_ui=left / UI, timing_right_ui=right / UI,
                         voltage_high_mv=high * 1e3, voltage_low_mv=low * 1e3,
                         instant=instant - slot * UI, centre=centre)


def margins(parameters, codes, *, temperature=None, vddq=None, strobe_phase_ps=0.0):
    """Timing and voltage margins about the sampling point of codes, at 1e-12
    with the stated random noise and jitter, less half the supply jitter
    either way, the worse of the two slicers each."""
    rise = slicer_margins(parameters, codes, "rise", temperature=temperature, vddq=vddq,
                          strobe_phase_ps=strobe_phase_ps)
    fall = slicer_margins(parameters, codes, "fall", temperature=temperature, vddq=vddq,
                          strobe_phase_ps=strobe_phase_ps)
    return Margins(
        timing_left_ui=min(rise.timing_left_ui, fall.timing_left_ui),
        timing_right_ui=min(rise.timing_right_ui, fall.timing_right_ui),
        voltage_high_mv=min(rise.voltage_high_mv, fall.voltage_high_mv),
        voltage_low_mv=min(rise.voltage_low_mv, fall.voltage_low_mv),
        rise=rise, fall=fall,
        supply_jitter_ps=parameters.supply_jitter(codes.strobe) * 1e12)
