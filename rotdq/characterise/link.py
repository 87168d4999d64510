# ------------------------------------------------------------------------------
# link.py             edge and crosstalk responses of the data link
# ------------------------------------------------------------------------------
"""Rising and falling edges of each slot parity at the slicer input, launched
by ser_hrmux from the bench clock, then each aggressor's edges with the
victim high and with it low."""
import numpy as np

from rotdq.characterise.decks import (CharacteriseError, Deck, RESPONSE_STEP, aggressors,
                                      data_path, run, slot_time, transient, waves)


EDGE_WINDOW      = 2.8e-9     # victim edge response kept from its launch
CROSSTALK_WINDOW = 1.4e-9     # coupled response kept from the aggressor edge
SETTLE_WINDOW    = 0.1e-9     # end of a window averaged as the settled level

# Victim transitions: (slot, sense); the first four are the edges of each
# parity, the last two set the victim high and then low for the aggressors.
VICTIM_EDGES = [(10, "rise"), (15, "fall"), (21, "rise"), (26, "fall"), (31, "rise"), (48, "fall")]

# Aggressor transitions: (slot, aggressor, sense, victim level)
AGGRESSOR_EDGES = [(36, "a", "fall", "high"), (39, "a", "rise", "high"),
                   (42, "b", "fall", "high"), (45, "b", "rise", "high"),
                   (53, "a", "fall", "low"), (56, "a", "rise", "low"),
                   (59, "b", "fall", "low"), (62, "b", "rise", "low")]
LINK_SLOTS = 65


def link_bits():
    bits = []
    level = 0
    changes = dict(VICTIM_EDGES)
    for slot in range(LINK_SLOTS + 2):
        if slot in changes:
            level = 1 if changes[slot] == "rise" else 0
        bits.append(level)
    return bits


def link_deck(folder, header, netlist, conditions, driver, termination, name="link"):
    deck = Deck("rotdq model characterisation, link edges", header, netlist, conditions)
    deck.supplies("vdd", "vddq", "vdd_bench", "vddq_bench")
    deck.clock()
    data_path(deck, link_bits(), driver, termination)

    times = [0.0]
    levels = {"a": [1], "b": [1]}
    for slot, aggressor, sense, _ in AGGRESSOR_EDGES:
        times.append(slot_time(slot))
        for other in ("a", "b"):
            value = levels[other][-1]
            if other == aggressor:
                value = 1 if sense == "rise" else 0
            levels[other].append(value)
    aggressors(deck, levels["a"], levels["b"], times)
    control = transient(slot_time(LINK_SLOTS), LINK_VECTORS, name)
    return deck.write(folder, name, control)


LINK_VECTORS = ["v(far)", "v(din)", "i(vprobe_far)"]


def _resampled(time, signal, start, length):
    grid = start + RESPONSE_STEP * np.arange(int(round(length / RESPONSE_STEP)) + 1)
    if grid[-1] > time[-1]:
        raise CharacteriseError("a response window runs past the end of the run")
    return np.interp(grid, time, signal)


def edge_response(time, signal, slot, sense):
    """Normalised step response from the slot's launch, 0 before and 1 after."""
    start = slot_time(slot)
    values = _resampled(time, signal, start, EDGE_WINDOW)
    tail = int(round(SETTLE_WINDOW / RESPONSE_STEP))
    before, after = values[0], values[-tail:].mean()
    swing = after - before
    if (sense == "rise") != (swing > 0) or abs(swing) < 0.1:
        raise CharacteriseError(f"link: the {sense} edge of slot {slot} moved "
                                f"{swing * 1e3:.0f} mV")
    normal = (values - before) / swing
    if np.ptp(values[-tail:]) > 2e-3 * abs(swing):
        raise CharacteriseError(f"link: the {sense} edge of slot {slot} has not "
                                f"settled within {EDGE_WINDOW * 1e9:.1f} ns")
    normal[0], normal[-1] = 0.0, 1.0
    return normal, before, after


def coupled_response(time, signal, slot):
    """Victim voltage change after an aggressor edge, zero at both ends."""
    start = slot_time(slot)
    values = _resampled(time, signal, start, CROSSTALK_WINDOW)
    coupled = values - values[0]
    tail = int(round(SETTLE_WINDOW / RESPONSE_STEP))
    if np.max(np.abs(coupled[-tail:])) > 0.5e-3:
        raise CharacteriseError(f"link: the coupling after slot {slot} has not "
                                f"died away within {CROSSTALK_WINDOW * 1e9:.1f} ns")
    coupled[-tail:] *= np.linspace(1.0, 0.0, tail)
    return coupled


def crossing_time(response, level=0.5):
    """Time of a normalised response's first crossing of level."""
    index = int(np.argmax(response >= level))
    if index == 0:
        raise CharacteriseError("a response never crosses half its swing")
    before, after = response[index - 1], response[index]
    return RESPONSE_STEP * (index - 1 + (level - before) / (after - before))


def edge_time(response, low=0.1, high=0.9):
    """Linear ramp length with the response's 10 to 90 % time."""
    return (crossing_time(response, high) - crossing_time(response, low)) / 0.8


def characterise_link(folder, header, netlist, conditions, driver, termination,
                      crosstalk=True, name="link"):
    """Edge responses of both parities and, with crosstalk, the coupled edges."""
    log_deck = link_deck(folder, header, netlist, conditions, driver, termination, name)
    run(folder, log_deck)
    data = waves(folder, name, ["v(far)", "i(vprobe_far)"])
    time, far = data["time"], data["v(far)"]

    result = {"edges": {}, "levels": []}
    for slot, sense in VICTIM_EDGES[:4]:
        parity = "even" if slot % 2 == 0 else "odd"
        normal, before, after = edge_response(time, far, slot, sense)
        result["edges"][f"{sense}_{parity}"] = normal
        result["levels"].append((before, after) if sense == "rise" else (after, before))
    if crosstalk:
        result["crosstalk"] = {"a": {}, "b": {}}
        for slot, aggressor, sense, victim in AGGRESSOR_EDGES:
            result["crosstalk"][aggressor][f"{sense}_{victim}"] = coupled_response(time, far, slot)
    return result

