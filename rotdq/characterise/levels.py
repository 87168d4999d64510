# ------------------------------------------------------------------------------
# levels.py           DC resistances and high level of the data link
# ------------------------------------------------------------------------------
"""Pull-down, line and termination resistance against code, and the high level."""
import numpy as np

from rotdq.characterise.decks import (CharacteriseError, Deck, LEVEL_REFERENCE, aggressors,
                                      link_load, printed, run, swept_code)


def levels_deck(folder, header, netlist, conditions, pairs, sweep, vref_codes=None):
    """DC points of the data link with the driver pulling down.

    pairs are (driver, termination) codes where resistances and the high
    level are printed; sweep adds both 64-code sweeps against the reference
    code of the other array.  With vref_codes the slicers sit on vref_dac,
    whose level is printed at each of those codes.
    """
    vdd = conditions.vdd
    deck = Deck("rotdq model characterisation, levels", header, netlist, conditions)
    deck.supplies("vdd", "vddq", "vdd_bench", "vddq_bench")
    deck.add("vdin         din 0 0")
    deck.section("codes")
    deck.add(*swept_code("zc", 6, vdd), *swept_code("tc", 6, vdd))
    deck.section("driver, pads, channel, termination")
    deck.add("xdriver      din zc0 zc1 zc2 zc3 zc4 zc5 near vddq vdd 0 drv_array")
    link_load(deck, "bench" if vref_codes is None else "ladder")
    aggressors(deck, [1], [1], [0.0])

    control = []
    for driver, termination in pairs:
        control += [f"alter vcode_zc dc = {driver}", f"alter vcode_tc dc = {termination}",
                    "alter vdin dc = 0", "op",
                    "echo \"pair.near = $&v(near)\"",
                    "echo \"pair.far = $&v(far)\"",
                    "echo \"pair.current = $&i(vvddq)\"",
                    f"alter vdin dc = {vdd:.4f}", "op",
                    "echo \"pair.high = $&v(far)\""]
    if sweep:
        control += ["alter vdin dc = 0"]
        for name, swept, held in (("driver", "zc", "tc"), ("termination", "tc", "zc")):
            control += [f"alter vcode_{held} dc = {LEVEL_REFERENCE}",
                        f"dc vcode_{swept} 0 63 1",
                        "let index = 0",
                        "while index < 64",
                        "  let near_value = v(near)[index]",
                        "  let far_value = v(far)[index]",
                        "  let current_value = i(vvddq)[index]",
                        f"  echo \"{name}.near = $&near_value\"",
                        f"  echo \"{name}.far = $&far_value\"",
                        f"  echo \"{name}.current = $&current_value\"",
                        "  let index = index + 1",
                        "end"]
    for code in vref_codes or ():
        control += [f"alter vcode_vc dc = {code}", "op", "echo \"vref.level = $&v(vref)\""]
    return deck.write(folder, "levels", control)


def resistances(log, tag, vddq):
    """Pull-down, line and termination resistance of each printed point."""
    near = np.array(printed(log, f"{tag}.near"))
    far = np.array(printed(log, f"{tag}.far"))
    current = -np.array(printed(log, f"{tag}.current"))
    if not (near.size == far.size == current.size) or near.size == 0:
        raise CharacteriseError(f"levels: incomplete {tag} points")
    if np.any(current <= 0):
        raise CharacteriseError(f"levels: a {tag} point draws no current from VDDQ")
    return near / current, (far - near) / current, (vddq - far) / current


def characterise_levels(folder, header, netlist, conditions, pairs, sweep=True, vref_codes=None):
    """Resistances at code pairs, the high level, optionally both sweeps, and
    with vref_codes the Vref levels at those codes."""
    log = run(folder, levels_deck(folder, header, netlist, conditions, pairs, sweep, vref_codes))
    result = {"high": printed(log, "pair.high")}
    result["pairs"] = list(zip(*resistances(log, "pair", conditions.vddq)))
    if len(result["high"]) != len(pairs) or len(result["pairs"]) != len(pairs):
        raise CharacteriseError("levels: a code pair's point is missing")
    if sweep:
        for name in ("driver", "termination"):
            result[name] = resistances(log, name, conditions.vddq)
            if result[name][0].size != 64:
                raise CharacteriseError(f"levels: the {name} sweep holds "
                                        f"{result[name][0].size} of 64 codes")
    if vref_codes is not None:
        result["vref"] = np.array(printed(log, "vref.level"))
        if result["vref"].size != len(vref_codes):
            raise CharacteriseError(f"levels: {result['vref'].size} of {len(vref_codes)} "
                                    f"Vref levels printed")
    return result
