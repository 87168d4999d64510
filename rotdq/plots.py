# ------------------------------------------------------------------------------
# plots.py     margin scan and training trace pictures
# ------------------------------------------------------------------------------
"""Draw the trainer's margin scan and its code trace from one training run.

The lane and model benches train rotdq_logic on the bit-by-bit model and
keep the result in training/training_result.json: the error count of every
scanned point (64 Vref codes by 256 strobe codes, null where the scan did
not go), the trained codes, and a trace of (time in ns, trainer phase,
[driver, termination, Vref, strobe]) at every change. Nothing is judged
here. A missing file, a missing key or a map of the wrong shape fails.

    python -m rotdq.plots RESULT --scan SCAN.png --trace TRACE.png --title TEXT
"""

import argparse
import json
import pathlib
import sys

import numpy as np

VREF_CODES   = 64
STROBE_CODES = 256

# Trainer phases as rtl/trainer.sv numbers them.
PHASES = {
    0: "idle",
    1: "ZQ",
    2: "coarse scan",
    3: "choice",
    4: "fine scan",
    5: "centre",
    6: "move",
    7: "align",
    8: "normal",
}
CODE_NAMES = ("driver", "termination", "Vref", "strobe")


class PlotError(RuntimeError):
    """A training result is missing or cannot be read."""


# ---------------------------------------------------------------- reading
def read_result(path):
    """The training result as a dict, with its map, codes and trace checked."""
    path = pathlib.Path(path)
    try:
        result = json.loads(path.read_text())
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error.msg})") from None
    for key in ("map", "codes", "trace"):
        if key not in result:
            raise PlotError(f"{path}: no '{key}' in the training result")
    rows = result["map"]
    if len(rows) != VREF_CODES or any(len(row) != STROBE_CODES for row in rows):
        raise PlotError(f"{path}: the scan map is not {VREF_CODES} by {STROBE_CODES}")
    if not result["trace"]:
        raise PlotError(f"{path}: the trace is empty")
    return result


def scan_grid(result):
    """Error counts as a masked array [Vref code, strobe code]; masked: not scanned."""
    rows = result["map"]
    counts = np.array([[-1 if value is None else value for value in row] for row in rows],
                      dtype=float)
    return np.ma.masked_less(counts, 0)


def trace_arrays(result):
    """Times in us, phases, and codes [change, driver/termination/Vref/strobe]."""
    try:
        time = np.array([entry[0] for entry in result["trace"]], dtype=float) * 1e-3
        phase = np.array([entry[1] for entry in result["trace"]], dtype=int)
        codes = np.array([entry[2] for entry in result["trace"]], dtype=float)
    except (TypeError, ValueError, IndexError):
        raise PlotError("a trace entry is not (time, phase, [four codes])") from None
    if codes.ndim != 2 or codes.shape[1] != len(CODE_NAMES):
        raise PlotError("a trace entry does not hold four codes")
    if np.any(np.diff(time) < 0):
        raise PlotError("the trace runs backwards in time")
    return time, phase, codes


# ---------------------------------------------------------------- pictures
def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def draw_scan(result, path, title):
    """Error counts over the scanned points, with the trained point marked."""
    pyplot = _pyplot()
    grid = scan_grid(result)
    shown = np.ma.log10(grid + 1)
    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=80)
    colours = pyplot.get_cmap("magma_r").copy()
    colours.set_bad("0.85")
    image = axes.imshow(shown, origin="lower", aspect="auto", cmap=colours,
                        extent=(-0.5, STROBE_CODES - 0.5, -0.5, VREF_CODES - 0.5),
                        interpolation="nearest")
    bar = figure.colorbar(image, ax=axes)
    bar.set_label("log10(errors + 1)")
    codes = result["codes"]
    axes.plot(codes["strobe"], codes["vref"], marker="+", color="tab:cyan", markersize=14,
              markeredgewidth=2, linestyle="none", label="trained point")
    axes.set_xlabel("strobe code")
    axes.set_ylabel("Vref code")
    axes.set_title(title + " (grey: not scanned)", fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "rotdq/plots.py"})
    pyplot.close(figure)


def draw_trace(result, path, title):
    """Each code against time, and the trainer's phase below it."""
    pyplot = _pyplot()
    time, phase, codes = trace_arrays(result)
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 4), dpi=80, sharex=True,
                                             gridspec_kw={"height_ratios": (3, 1)})
    for column, name in enumerate(CODE_NAMES):
        upper.step(time, codes[:, column], where="post", linewidth=0.9, label=name)
    upper.set_ylabel("code")
    upper.set_title(title, fontsize=9)
    upper.legend(loc="upper right", fontsize=7, ncol=2)
    lower.step(time, phase, where="post", color="black", linewidth=0.9)
    shown = sorted(set(int(value) for value in phase))
    lower.set_yticks(shown)
    lower.set_yticklabels([PHASES.get(value, str(value)) for value in shown], fontsize=6)
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "rotdq/plots.py"})
    pyplot.close(figure)


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("result", type=pathlib.Path, help="training_result.json of one run")
    parser.add_argument("--scan", type=pathlib.Path, required=True, help="margin scan picture")
    parser.add_argument("--trace", type=pathlib.Path, required=True, help="training trace picture")
    parser.add_argument("--title", required=True, help="words naming the run")
    arguments = parser.parse_args(argv)
    try:
        result = read_result(arguments.result)
        draw_scan(result, arguments.scan, f"margin scan, {arguments.title}")
        draw_trace(result, arguments.trace, f"training, {arguments.title}")
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
