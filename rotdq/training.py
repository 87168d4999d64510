# ------------------------------------------------------------------------------
# training.py     train the lane logic on the model, and run it under drift
# ------------------------------------------------------------------------------
"""Training harness of the lane and model benches.

train() runs the real logic (rotdq_logic in rtl/bench/logic_top.sv) under
cocotb, closed around model.Lane, from reset through ZQ, the margin scan,
the strobe move and word alignment, and returns what the logic found.
drift() trains the same way at the start of the drift ramps, then streams
random words from the core while the model's temperature and VDDQ follow the
ramps and the logic recalibrates in its idle bursts.

VDDQ ramps by vddq_ramp of its corner value towards the nominal 1.2 V
(downwards at the typical corner), so it stays within the supply range at
every corner. A failure inside the logic (a calibration time-out, a scan with
no open point) is returned in the flags; a simulation that fails or ends
early raises TrainingError.
"""
import dataclasses
import json
import pathlib
import shutil
import sys

from rotdq import model

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP = "logic_top"
TOOLS = {"icarus": ("iverilog", "vvp"), "verilator": ("verilator",)}
NOMINAL_VDDQ = 1.2
DATA_WORDS = 1024
IDLE_WORDS = 32

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


class TrainingError(RuntimeError):
    """The closed-loop simulation failed or ended early."""


@dataclasses.dataclass(frozen=True)
class Trained:
    codes:   model.Codes
    flags:   dict           # flag name: raised
    slip:    int
    scan:    list           # [Vref code][strobe code] error counts, None where not scanned
    trace:   list           # (time_ns, phase, model.Codes) at every change
    result:  dict           # scan result registers: centre, codes per UI, eye, windows
    train_us: float         # simulated time from reset to normal operation


@dataclasses.dataclass(frozen=True)
class Drift:
    trained:  Trained
    bits:     int           # word bits compared at the core
    errors:   int           # word bits wrong, each missing or extra word as 16
    records:  list          # dicts of time_us, temperature, vddq, codes (model.Codes)
    recal_us: float         # longest pass of ZQ and the re-centring that follows it
    passes:   int           # re-centring passes reported
    moves:    int           # passes that moved the strobe centre
    flags:    dict


# ---------------------------------------------------------------- sources
def sources():
    files = sorted(RTL.glob("*.sv")) + [RTL / "bench" / f"{TOP}.sv"]
    missing = [path for path in files if not path.is_file()]
    if missing or not files:
        raise TrainingError(f"RTL sources missing: {missing}")
    return files


def build_arguments(simulator):
    return ["--timing", "-j", "1"] if simulator == "verilator" else []


# ---------------------------------------------------------------- run
def _run(parameters, work, settings, simulator, entry):
    if simulator not in TOOLS:
        raise TrainingError(f"unknown simulator {simulator!r}")
    missing = [tool for tool in TOOLS[simulator] if shutil.which(tool) is None]
    if missing:
        raise TrainingError(f"{' and '.join(missing)} must be on PATH")
    if not isinstance(parameters, model.Parameters):
        raise TrainingError("parameters must be a model.Parameters")

    from cocotb_tools.runner import get_runner

    from rotdq.cocotb_run import count_results

    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    parameter_path = work / "parameters.json"
    settings_path = work / "training.json"
    result_path = work / "training_result.json"
    parameters.save(parameter_path)
    result_path.unlink(missing_ok=True)
    settings = dict(settings, parameters=str(parameter_path), result=str(result_path),
                    data_words=DATA_WORDS, idle_words=IDLE_WORDS)
    settings_path.write_text(json.dumps(settings, indent=1))

    build = work / f"build_{simulator}"
    runner = get_runner(simulator)
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=build, always=True,
                 build_args=build_arguments(simulator),
                 parameters={"DATA_WORDS": DATA_WORDS, "IDLE_WORDS": IDLE_WORDS})
    results = runner.test(test_module="rotdq.closed_loop", hdl_toplevel=TOP,
                          build_dir=build, test_dir=work, test_filter=entry,
                          extra_env={"ROTDQ_TRAINING": str(settings_path),
                                     "GPI_LOG_LEVEL": "WARNING"})
    try:
        cases, failures, _ = count_results(results)
    except RuntimeError as error:
        raise TrainingError(str(error)) from None
    if cases != 1 or failures:
        raise TrainingError(f"closed-loop {entry} failed ({failures} of {cases} failed); "
                            f"see {work}")
    if not result_path.is_file():
        raise TrainingError(f"closed-loop {entry} wrote no result; see {work}")
    return json.loads(result_path.read_text())


def _trained(result):
    status = result["status"]
    codes = result["codes"]
    trace = [(time_ns, phase, model.Codes(*values)) for time_ns, phase, values in result["trace"]]
    return Trained(
        codes=model.Codes(driver=codes["driver"], termination=codes["termination"],
                          vref=codes["vref"], strobe=codes["strobe"]),
        flags=dict(status["flags"], trained=status["trained"]),
        slip=status["slip"],
        scan=result["map"],
        trace=trace,
        result=result["scan"],
        train_us=result["train_us"],
    )


def _settings(seed, latency_bits, strobe_phase_ps):
    if int(latency_bits) != latency_bits or latency_bits < 0:
        raise TrainingError("latency_bits must be a whole number of bits, at least 0")
    return {"seed": int(seed), "latency_bits": int(latency_bits),
            "strobe_phase_ps": float(strobe_phase_ps)}


def vddq_ramp_ends(parameters, vddq_ramp):
    """Start and end of the VDDQ ramp at a corner."""
    start = parameters.vddq
    direction = 1.0 if start < NOMINAL_VDDQ - 1e-6 else -1.0
    return start, start * (1.0 + direction * vddq_ramp)


# ---------------------------------------------------------------- interface
def train(parameters, *, work, seed=1, latency_bits=0, strobe_phase_ps=0.0,
          simulator="icarus"):
    """Train the logic on the model from reset; returns Trained."""
    settings = dict(_settings(seed, latency_bits, strobe_phase_ps), mode="train")
    return _trained(_run(parameters, work, settings, simulator, "train_entry"))


def drift(parameters, *, work, seed=1, bits=1_000_000, temperature=(0.0, 110.0),
          vddq_ramp=0.05, simulator="icarus"):
    """Train, then stream bits under the temperature and VDDQ ramps; returns Drift."""
    if bits < 16:
        raise TrainingError("bits must be at least one word")
    vddq_start, vddq_end = vddq_ramp_ends(parameters, vddq_ramp)
    settings = dict(_settings(seed, 0, 0.0), mode="drift", bits=int(bits),
                    temperature=[float(temperature[0]), float(temperature[1])],
                    temperature_start=float(temperature[0]),
                    vddq_start=vddq_start, vddq_end=vddq_end)
    result = _run(parameters, work, settings, simulator, "drift_entry")
    drifted = result["drift"]
    records = [dict(record, codes=model.Codes(*record["codes"])) for record in drifted["records"]]
    return Drift(
        trained=_trained(result),
        bits=drifted["bits"],
        errors=drifted["errors"],
        records=records,
        recal_us=drifted["recal_us"],
        passes=drifted["passes"],
        moves=drifted["moves"],
        flags=drifted["flags"],
    )
