# ------------------------------------------------------------------------------
# test_gear_cocotb.py     cocotb benches of the gearboxes and PRBS, and lint
# ------------------------------------------------------------------------------
import pathlib
import shutil
import subprocess
import sys

import pytest
from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = RTL / "bench"
BUILD = ROOT / "build" / "rtl"

# The simulator's Python takes its module path from this process.
if str(ROOT / "tests" / "cocotb") not in sys.path:
    sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

LINT_TOPS = [
    ("prbs.sv", "prbs_gen"),
    ("prbs.sv", "prbs_check"),
    ("tx_gear.sv", "tx_gear"),
    ("rx_gear.sv", "rx_gear"),
]


def run_cocotb(simulator, top, sources, module, parameters=None):
    tools = {"icarus": ("iverilog", "vvp"), "verilator": ("verilator",)}[simulator]
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} must be on PATH")
    build = BUILD / f"cocotb_{top}_{simulator}"
    runner = get_runner(simulator)
    runner.build(
        sources=sources,
        hdl_toplevel=top,
        parameters=parameters or {},
        build_dir=build,
        always=True,
    )
    results = runner.test(
        test_module=module,
        hdl_toplevel=top,
        build_dir=build,
        test_dir=build,
    )
    tests, failed = get_results(results)
    assert tests > 0, f"{module} ran no test"
    assert failed == 0, f"{failed} of {tests} {module} cases failed"


# Verilator holds no unknown values, so the reset case proves its point only
# under Icarus. Verilator runs the same cases as a second simulator.
@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_gear_cocotb(simulator):
    sources = [RTL / "tx_gear.sv", RTL / "rx_gear.sv", BENCH / "gear_top.sv"]
    parameters = {"DATA_WORDS": 64, "IDLE_WORDS": 8}
    run_cocotb(simulator, "gear_top", sources, "test_gear", parameters)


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
