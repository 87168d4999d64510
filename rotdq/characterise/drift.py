# ------------------------------------------------------------------------------
# drift.py            data and strobe timing at the drift conditions
# ------------------------------------------------------------------------------
"""At 0 and 110 C and at both supplies 5 % low and high: the data crossing
(transient of the data path) and the strobe delay at two codes (a short
walk of the strobe receiver, see strobe.drift_delays)."""
from rotdq.characterise import strobe
from rotdq.characterise.decks import (CharacteriseError, Deck, crossing_list, run, slot_of,
                                      slot_time, toggling_data, transient, waves)

DRIFT_CODES = (0, strobe.ANCHOR_CODES[-1])     # code 0 is timed in the walk's lead
DRIFT_SLOTS = 12          # slots of the drift data run


def drift_data_deck(folder, header, netlist, conditions, driver, termination, vref, name):
    """1010 data from the bench clock to the slicers in precharge, on a bench Vref."""
    deck = Deck("rotdq model characterisation, drift data", header, netlist, conditions)
    deck.supplies("vdd", "vddq", "vdd_bench", "vddq_bench")
    deck.clock()
    toggling_data(deck, driver, termination, vref)
    deck.section("slicers as load")
    deck.add("vhold        hold 0 0",
             "xslicer_rise far vref hold rise_q rise_qb vdd 0 slicer",
             "xslicer_fall far vref hold fall_q fall_qb vdd 0 slicer")
    return deck.write(folder, name, transient(slot_time(DRIFT_SLOTS), DRIFT_DATA_VECTORS, name))


DRIFT_DATA_VECTORS = ["v(far)", "v(vref)"]


def drift_crossings(data):
    """Rising and falling data crossings of Vref after their slot starts."""
    time = data["time"]
    result = {}
    for sense, parity in (("rise", 0), ("fall", 1)):
        found = crossing_list(time, data["v(far)"] - data["v(vref)"], 0.0, sense)
        if found.size < 3:
            raise CharacteriseError("drift: the data does not cross Vref")
        late = found[-2]
        slot = slot_of(late)
        if slot % 2 != parity:
            slot -= 1
        result[f"data_{sense}"] = late - slot_time(slot)
    return result


def characterise_drift(folder, header, netlist, conditions, driver, termination, vref,
                       strobe_levels, strobe_edges, corner_delay):
    """Data crossings and strobe delays at one drift condition.

    corner_delay maps the walked codes to their delays at the corner, and
    pairs the edges of the later drift code.
    """
    run(folder, drift_data_deck(folder, header, netlist, conditions, driver, termination,
                                vref, "drift_data"))
    result = drift_crossings(waves(folder, "drift_data", DRIFT_DATA_VECTORS))
    result.update(strobe.drift_delays(folder, header, netlist, conditions, strobe_levels,
                                      strobe_edges, DRIFT_CODES[-1], corner_delay))
    return result
