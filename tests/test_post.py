# ------------------------------------------------------------------------------
# test_post.py     shared main of the waveform checks
# ------------------------------------------------------------------------------

from rotdq import post


class Broken(RuntimeError):
    pass


def figures(path):
    if not path.is_file():
        raise Broken(f"{path}: no waveform")
    return {"bench.errors": 0, "bench.margin_ps": 123.456}


# ---------------------------------------------------------------- cases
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
