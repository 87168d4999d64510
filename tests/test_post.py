# ------------------------------------------------------------------------------
# test_post.py     shared main and wave prologue of the waveform checks
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from rotdq import post


class Broken(RuntimeError):
    pass


def figures(path):
    if not path.is_file():
        raise Broken(f"{path}: no waveform")
    return {"bench.errors": 0, "bench.margin_ps": 123.456}


def folder_figures(path):
    if not (path / "wave.txt").is_file():
        raise Broken(f"{path}: no run folder")
    return {"levels": 64, "settle_ns": 38.10689}


# ---------------------------------------------------------------- main
def test_figures_print_from_the_argument(tmp_path, capsys):
    wave = tmp_path / "wave.txt"
    wave.write_text("0 0\n")
    assert post.run("bench", "wave.txt", figures, Broken, [str(wave)]) == 0
    assert capsys.readouterr().out == "bench.errors = 0\nbench.margin_ps = 123.5\n"


def test_figures_print_from_signoff_dir(tmp_path, capsys, monkeypatch):
    (tmp_path / "wave.txt").write_text("0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.run("bench", "wave.txt", figures, Broken, []) == 0
    assert "bench.errors = 0" in capsys.readouterr().out


def test_missing_waveform_fails(tmp_path, capsys):
    assert post.run("bench", "wave.txt", figures, Broken, [str(tmp_path / "none.txt")]) == 1
    assert "bench: " in capsys.readouterr().err


def test_no_waveform_named_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.run("bench", "wave.txt", figures, Broken, []) == 2


def test_six_digits_from_the_run_folder(tmp_path, capsys, monkeypatch):
    (tmp_path / "wave.txt").write_text("0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.run("vref", "", folder_figures, Broken, [], form=post.six_digits) == 0
    assert capsys.readouterr().out == "levels = 64\nsettle_ns = 38.1069\n"


def test_argument_goes_before_signoff_dir(tmp_path, capsys, monkeypatch):
    named, other = tmp_path / "named", tmp_path / "other"
    named.mkdir()
    other.mkdir()
    (named / "wave.txt").write_text("0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(other))
    assert post.run("bench", "", folder_figures, Broken, [str(named)]) == 0
    assert post.run("bench", "", folder_figures, Broken, []) == 1
    assert "other: no run folder" in capsys.readouterr().err


def test_default_folder_without_signoff_dir(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.run("bench", "", folder_figures, Broken, [], default=str(tmp_path)) == 1
    (tmp_path / "wave.txt").write_text("0 0\n")
    assert post.run("bench", "", folder_figures, Broken, [], default=str(tmp_path)) == 0
    assert "levels = 64" in capsys.readouterr().out


@pytest.mark.parametrize("value", ["", None])
def test_unnamed_status_and_message(value, capsys, monkeypatch):
    if value is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", value)
    assert post.run("vref", "", folder_figures, Broken, [],
                    unnamed=(1, "SIGNOFF_DIR is not set")) == 1
    assert capsys.readouterr().err == "vref: SIGNOFF_DIR is not set\n"


def test_forms():
    assert post.tenths(7) == "7"
    assert post.tenths(12.26) == "12.3"
    assert post.six_digits(64) == "64"
    assert post.six_digits(0.000123456789) == "0.000123457"


# ---------------------------------------------------------------- wave prologue
def write_wave(path, supply=1.2, rows=200, names=("v(vdd)", "v(a)")):
    time = np.arange(rows) * 1e-12
    columns = {"v(vdd)": np.full(rows, supply), "v(a)": np.where(time > 100e-12, supply, 0.0)}
    data = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(("time",) + names), comments="")
    return path


@pytest.mark.parametrize("supply", [1.14, 1.26])
def test_prologue_known_answer(tmp_path, supply):
    path = write_wave(tmp_path / "wave.txt", supply=supply)
    waves, time, volts, level = post.prologue(path, ["v(vdd)", "v(a)"], "v(vdd)", Broken)
    assert time.size == 200 and time[1] == pytest.approx(1e-12)
    assert volts == pytest.approx(supply)
    assert level == pytest.approx(supply / 2)
    assert waves["v(a)"][-1] == pytest.approx(supply)


@pytest.mark.parametrize("supply", [0.6, 1.8])
def test_prologue_rejects_a_supply_out_of_range(tmp_path, supply):
    path = write_wave(tmp_path / "wave.txt", supply=supply)
    with pytest.raises(Broken, match="supply column reads"):
        post.prologue(path, ["v(vdd)", "v(a)"], "v(vdd)", Broken)


def test_prologue_rejects_a_short_file(tmp_path):
    path = write_wave(tmp_path / "wave.txt", rows=99)
    with pytest.raises(Broken, match="only 99 rows"):
        post.prologue(path, ["v(vdd)", "v(a)"], "v(vdd)", Broken)


def test_prologue_rejects_a_missing_column(tmp_path):
    path = write_wave(tmp_path / "wave.txt", names=("v(vdd)",))
    with pytest.raises(Broken):
        post.prologue(path, ["v(vdd)", "v(a)"], "v(vdd)", Broken)


def test_prologue_rejects_a_missing_file(tmp_path):
    with pytest.raises(Broken):
        post.prologue(tmp_path / "absent.txt", ["v(vdd)"], "v(vdd)", Broken)


def test_crossings_direction_and_error(tmp_path):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    times, directions = post.crossings(time, np.array([0.0, 1.0, 1.0, 0.0]), 0.5, Broken)
    assert times == pytest.approx([0.5, 2.5])
    assert list(directions) == [1, -1]
    with pytest.raises(Broken):
        post.crossings(time, np.array([0.0, np.nan, 1.0, 0.0]), 0.5, Broken)
