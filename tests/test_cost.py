# ------------------------------------------------------------------------------
# test_cost.py     CPU time figures of decks and command benches
# ------------------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess

import pytest

from rotdq import cost

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "cpu_time.sh"


def test_children_counted():
    before = cost.cpu_seconds()
    subprocess.run(["sh", "-c", "i=0; while [ $i -lt 400000 ]; do i=$((i+1)); done"],
                   check=True)
    spent = cost.cpu_seconds() - before
    assert 0.05 < spent < 60


def test_deck_prints_its_cpu(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice must be on PATH")
    deck = tmp_path / "busy.sp"
    deck.write_text(
        "cpu time of a busy deck\n"
        "v1 a 0 pulse(0 1 0 1n 1n 5n 10n)\n"
        "r1 a b 1k\n"
        "c1 b 0 1p\n"
        ".control\n"
        "tran 1p 1u\n"
        f"shell sh {SCRIPT}\n"
        ".endc\n"
        ".end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                            capture_output=True, text=True, check=True)
    found = re.findall(r"^cpu_s = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout[-2000:]
    assert int(found[0]) >= 1


def test_outside_ngspice_fails():
    result = subprocess.run(["sh", str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cpu_s" not in result.stdout
