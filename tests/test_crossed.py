# ------------------------------------------------------------------------------
# test_crossed.py     crossed-corner table from run logs
# ------------------------------------------------------------------------------

import pathlib

import pytest

from rotdq import crossed

CASES = pathlib.Path(__file__).parent / "cases" / "crossed"


# ---------------------------------------------------------------- reading
def test_met_rows_are_read():
    run = crossed.read_run(CASES / "divider-slow_cold.log")
    assert run["exit"] == 0
    assert [row["status"] for row in run["rows"]] == ["met", "met"]


def test_missed_and_unmeasured_rows_are_kept():
    run = crossed.read_run(CASES / "slicer-slow_cold.log")
    assert run["exit"] == 1
    assert [row["status"] for row in run["rows"]] == ["missed", "not measured", "measured"]


@pytest.mark.parametrize("name", ["garbled-slow_cold.log", "cut-slow_cold.log", "absent.log"])
def test_unreadable_logs_fail(name):
    with pytest.raises(crossed.CrossedError):
        crossed.read_run(CASES / name)


# ---------------------------------------------------------------- table
def test_table_lists_misses_in_both_orders(tmp_path):
    for order in (["divider", "slicer"], ["slicer", "divider"]):
        output = tmp_path / "crossed.rst"
        code = crossed.main([str(CASES), str(output), "--benches", *order,
                             "--corners", "slow_cold"])
        text = output.read_text()
        assert code == 0
        assert "slicer_resolve_positive, missed: 181.5 ps (at most 150)" in text
        assert "slicer_errors, not measured" in text
        assert "driver_fall_edge" not in text
        assert "- 2 of 2" in text and "- 0 of 3" in text


def test_missing_run_fails(tmp_path):
    code = crossed.main([str(CASES), str(tmp_path / "out.rst"), "--benches", "vref",
                         "--corners", "slow_cold"])
    assert code == 1
    assert not (tmp_path / "out.rst").exists()
