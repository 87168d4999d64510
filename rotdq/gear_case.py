# ------------------------------------------------------------------------------
# gear_case.py     continuously streaming core across idle bursts
# ------------------------------------------------------------------------------
"""Sign-off bench of tx_gear and rx_gear with a core that never pauses.

Runs the gear cocotb bench under Icarus and prints the cases run and failed.
A case fails when a user word is lost, repeated or replaced by an idle word,
when ready does not frame whole bursts, or when an output is unknown.
"""
import sys

from rotdq import cost
from rotdq.cocotb_run import GEAR_PARAMETERS, GEAR_SOURCES, run_cocotb


def main():
    cases, failures = run_cocotb("icarus", "gear_top", GEAR_SOURCES, "test_gear",
                                 GEAR_PARAMETERS)
    if cases == 0:
        print("gear: the bench ran no case", file=sys.stderr)
        return 1
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"cpu_s = {cost.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RuntimeError as error:
        print(f"gear: {error}", file=sys.stderr)
        sys.exit(1)
