# ------------------------------------------------------------------------------
# test_gear_cocotb.py     cocotb benches of the logic blocks, lint and synthesis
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
    ("bit_sync.sv", "bit_sync"),
    ("reset_sync.sv", "reset_sync"),
    ("regs.sv", "regs"),
]

# Modules that instantiate others are linted with every source.
LINT_HIERARCHIES = ["strobe_step", "probe", "scan", "trainer", "rotdq_logic"]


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


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_scan_cocotb(simulator):
    sources = [RTL / "bit_sync.sv", RTL / "scan.sv"]
    run_cocotb(simulator, "scan", sources, "test_scan")


def lint(top, sources):
    if shutil.which("verilator") is None:
        pytest.fail("verilator must be on PATH")
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", top, *map(str, sources)],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr, result.stderr


@pytest.mark.parametrize("source, top", LINT_TOPS)
def test_verilator_lint(source, top):
    lint(top, [RTL / source])


@pytest.mark.parametrize("top", LINT_HIERARCHIES)
def test_verilator_lint_hierarchy(top):
    lint(top, sorted(RTL.glob("*.sv")))


def test_yosys_reads_the_top():
    if shutil.which("yosys") is None:
        pytest.fail("yosys must be on PATH")
    sources = " ".join(str(path) for path in sorted(RTL.glob("*.sv")))
    result = subprocess.run(
        ["yosys", "-q", "-p", f"read_slang {sources}; hierarchy -check -top rotdq_logic"],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
