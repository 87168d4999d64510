# ------------------------------------------------------------------------------
# test_zq_cocotb.py     cocotb bench and lint of zq_ctrl
# ------------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import pytest

from rotdq import cocotb_run

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "rtl" / "zq_ctrl.sv"


# Verilator holds no unknown values, so the reset checks prove their point
# only under Icarus. Verilator runs the same cases as a second simulator.
@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_zq_ctrl_cocotb(simulator):
    try:
        tests, failed = cocotb_run.run_cocotb(simulator, "zq_ctrl", [SOURCE], "test_zq_ctrl")
    except RuntimeError as error:
        pytest.fail(str(error))
    assert tests > 0, "test_zq_ctrl ran no test"
    assert failed == 0, f"{failed} of {tests} zq_ctrl cases failed"


@pytest.mark.parametrize("parameters", [
    [],
    ["-GSTEP_LIMIT=16", "-GSTEP_CYCLES=2"],
    ["-GSTEP_LIMIT=255", "-GSTEP_CYCLES=8", "-GRESET_ODT=6'd20", "-GRESET_DRV=6'd40"],
])
def test_zq_ctrl_lint(parameters):
    if shutil.which("verilator") is None:
        pytest.fail("verilator must be on PATH")
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", "zq_ctrl", *parameters, str(SOURCE)],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr, result.stderr
