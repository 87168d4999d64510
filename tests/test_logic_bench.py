# ------------------------------------------------------------------------------
# test_logic_bench.py     logic bench records and a short closed-loop run
# ------------------------------------------------------------------------------
import json

import pytest
from cocotb_tools.runner import get_runner

from rotdq import logic_bench, training
from rotdq.cocotb_run import BUILD, count_results


# ---------------------------------------------------------------- records
def write_records(path, *entries):
    path.write_text("".join(json.dumps(entry) + "\n" for entry in entries))
    return path


def test_reset_record_is_read(tmp_path):
    path = write_records(tmp_path / "cases.jsonl", {"case": "zq_stuck", "steps": 128},
                         {"case": "reset", "unknown_bits": 3})
    assert logic_bench.reset_unknown_bits(path) == 3


@pytest.mark.parametrize("entries", [
    [],
    [{"case": "zq_stuck", "steps": 128}],
    [{"case": "reset", "unknown_bits": 0}, {"case": "reset", "unknown_bits": 0}],
])
def test_missing_or_repeated_reset_record_fails(tmp_path, entries):
    path = write_records(tmp_path / "cases.jsonl", *entries)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_unknown_bits(path)


def test_no_records_file_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.reset_unknown_bits(tmp_path / "none.jsonl")


# ---------------------------------------------------------------- closed loop
# The reset, stuck-comparator and seam cases need no scan, so the bench's
# harness is exercised in a few seconds.
def test_short_closed_loop_run(tmp_path):
    build = BUILD / "logic_unit_icarus"
    runner = get_runner("icarus")
    runner.build(sources=training.sources(), hdl_toplevel=training.TOP, build_dir=build,
                 always=True, parameters=logic_bench.PARAMETERS)
    records = tmp_path / "cases.jsonl"
    results = runner.test(test_module="test_logic", hdl_toplevel=training.TOP,
                          build_dir=build, test_dir=build,
                          test_filter="reset_outputs_known|zq_stuck|strobe_across",
                          extra_env={"ROTDQ_LOGIC_RESULTS": str(records),
                                     "GPI_LOG_LEVEL": "WARNING"})
    assert count_results(results) == (4, 0, [])
    assert logic_bench.reset_unknown_bits(records) == 0
