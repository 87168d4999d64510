# ------------------------------------------------------------------------------
# test_rtl_words.py     word comparison and the Icarus tx and rx runs
# ------------------------------------------------------------------------------
import pytest

from rotdq import rtl_words
from rotdq.rtl_words import IDLE_PATTERN, MARKER, START_WORD, compare

SEED = 0x5B
DATA = rtl_words.prbs_words(7, SEED, 20)

# The tx bytes open with the high byte of an idle word, so word boundaries
# fall 8 bits into the stream. The rx bench's reset and strobe phase place
# that boundary at slip 7.
SLIP_AT_ZERO_OFFSET = 7


# ---------------------------------------------------------------- streams
# Three markers, the delimiter, then data broken by a 3-word idle burst.
BODY = [MARKER] * 3 + [IDLE_PATTERN] + DATA[:10] + [IDLE_PATTERN] * 3 + DATA[10:]
BODY_VALID = [False] * 4 + [True] * 10 + [False] * 3 + [True] * 10


def received_stream(lead):
    """The body after lead unknown words, valid only on data."""
    junk = [(0x1234 + k, False) for k in range(lead)]
    return junk + list(zip(BODY, BODY_VALID))


def position(lead, index):
    """Place of data word index in received_stream(lead)."""
    return lead + 4 + index + (3 if index >= 10 else 0)


def offset_bytes(bytes8, offset):
    """Delay the bit stream by offset bits and pad its end with ones."""
    lead = [k % 3 == 0 for k in range(offset)]
    bits = [int(bit) for bit in lead] + rtl_words.bits_from_bytes(bytes8) + [1] * 24
    return rtl_words.bytes_from_bits(bits)


# ---------------------------------------------------------------- compare
def rotated(word, places):
    return ((word << places) | (word >> (16 - places))) & 0xFFFF


def test_compare_clean_stream():
    result = compare(DATA, received_stream(lead=5))
    assert (result.errors, result.bits) == (0, 20 * 16)
    assert (result.missing, result.extra, result.control) == (0, 0, 0)
    assert result.received == 20


def test_compare_counts_one_planted_error():
    received = received_stream(lead=5)
    word, valid = received[position(5, 12)]
    assert valid
    received[position(5, 12)] = (word ^ 0x0200, valid)
    result = compare(DATA, received)
    assert (result.errors, result.bits) == (1, 20 * 16)


def test_compare_dropped_word_costs_sixteen():
    received = received_stream(lead=3)
    del received[position(3, 10)]
    result = compare(DATA, received)
    assert (result.errors, result.bits, result.missing, result.extra) == (16, 320, 1, 0)


def test_compare_word_marked_invalid_is_missing():
    received = received_stream(lead=2)
    word, _ = received[position(2, 12)]
    received[position(2, 12)] = (word, False)
    result = compare(DATA, received)
    assert (result.errors, result.missing) == (16, 1)


def test_compare_extra_idle_word_costs_sixteen():
    received = received_stream(lead=3)
    received.insert(position(3, 8), (IDLE_PATTERN, True))
    result = compare(DATA, received)
    assert (result.errors, result.extra, result.control, result.missing) == (16, 1, 1, 0)


def test_compare_idle_in_place_of_data_costs_sixteen():
    # The idle word differs from the data word in fewer than 16 bits
    received = received_stream(lead=3)
    assert (received[position(3, 6)][0] ^ IDLE_PATTERN).bit_count() < 16
    received[position(3, 6)] = (IDLE_PATTERN, True)
    result = compare(DATA, received)
    assert (result.errors, result.control) == (16, 1)


def test_compare_rotated_word():
    received = received_stream(lead=4)
    word, valid = received[position(4, 15)]
    received[position(4, 15)] = (rotated(word, 3), valid)
    expected = (word ^ rotated(word, 3)).bit_count()
    assert 0 < expected < 16
    assert compare(DATA, received).errors == expected


def test_compare_every_word_rotated_by_the_same_slip():
    received = [(rotated(word, 1), valid) for word, valid in received_stream(lead=1)]
    expected = sum((word ^ rotated(word, 1)).bit_count() for word in DATA)
    assert compare(DATA, received).errors == expected > 20 * 4


def test_compare_repeated_word_costs_sixteen():
    received = received_stream(lead=2)
    received.insert(position(2, 9), received[position(2, 8)])
    assert compare(DATA, received).errors == 16


@pytest.mark.parametrize("first, second", [(5, 14), (14, 5)])
def test_compare_drop_and_error_in_both_orders(first, second):
    received = received_stream(lead=1)
    word, valid = received[position(1, second)]
    received[position(1, second)] = (word ^ 0x8001, valid)
    del received[position(1, first)]
    assert compare(DATA, received).errors == 16 + 2


def test_compare_short_stream_counts_missing_words():
    received = received_stream(lead=2)[:-3]
    result = compare(DATA, received)
    assert (result.errors, result.bits, result.missing) == (3 * 16, 320, 3)


def test_compare_without_valid_words_counts_every_word():
    received = [(word, False) for word, _ in received_stream(lead=2)]
    result = compare(DATA, received)
    assert (result.errors, result.bits, result.received) == (20 * 16, 320, 0)


def test_compare_ignores_words_past_the_data():
    received = received_stream(lead=1) + [(0xFFFF, True)] * 5
    result = compare(DATA, received)
    assert (result.errors, result.bits, result.trailing) == (0, 320, 5)


def test_compare_start_word_delivered_as_data_costs_sixteen():
    received = received_stream(lead=3)
    received[position(3, 11)] = (START_WORD, True)
    result = compare(DATA, received)
    assert (result.errors, result.control) == (16, 1)


def test_compare_leading_valid_words_are_extra():
    received = [(MARKER, True), (0x1357, True)] + received_stream(lead=1)
    result = compare(DATA, received)
    assert (result.errors, result.extra, result.control) == (32, 2, 1)


@pytest.mark.parametrize(
    "sent, received",
    [
        ([], received_stream(0)),
        (DATA + [0x10000], received_stream(0)),
        (DATA + [-1], received_stream(0)),
        (DATA + ["00ff"], received_stream(0)),
        (DATA + [True], received_stream(0)),
        (DATA, received_stream(0) + [(1, 2)]),
        (DATA, received_stream(0) + [(1, None)]),
        (DATA, received_stream(0) + [5]),
        (DATA, received_stream(0) + [(1, True, 0)]),
        (DATA, received_stream(0) + [(0x10000, True)]),
        (DATA, "00ff"),
        ("00ff", received_stream(0)),
    ],
)
def test_compare_rejects_garbled_streams(sent, received):
    with pytest.raises(ValueError):
        compare(sent, received)


# ---------------------------------------------------------------- reference PRBS
def test_prbs7_reference_is_maximal():
    bits = rtl_words.prbs_bits(7, SEED, 127 + 127)
    assert bits[127:] == bits[:127]
    assert len({tuple(bits[n:n + 7]) for n in range(127)}) == 127
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))


# ---------------------------------------------------------------- Icarus runs
def test_runs_fail_without_iverilog(monkeypatch):
    monkeypatch.setattr(rtl_words.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError):
        rtl_words.tx_words(4, 3, SEED)
    with pytest.raises(RuntimeError):
        rtl_words.rx_words([0] * 16)


def test_tx_words_order_and_content():
    run = rtl_words.tx_words(12, 3, SEED)
    assert run.data_words == rtl_words.prbs_words(7, SEED, 12)
    assert run.words16 == [IDLE_PATTERN] + [MARKER] * 3 + [START_WORD] + run.data_words
    assert run.byte_cycles == list(range(len(run.bytes8)))
    assert run.word_cycles == list(range(1, 2 * len(run.words16), 2))
    assert run.bytes8[0] == IDLE_PATTERN >> 8
    for word, cycle in zip(run.words16, run.word_cycles):
        assert run.bytes8[cycle] == word & 0xFF
        assert run.bytes8[cycle + 1] == word >> 8
    assert len(run.bytes8) == 2 * len(run.words16) + 1


@pytest.mark.parametrize("markers", [2, 3])
def test_loop_at_every_bit_offset(markers):
    count = 10
    sent = rtl_words.tx_words(count, markers, SEED)
    for offset in range(16):
        received = rtl_words.rx_words(offset_bytes(sent.bytes8, offset))
        assert received.aligned, offset
        assert received.slip == (SLIP_AT_ZERO_OFFSET + offset) % 16, offset
        assert not received.overflow
        result = compare(sent.data_words, received.words16)
        assert (result.errors, result.bits) == (0, 16 * count), offset


def test_loop_finds_planted_wire_error():
    sent = rtl_words.tx_words(10, 3, SEED)
    bits = rtl_words.bits_from_bytes(sent.bytes8)
    bits[16 * 9 + 5] ^= 1
    received = rtl_words.rx_words(rtl_words.bytes_from_bits(bits + [1] * 24))
    result = compare(sent.data_words, received.words16)
    assert (result.errors, result.bits) == (1, 160)


def test_single_marker_does_not_align():
    sent = rtl_words.tx_words(10, 1, SEED)
    received = rtl_words.rx_words(offset_bytes(sent.bytes8, 5))
    assert not received.aligned
    assert not any(valid for _, valid in received.words16)


def test_rx_words_drop_words_past_the_input():
    sent = rtl_words.tx_words(10, 3, SEED)
    whole = rtl_words.rx_words(offset_bytes(sent.bytes8, 4))
    short = rtl_words.rx_words(offset_bytes(sent.bytes8, 4)[:-4])
    assert short.words16 == whole.words16[:len(short.words16)]
    assert len(short.words16) < len(whole.words16)
    result = compare(sent.data_words, short.words16)
    assert (result.errors, result.bits, result.missing) == (16, 16 * 10, 1)


@pytest.mark.parametrize("bytes_in", [[], [0, 256], [0, -1], [0, "ff"], [0, True], [0, 1.0]])
def test_rx_words_rejects_bad_bytes(bytes_in):
    with pytest.raises(ValueError):
        rtl_words.rx_words(bytes_in)
