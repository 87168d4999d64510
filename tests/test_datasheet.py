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
    assert list(rows) == ["vref_step", "driver_impedance", "prbs"]
    assert rows["vref_step"]["slow"] == ("6.03", "mV", "schematic")


@pytest.mark.parametrize("where, corner", [("slow temp=0 sample 3", "slow"),
                                           ("tt, sigma of 20 samples", "tt"),
                                           ("fast", "fast")])
def test_corner_heads_every_where_field(where, corner):
    assert datasheet.corner_of(where) == corner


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
    path.write_text(f"# Title\n\n{datasheet.LANE_BEGIN}\nold lane\n{datasheet.LANE_END}\n\n"
                    f"{datasheet.BEGIN}\nold table\n{datasheet.END}\n\n## Next\n")
    return path


def test_tables_replace_the_marked_block(tmp_path):
    document = readme(tmp_path / "README.md")
    assert datasheet.main([str(CASE), str(document), "--run", "a test run"]) == 0
    text = document.read_text()
    assert "old table" not in text and "old lane" not in text and text.endswith("## Next\n")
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


# ---------------------------------------------------------------- lane
def test_lane_table_gives_each_corner_in_its_column(tmp_path):
    document = readme(tmp_path / "README.md")
    assert datasheet.main([str(CASE), str(document), "--run", "a test run"]) == 0
    text = document.read_text()
    assert "from the lane bench runs of a test run, on the schematic" in text
    assert "| trained codes (driver, termination, Vref, strobe) | 34, 34, 29, 122 | " \
           "47, 47, 29, 103 | 25, 23, 29, 117 |  |" in text
    assert "| PRBS7 errors | 0 | 0 | 2 | 0 |" in text
    assert "| slicer-input eye width (UI) | 0.916 | 0.866 | 0.915 |" in text
    assert "| falling-edge slicer clock from eye centre (ps) | -18.4 | -18.4 | -18.4 |" in text
    assert "| CPU minutes of the lane deck (lane.lane_cpu_s / 60) | 30.0 | 30.0 | 30.0 |" in text
    assert "| CPU minutes of characterisation and training | 25.7 | 25.7 | 25.7 |" in text
    assert "| termination | 2.88 |" in text and "| total | 5.51 |" in text


def test_lane_log_missing_a_figure_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    log = tmp_path / "run" / "spec" / "lane" / "slow" / "command.log"
    log.write_text(log.read_text().replace("eye_width_ui = 0.866", "eye_width_ui = nan?"))
    rows = datasheet.read_values(tmp_path / "run" / "spec" / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match="eye_width_ui"):
        datasheet.lane_tables(tmp_path / "run", rows, "x")


def test_lane_corner_without_a_log_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "spec" / "lane" / "fast" / "command.log").unlink()
    document = readme(tmp_path / "README.md")
    assert datasheet.main([str(tmp_path / "run"), str(document), "--run", "x"]) == 1
    assert "old lane" in document.read_text()
