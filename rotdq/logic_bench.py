# ------------------------------------------------------------------------------
# logic_bench.py     cocotb bench of the lane logic on the model
# ------------------------------------------------------------------------------
"""Sign-off bench of rotdq_logic closed around the bit-by-bit model.

Runs tests/cocotb/test_logic.py under Verilator (every case but the reset
case, which needs four-state values) and under Icarus (the reset case, the
ZQ cases, the scan without an open point, the time-outs, the seam walk, and
training and alignment at the typical corner and strobe phase 0). Prints
the cases run and failed over both simulators, the unknown output bits after
reset under Icarus, and the CPU time.

Cases known to fail are listed with a reason in tests/cases/logic_misses.toml.
Every case still runs; a listed case that fails is printed as a listed miss
and is not counted as a failure, and a listed case that passes is printed so
that the list can be cut.
"""
import json
import sys
import tomllib

from cocotb_tools.runner import get_runner

from rotdq import cost, training
from rotdq.cocotb_run import BUILD, ROOT, case_names

MODULE = "test_logic"
MISSES = ROOT / "tests" / "cases" / "logic_misses.toml"
MISS_KEYS = {"simulator", "case", "reason"}
PARAMETERS = {"DATA_WORDS": training.DATA_WORDS, "IDLE_WORDS": training.IDLE_WORDS}
SELECTION = {
    "verilator": r"^(?!.*reset_outputs_known).*$",
    "icarus": r".*(reset_outputs_known|zq_|scan_without_open_point|every_phase"
              r"|strobe_across_every_seam|scan_and_centre/corner=tt$"
              r"|alignment_at_every_slip/phase_ps=0\.0$).*",
}


class BenchError(RuntimeError):
    """The bench could not run or left no result."""


# ---------------------------------------------------------------- simulator runs
def run(simulator, results_path):
    """Full names of the cases run and failed under one simulator."""
    build = BUILD / f"logic_{simulator}"
    runner = get_runner(simulator)
    runner.build(sources=training.sources(), hdl_toplevel=training.TOP, build_dir=build,
                 always=True, build_args=training.build_arguments(simulator),
                 parameters=PARAMETERS)
    results = runner.test(test_module=MODULE, hdl_toplevel=training.TOP, build_dir=build,
                          test_dir=build, test_filter=SELECTION[simulator],
                          extra_env={"ROTDQ_LOGIC_RESULTS": str(results_path),
                                     "GPI_LOG_LEVEL": "WARNING"})
    ran, failed = case_names(results)
    return [f"{simulator}: {name}" for name in ran], [f"{simulator}: {name}" for name in failed]


def reset_unknown_bits(results_path):
    """Unknown output bits after reset, from the Icarus reset case's record."""
    if not results_path.is_file():
        raise BenchError("the bench wrote no case records")
    counts = []
    for line in results_path.read_text().splitlines():
        entry = json.loads(line)
        if entry.get("case") == "reset":
            counts.append(entry["unknown_bits"])
    if len(counts) != 1:
        raise BenchError(f"{len(counts)} reset records, one expected")
    return counts[0]


# ---------------------------------------------------------------- listed misses
def read_misses(path):
    """Listed misses as {full name: reason}, full name "simulator: case".

    A missing, unreadable or garbled file, an entry with a missing, empty
    or unknown field, an unknown simulator or a repeated case raises
    BenchError.
    """
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"list of misses {path} cannot be read: {error}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"list of misses {path} is garbled: {error}") from None
    if set(table) != {"miss"} or not isinstance(table["miss"], list):
        raise BenchError(f"list of misses {path} holds no miss array alone")
    misses = {}
    for number, entry in enumerate(table["miss"], 1):
        if not isinstance(entry, dict) or set(entry) != MISS_KEYS:
            raise BenchError(f"miss {number} of {path} needs exactly {sorted(MISS_KEYS)}")
        if not all(isinstance(entry[key], str) and entry[key].strip() for key in MISS_KEYS):
            raise BenchError(f"miss {number} of {path} has an empty field")
        if entry["simulator"] not in SELECTION:
            raise BenchError(f"miss {number} of {path} names simulator {entry['simulator']}")
        name = f"{entry['simulator']}: {entry['case'].strip()}"
        if name in misses:
            raise BenchError(f"miss {number} of {path} repeats {name}")
        misses[name] = " ".join(entry["reason"].split())
    return misses


def judge(ran, failed, misses):
    """Failures, listed misses that failed, and listed misses that passed.

    A listed case that the bench did not run raises BenchError, because a
    misspelt entry would otherwise list nothing.
    """
    absent = [name for name in misses if name not in ran]
    if absent:
        raise BenchError(f"listed cases not run: {', '.join(absent)}")
    failures = [name for name in failed if name not in misses]
    listed = [name for name in failed if name in misses]
    passing = [name for name in misses if name not in failed]
    return failures, listed, passing


# ---------------------------------------------------------------- bench
def main():
    misses = read_misses(MISSES)
    BUILD.mkdir(parents=True, exist_ok=True)
    ran = []
    failed = []
    records = {}
    for simulator in ("icarus", "verilator"):
        path = BUILD / f"logic_{simulator}_cases.jsonl"
        path.unlink(missing_ok=True)
        names, failing = run(simulator, path)
        if not names:
            raise BenchError(f"{simulator} ran no case")
        ran += names
        failed += failing
        records[simulator] = path

    unknown = reset_unknown_bits(records["icarus"])
    failures, listed, passing = judge(ran, failed, misses)
    for name in failures:
        print(f"failed case: {name}")
    for name in listed:
        print(f"listed miss: {name}: {misses[name]}")
    for name in passing:
        print(f"listed miss passes: {name}")
    print(f"cases = {len(ran)}")
    print(f"failures = {len(failures)}")
    print(f"listed_misses = {len(listed)}")
    print(f"reset_unknown_bits = {unknown}")
    print(f"cpu_s = {cost.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, RuntimeError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
