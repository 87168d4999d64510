# ------------------------------------------------------------------------------
# cocotb_run.py     build and run one cocotb bench of the logic
# ------------------------------------------------------------------------------
"""Build an RTL top with cocotb's runner and count its cases."""
import pathlib
import shutil
import sys
from xml.etree import ElementTree

from cocotb_tools.runner import get_runner

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = RTL / "bench"
BUILD = ROOT / "build" / "rtl"
TOOLS = {"icarus": ("iverilog", "vvp"), "verilator": ("verilator",)}

# The simulator's Python takes its module path from this process.
if str(ROOT / "tests" / "cocotb") not in sys.path:
    sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

GEAR_SOURCES = [RTL / "tx_gear.sv", RTL / "rx_gear.sv", BENCH / "gear_top.sv"]
GEAR_PARAMETERS = {"DATA_WORDS": 64, "IDLE_WORDS": 8}


def case_names(path):
    """Names of the cases run and of the cases failed, from a results file.

    Skipped cases are not counted. A missing or unreadable file raises
    RuntimeError, because a bench that left no results did not pass.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuntimeError(f"no results file {path}: the simulation ended abnormally")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise RuntimeError(f"results file {path} is garbled: {error}") from None
    ran = []
    failed = []
    for case in tree.iter("testcase"):
        if case.find("skipped") is not None:
            continue
        ran.append(case.get("name"))
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(case.get("name"))
    return ran, failed


def count_results(path):
    """Cases run, cases failed and the names of the failed, from a results file."""
    ran, failed = case_names(path)
    return len(ran), len(failed), failed


def run_cocotb(simulator, top, sources, module, parameters=None):
    """Cases run and cases failed; raises when a simulator is missing."""
    missing = [tool for tool in TOOLS[simulator] if shutil.which(tool) is None]
    if missing:
        raise RuntimeError(f"{' and '.join(missing)} must be on PATH")
    build = BUILD / f"cocotb_{top}_{simulator}"
    runner = get_runner(simulator)
    runner.build(sources=sources, hdl_toplevel=top, parameters=parameters or {},
                 build_dir=build, always=True)
    results = runner.test(test_module=module, hdl_toplevel=top,
                          build_dir=build, test_dir=build)
    cases, failures, _ = count_results(results)
    return cases, failures
