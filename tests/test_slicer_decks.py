# ------------------------------------------------------------------------------
# test_slicer_decks.py     slicer and offset decks share one circuit
# ------------------------------------------------------------------------------
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def circuit(text):
    """Element lines of a deck from below its title to .control, in order,
    with comments and blank lines left out and spacing made single."""
    body = text.split("\n", 1)[1].split("\n.control", 1)[0]
    return [" ".join(line.split()) for line in body.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def deck(name):
    return (ROOT / "benches" / name).read_text()


def test_offset_deck_has_the_slicer_circuit():
    # Mismatch samples draw their devices in netlist order, so any change of
    # an element or of the order gives the offset deck other samples.
    slicer = circuit(deck("slicer.sp"))
    assert len(slicer) > 30
    assert circuit(deck("slicer_offset.sp")) == slicer


def test_circuit_sees_a_changed_value_and_order():
    text = deck("slicer_offset.sp")
    changed = text.replace("CW5      q    0  2f", "CW5      q    0  3f")
    assert changed != text
    assert circuit(changed) != circuit(text)
    lines = text.splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("CW5"))
    lines[first], lines[first + 1] = lines[first + 1], lines[first]
    assert circuit("\n".join(lines)) != circuit(text)


def test_circuit_ignores_comments_and_spacing():
    text = deck("slicer_offset.sp")
    spaced = text.replace("CW5      q    0  2f", "CW5 q 0 2f\n* a note")
    assert circuit(spaced) == circuit(text)
