# ------------------------------------------------------------------------------
# characterise        model parameters from block runs at one corner
# ------------------------------------------------------------------------------
"""Parameters of the bit-by-bit model from transistor runs at one corner.

Every deck includes the sign-off header and the cells at the corner, so the
model sees exactly the blocks that the lane bench simulates.  The runs are,
one module each:

    levels     DC: pull-down, line and termination resistance against code,
               and the high level
    vref       DC: Vref over the 64 codes
    link       transient: rising and falling edges of each slot parity at the
               slicer input, launched by ser_hrmux from the bench clock, then
               each aggressor's edges with the victim high and with it low
    slicer     transients: a clocked bisection of each slicer's offset on a
               bench Vref, and its decision instant after its clock pin
    strobe     transients: the code table of the strobe path on a bench
               strobe, and the whole strobe path from the bench clock to the
               slicer clock pins at the line's reset code, des8 as the load
    drift      at 0 and 110 C and at both supplies 5 % low and high: levels
               and Vref at two codes (DC), the data crossing and the strobe
               delay at two codes (transients)

The absolute sampling instant of a code is the whole path's delay from the
slot start to the slicer clock pin at the reset code, plus the code table's
step from the reset code to it, plus the slicer's decision instant after
its pin.  The model reads it at three anchor codes and interpolates.
"""
import pathlib

import numpy as np

from rotdq import model
from rotdq.characterise import drift as drift_runs
from rotdq.characterise import levels as level_runs
from rotdq.characterise import link as link_runs
from rotdq.characterise import slicer as slicer_runs
from rotdq.characterise import strobe as strobe_runs
from rotdq.characterise.decks import (COSTS, COUNTS, CharacteriseError, Conditions,
                                      RESPONSE_STEP, UI, reset_costs, spiceinit, wrap)
from rotdq.characterise.vref import characterise_vref

__all__ = ["CharacteriseError", "Log", "characterise", "zq_characteriser"]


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
    reset_costs()
    log = log or Log()
    base = Conditions(vdd, vddq, temperature)

    # levels and the codes ZQ would reach
    levels = level_runs.characterise_levels(folder, header, netlist, base, LEVEL_PAIRS)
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
    link = link_runs.characterise_link(folder, header, netlist, base, driver, termination)
    low = float(np.mean([pair[0] for pair in link["levels"]]))
    high = float(np.mean([pair[1] for pair in link["levels"]]))
    edges = link["edges"]
    rise_time = link_runs.edge_time(edges["rise_even"])
    fall_time = link_runs.edge_time(edges["fall_even"])
    log("char_low_v", low)
    log("char_high_v", high)
    log("char_swing_mv", (high - low) * 1e3)
    log("char_rise_10_90_ps", rise_time * 0.8e12)
    log("char_fall_10_90_ps", fall_time * 0.8e12)

    # slicers on a bench Vref in the middle of the swing
    vref = (high + low) / 2
    slicer = slicer_runs.characterise_slicer(folder, header, netlist, base, vref,
                                             rise_time, fall_time, (high - low) / 2)
    log("char_offset_rise_mv", slicer["offset_rise"] * 1e3)
    log("char_offset_fall_mv", slicer["offset_fall"] * 1e3)
    log("char_aperture_rise_ps", slicer["aperture_rise"] * 1e12)
    log("char_aperture_fall_ps", slicer["aperture_fall"] * 1e12)
    log("char_cross_skew_ps",
        (link_runs.crossing_time(edges["rise_even"], (vref - low) / (high - low)) -
         link_runs.crossing_time(edges["fall_even"], (high - vref) / (high - low))) * 1e12)

    # strobe: the code table on the bench strobe, then the whole path at the reset code
    strobe_levels = (low, high)
    strobe_edges = (rise_time, fall_time)
    table = strobe_runs.characterise_walk(folder, header, netlist, base, strobe_levels,
                                          strobe_edges)
    pin_delay = table.table()
    log("char_strobe_range_ps", (pin_delay[255] - pin_delay[0]) * 1e12)
    log("char_tap_step_ps", (pin_delay[248] - pin_delay[0]) / 31 * 1e12)
    for tap, steps in zip(strobe_runs.FINE_TAPS, table.fine()):
        log(f"char_fine_span_tap{tap}_ps", steps[-1] * 1e12)
    log("char_fine_spread_ps", table.fine_spread() * 1e12)
    log("char_fall_skew_code0_ps", table.skew * 1e12)
    log("char_walk_retried", len(table.retried))
    insertion = strobe_runs.characterise_insertion(folder, header, netlist, base, driver,
                                                   termination, table)
    log("char_insertion_rise_ps", insertion["rise"] * 1e12)
    log("char_insertion_fall_ps", insertion["fall"] * 1e12)
    log("char_node_rise_ps", insertion["node_rise"] * 1e12)
    log("char_des8_load_ps", (insertion["pin_rise"] - table.rise[0]) * 1e12)
    log("char_untracked_code0_ps", (insertion["rise"] - insertion["pad_rise"]) * 1e12)
    # absolute instants: slot to slicer clock pin at the reset code, the
    # table's step to the code, then pin to decision
    code = strobe_runs.INSERTION_CODE
    anchors = strobe_runs.ANCHOR_CODES
    offset = insertion["rise"] - pin_delay[code]
    anchor_rise = [offset + pin_delay[anchor] + slicer["aperture_rise"] for anchor in anchors]
    anchor_fall = [insertion["fall"] + pin_delay[anchor] - pin_delay[code] + slicer["aperture_fall"]
                   for anchor in anchors]
    for anchor, rise, fall in zip(anchors, anchor_rise, anchor_fall):
        log(f"char_sample_rise_code{anchor}_ps", rise * 1e12)
        log(f"char_sample_fall_code{anchor}_ps", fall * 1e12)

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
        dc = level_runs.characterise_levels(sub, header, netlist, conditions, LEVEL_PAIRS,
                                            sweep=False, vref_codes=VREF_CODES)
        drift[name] = {
            "conditions": conditions,
            "levels": dc,
            "vref": dc["vref"],
            "timing": drift_runs.characterise_drift(sub, header, netlist, conditions, driver,
                                                    termination, vref * conditions.vddq / vddq,
                                                    strobe_levels, strobe_edges, table.rise),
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
        codes = drift_runs.DRIFT_CODES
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
            "strobe_codes": list(codes),
            "sample_s": [float(data_shift + two["timing"]["input"] - one["timing"]["input"]
                               + two["timing"][code] - one["timing"][code]) / span
                         for code in codes],
            "data_s": float(data_shift) / span,
        }
        log(f"char_{variable}_sample_code{codes[-1]}_ps",
            sensitivity[variable]["sample_s"][-1] * 1e12 * span)
        log(f"char_{variable}_data_ps", data_shift * 1e12)

    # ZQ replicas, from the ZQ block's own characterisation when it is present
    zq = None
    if zq_module is not None:
        zq_folder = folder / "zq"
        zq_folder.mkdir(exist_ok=True)
        zq = zq_module.characterise(zq_folder, header, netlist, vdd=vdd, vddq=vddq,
                                    temperature=temperature, sensitivity=True)

    # cost by part, and the counts that do not vary between machines
    for name, seconds in sorted(COSTS.items()):
        log(f"char_cpu_{name}_s", seconds)
    log("char_cpu_decks_s", sum(COSTS.values()))
    log("char_mos", sum(counts["mos"] for counts in COUNTS.values()))
    log("char_newton", sum(counts["newton"] for counts in COUNTS.values()))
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
        "crosstalk": {aggressor: {name: response_entry(values) for name, values in table_.items()}
                      for aggressor, table_ in link["crosstalk"].items()},
        "vref": {"volts": [round(float(value), 6) for value in vref_table]},
        "slicer": {"offset_rise_v": slicer["offset_rise"], "offset_fall_v": slicer["offset_fall"],
                   "aperture_rise_s": slicer["aperture_rise"],
                   "aperture_fall_s": slicer["aperture_fall"],
                   "noise": "stated, not simulated: ngspice transient devices are noiseless"},
        "strobe": {
            "delay": [float(offset + value) for value in pin_delay],
            "anchor_codes": list(anchors),
            "anchor_rise": [float(value) for value in anchor_rise],
            "anchor_fall": [float(value) for value in anchor_fall],
            "pad_rise": float(insertion["pad_rise"]),
            "pad_fall": float(insertion["pad_fall"]),
        },
        "sensitivity": sensitivity,
        "zq": zq,
        "figures": dict(log.figures),
    }
