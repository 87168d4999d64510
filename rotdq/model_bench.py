# ------------------------------------------------------------------------------
# model_bench.py     model bench: characterise, train, drift, margins
# ------------------------------------------------------------------------------
"""Model bench of rotdq, run by sign-off once for each corner.

The blocks are characterised at the run's corner and written to
parameters.json in the run folder.  The real logic then trains on the model
and streams 10^6 bits while the model's temperature sweeps 0 to 110 C and
its VDDQ ramps by 5 %, with the logic's own periodic recalibration.  The
margins about the sampling point are taken from model.margins at every
record of that run, and the smallest are printed with the run's errors and
bits.  The bench also prints the model's stated terms: the random noise and
jitter, the supply noise, the untracked delay's supply sensitivity and the
bounded jitter it gives at the trained strobe code and at the worst code of
the run, the slicer offset sigma and difference, and the strobe code's
smallest distance from either end of the line over the run.

With ROTDQ_MODEL_STOP=characterise in the environment the bench stops after
writing parameters.json; `make model-cases` runs it so.  The parameter file
names the command that made it, from ROTDQ_GENERATED_BY where the Makefile
sets it, else the sign-off command itself.
"""
import os
import pathlib
import sys

from rotdq import characterise, cost, model

DRIFT_BITS   = 1_000_000
TEMPERATURES = (0.0, 110.0)
VDDQ_RAMP    = 0.05
SEED         = 1


class BenchError(RuntimeError):
    """The model bench could not produce a trustworthy figure."""


def report(name, value):
    print(f"{name} = {float(value):.6g}", flush=True)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_VDDQ", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("run by signoff (missing " + ", ".join(missing) + ")")
    try:
        values = {name: float(os.environ[f"SIGNOFF_{name.upper()}"])
                  for name in ("vdd", "vddq", "temp")}
    except ValueError as error:
        raise BenchError(f"garbled corner setting: {error}") from None
    return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"], values)


def generated_by(corner):
    """The command that made this run's parameter file."""
    named = os.environ.get("ROTDQ_GENERATED_BY", "").strip()
    if named:
        return named
    command = f"signoff sim signoff/rotdq.toml model --corner {corner}"
    if os.environ.get("ROTDQ_MODEL_STOP") == "characterise":
        command = "ROTDQ_MODEL_STOP=characterise " + command
    return command


# ---------------------------------------------------------------- margins over the run

def smallest_margins(parameters, records):
    """Smallest timing and voltage margins over every record of the drift run."""
    if not records:
        raise BenchError("the drift run kept no record")
    worst_timing, worst_voltage = None, None
    offsets = []
    for record in records:
        margins = model.margins(parameters, record["codes"],
                                temperature=record["temperature"], vddq=record["vddq"])
        if worst_timing is None or margins.timing_ui < worst_timing[0]:
            worst_timing = (margins.timing_ui, record)
        if worst_voltage is None or margins.voltage_mv < worst_voltage[0]:
            worst_voltage = (margins.voltage_mv, record)
        for slicer in (margins.rise, margins.fall):
            offsets.append(slicer.instant - slicer.centre)
    return worst_timing, worst_voltage, offsets


def strobe_end_distance(trained, records):
    """Smallest distance of the strobe code from code 0 or 255, trained
    point and every record of the drift run."""
    if not records:
        raise BenchError("the drift run kept no record")
    codes = [trained.strobe] + [record["codes"].strobe for record in records]
    return min(min(code, model.CODE_LIMITS["strobe"] - code) for code in codes)


def supply_terms(parameters, trained, records):
    """Supply sensitivity and bounded jitter at the trained strobe code, and
    the largest jitter over the records of the drift run."""
    if not records:
        raise BenchError("the drift run kept no record")
    worst = max(parameters.supply_jitter(record["codes"].strobe) for record in records)
    return {
        "supply_sensitivity_ps_per_mv": parameters.supply_sensitivity(trained.strobe) * 1e9,
        "supply_jitter_ps": parameters.supply_jitter(trained.strobe) * 1e12,
        "supply_jitter_max_ps": max(worst, parameters.supply_jitter(trained.strobe)) * 1e12,
    }


# ---------------------------------------------------------------- bench

def main():
    folder, header, netlist, corner, values = environment()
    zq = characterise.zq_characteriser(netlist)
    data = characterise.characterise(
        folder / "characterisation", header, netlist, corner,
        values["vdd"], values["vddq"], values["temp"],
        generated_by=generated_by(corner), zq_module=zq)
    parameters = model.Parameters(data)
    parameters.save(folder / "parameters.json")
    report("char_cpu_s", cost.cpu_seconds())
    report("noise_mv", model.NOISE_MV)
    report("jitter_ps", model.JITTER_PS)
    report("supply_noise_mv", model.SUPPLY_NOISE_MV)
    report("offset_sigma_mv", model.OFFSET_SIGMA_MV)
    rise, fall = parameters.offset
    report("offset_difference_mv", (rise - fall) * 1e3)
    report("zq_characterised", 1.0 if data["zq"] else 0.0)
    if os.environ.get("ROTDQ_MODEL_STOP") == "characterise":
        print(f"cpu_s = {cost.cpu_seconds():.1f}")
        return 0

    try:
        from rotdq import training
    except ImportError:
        raise BenchError("the training harness rotdq/training.py is not on this branch") from None
    run = training.drift(parameters, work=folder / "drift", seed=SEED, bits=DRIFT_BITS,
                         temperature=TEMPERATURES, vddq_ramp=VDDQ_RAMP)

    trained = run.trained.codes
    for name in ("driver", "termination", "vref", "strobe"):
        report(f"trained_{name}", getattr(trained, name))
    for name, raised in sorted(dict(run.trained.flags, **run.flags).items()):
        report(f"flag_{name}", 1.0 if raised else 0.0)

    for name, value in supply_terms(parameters, trained, run.records).items():
        report(name, value)
    report("strobe_end_distance", strobe_end_distance(trained, run.records))

    timing, voltage, offsets = smallest_margins(parameters, run.records)
    report("timing_margin_ui", timing[0])
    report("timing_margin_temperature", timing[1]["temperature"])
    report("voltage_margin_mv", voltage[0])
    report("voltage_margin_temperature", voltage[1]["temperature"])
    report("sample_offset_min_ps", min(offsets) * 1e12)
    report("sample_offset_max_ps", max(offsets) * 1e12)
    report("records", len(run.records))
    report("errors", run.errors)
    report("bits", run.bits)
    report("recal_us", run.recal_us)
    report("recentring_passes", run.passes)
    report("recentring_moves", run.moves)
    print(f"cpu_s = {cost.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, characterise.CharacteriseError, model.ParameterError,
            model.ModelError, RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
