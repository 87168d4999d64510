# ------------------------------------------------------------------------------
# synthetic_parameters.py     synthetic model parameters for unit tests
# ------------------------------------------------------------------------------
"""Synthetic parameter sets of the bit-by-bit model, for unit tests only.

Nothing here comes from a transistor run.  The edges are two-pole step
responses, the leg conductances follow the plan's Gbase + code x u, the Vref
table is a straight line from 0.58 to 0.92 VDDQ and the strobe delay is a
straight line in code.  The corner factors scale resistances and delays
roughly as the first lane's block decks did.

    python -m tests.synthetic_parameters FOLDER    writes model_synthetic_CORNER.json
"""
import math
import pathlib
import sys

import numpy as np

from rotdq import model

STEP = 2e-12
LENGTH = 1500          # 3 ns of response

CORNERS = {
    #          vdd    temp   resistance  delay
    "tt":   (1.20,   27.0,  1.00,       1.00),
    "slow": (1.14,  110.0,  1.19,       1.36),
    "fast": (1.26,    0.0,  0.79,       0.73),
}


def two_pole(start, tau):
    """Normalised step 1 - (1 + x) exp(-x), x = (t - start) / tau."""
    time = STEP * np.arange(LENGTH)
    x = np.clip((time - start) / tau, 0.0, None)
    return 1 - (1 + x) * np.exp(-x)


def pulse(start, tau, peak):
    """Coupled pulse peak * x * exp(1 - x), x = (t - start) / tau."""
    time = STEP * np.arange(LENGTH)
    x = np.clip((time - start) / tau, 0.0, None)
    return peak * x * np.exp(1 - x)


def response(values):
    values = np.asarray(values, dtype=float)
    values[-1] = round(values[-1], 6)
    return {"start": 0.0, "step": STEP, "values": [round(float(v), 7) for v in values]}


def parameters(corner="tt", *, rise_tau=62e-12, fall_tau=21.7e-12, crosstalk_mv=40.0,
               insertion=0.88e-9, fine_step=6.875e-12, fall_skew=8e-12):
    """A synthetic parameter dictionary for one corner."""
    vdd, temperature, resistance, delay = CORNERS[corner]
    codes = np.arange(64)
    driver_ohm = resistance / (15e-3 + codes * 0.3e-3)
    termination_ohm = resistance / (10e-3 + codes * 0.2e-3)
    start = 0.35e-9 * delay
    strobe = insertion * delay + np.arange(256) * fine_step * delay
    anchors = [16, 128, 240]

    edges = {"driver": 32, "termination": 32}
    for parity, shift in (("even", 0.0), ("odd", 10e-12)):
        edges[f"rise_{parity}"] = response(two_pole(start + shift, rise_tau * delay))
        edges[f"fall_{parity}"] = response(two_pole(start + shift, fall_tau * delay))

    crosstalk = {}
    for name, lag in (("a", 0.30e-9), ("b", 0.32e-9)):
        crosstalk[name] = {}
        for victim, share in (("high", 1.0), ("low", 0.6)):
            peak = crosstalk_mv * 1e-3 * share
            crosstalk[name][f"rise_{victim}"] = response(pulse(lag, 30e-12, peak))
            crosstalk[name][f"fall_{victim}"] = response(pulse(lag, 30e-12, -peak))

    sensitivity = {
        "temperature": {
            "level_codes": [16, 48], "driver_rel": [1.5e-3, 1.5e-3],
            "termination_rel": [1.5e-3, 1.5e-3], "high_drop_v": 2e-6,
            "vref_codes": [16, 48], "vref_v": [0.0, 0.0],
            "strobe_codes": [16, 240],
            "sample_s": [float(strobe[16] * 2e-3), float(strobe[240] * 2e-3)],
            "data_s": start * 2e-3,
        },
        "vddq": {
            "level_codes": [16, 48], "driver_rel": [-0.2, -0.2],
            "termination_rel": [-0.2, -0.2], "high_drop_v": 0.0,
            "vref_codes": [16, 48],
            "vref_v": [0.58 + 0.34 * 16 / 63, 0.58 + 0.34 * 48 / 63],
            "strobe_codes": [16, 240],
            "sample_s": [float(-strobe[16] * 1.2), float(-strobe[240] * 1.2)],
            "data_s": -start * 1.2,
        },
    }

    return {
        "format": model.FORMAT,
        "origin": f"synthetic: two-pole edges and straight-line tables for unit tests, "
                  f"scaled to the {corner} corner; no transistor run",
        "generated_by": "python -m tests.synthetic_parameters",
        "corner": corner,
        "vdd": vdd,
        "vddq": vdd,
        "temperature": temperature,
        "ui": model.UI,
        "levels": {
            "driver_ohm": [round(float(v), 4) for v in driver_ohm],
            "termination_ohm": [round(float(v), 4) for v in termination_ohm],
            "line_ohm": 25.0,
            "high_drop_v": 0.002,
        },
        "edges": edges,
        "crosstalk": crosstalk,
        "vref": {"volts": [round(vdd * (0.58 + 0.34 * code / 63), 6) for code in codes]},
        "slicer": {"offset_rise_v": 0.001, "offset_fall_v": -0.001},
        "strobe": {
            "delay": [float(value) for value in strobe],
            "anchor_codes": anchors,
            "anchor_rise": [float(strobe[code]) for code in anchors],
            "anchor_fall": [float(strobe[code] + fall_skew) for code in anchors],
        },
        "sensitivity": sensitivity,
        "zq": None,
    }


def main(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        model.Parameters(parameters(corner)).save(folder / f"model_synthetic_{corner}.json")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "tests/cases")
