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
"""
import json
import sys

from cocotb_tools.runner import get_runner

from rotdq import cost, training
from rotdq.cocotb_run import BUILD, count_results

MODULE = "test_logic"
PARAMETERS = {"DATA_WORDS": training.DATA_WORDS, "IDLE_WORDS": training.IDLE_WORDS}
SELECTION = {
    "verilator": r"^(?!.*reset_outputs_known).*$",
    "icarus": r".*(reset_outputs_known|zq_|scan_without_open_point|every_phase"
              r"|strobe_across_every_seam|scan_and_centre/corner=tt$"
              r"|alignment_at_every_slip/phase_ps=0\.0$).*",
}


class BenchError(RuntimeError):
    """The bench could not run or left no result."""


def run(simulator, results_path):
    build = BUILD / f"logic_{simulator}"
    runner = get_runner(simulator)
    runner.build(sources=training.sources(), hdl_toplevel=training.TOP, build_dir=build,
                 always=True, build_args=training.build_arguments(simulator),
                 parameters=PARAMETERS)
    results = runner.test(test_module=MODULE, hdl_toplevel=training.TOP, build_dir=build,
                          test_dir=build, test_filter=SELECTION[simulator],
                          extra_env={"ROTDQ_LOGIC_RESULTS": str(results_path),
                                     "GPI_LOG_LEVEL": "WARNING"})
    return count_results(results)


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


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    cases = 0
    failed = []
    records = {}
    for simulator in ("icarus", "verilator"):
        path = BUILD / f"logic_{simulator}_cases.jsonl"
        path.unlink(missing_ok=True)
        ran, failures, names = run(simulator, path)
        if ran == 0:
            raise BenchError(f"{simulator} ran no case")
        cases += ran
        failed += [f"{simulator}: {name}" for name in names]
        records[simulator] = path

    unknown = reset_unknown_bits(records["icarus"])
    for name in failed:
        print(f"failed case: {name}")
    print(f"cases = {cases}")
    print(f"failures = {len(failed)}")
    print(f"reset_unknown_bits = {unknown}")
    print(f"cpu_s = {cost.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, RuntimeError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
