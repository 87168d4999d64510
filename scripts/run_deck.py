#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_deck.py     run one block deck at one locked corner
# ------------------------------------------------------------------------------
"""Run a block deck by hand at a corner of the locked limits.

The deck holds only its testbench.  The corner's model libraries, every leaf
cell, every parent and the kit's standard cells are put in front of it, and the
run happens in its own folder under build/sim.  Sign-off runs its benches
itself; this is for design work outside CI.
"""
import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
OSDI = KIT / "libs.tech/ngspice/osdi"
STDCELL = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PROCESS_SECTION = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"}


def corner_table(name):
    limits = tomllib.loads((ROOT / "signoff/rotdq.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"run_deck: no corner named {name}")


def header(corner, seed, temp=None, vdd=None):
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    process = PROCESS_SECTION[corner["process"]]
    vdd = corner["vdd"] if vdd is None else vdd
    temp = corner["temp"] if temp is None else temp
    params = dict(corner.get("params", {}))
    if "vddq" in params and vdd != corner["vdd"]:
        params["vddq"] = vdd
    lines = [
        f"* {corner['name']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def cell_files():
    leaves = sorted((ROOT / "cells").glob("*.spice"))
    parents = sorted((ROOT / "cells/parents").glob("*.spice"))
    return [STDCELL] + leaves + parents


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", help="run folder (default build/sim/DECK/CORNER)")
    args = parser.parse_args()

    deck = pathlib.Path(args.deck).resolve()
    corner = corner_table(args.corner)
    out = pathlib.Path(args.out) if args.out else ROOT / "build/sim" / deck.stem / args.corner
    out.mkdir(parents=True, exist_ok=True)

    (out / ".spiceinit").write_text(
        "set ngbehavior=hs\n"
        f"osdi '{OSDI}/psp103.osdi'\n"
        f"osdi '{OSDI}/r3_cmc.osdi'\n")
    (out / "header.spice").write_text(header(corner, args.seed, args.temp, args.vdd))

    # Deck title stays first
    text = deck.read_text().splitlines()
    includes = [".include header.spice"] + [f".include {path}" for path in cell_files()]
    (out / "run.sp").write_text("\n".join([text[0]] + includes + text[1:]) + "\n")

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out,
                            capture_output=True, text=True)
    (out / "run.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith(("Note", "Warning")):
            print(line.strip())
    failed = result.returncode != 0 or "Error" in result.stdout + result.stderr
    if failed:
        print(f"run_deck: ngspice failed, see {out / 'run.log'}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
