# ------------------------------------------------------------------------------
# test_gear_cocotb.py     cocotb benches of the gearboxes and PRBS, and lint
# ------------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import pytest

from rotdq import cocotb_run

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = RTL / "bench"

LINT_TOPS = [
    ("prbs.sv", "prbs_gen"),
    ("prbs.sv", "prbs_check"),
    ("tx_gear.sv", "tx_gear"),
    ("rx_gear.sv", "rx_gear"),
]


def run_cocotb(simulator, top, sources, module, parameters=None):
    try:
        tests, failed = cocotb_run.run_cocotb(simulator, top, sources, module, parameters)
    except RuntimeError as error:
        pytest.fail(str(error))
    assert tests > 0, f"{module} ran no test"
    assert failed == 0, f"{failed} of {tests} {module} cases failed"


# Verilator holds no unknown values, so the reset case proves its point only
# under Icarus. Verilator runs the same cases as a second simulator.
@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_gear_cocotb(simulator):
    run_cocotb(simulator, "gear_top", cocotb_run.GEAR_SOURCES, "test_gear",
               cocotb_run.GEAR_PARAMETERS)


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_prbs_cocotb(simulator):
    sources = [RTL / "prbs.sv", BENCH / "prbs_top.sv"]
    run_cocotb(simulator, "prbs_top", sources, "test_prbs")


@pytest.mark.parametrize("source, top", LINT_TOPS)
def test_verilator_lint(source, top):
    if shutil.which("verilator") is None:
        pytest.fail("verilator must be on PATH")
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", top, str(RTL / source)],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr, result.stderr
