# ------------------------------------------------------------------------------
# test_leg_decks.py     drv_dc and odt_dc figures on ideal stand-in arrays
# ------------------------------------------------------------------------------
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEGS = [("b0", "c0", 1), ("b1", "c1", 2), ("b2", "c2", 4), ("u3a", "c3", 8),
        ("u4a", "c4", 8), ("u4b", "c4", 8), ("u5a", "c5", 8), ("u5b", "c5", 8),
        ("u5c", "c5", 8), ("u5d", "c5", 8), ("base", None, 50)]
VDDQ = 1.2

# ---------------------------------------------------------------- stand-in arrays
# Each half leg is a body resistor from rail to drain and a switch made of a
# B source that conducts g_switch while its bit is high. A half of weight w
# has body g = w * unit / (2 * share) and switch g = w * unit / (2 * (1 - share)),
# so the half conducts w * unit / 2 and its body takes share of the drop. The
# pad carries 100 fF.


def stand_in(kind, unit, shares, weights=None):
    weights = weights or {}
    if kind == "driver":
        lines = [".subckt drv_array din c0 c1 c2 c3 c4 c5 pad vddq vdd vss"]
        supply, rail_side = "vss", "vss"
    else:
        lines = [".subckt odt_array en c0 c1 c2 c3 c4 c5 pad vddq vss"]
        supply, rail_side = "vddq", "vddq"
    for leg, bit, weight in LEGS:
        weight = weights.get(leg, weight)
        for side in ("west", "east"):
            share = shares.get(f"{leg}_{side}", 0.8)
            body = weight * unit / (2 * share)
            switch = weight * unit / (2 * (1 - share))
            enable = f"(v({bit}) > 0.5)" if bit else "1"
            tag = f"{leg}_{side}"
            lines.append(f"R_{tag} pad rail_{tag} 1u")
            lines.append(f"Rbody_{tag} rail_{tag} drain_{tag} {1 / body}")
            lines.append(f"B_{tag} drain_{tag} {supply} I = {switch} * {enable} * "
                         f"(v(drain_{tag}) - v({rail_side}))")
    lines.append("Cpad pad 0 100f")
    lines.append(f".ends {'drv_array' if kind == 'driver' else 'odt_array'}")
    return "\n".join(lines) + "\n"


def run_deck(tmp_path, bench, cells):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice must be on PATH")
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    deck = f"{title}\n.param vdd={VDDQ}\n.param vddq={VDDQ}\n{cells}{body}"
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, env=dict(os.environ, ROOT=str(ROOT)))
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def conductance(code, unit, weights=None):
    weights = weights or {}
    total = weights.get("base", 50) * unit
    for leg, bit, weight in LEGS[:-1]:
        if code >> int(bit[1]) & 1:
            total += weights.get(leg, weight) * unit
    return total


# ---------------------------------------------------------------- driver
@pytest.mark.parametrize("lowest", ["u5c_east", "b0_west"])
def test_drv_dc_figures(tmp_path, lowest):
    unit = 0.3e-3
    shares = {lowest: 0.65, "u4a_west": 0.72}
    result, figures = run_deck(tmp_path, "drv_dc", stand_in("driver", unit, shares))
    assert result.returncode == 0, result.stderr[-2000:]
    assert figures["body_share_min"] == pytest.approx(0.65, abs=1e-4)
    strong = 100 * (conductance(63, unit) * 40 - 1)
    weak = 100 * (1 - conductance(0, unit) * 40)
    assert figures["strong_margin_pct"] == pytest.approx(strong, rel=1e-3)
    assert figures["weak_margin_pct"] == pytest.approx(weak, rel=1e-3)
    # 15 mS + 0.3 mS a code is nearest 40 ohm at code 33
    assert figures["code_40_ohm"] == 33
    assert figures["monotonic"] == 1
    assert figures["dnl_max_lsb"] < 1e-3
    assert figures["ron_code0"] == pytest.approx(1 / 15e-3, rel=1e-4)
    assert figures["pad_cap_ff"] == pytest.approx(100, rel=1e-3)
    assert "cpu_s" in figures


def test_drv_dc_catches_a_light_binary_leg(tmp_path):
    unit = 0.3e-3
    weights = {"b2": 3}
    result, figures = run_deck(tmp_path, "drv_dc", stand_in("driver", unit, {}, weights))
    assert result.returncode == 0, result.stderr[-2000:]
    # code 3 to 4 swaps b0 and b1 (3 LSB) for b2 (3 LSB): no rise
    assert figures["monotonic"] == 0
    assert figures["dnl_max_lsb"] > 0.9


def test_drv_dc_fails_without_a_leg(tmp_path):
    cells = stand_in("driver", 0.3e-3, {}).replace("rail_u5d_east", "rail_gone")
    result, figures = run_deck(tmp_path, "drv_dc", cells)
    assert result.returncode != 0 or "body_share_min" not in figures or \
        "rror" in result.stdout + result.stderr


# ---------------------------------------------------------------- termination
@pytest.mark.parametrize("lowest", ["base_west", "b1_east"])
def test_odt_dc_figures(tmp_path, lowest):
    unit = 0.2e-3
    shares = {lowest: 0.66, "u3a_east": 0.7}
    result, figures = run_deck(tmp_path, "odt_dc", stand_in("termination", unit, shares))
    assert result.returncode == 0, result.stderr[-2000:]
    assert figures["body_share_min"] == pytest.approx(0.66, abs=1e-4)
    strong = 100 * (conductance(63, unit) * 60 - 1)
    weak = 100 * (1 - conductance(0, unit) * 60)
    assert figures["strong_margin_pct"] == pytest.approx(strong, rel=1e-3)
    assert figures["weak_margin_pct"] == pytest.approx(weak, rel=1e-3)
    # 10 mS + 0.2 mS a code is nearest 60 ohm at code 33
    assert figures["code_60_ohm"] == 33
    assert figures["monotonic"] == 1
    assert figures["rtt_code63"] == pytest.approx(1 / conductance(63, unit), rel=1e-4)
    assert figures["pad_cap_ff"] == pytest.approx(100, rel=1e-3)
