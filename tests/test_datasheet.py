# ------------------------------------------------------------------------------
# test_datasheet.py     results tables from a sign-off run folder
# ------------------------------------------------------------------------------

import pathlib
import shutil

import pytest

from rotdq import datasheet

CASE = pathlib.Path(__file__).parent / "cases" / "datasheet"


# ---------------------------------------------------------------- rows
def test_rows_keep_each_corner():
    rows = datasheet.read_values(CASE / "spec" / "values.csv")
    assert list(rows) == ["vref_step", "driver_impedance"]
    assert rows["vref_step"]["slow"] == ("6.03", "mV", "schematic")


def test_samples_give_their_range_in_either_order():
    low_first = [("38.9", "ohm", "schematic"), ("40.5", "ohm", "schematic")]
    assert datasheet.worst_cell(low_first) == "38.9 to 40.5"
    assert datasheet.worst_cell(list(reversed(low_first))) == "38.9 to 40.5"


# ---------------------------------------------------------------- CPU
def test_cpu_sums_each_bench():
    cpu = datasheet.bench_cpu(CASE)
    assert cpu == {"lane": pytest.approx(1895.0), "vref": pytest.approx(88.0),
                   "zq": pytest.approx(18.5),
                   "fault stuck_counter (logic)": pytest.approx(300.0)}


def readme(path):
    path.write_text(f"# Title\n\n{datasheet.BEGIN}\nold table\n{datasheet.END}\n\n## Next\n")
    return path


def test_tables_replace_the_marked_block(tmp_path):
    document = readme(tmp_path / "README.md")
    assert datasheet.main([str(CASE), str(document), "--run", "a test run"]) == 0
    text = document.read_text()
    assert "old table" not in text and text.endswith("## Next\n")
    assert "| vref_step | 6.34 | 6.03 | 6.64 | mV | schematic |" in text
    assert "| driver_impedance | 39.1 to 40.5 | 38.9 |  | ohm | schematic |" in text
    assert "| total | 38.4 |" in text


# ---------------------------------------------------------------- bad input
def test_missing_values_fail(tmp_path):
    document = readme(tmp_path / "README.md")
    assert datasheet.main([str(tmp_path), str(document), "--run", "x"]) == 1


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "README.md"
    document.write_text("# Title\n")
    assert datasheet.main([str(CASE), str(document), "--run", "x"]) == 1
    assert document.read_text() == "# Title\n"


def test_garbled_values_fail(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "spec" / "values.csv").write_text("row,where\nvref_step,tt\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "run" / "spec" / "values.csv")


def test_bench_without_cpu_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "spec" / "vref" / "tt" / "run.log").write_text("vref tt\n")
    (tmp_path / "run" / "spec" / "vref" / "slow" / "run.log").write_text("\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_cpu(tmp_path / "run")
