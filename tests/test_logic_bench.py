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


# ---------------------------------------------------------------- listed misses
LIST = """
[[miss]]
simulator = "verilator"
case      = "drift"
reason    = "The ramp is too short."

[[miss]]
simulator = "icarus"
case      = "zq/corner=slow"
reason    = "No ZQ data."
"""
RAN = ["icarus: reset", "icarus: zq/corner=slow", "verilator: drift", "verilator: scan"]


def write_list(tmp_path, text):
    path = tmp_path / "misses.toml"
    path.write_text(text)
    return path


def test_list_is_read(tmp_path):
    misses = logic_bench.read_misses(write_list(tmp_path, LIST))
    assert misses == {"verilator: drift": "The ramp is too short.",
                      "icarus: zq/corner=slow": "No ZQ data."}


def test_project_list_is_read():
    misses = logic_bench.read_misses(logic_bench.MISSES)
    assert all(name.split(": ")[0] in logic_bench.SELECTION for name in misses)


def test_empty_list_is_read(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text("miss = []\n")
    assert logic_bench.read_misses(path) == {}


@pytest.mark.parametrize("failed", [
    ["verilator: drift", "verilator: scan"],
    ["verilator: scan", "verilator: drift"],
])
def test_listed_and_unlisted_failures_in_either_order(tmp_path, failed):
    misses = logic_bench.read_misses(write_list(tmp_path, LIST))
    failures, listed, passing = logic_bench.judge(RAN, failed, misses)
    assert failures == ["verilator: scan"]
    assert listed == ["verilator: drift"]
    assert passing == ["icarus: zq/corner=slow"]


def test_listed_case_that_passes_counts_nothing(tmp_path):
    misses = logic_bench.read_misses(write_list(tmp_path, LIST))
    failures, listed, passing = logic_bench.judge(RAN, [], misses)
    assert (failures, listed) == ([], [])
    assert passing == ["verilator: drift", "icarus: zq/corner=slow"]


def test_same_case_under_other_simulator_is_not_listed(tmp_path):
    misses = logic_bench.read_misses(write_list(tmp_path, LIST))
    ran = RAN + ["icarus: drift"]
    failures, listed, _ = logic_bench.judge(ran, ["icarus: drift"], misses)
    assert failures == ["icarus: drift"] and listed == []


def test_listed_case_not_run_fails(tmp_path):
    misses = logic_bench.read_misses(write_list(tmp_path, LIST))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.judge(["verilator: drift"], [], misses)


def test_missing_list_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_misses(tmp_path / "none.toml")


def test_unreadable_list_fails(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_bytes(b"\xff\xfe[[miss]]")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_misses(path)


@pytest.mark.parametrize("text", [
    "",
    "[[miss]\nsimulator = \"icarus\"",
    LIST.replace('reason    = "No ZQ data."', ""),
    LIST.replace('"No ZQ data."', '"  "'),
    LIST.replace('case      = "drift"', 'case = 3'),
    LIST.replace('"verilator"', '"xcelium"'),
    LIST + "\nnote = 1\n",
    LIST.replace('reason    = "No ZQ data."', 'reason = "No ZQ data."\nowner = "x"'),
    LIST.replace('"zq/corner=slow"', '"drift"').replace('"icarus"', '"verilator"'),
])
def test_garbled_list_fails(tmp_path, text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_misses(write_list(tmp_path, text))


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
