# ------------------------------------------------------------------------------
# vref.py             Vref ladder levels over its codes
# ------------------------------------------------------------------------------
"""vref_dac's level at every code, with both slicers' inputs as load."""
import numpy as np

from rotdq.characterise.decks import CharacteriseError, Deck, printed, run, swept_code


def vref_deck(folder, header, netlist, conditions, codes):
    """vref_dac with both slicers' Vref inputs as load: a 64-code sweep, or
    operating points at the codes given."""
    vdd = conditions.vdd
    deck = Deck("rotdq model characterisation, Vref", header, netlist, conditions)
    deck.supplies("vdd", "vddq")
    deck.section("codes")
    deck.add(*swept_code("vc", 6, vdd))
    deck.section("ladder and slicer inputs")
    deck.add("xvref        vc0 vc1 vc2 vc3 vc4 vc5 vref vddq 0 vref_dac",
             f"vdata        data 0 {0.76 * conditions.vddq:.4f}",
             "vhold        hold 0 0",
             "xslicer_rise data vref hold rise_q rise_qb vdd 0 slicer",
             "xslicer_fall data vref hold fall_q fall_qb vdd 0 slicer")
    if codes is None:
        control = ["dc vcode_vc 0 63 1",
                   "let index = 0",
                   "while index < 64",
                   "  let level = v(vref)[index]",
                   "  echo \"vref.level = $&level\"",
                   "  let index = index + 1",
                   "end"]
    else:
        control = []
        for code in codes:
            control += [f"alter vcode_vc dc = {code}", "op", "echo \"vref.level = $&v(vref)\""]
    return deck.write(folder, "vref", control)


def characterise_vref(folder, header, netlist, conditions, codes=None):
    log = run(folder, vref_deck(folder, header, netlist, conditions, codes))
    levels = np.array(printed(log, "vref.level"))
    expected = 64 if codes is None else len(codes)
    if levels.size != expected:
        raise CharacteriseError(f"vref: {levels.size} of {expected} levels printed")
    return levels
