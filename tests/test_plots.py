# ------------------------------------------------------------------------------
# test_plots.py     margin scan and training trace pictures
# ------------------------------------------------------------------------------

import json

import pytest

from rotdq import plots


# ---------------------------------------------------------------- cases
def result(**changes):
    rows = [[None] * plots.STROBE_CODES for _ in range(plots.VREF_CODES)]
    rows[5][200] = 7
    rows[40][3] = 0
    data = {"map": rows,
            "codes": {"driver": 34, "termination": 34, "vref": 29, "strobe": 122},
            "trace": [[0.0, 0, [32, 32, 32, 128]], [20.0, 1, [33, 32, 32, 128]],
                      [2500.0, 8, [34, 34, 29, 122]]]}
    data.update(changes)
    return data


def written(tmp_path, data, name="training_result.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


# ---------------------------------------------------------------- reading
def test_scan_grid_keeps_vref_rows_and_strobe_columns(tmp_path):
    grid = plots.scan_grid(plots.read_result(written(tmp_path, result())))
    assert grid.shape == (64, 256)
    assert grid[5, 200] == 7 and grid[40, 3] == 0
    assert grid.mask[5, 199] and grid.mask[0, 0] and not grid.mask[40, 3]


def test_trace_times_are_microseconds(tmp_path):
    time, phase, codes = plots.trace_arrays(plots.read_result(written(tmp_path, result())))
    assert list(time) == pytest.approx([0.0, 0.02, 2.5])
    assert list(phase) == [0, 1, 8]
    assert list(codes[-1]) == [34, 34, 29, 122]


def test_pictures_are_written(tmp_path):
    data = plots.read_result(written(tmp_path, result()))
    assert plots.main([str(written(tmp_path, data)), "--scan", str(tmp_path / "scan.png"),
                       "--trace", str(tmp_path / "trace.png"), "--title", "test"]) == 0
    for name in ("scan.png", "trace.png"):
        assert (tmp_path / name).read_bytes()[:4] == b"\x89PNG"


# ---------------------------------------------------------------- bad input
def test_missing_result_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_result(tmp_path / "none.json")


def test_garbled_result_fails(tmp_path):
    path = tmp_path / "training_result.json"
    path.write_text('{"map": [[0, 1], ')
    with pytest.raises(plots.PlotError, match="not JSON"):
        plots.read_result(path)


def test_map_of_the_wrong_shape_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="64 by 256"):
        plots.read_result(written(tmp_path, result(map=[[0] * 256] * 63)))


def test_result_without_a_trace_fails(tmp_path):
    data = result()
    del data["trace"]
    with pytest.raises(plots.PlotError, match="trace"):
        plots.read_result(written(tmp_path, data))


def test_trace_running_backwards_fails(tmp_path):
    data = result(trace=[[20.0, 1, [1, 2, 3, 4]], [10.0, 2, [1, 2, 3, 4]]])
    with pytest.raises(plots.PlotError, match="backwards"):
        plots.trace_arrays(plots.read_result(written(tmp_path, data)))


def test_trace_entry_without_four_codes_fails(tmp_path):
    data = result(trace=[[0.0, 1, [1, 2, 3]], [10.0, 2, [1, 2, 3]]])
    with pytest.raises(plots.PlotError, match="four codes"):
        plots.trace_arrays(plots.read_result(written(tmp_path, data)))


def test_command_reports_a_bad_result(tmp_path, capsys):
    assert plots.main([str(tmp_path / "none.json"), "--scan", str(tmp_path / "s.png"),
                       "--trace", str(tmp_path / "t.png"), "--title", "x"]) == 1
    assert "plots:" in capsys.readouterr().err
